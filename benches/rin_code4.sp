Merrin input resistance at code 4 from the timing blocks, at the run's condition and at 27 C and 3.3 V
.param vdd=3.3 vddd=1.2 code=4 lmain=220u
.include ../spice/bgr.spice
.include ../spice/osc.spice
.include ../spice/ton.spice

* SUPPLIES
VSUPA vdda 0 {vdd}
VSUPD vddd 0 {vddd}
VGND vss 0 0

* REFERENCE
Xbgr vdda vss vref gbias gbias ibosc ibton ibzls ibzcmp ibpsw merrin_bgr
XDZLS ibzls ibzls vss vss sg13_hv_nmos w=1u l=4u
XDZCMP ibzcmp ibzcmp vss vss sg13_hv_nmos w=1u l=4u
XDPSW ibpsw ibpsw vss vss sg13_hv_nmos w=1u l=4u

* CODE 4
Rf2 vddd f2 1k
Rf0 vss f0 1k
Rf1 vss f1 1k
Rf3 vss f3 1k
Rf4 vss f4 1k
Rf5 vss f5 1k
Rf6 vss f6 1k
Rf7 vss f7 1k
Rf8 vss f8 1k

* OSCILLATOR
XOSC vdda vddd vss vref ibosc f0 f1 f2 f3 f4 f5 f6 f7 f8 clk merrin_osc
XLN load clk vss vss sg13_lv_nmos w=0.74u l=0.13u
XLP load clk vddd vddd sg13_lv_pmos w=1.12u l=0.13u
XCWC clk vss cparasitic c=10f
.ic v(xosc.down)={vddd} v(xosc.up)=0 v(xosc.ramp)=0.3

* ON-TIME GENERATOR
* Three TON_EN pulses, each high past the slow corner's on-time, because nothing here ends it on TON_DONE.
VEN ensrc vss pwl(0 0 2u 0 2.0002u {vddd} 2.64u {vddd} 2.6402u 0 7u 0 7.0002u {vddd} 7.64u {vddd} 7.6402u 0
+ 12u 0 12.0002u {vddd} 12.64u {vddd} 12.6402u 0)
REN ensrc ton_en 1k
XTON vdda vddd vss vref ibton ton_en ton_done merrin_ton
XTLN loadt ton_done vss vss sg13_lv_nmos w=0.74u l=0.13u
XTLP loadt ton_done vddd vddd sg13_lv_pmos w=1.12u l=0.13u
XCWD ton_done vss cparasitic c=8f
XCWE ton_en vss cparasitic c=8f
XCWR vref vss cparasitic c=20f

.control
* R_in = 2 L / (ton^2 f), ton from the third pulse (fine steps) and f from the second and
* third clock periods (20 ns steps, after the pulses)
tran 1n 13.5u 0 2n
let half = v(vddd)[0]/2
meas tran ton trig v(ton_en) val=$&half rise=3 targ v(ton_done) val=$&half rise=3
tran 20n 330u 0 20n
let half = v(vddd)[0]/2
meas tran period trig v(clk) val=$&half rise=2 targ v(clk) val=$&half rise=3

* REFERENCE CONDITION
alterparam vdd=3.3
reset
option temp=27
tran 1n 13.5u 0 2n
let half = v(vddd)[0]/2
meas tran ton trig v(ton_en) val=$&half rise=3 targ v(ton_done) val=$&half rise=3
tran 20n 330u 0 20n
let half = v(vddd)[0]/2
meas tran period trig v(clk) val=$&half rise=2 targ v(clk) val=$&half rise=3

let rin_own_ohm = 2*220u*tran2.period/tran1.ton^2
let rin_ref_ohm = 2*220u*tran4.period/tran3.ton^2
let ton_own_ns = tran1.ton*1e9
let f_own_khz = 1e-3/tran2.period
let drift_pct = 100*(rin_own_ohm/rin_ref_ohm - 1)
print rin_own_ohm rin_ref_ohm ton_own_ns f_own_khz drift_pct
.endc

.end
