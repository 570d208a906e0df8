Merrin reference start-up from a 10 us supply ramp

.param vdd=3.3 vddd=1.2
.include ../spice/bgr.spice
.option method=gear reltol=1e-4

* SUPPLY
VSUP supply 0 pwl(0 0 10u {vdd})
RSUP supply vdda 10
VGND vss 0 0

* BANDGAP
XBGR vdda vss vref bias bias ibosc ibton ibzls ibzcmp ibpsw merrin_bgr

* LOADS
XDOSC ibosc ibosc vss vss sg13_hv_nmos w=1u l=4u
VSENSE ibton tonload 0
XDTON tonload tonload vss vss sg13_hv_nmos w=1u l=4u
XDZLS ibzls ibzls vss vss sg13_hv_nmos w=1u l=4u
XDZCMP ibzcmp ibzcmp vss vss sg13_hv_nmos w=1u l=4u
XDPSW ibpsw ibpsw vss vss sg13_hv_nmos w=1u l=4u
XGREF vss vref vss vss sg13_hv_nmos w=2u l=1u

.tran 50n 300u 0 200n

.control
run
meas tran vref_v find v(vref) at=300u
meas tran ib_a find i(vsense) at=300u
meas tran ivdda_a avg i(vsup) from=250u to=300u
let outside = (abs(v(vref)/vref_v - 1) gt 0.01) + (abs(i(vsense)/ib_a - 1) gt 0.01)
let late = time*(outside gt 0)
let startup_us = vecmax(late)*1e6
let ib_na = ib_a*1e9
let ivdda_na = -ivdda_a*1e9
print startup_us vref_v ib_na ivdda_na
.endc

.end
