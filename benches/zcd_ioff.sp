merrin offset current of the level shifter settling after ZCD_EN rises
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

* S2 IN THE OFF PHASE FROM THE START
* S2's gate stays high, so I_off flows through the replica into LX1 from the enable on, and the
* replica's drop (gatea to LX1) reads the current at R_off's lower end.
VS2 s2g 0 {vdd}
VEN zcd_en 0 pulse(0 {vddd} 20n 2n 2n 10u 20u)
VARM armb 0 {vdd}
XS2 lx1 s2g 0 0 sg13_hv_nmos w=13u l=0.45u ng=2
ILX lx1 0 0.5m

XDUT vdda vddd 0 vout lx1 s2g 0 zcd_en armb ib outa outb merrin_zls
XLA outa 0 cparasitic c=5f
XLB outb 0 cparasitic c=5f

* SETTLING
* Error of the replica's drop against its value 4 us after the enable, at the earliest trip
* (about 400 ns after ZCD_EN at ff_hot and V_out 3.0 V) and 100 ns before and after it.
.control
tran 1n 4.02u 0 5n
let vrep = v(xdut.gatea)-v(lx1)
meas tran vfinal avg vrep from=3.9u to=4.0u
meas tran v300 find vrep at=320n
meas tran v400 find vrep at=420n
meas tran v500 find vrep at=520n
let ioff_err300_pct = 100*(v300/vfinal-1)
let ioff_err400_pct = 100*(v400/vfinal-1)
let ioff_err500_pct = 100*(v500/vfinal-1)
let vrep_mv = 1000*vfinal
print vrep_mv ioff_err300_pct ioff_err400_pct ioff_err500_pct
.endc

.end
