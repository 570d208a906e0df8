Merrin osc block bench

.param vdd=3.3 vddd=1.2
.param b0=0 b1=0 b2=1 b3=0 b4=0 b5=1 b6=0 b7=0 b8=0
.include ../spice/osc.spice
.option method=gear reltol=1e-4

* SUPPLIES
VSUPA vdda 0 {vdd}
VSUPD vddd 0 {vddd}
VGND vss 0 0

* STIMULUS
IBIAS vss ib 50n
VREFSRC refsrc vss 0.5
RREF refsrc vref 100k
VF0 f0 vss {b0*vddd}
VF1 f1 vss {b1*vddd}
VF2 f2 vss {b2*vddd}
VF3 f3 vss {b3*vddd}
VF4 f4 vss {b4*vddd}
VF5 f5 vss {b5*vddd}
VF6 f6 vss {b6*vddd}
VF7 f7 vss {b7*vddd}
VF8 f8 vss {b8*vddd}

* OSCILLATOR
XOSC vdda vddd vss vref ib f0 f1 f2 f3 f4 f5 f6 f7 f8 clk merrin_osc

* LOAD
* Clock input of one sg13g2 flip-flop
XLN load clk vss vss sg13_lv_nmos w=0.74u l=0.13u
XLP load clk vddd vddd sg13_lv_pmos w=1.12u l=0.13u

* The direction state is preset, because the operating point of an astable circuit is its unstable balance.
.ic v(xosc.down)={vddd} v(xosc.up)=0 v(xosc.ramp)=0.3

.control
* CODE 36
tran 5n 110u 0 20n
let half = v(vddd)[0]/2
meas tran pa when v(clk)=$&half rise=2
meas tran pb when v(clk)=$&half rise=6
meas tran ia avg i(vsupa) from=pa to=pb
meas tran idd avg i(vsupd) from=pa to=pb
let f36_khz = 4/(pb - pa)/1e3
let ivdda_na = -ia*1e9
let ivddd_na = -idd*1e9

* CODE 6
alterparam b2=1
alterparam b5=0
alterparam b1=1
reset
tran 20n 360u 0 100n
let half = v(vddd)[0]/2
meas tran pa when v(clk)=$&half rise=1
meas tran pb when v(clk)=$&half rise=4
let f6_khz = 3/(pb - pa)/1e3

* CODE 400
alterparam b1=0
alterparam b2=0
alterparam b4=1
alterparam b7=1
alterparam b8=1
reset
tran 1n 12u 0 2n
let half = v(vddd)[0]/2
meas tran pa when v(clk)=$&half rise=2
meas tran pb when v(clk)=$&half rise=10
let f400_khz = 8/(pb - pa)/1e3

let f36_khz = tran1.f36_khz
let f6_khz = tran2.f6_khz
let ivdda_na = tran1.ivdda_na
let ivddd_na = tran1.ivddd_na
print f6_khz f36_khz f400_khz ivdda_na ivddd_na
.endc

.end
