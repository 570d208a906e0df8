Merrin converter at the 10 uW point, short run from a preset storage voltage
.include ../spice/merrin.spice
.param vdd=3.3 vddd=1.2
.param vin=0.5 vsrc={2*vin} rs=25.25k vout=0.5 hp=0 code=36 period=11.11u periods=24
.include rig.spice

* Idle stretches take steps of up to 20 ns, which converge with a charge tolerance of 1e-16.
.option chgtol=1e-16
.param count={periods} cycle={period}
.csparam stop={1.5u + count*cycle}
.csparam rsource={rs}
.control
save v(vin) i(vmeas_in) v(vinr) v(vout) i(vcap) v(vdrv) i(vdrv) v(vdda) i(vdda) v(vddd) i(vddd) v(lx1) v(lx2) i(vl) v(xdut.clk) v(xdut.ph_on) v(xdut.ph_off) v(xdut.zcd) v(xdut.s2g) v(xdut.off_done) v(xdut.xpsw.rise) v(xdut.xpsw.rev_b)
tran 1n $&stop 0 20n
set filetype=binary
write psw_lo.raw

* FIGURES OVER THE LAST TWO WHOLE CYCLES
* The window runs between rising edges of PH_ON, two cycles apart as measured at the start. The
* oscillator's own period is 10 to 20% off the nominal one over corners, and a window of fixed length
* cuts an off phase in two.
meas tran t_first when v(xdut.ph_on)=0.6 rise=1
meas tran t_second when v(xdut.ph_on)=0.6 rise=2
meas tran t_to when v(xdut.ph_on)=0.6 rise=last
let t_back = t_to - 2.5*(t_second - t_first)
meas tran t_from when v(xdut.ph_on)=0.6 rise=1 td=$&t_back
let t_window = t_to - t_from
let p_out = v(vout)*i(vcap)
let p_drv = v(vdrv)*(-i(vdrv))
let p_in = v(vin)*i(vmeas_in)
meas tran e_out integ p_out from=$&t_from to=$&t_to
meas tran e_drv integ p_drv from=$&t_from to=$&t_to
meas tran e_in integ p_in from=$&t_from to=$&t_to
meas tran q_in integ i(vmeas_in) from=$&t_from to=$&t_to
meas tran vin_mean avg v(vin) from=$&t_from to=$&t_to
meas tran vout_start find v(vout) at=0
meas tran vout_end find v(vout) at=$&t_to

* The reservoir has not settled in a run this short, so its own energy would count as input. The figure is
* the conversion efficiency times the source's match to R_in, which is energy over available energy once settled.
let r_in = vin_mean*t_window/q_in
let match = 4*$&rsource*r_in/(($&rsource + r_in)*($&rsource + r_in))
let conv_pct = 100*(e_out - e_drv)/e_in
let eff_pct = match*conv_pct
let rin_kohm = r_in/1e3
let window_us = t_window*1e6
let edrv_pj = e_drv/2*1e12
echo "eff_pct = $&eff_pct"
echo "conv_pct = $&conv_pct"
echo "rin_kohm = $&rin_kohm"
echo "edrv_pj = $&edrv_pj"
echo "window_us = $&window_us"
echo "vout_start_v = $&vout_start"
echo "vout_end_v = $&vout_end"
.endc
