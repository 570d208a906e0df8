Merrin converter at the 1 uW point, 40 cycles
.include ../spice/merrin.spice
.param vdd=3.3 vddd=1.2
.param vin=0.4 vsrc={2*vin} rs=151.5k vout=2.0 hp=0 code=6
.include rig.spice

* Idle stretches take steps of up to 100 ns, which converge with a charge tolerance of 1e-16.
.option chgtol=1e-16
.control
save v(vin) i(vmeas_in) v(vinr) v(vout) i(vcap) v(vdrv) i(vdrv) v(vdda) i(vdda) v(vddd) i(vddd) v(lx1) v(lx2) i(vl) v(xdut.clk) v(xdut.ph_on) v(xdut.ph_off) v(xdut.zcd)
tran 1n 2.75m 0 100n
set filetype=binary
write conv_1u.raw
rusage trantime tranpoints accept rejected
.endc
