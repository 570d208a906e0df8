merrin_psw block bench
.include ../spice/psw.spice
.option method=gear reltol=1e-4

.param vdd=3.3 vddd=1.2
.param vin=0.5 rsrc=25.25k vout=2.0 hp=0 period=11.1u ton=440n toff=110n
.param tstart=100n

* SUPPLIES
VDRV vdrv 0 {vdd}
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IIB vdda ib 50n

* INPUT SOURCE AND RESERVOIR
VTH vth 0 {2*vin}
RTH vth vin {rsrc}
CIN vin 0 10n ic={vin}

* INDUCTOR AND STORAGE CAPACITOR
LL lx1 lmid 220u
RL lmid lsense 21.1
VL lsense lx2 0
COUT vout cout_meas 10u ic={vout}
VCO cout_meas 0 0

* PHASES FROM THE SEQUENCER
* PH_OFF falls 5 ns after ZC, as the sequencer clears it asynchronously.
VPON pon_src 0 pulse(0 {vddd} {tstart-1n} 2n 2n {ton-2n} {period})
RPON pon_src ph_on 1k
VPOFF poff_src 0 pulse(0 {vddd} {tstart+ton-1n} 2n 2n {toff+5n-2n} {period})
RPOFF poff_src ph_off 1k
VHP hp_src 0 {hp*vddd}
RHP hp_src hp 1k

* ZC is a pulse at the expected end of the off phase.
VZC zc_src 0 pulse(0 {vdd} {tstart+ton+toff-1n} 2n 2n 30n {period})
RZC zc_src zc 1k

* DEVICE UNDER TEST
XPSW vin lx1 lx2 vout vdrv vddd 0 hp ph_on ph_off zc ib s2g s2gh off_done merrin_psw

* ZERO-CURRENT REPLICA LOAD
XREP rep_drain s2g 0 0 sg13_hv_nmos w=4u l=0.45u
RREP vdda rep_drain 100k
CWS s2g 0 5f

.ic v(vin)={vin} v(vout)={vout}

.control
* LO POINT
tran 0.1n 55.6u 0 5n uic
let p_out = v(vout)*i(vco)
let p_drv = -v(vdrv)*i(vdrv)
let p_ddd = -v(vddd)*i(vddd)
meas tran e_out integ p_out from=11.2u to=55.6u
meas tran e_drv integ p_drv from=11.2u to=55.6u
meas tran e_ddd integ p_ddd from=11.2u to=55.6u
let diode = (v(lx1) lt -0.3) + (v(lx2) gt v(vout)+0.3)
meas tran t_diode integ diode from=11.2u to=55.6u
meas tran i_peak max i(vl) from=44.5u to=55.6u
let eff_pct = 100*(e_out - e_drv)/(9.9u*44.4u)
let diode_ns = t_diode/4*1e9
let edrv_pj = e_drv/4*1e12
let eddd_pj = e_ddd/4*1e12
let ipk_ma = i_peak*1e3
echo "eff_pct = $&eff_pct"
echo "diode_ns = $&diode_ns"
echo "edrv_pj = $&edrv_pj"
echo "eddd_pj = $&eddd_pj"
echo "ipk_ma = $&ipk_ma"

* HI POINT
alterparam vin=1.3
alterparam rsrc=2273
alterparam vout=2.5
alterparam hp=1
alterparam period=1u
alterparam toff=229n
reset
tran 0.1n 5.1u 0 2n uic
let p_out = v(vout)*i(vco)
let p_drv = -v(vdrv)*i(vdrv)
meas tran e_out integ p_out from=1.1u to=5.1u
meas tran e_drv integ p_drv from=1.1u to=5.1u
let diode = (v(lx1) lt -0.3) + (v(lx2) gt v(vout)+0.3)
meas tran t_diode integ diode from=1.1u to=5.1u
meas tran i_peak max i(vl) from=4.1u to=5.1u
let eff_hi_pct = 100*(e_out - e_drv)/(744u*4u)
let diode_hi_ns = t_diode/4*1e9
let edrv_hi_pj = e_drv/4*1e12
let ipk_hi_ma = i_peak*1e3
echo "eff_hi_pct = $&eff_hi_pct"
echo "diode_hi_ns = $&diode_hi_ns"
echo "edrv_hi_pj = $&edrv_hi_pj"
echo "ipk_hi_ma = $&ipk_hi_ma"
.endc

.end
