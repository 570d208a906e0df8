Merrin converter at the 0.74 mW point, 100 cycles
.include ../spice/merrin.spice
.param vdd=3.3 vddd=1.2
.param vin=1.3 vsrc={2*vin} rs=2273 vout=2.5 hp=1 code=400
.include rig.spice

* The hi point's fast edges stop the default solver with "timestep too small", and KLU with 0.5 ns steps does not.
.option klu

.control
save v(vin) i(vmeas_in) v(vinr) v(vout) i(vcap) v(vdrv) i(vdrv) v(vdda) i(vdda) v(vddd) i(vddd) v(lx1) v(lx2) i(vl) v(xdut.clk) v(xdut.ph_on) v(xdut.ph_off) v(xdut.zcd)
tran 0.5n 108u 0 0.5n
set filetype=binary
write conv_hi.raw
.endc
