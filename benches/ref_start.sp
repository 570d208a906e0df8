Merrin reference start-up from a 10 us supply ramp

.param vdd=3.3 vddd=1.2
.include ../spice/bgr.spice
.option method=gear reltol=1e-4

* SUPPLY
* The regulator is modelled by its output resistance and the rail's decoupling.
VSUP supply 0 pwl(0 0 10u {vdd})
RSUP supply vdda 100
XCDEC vdda vss cap_cmim w=40u l=40u
VGND vss 0 0

* BANDGAP
XBGR vdda vss vref bias bias ibosc ibton ibzls ibzcmp ibpsw merrin_bgr

* LOADS
XDOSC ibosc ibosc vss vss sg13_hv_nmos w=1u l=4u
VSENSE ibton tonload 0
* The on-time block receives its bias in two stacked diodes, about 1.4 V.
XDTON tonload tonload tonmid vss sg13_hv_nmos w=1u l=4u
XDTONB tonmid tonmid vss vss sg13_hv_nmos w=1u l=4u
XDZLS ibzls ibzls vss vss sg13_hv_nmos w=1u l=4u
XDZCMP ibzcmp ibzcmp vss vss sg13_hv_nmos w=1u l=4u
XDPSW ibpsw ibpsw vss vss sg13_hv_nmos w=1u l=4u
XGREF vss vref vss vss sg13_hv_nmos w=2u l=1u

.tran 50n 1m 0 200n

.control
save v(vref) i(vsense) i(vsup) @q.xbgr.xqa.qpnpmpa[ie]
+ @q.xbgr.xqb1.qpnpmpa[ie] @q.xbgr.xqb2.qpnpmpa[ie] @q.xbgr.xqb3.qpnpmpa[ie] @q.xbgr.xqb4.qpnpmpa[ie]
+ @q.xbgr.xqb5.qpnpmpa[ie] @q.xbgr.xqb6.qpnpmpa[ie] @q.xbgr.xqb7.qpnpmpa[ie] @q.xbgr.xqb8.qpnpmpa[ie]
run

* PNP BRANCH CURRENTS
let qa = @q.xbgr.xqa.qpnpmpa[ie]
let qb = @q.xbgr.xqb1.qpnpmpa[ie] + @q.xbgr.xqb2.qpnpmpa[ie] + @q.xbgr.xqb3.qpnpmpa[ie]
+ + @q.xbgr.xqb4.qpnpmpa[ie] + @q.xbgr.xqb5.qpnpmpa[ie] + @q.xbgr.xqb6.qpnpmpa[ie]
+ + @q.xbgr.xqb7.qpnpmpa[ie] + @q.xbgr.xqb8.qpnpmpa[ie]

* FINAL VALUES
meas tran vref_v find v(vref) at=1m
meas tran ib_a find i(vsense) at=1m
meas tran qa_a find qa at=1m
meas tran qb_a find qb at=1m
meas tran ivdda_a avg i(vsup) from=900u to=1m
let ib_na = ib_a*1e9
let qa_na = qa_a*1e9
let qb_na = qb_a*1e9
let ivdda_na = -ivdda_a*1e9

* SETTLING
* Each PNP carries about a tenth of the branch current in the bandgap state and well under
* 1% in the low-current state, so a share of 4% at the end separates the two.
* The PNP currents are the PTAT part, so they settle ten times more loosely than VREF.
let outside = (abs(v(vref)/vref_v - 1) gt 0.01) + (abs(i(vsense)/ib_a - 1) gt 0.01)
+ + (abs(qa/qa_a - 1) gt 0.1) + (abs(qb/qb_a - 1) gt 0.1)
let late = time*(outside gt 0)
let startup_us = vecmax(late)*1e6
let share_a = qa_a/ib_a
let share_b = qb_a/ib_a
if (share_a lt 0.04) or (share_b lt 0.04)
  echo "ref_start: no bandgap state at 1 ms, the PNPs carry too little of the branch current"
  let startup_us = 1000
end
print startup_us vref_v ib_na qa_na qb_na ivdda_na
.endc

.end
