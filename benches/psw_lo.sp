Merrin converter at the 10 uW point, short run from a preset storage voltage
.include ../spice/merrin.spice
.param vdd=3.3 vddd=1.2
.param vin=0.5 vsrc={2*vin} rs=25.25k vout=0.5 hp=0 code=36 period=11.11u periods=24
.include rig.spice

* Idle stretches take steps of up to 20 ns, which converge with a charge tolerance of 1e-16.
.option chgtol=1e-16
.param count={periods}
.csparam stop={1.5u + count*period}
.csparam window={2*period}
.csparam rsource={rs}
.control
save v(vin) i(vmeas_in) v(vinr) v(vout) i(vcap) v(vdrv) i(vdrv) v(vdda) i(vdda) v(vddd) i(vddd) v(lx1) v(lx2) i(vl) v(xdut.clk) v(xdut.ph_on) v(xdut.ph_off) v(xdut.zcd)
tran 1n $&stop 0 20n
set filetype=binary
write psw_lo.raw

* FIGURES OVER THE LAST TWO PERIODS
let t_end = $&stop
let t_from = t_end - $&window
let p_out = v(vout)*i(vcap)
let p_drv = v(vdrv)*(-i(vdrv))
meas tran e_out integ p_out from=$&t_from to=$&t_end
meas tran e_drv integ p_drv from=$&t_from to=$&t_end
meas tran vout_start find v(vout) at=0
meas tran vout_end find v(vout) at=$&t_end
let eff_pct = 100*(e_out - e_drv)/(v(vin)[0]*v(vin)[0]/$&rsource*$&window)
let edrv_pj = e_drv/2*1e12
echo "eff_pct = $&eff_pct"
echo "edrv_pj = $&edrv_pj"
echo "vout_start_v = $&vout_start"
echo "vout_end_v = $&vout_end"
.endc
