Merrin input resistance at the 0.74 mW point from a stiff source, at the run's condition and at 27 C and 3.3 V
.include ../spice/merrin.spice
.param vdd=3.3 vddd=1.2
.param vin=1.3 vsrc=1.3 rs=1 vout=2.5 hp=1 code=400
.include rig.spice

* Trapezoidal steps of up to 1 ns. KLU fails the operating point at ss_cold.

.control
save v(vin) i(vmeas_in) v(vinr) v(vout) v(xdut.clk)
set filetype=binary
tran 0.5n 8.3u 0 1n
write rin_own.raw
rusage trantime tranpoints accept rejected

* REFERENCE CONDITION
alterparam vdd=3.3
reset
* The temperature takes effect only when set after the reset, and the reset also clears the saved vectors.
option temp=27
save v(vin) i(vmeas_in) v(vinr) v(vout) v(xdut.clk)
tran 0.5n 8.3u 0 1n
write rin_ref.raw
rusage trantime tranpoints accept rejected
.endc
