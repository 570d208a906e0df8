merrin zero-current comparator, preamplifier gain and adaptive tail loop gain from a stepped dc sweep
.param vdd=3.3 vddd=1.2
.option method=gear reltol=1e-4

.include ../spice/bgr.spice
.include ../spice/lvlup.spice
.include ../spice/zcmp.spice

* SUPPLIES
VDDC vdda 0 {vdd}
VDDB vdda_bgr 0 {vdd}
VDDD vddd 0 {vddd}

* BIAS
XBGR vdda_bgr 0 vref gbias gbias ibosc ibton ibzls ib ibpsw merrin_bgr
XDOSC ibosc ibosc 0 0 sg13_hv_nmos w=2u l=10u
XDTON ibton ibton 0 0 sg13_hv_nmos w=2u l=10u
XDZLS ibzls ibzls 0 0 sg13_hv_nmos w=2u l=10u
XDPSW ibpsw ibpsw 0 0 sg13_hv_nmos w=2u l=10u
XCW1 ib 0 cparasitic c=15f
XCW2 vref 0 cparasitic c=20f

* INPUTS
* Enabled, armed and with S2 on, as in the off phase.
VEN zcd_en 0 {vddd}
VFL ton_flag 0 {vddd}
VPH ph_off 0 {vddd}
VS2 s2g 0 {vdd}
VINN inn 0 0.9
VINP inp 0 0.9

XDUT vdda vddd 0 inp inn zcd_en ton_flag ph_off s2g ib zc zcd armb merrin_zcmp
CZC zc 0 20f

* The boost mirror is linear, so the loop gain is the boost current over the whole tail current.
* INP is stepped across INN (0.9 V, about the followers' level).
.control
save v(xdut.ptail) v(inp) v(xdut.x2) v(xdut.pa) v(xdut.pb) @n.xdut.xmf4.nsg13_hv_pmos[ids] @n.xdut.xmt0s.nsg13_hv_pmos[ids]
dc vinp 0.88 0.92 0.25m
let iboost = @n.xdut.xmf4.nsg13_hv_pmos[ids]
let itail = iboost + @n.xdut.xmt0s.nsg13_hv_pmos[ids]
let gain = iboost/itail
let vin_mv = 1000*(v(inp)-0.9)
let vpre = v(xdut.pb)-v(xdut.pa)
meas dc loop_gain find gain at=0.9
meas dc trip_mv find vin_mv when v(xdut.x2)=1.0 fall=1
meas dc loop_gain_trip find gain when v(xdut.x2)=1.0 fall=1
meas dc itail_bal find itail at=0.9
meas dc vpa find v(xdut.pa) at=0.9
meas dc vptail find v(xdut.ptail) at=0.9
meas dc pre_lo find vpre at=0.898
meas dc pre_hi find vpre at=0.902
let tail_ua = 1e6*itail_bal
let pre_gain = (pre_hi-pre_lo)/4m
print tail_ua pre_gain
.endc

.end
