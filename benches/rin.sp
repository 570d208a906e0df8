Merrin input resistance at the 0.74 mW point, 20 cycles at the run's condition and at 27 C and 3.3 V
.include ../spice/merrin.spice
.param vdd=3.3 vddd=1.2
.param vin=1.3 rs=2273 vout=2.5 hp=1 code=400
.include rig.spice

* Steps of up to 2 ns converge with a charge tolerance of 1e-15.
.option chgtol=1e-15

.control
save v(vin) i(vmeas_in) v(xdut.clk)
set filetype=binary
tran 0.5n 22.5u 0 2n
write rin_own.raw

* REFERENCE CONDITION
alterparam vdd=3.3
reset
* The temperature takes effect only when set after the reset.
option temp=27
tran 0.5n 22.5u 0 2n
write rin_ref.raw
.endc
