Merrin reference loop gain and phase margin

.param vdd=3.3 vddd=1.2
.include ../spice/bgr.spice
.option method=gear reltol=1e-4

* SUPPLY
VSUP vdda 0 {vdd}
VGND vss 0 0

* BANDGAP WITH OPEN LOOP
XBGR vdda vss vref ga gp ibosc ibton ibzls ibzcmp ibpsw merrin_bgr

* LOOP BREAK
* The loop is opened at a high-impedance node, so plain voltage injection would drop the mirror gate load.
* Two ac runs (series voltage, then shunt current) give the loading-free return ratio instead.
VINJ gp ga dc 0 ac 1
IINJ vss gp dc 0 ac 0

* LOADS
VOSC ibosc oscload 0
XDOSC oscload oscload vss vss sg13_hv_nmos w=1u l=4u
* The on-time block receives its bias in two stacked diodes, about 1.4 V.
XDTON ibton ibton tonmid vss sg13_hv_nmos w=1u l=4u
XDTONB tonmid tonmid vss vss sg13_hv_nmos w=1u l=4u
XDZLS ibzls ibzls vss vss sg13_hv_nmos w=1u l=4u
XDZCMP ibzcmp ibzcmp vss vss sg13_hv_nmos w=1u l=4u
XDPSW ibpsw ibpsw vss vss sg13_hv_nmos w=1u l=4u
XGREF vss vref vss vss sg13_hv_nmos w=2u l=1u

.control
save all @q.xbgr.xqa.qpnpmpa[ie] @q.xbgr.xqb1.qpnpmpa[ie] @q.xbgr.xqb2.qpnpmpa[ie] @q.xbgr.xqb3.qpnpmpa[ie]
+ @q.xbgr.xqb4.qpnpmpa[ie] @q.xbgr.xqb5.qpnpmpa[ie] @q.xbgr.xqb6.qpnpmpa[ie] @q.xbgr.xqb7.qpnpmpa[ie]
+ @q.xbgr.xqb8.qpnpmpa[ie]

* OPERATING POINT
* The core also balances with both PNPs nearly off, and a loop gain taken there means nothing.
* Each PNP carries about a tenth of the branch current in the bandgap state.
op
let vref_v = v(vref)
let qa_na = @q.xbgr.xqa.qpnpmpa[ie]*1e9
let qb_na = (@q.xbgr.xqb1.qpnpmpa[ie] + @q.xbgr.xqb2.qpnpmpa[ie] + @q.xbgr.xqb3.qpnpmpa[ie]
+ + @q.xbgr.xqb4.qpnpmpa[ie] + @q.xbgr.xqb5.qpnpmpa[ie] + @q.xbgr.xqb6.qpnpmpa[ie]
+ + @q.xbgr.xqb7.qpnpmpa[ie] + @q.xbgr.xqb8.qpnpmpa[ie])*1e9
let ib_na = i(vosc)*1e9
let vos_mv = (v(xbgr.na) - v(xbgr.nb))*1e3
let bandgap = (qa_na gt 0.04*ib_na) and (qb_na gt 0.04*ib_na)
print vref_v qa_na qb_na ib_na vos_mv

ac dec 20 1 100meg
let vdrive = v(ga)
let vload = v(gp)
let iwire = -i(vinj)

alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1 100meg
let vnode = v(gp)
let inode = -i(vinj)

* RETURN RATIO
let yload = ac1.iwire/ac1.vload
let ydrive = ac1.iwire - inode*ac1.vload/vnode
let gforward = ydrive + inode/vnode
let loop = -gforward/(ydrive + yload)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
meas ac dc_db find loop_db at=1
let pm_deg = 180 + phase_deg
if op1.bandgap eq 0
  echo "ref_loop: no bandgap operating point, the PNPs carry too little of the branch current"
  let pm_deg = 0
end
print pm_deg ugf_hz dc_db
.endc

.end
