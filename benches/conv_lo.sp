Merrin converter at the 10 uW point, 100 cycles
.include ../spice/merrin.spice
.param vdd=3.3 vddd=1.2
.param vin=0.5 vsrc={2*vin} rs=25.25k vout=2.0 hp=0 code=36 periods=130
.include rig.spice

* Idle stretches take steps of up to 20 ns, which converge with a charge tolerance of 1e-16.
.option chgtol=1e-16
.param count={periods}
.csparam stop={1u + count/(code*2.5k)}
.control
save v(vin) i(vmeas_in) v(vinr) v(vout) i(vcap) v(vdrv) i(vdrv) v(vdda) i(vdda) v(vddd) i(vddd) v(lx1) v(lx2) i(vl) v(xdut.clk) v(xdut.ph_on) v(xdut.ph_off) v(xdut.zcd)
tran 1n $&stop 0 20n
set filetype=binary
write conv_lo.raw
rusage trantime tranpoints accept rejected
.endc
