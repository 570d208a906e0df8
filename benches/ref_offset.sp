Merrin reference start-up with the amplifier offset held at plus and minus 3 sigma

.param vdd=3.3 vddd=1.2
.include ../spice/bgr.spice
.option method=gear reltol=1e-4

* SUPPLY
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

.control
* The offset is applied by altering delvto of the PSP instance inside the input device XM1
* (the kit's subcircuit names it N), so the block is simulated exactly as drawn. 6 mV is
* three times the 2.0 mV input offset sigma of 30 mismatch samples of ref_loop at each corner.
* Run without mismatch, and with the schematic's device names (signoff sim --schematic).
save all @q.xbgr.xqa.qpnpmpa[ie] @q.xbgr.xqb1.qpnpmpa[ie] @q.xbgr.xqb2.qpnpmpa[ie] @q.xbgr.xqb3.qpnpmpa[ie]
+ @q.xbgr.xqb4.qpnpmpa[ie] @q.xbgr.xqb5.qpnpmpa[ie] @q.xbgr.xqb6.qpnpmpa[ie] @q.xbgr.xqb7.qpnpmpa[ie]
+ @q.xbgr.xqb8.qpnpmpa[ie]
echo "ref_offset: delvto of n.xbgr.xm1.nsg13_hv_pmos set to +6 mV, then -6 mV"

* PLUS 3 SIGMA
alter @n.xbgr.xm1.nsg13_hv_pmos[delvto] = 0.006
tran 50n 1m 0 200n
let qa = @q.xbgr.xqa.qpnpmpa[ie]
let qb = @q.xbgr.xqb1.qpnpmpa[ie] + @q.xbgr.xqb2.qpnpmpa[ie] + @q.xbgr.xqb3.qpnpmpa[ie]
+ + @q.xbgr.xqb4.qpnpmpa[ie] + @q.xbgr.xqb5.qpnpmpa[ie] + @q.xbgr.xqb6.qpnpmpa[ie]
+ + @q.xbgr.xqb7.qpnpmpa[ie] + @q.xbgr.xqb8.qpnpmpa[ie]
meas tran vref_pos_v find v(vref) at=1m
meas tran ib_a find i(vsense) at=1m
meas tran qa_a find qa at=1m
meas tran qb_a find qb at=1m
let vdiff = v(xbgr.na) - v(xbgr.nb)
meas tran vos_v find vdiff at=1m
let outside = (abs(v(vref)/vref_pos_v - 1) gt 0.01) + (abs(i(vsense)/ib_a - 1) gt 0.01)
+ + (abs(qa/qa_a - 1) gt 0.1) + (abs(qb/qb_a - 1) gt 0.1)
let late = time*(outside gt 0)
let startup_pos_us = vecmax(late)*1e6
let qa_pos_na = qa_a*1e9
let qb_pos_na = qb_a*1e9
let ib_pos_na = ib_a*1e9
let vos_pos_mv = vos_v*1e3
if (qa_a lt 0.04*ib_a) or (qb_a lt 0.04*ib_a)
  echo "ref_offset: no bandgap state at 1 ms with +6 mV"
  let startup_pos_us = 1000
end
print vos_pos_mv startup_pos_us vref_pos_v ib_pos_na qa_pos_na qb_pos_na

* MINUS 3 SIGMA
alter @n.xbgr.xm1.nsg13_hv_pmos[delvto] = -0.006
tran 50n 1m 0 200n
let qa = @q.xbgr.xqa.qpnpmpa[ie]
let qb = @q.xbgr.xqb1.qpnpmpa[ie] + @q.xbgr.xqb2.qpnpmpa[ie] + @q.xbgr.xqb3.qpnpmpa[ie]
+ + @q.xbgr.xqb4.qpnpmpa[ie] + @q.xbgr.xqb5.qpnpmpa[ie] + @q.xbgr.xqb6.qpnpmpa[ie]
+ + @q.xbgr.xqb7.qpnpmpa[ie] + @q.xbgr.xqb8.qpnpmpa[ie]
meas tran vref_neg_v find v(vref) at=1m
meas tran ib_a find i(vsense) at=1m
meas tran qa_a find qa at=1m
meas tran qb_a find qb at=1m
let vdiff = v(xbgr.na) - v(xbgr.nb)
meas tran vos_v find vdiff at=1m
let outside = (abs(v(vref)/vref_neg_v - 1) gt 0.01) + (abs(i(vsense)/ib_a - 1) gt 0.01)
+ + (abs(qa/qa_a - 1) gt 0.1) + (abs(qb/qb_a - 1) gt 0.1)
let late = time*(outside gt 0)
let startup_neg_us = vecmax(late)*1e6
let qa_neg_na = qa_a*1e9
let qb_neg_na = qb_a*1e9
let ib_neg_na = ib_a*1e9
let vos_neg_mv = vos_v*1e3
if (qa_a lt 0.04*ib_a) or (qb_a lt 0.04*ib_a)
  echo "ref_offset: no bandgap state at 1 ms with -6 mV"
  let startup_neg_us = 1000
end
print vos_neg_mv startup_neg_us vref_neg_v ib_neg_na qa_neg_na qb_neg_na
.endc

.end
