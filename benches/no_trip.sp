Merrin with a zero-current comparator that never trips, 10 uW point
.param vdd=3.3 vddd=1.2
.param vin=0.5 rs=25.25k vout=2.0 hp=0 code=36
.include ../spice/bgr.spice
.include ../spice/osc.spice
.include ../spice/ton.spice
.include ../spice/psw.spice
.include ../build/seq/merrin_seq.spice

* SUPPLIES AND EXTERNAL PARTS
Vdda vdda 0 {vdd}
Vdrv vdrv 0 {vdd}
Vddd vddd 0 {vddd}
Vrect rect 0 {2*vin}
Rsource rect vin {rs}
Creservoir vin 0 10n
Vl lx1 lmid 0
Lmain lmid lres 220u
Rcoil lres lx2 21.1
Cstore vout 0 10u
Ven en_s 0 pwl(0 0 1u 0 1.002u {vddd})
Ren en_s en 1k

* CODE 36 AND LOW-POWER SWITCHES
Vone one 0 {vddd}
Rf2 one f2 1k
Rf5 one f5 1k
Rzero zero 0 1k

* THE CONVERTER WITHOUT ITS ZERO-CURRENT PATH
* zc and its logic copy are held low through 1 kOhm, as a comparator stuck low would hold them.
Xbgr vdda 0 vref gbias gbias ibosc ibton ibzls ibzcmp ibpsw merrin_bgr
Xosc vdda vddd 0 vref ibosc zero zero f2 zero zero f5 zero zero zero clk merrin_osc
Xton vdda vddd 0 vref ibton ton_en ton_done merrin_ton
Xpsw vin lx1 lx2 vout vdrv vddd 0 zero ph_on ph_off zc ibpsw s2g s2gh off_done merrin_psw
Xseq en clk ton_done zcd ph_on ph_off ton_en zcd_en off_done vddd 0 merrin_seq
Rzc zc 0 1k
Rzcd zcd 0 1k
Xload_zls ibzls ibzls 0 0 sg13_hv_nmos w=1u l=4u
Xload_zcmp ibzcmp ibzcmp 0 0 sg13_hv_nmos w=1u l=4u

* The oscillator latch is set for the operating point, which the simulator would otherwise find balanced with the ramp still.
.ic v(vout)={vout} v(vin)={vin} v(xosc.down)={vddd} v(xosc.up)=0 v(xosc.ramp)=0.3
.control
save v(vout) i(vl) v(lx1) v(ph_off) v(ph_on) v(clk) v(off_done) v(xpsw.rise) v(xpsw.rev_b) v(s2g)
tran 1n 36u
set filetype=binary
write no_trip.raw
meas tran vout_start find v(vout) at=1u
meas tran vout_end find v(vout) at=36u
meas tran il_min min i(vl) from=1u to=36u
meas tran il_max max i(vl) from=1u to=36u
let lost_nj = 0.5*10u*(vout_start^2 - vout_end^2)*1e9
print lost_nj

* LAST WHOLE MISSED TRIP
* The current at the fall of PH_OFF, against the peak of the on phase before it.
meas tran t_end when v(ph_off)=0.6 fall=last
meas tran t_start when v(ph_off)=0.6 rise=last
let t_peak_from = t_start - 600n
meas tran ipk_ma max i(vl) from=$&t_peak_from to=$&t_start
meas tran iend_ma find i(vl) at=$&t_end
let reverse_pct = -100*iend_ma/ipk_ma
let off_ns = (t_end - t_start)*1e9
echo "reverse_pct = $&reverse_pct"
echo "off_ns = $&off_ns"
echo "lost_nj = $&lost_nj"
.endc
