Merrin zero-current residual at the 10 uW point, the second cycle from the operating point
.include ../spice/merrin.spice
.param vdd=3.3 vddd=1.2
.param vin=0.5 vsrc={2*vin} rs=25.25k vout=3.0 hp=0 code=36
.include rig.spice

* Idle stretches take steps of up to 20 ns, which converge with a charge tolerance of 1e-16.
.option chgtol=1e-16
.control
* In ten samples at tt the first off phase after the operating point tripped up to 5 points of peak away from
* the second and third, which agreed within 0.1 point, so the script leaves the first out. The cause was not traced.
* The oscillator starts near its low level, so the second trip falls within 16 us at the slowest corner.
save i(vl) v(xdut.s2g) v(vinr) v(vout)
tran 1n 16.5u 0 20n
set filetype=binary
write zcd.raw
.endc
