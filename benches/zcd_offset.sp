merrin zero-current path, trip point of the level shifter and comparator together from a stepped dc sweep
.param vdd=3.3 vddd=1.2
.param vout=3.0
.option method=gear reltol=1e-4

.include ../spice/bgr.spice
.include ../spice/lvlup.spice
.include ../spice/zls.spice
.include ../spice/zcmp.spice

* SUPPLIES
VDDA vdda 0 {vdd}
VDDB vdda_bgr 0 {vdd}
VDDD vddd 0 {vddd}
VOUT vout 0 {vout}

* BIAS
XBGR vdda_bgr 0 vref gbias gbias ibosc ibton ibz ibc ibpsw merrin_bgr
XDOSC ibosc ibosc 0 0 sg13_hv_nmos w=2u l=10u
XDTON ibton ibton 0 0 sg13_hv_nmos w=2u l=10u
XDPSW ibpsw ibpsw 0 0 sg13_hv_nmos w=2u l=10u
XCW1 ibz 0 cparasitic c=15f
XCW2 ibc 0 cparasitic c=15f

* OFF PHASE, ARMED
* LX1 is a source, so the trip is read against the replica's own drop rather than a current.
VEN zcd_en 0 {vddd}
VFL ton_flag 0 {vddd}
VPH ph_off 0 {vddd}
VS2 s2g 0 {vdd}
VLX lx1 0 -0.05

XZLS vdda vddd 0 vout lx1 s2g 0 zcd_en armb ibz outa outb merrin_zls
XZCMP vdda vddd 0 outa outb zcd_en ton_flag ph_off s2g ibc zc zcd armb merrin_zcmp
CZC zc 0 20f

* TRIP
* LX1 is stepped up through the trip. The follower gates cross where LX1 plus the replica's drop is zero,
* so the path's offset is the gate difference at the trip, referred to the follower gates.
.control
save v(lx1) v(xzcmp.x2) v(xzls.gatea) v(xzls.gateb)
dc vlx -0.12 -0.02 0.1m
let vgate = v(xzls.gatea)-v(xzls.gateb)
meas dc vgate_trip find vgate when v(xzcmp.x2)=1.0 fall=1
let offset_mv = 1000*vgate_trip
print offset_mv
.endc

.end
