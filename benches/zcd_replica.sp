merrin S2 replica against S2, offset and lead time at one off-phase current
.param vdd=3.3 vddd=1.2
.param vout=3.0
.option method=gear reltol=1e-4

.include ../spice/bgr.spice
.include ../spice/lvlup.spice
.include ../spice/zls.spice

* SUPPLIES
VDDZ vdda 0 {vdd}
VDDB vdda_bgr 0 {vdd}
VDDD vddd 0 {vddd}
VOUT vout 0 {vout}

* BIAS
XBGR vdda_bgr 0 vref gbias gbias ibosc ibton ib ibzcmp ibpsw merrin_bgr
XDOSC ibosc ibosc 0 0 sg13_hv_nmos w=2u l=10u
XDTON ibton ibton 0 0 sg13_hv_nmos w=2u l=10u
XDZCMP ibzcmp ibzcmp 0 0 sg13_hv_nmos w=2u l=10u
XDPSW ibpsw ibpsw 0 0 sg13_hv_nmos w=2u l=10u
XCW1 ib 0 cparasitic c=15f

* S2 IN THE OFF PHASE
* S2's gate is driven from VDRV, which is the corner's vdd. The inductor pulls 0.5 mA out of LX1.
VS2 s2g 0 {vdd}
VEN zcd_en 0 {vddd}
XS2 lx1 s2g 0 0 sg13_hv_nmos w=13u l=0.45u ng=2
ILX lx1 0 0.5m

VARM armb 0 0
XDUT vdda vddd 0 vout lx1 s2g 0 zcd_en armb ib outa outb merrin_zls
XLA outa 0 cparasitic c=5f
XLB outb 0 cparasitic c=5f

* LEAD TIME
* I_off is the whole current from VOUT, and it flows through the replica into LX1 while S2's gate is high.
.control
op
let ron_ohm = -v(lx1)/0.5m
let ioff_na = -1e9*i(vout)
let rrep_kohm = (v(xdut.gatea)-v(lx1))/(-i(vout))/1000
let n_rep = 1000*rrep_kohm/ron_ohm
let td_ns = 1e9*n_rep*220u*(-i(vout))/v(vout)
print ron_ohm ioff_na rrep_kohm n_rep td_ns
.endc

.end
