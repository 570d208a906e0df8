Merrin converter at the 0.74 mW point, 100 cycles
.include ../spice/merrin.spice
.param vdd=3.3 vddd=1.2
.param vin=1.3 vsrc={2*vin} rs=2273 vout=2.5 hp=1 code=400 periods=107
.include rig.spice

* Steps of at most 0.5 ns. With 1 ns a run at tt stopped at a clock edge after 24 us.
.param count={periods}
.csparam stop={1u + count/(code*2.5k)}

.control
save v(vin) i(vmeas_in) v(vinr) v(vout) i(vcap) v(vdrv) i(vdrv) v(vdda) i(vdda) v(vddd) i(vddd) v(lx1) v(lx2) i(vl) v(xdut.clk) v(xdut.ph_on) v(xdut.ph_off) v(xdut.zcd)
tran 0.5n $&stop 0 0.5n
set filetype=binary
write conv_hi.raw
rusage trantime tranpoints accept rejected
.endc
