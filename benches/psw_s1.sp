Power stage on phase at V_in 1.3 V with the high-power halves off, charge drawn per on phase
.param vdd=3.3 vddd=1.2
.param vin=1.3 vout=2.5 period=2u ton=440n toff=260n tstart=500n
.include ../spice/bgr.spice
.include ../spice/psw.spice

* SUPPLIES
Vdda vdda 0 {vdd}
Vdrv vdrv 0 {vdd}
Vddd vddd 0 {vddd}
Vin vin_s 0 {vin}
Vmeas vin_s vin 0
Cin vin 0 10n

* INDUCTOR AND STORAGE CAPACITOR
Vl lx1 lmid 0
Lmain lmid lres 220u
Rcoil lres lx2 21.1
Cstore vout 0 10u

* PHASES
* The off phase ends on a ZC pulse timed for V_out 2.5 V.
Vpon pon_s 0 pulse(0 {vddd} {tstart} 2n 2n {ton-2n} {period})
Rpon pon_s ph_on 1k
Vpoff poff_s 0 pulse(0 {vddd} {tstart+ton+2n} 2n 2n {toff} {period})
Rpoff poff_s ph_off 1k
Vzc zc_s 0 pulse(0 {vdd} {tstart+ton+toff-20n} 2n 2n 30n {period})
Rzc zc_s zc 1k
Rhp hp 0 1k
Cph_on ph_on 0 10f
Cph_off ph_off 0 10f

* BIAS AND DEVICE UNDER TEST
Xbgr vdda 0 vref gbias gbias ibosc ibton ibzls ibzcmp ibpsw merrin_bgr
Xload_osc ibosc ibosc 0 0 sg13_hv_nmos w=1u l=4u
Xload_ton ibton ibton 0 0 sg13_hv_nmos w=1u l=4u
Xload_zls ibzls ibzls 0 0 sg13_hv_nmos w=1u l=4u
Xload_zcmp ibzcmp ibzcmp 0 0 sg13_hv_nmos w=1u l=4u
Xpsw vin lx1 lx2 vout vdrv vddd 0 hp ph_on ph_off zc ibpsw s2g s2gh off_done merrin_psw
Xrep rep_drain s2g 0 0 sg13_hv_nmos w=4u l=0.45u
Rrep vdda rep_drain 100k

.ic v(vout)={vout} v(vin)={vin}
.control
save v(vin) i(vmeas) i(vl) v(lx1) v(lx2) v(ph_on)
tran 0.2n 4.4u
meas tran q_on integ i(vmeas) from=2.4u to=4.4u
meas tran i_peak max i(vl) from=2.4u to=4.4u
meas tran lx1_end find v(lx1) at=2.935u
let q_pc = q_on*1e12
let ipk_ma = i_peak*1e3
echo "q_pc = $&q_pc"
echo "ipk_ma = $&ipk_ma"
echo "lx1_end_v = $&lx1_end"
.endc
