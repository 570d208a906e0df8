Merrin supply order with the storage capacitor at 3.0 V, VDDD last and then first
.include ../spice/merrin.spice
.param vdd=3.3 vddd=1.2
.param vin=0.5 rs=25.25k vout=3.0 hp=0 code=36
* 1 puts the logic rail 50 us after the analog rails, 0 puts it 50 us before them
.param logic_last=1

* SUPPLIES
* Each rail ramps in 10 us, the logic rail 50 us away from the others.
Vdda vdda 0 pwl(0 0 {10u+50u*(1-logic_last)} 0 {20u+50u*(1-logic_last)} {vdd})
Vdrv vdrv 0 pwl(0 0 {10u+50u*(1-logic_last)} 0 {20u+50u*(1-logic_last)} {vdd})
Vddd vddd 0 pwl(0 0 {10u+50u*logic_last} 0 {20u+50u*logic_last} {vddd})

* EXTERNAL PARTS
Vrect rect 0 {2*vin}
Rsource rect vin {rs}
Creservoir vin 0 10n
Vl lx1 lmid 0
Lmain lmid lres 220u
Rcoil lres lx2 21.1
Vcap vout vstore 0
Cstore vstore 0 10u

* CONTROLS
* EN stays low, so only the power-up defaults of the switches are seen.
Rhp hp 0 1k
Rf2 vddd f2 1k
Rf5 vddd f5 1k
Rzero zero 0 1k

Xdut vin lx1 lx2 vout vdda vdrv vddd 0 zero hp zero zero f2 zero zero f5 zero zero zero merrin

* The oscillator latch is set unbalanced, because the simulator would otherwise keep it balanced with the ramp still.
.ic v(vstore)={vout} v(vin)=0 v(xdut.xosc.down)={vddd} v(xdut.xosc.up)=0 v(xdut.xosc.ramp)=0.3
* Both runs start from the .ic values with every other node at 0 V. The operating point with all rails
* at 0 V does not converge, and a cold start is what this testbench models anyway.
.control
save v(vout) i(vcap) i(vl) v(vddd) v(vdda)
tran 2n 100u uic
meas tran charge_in_last integ i(vcap) from=0 to=100u
meas tran il_peak_last max i(vl) from=0 to=100u
meas tran il_low_last min i(vl) from=0 to=100u
alterparam logic_last=0
reset
tran 2n 100u uic
meas tran charge_in_first integ i(vcap) from=0 to=100u
meas tran il_peak_first max i(vl) from=0 to=100u
meas tran il_low_first min i(vl) from=0 to=100u
.endc
