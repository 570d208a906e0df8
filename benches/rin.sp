Merrin input resistance at the 0.74 mW point, 20 cycles at the run's condition and at 27 C and 3.3 V
.include ../spice/merrin.spice
.param vdd=3.3 vddd=1.2
.param vin=1.3 rs=2273 vout=2.5 hp=1 code=400
.include rig.spice

.control
save v(vin) i(vmeas_in) v(xdut.clk)
set filetype=binary
tran 0.5n 22.5u
write rin_own.raw

* REFERENCE CONDITION
alterparam vdd=3.3
option temp=27
reset
tran 0.5n 22.5u
write rin_ref.raw
.endc
