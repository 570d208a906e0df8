Merrin zero-current residual at the 10 uW point, the second cycle from the operating point
.include ../spice/merrin.spice
.param vdd=3.3 vddd=1.2
.param vin=0.5 vsrc={2*vin} rs=25.25k vout=3.0 hp=0 code=36
.include rig.spice

* Idle stretches take steps of up to 20 ns, which converge with a charge tolerance of 1e-16.
.option chgtol=1e-16
.control
* The first off phase after the operating point trips up to 5 points of peak away from the later ones,
* because the comparator's bias lines have not yet been through an enable edge, so the script leaves it out.
save i(vl) v(xdut.s2g) v(vinr) v(vout)
tran 1n 13.5u 0 20n
set filetype=binary
write zcd.raw
.endc
