* SUPPLIES
Vdda vdda 0 {vdd}
Vdrv vdrv 0 {vdd}
Vddd vddd 0 {vddd}

* RECTIFIER
* A Thevenin source at vsrc, twice V_in for the efficiency benches and V_in itself, stiff, for the drift bench
Vrect rect 0 {vsrc}
Rsource rect vinr {rs}
Creservoir vinr 0 10n
Vmeas_in vinr vin 0

* INDUCTOR AND STORAGE
Vl lx1 lmid 0
Lmain lmid lres 220u
Rcoil lres lx2 21.1
Vcap vout vstore 0
Cstore vstore 0 10u

* CONTROLS
* EN rises after the operating point so that the sequencer leaves reset from a known state.
Ven en_s 0 pwl(0 0 1u 0 1.002u {vddd})
Ren en_s en 1k
Vhp hp_s 0 {vddd*hp}
Rhp hp_s hp 1k

* FREQUENCY CODE
Vf0 f0_s 0 {vddd*(floor(code/1)-2*floor(code/2))}
Vf1 f1_s 0 {vddd*(floor(code/2)-2*floor(code/4))}
Vf2 f2_s 0 {vddd*(floor(code/4)-2*floor(code/8))}
Vf3 f3_s 0 {vddd*(floor(code/8)-2*floor(code/16))}
Vf4 f4_s 0 {vddd*(floor(code/16)-2*floor(code/32))}
Vf5 f5_s 0 {vddd*(floor(code/32)-2*floor(code/64))}
Vf6 f6_s 0 {vddd*(floor(code/64)-2*floor(code/128))}
Vf7 f7_s 0 {vddd*(floor(code/128)-2*floor(code/256))}
Vf8 f8_s 0 {vddd*(floor(code/256)-2*floor(code/512))}
Rf0 f0_s f0 1k
Rf1 f1_s f1 1k
Rf2 f2_s f2 1k
Rf3 f3_s f3 1k
Rf4 f4_s f4 1k
Rf5 f5_s f5 1k
Rf6 f6_s f6 1k
Rf7 f7_s f7 1k
Rf8 f8_s f8 1k

Xdut vin lx1 lx2 vout vdda vdrv vddd 0 en hp f0 f1 f2 f3 f4 f5 f6 f7 f8 merrin

* The oscillator starts discharging from just above its low level. Its direction state is set for the operating point,
* because its only DC solution is the balance of its loop with the ramp still, a point that noise would leave at once.
.ic v(vinr)={vin} v(vstore)={vout} v(xdut.xosc.down)={vddd} v(xdut.xosc.up)=0 v(xdut.xosc.ramp)=0.3
