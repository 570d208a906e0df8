merrin zero-current core, drawn cells on the inductor's own ramp
.param vdd=3.3 vddd=1.2
.param vout=3.0 vin=0.5
.param tstart=50n ton=440n tdead=5n tperiod=11.1u
* The enable outlasts the off phase at low V_out, 1 mA of peak at least.
.param tenable={max(750n, 550n+264n/vout)}
.param toff={tstart+450n}
.param twindow={tenable+300n}
.option method=gear reltol=1e-4

.include ../spice/bgr.spice
* The reference is bench circuitry here, as S1 to S4 are, because it is not drawn.
.include ../spice/lvlup.spice
.include ../spice/zls.spice
.include ../spice/zcmp.spice

* SUPPLIES
VDDZ vdda_zls 0 {vdd}
VDDC vdda_zcmp 0 {vdd}
VDRV vdrv 0 {vdd}
VDDD vddd 0 {vddd}
VDDDZ vddd_zcd 0 {vddd}
VDDB vdda_bgr 0 {vdd}
VOUT vout 0 {vout}
VIN vin 0 {vin}

* BIAS
* The reference has its own supply so that each block's VDDA current is read alone.
XBGR vdda_bgr 0 vref gbias gbias ibosc ibton ibz ibc ibpsw merrin_bgr
VIBZ ibz ib_zls 0
VIBC ibc ib_zcmp 0
XDOSC ibosc ibosc 0 0 sg13_hv_nmos w=2u l=10u
XDTON ibton ibton 0 0 sg13_hv_nmos w=2u l=10u
XDPSW ibpsw ibpsw 0 0 sg13_hv_nmos w=2u l=10u
XCW1 ib_zls 0 cparasitic c=15f
XCW2 ib_zcmp 0 cparasitic c=15f
XCW3 vref 0 cparasitic c=20f

* ENABLE AND PHASES
VEN en_src 0 pulse(0 {vddd} {tstart} 2n 2n {tenable} 1)
REN en_src zcd_en 1k
VON on_src 0 pulse(0 {vdd} {tstart+10n} 1n 1n {ton-2n} 1)
* S4 sees the full VDD gate drive at every V_out, as the ideal switch did.
VS4 s4_gate 0 pulse({vout-vdd} {vout} {tstart+10n} 1n 1n {ton-2n} 1)
VOFFN offn_src 0 pulse({vdd} 0 {toff+tdead} 2n 2n 1 1)
ROFFN offn_src offn 1k
* The on-time flag leads the end of the on phase by 30 ns and falls with TON_EN.
VFLAG flag_src 0 pulse(0 {vddd} {toff-30n} 1n 1n 40n 1)
RFLAG flag_src ton_flag 1k

* POWER STAGE
* Kit switches driven straight from the bench stand in for the power stage's S1, S3 and S4.
* S2 is the power stage's low-power half, which the replica is scaled from.
XS1 lx1 on_src vin 0 sg13_hv_nmos w=200u l=0.45u ng=20
XS3 lx2 on_src 0 0 sg13_hv_nmos w=200u l=0.45u ng=20
XS4 lx2 s4_gate vout vout sg13_hv_pmos w=300u l=0.45u ng=30
L1 lx1 lxm 220u
RL lxm lxi 21.1
VIL lxi lx2 0
XS2 lx1 s2g 0 0 sg13_hv_nmos w=13u l=0.45u ng=2
CLX1 lx1 0 1p
CLX2 lx2 0 1p
XS5 lx1 q lx2 0 sg13_hv_nmos w=5u l=0.45u

* S2 TURN-OFF LATCH AND DRIVER
XL1 q offn qb vdrv 0 merrin_bench_nor
XL2 qb zc q vdrv 0 merrin_bench_nor
XL3 gd q offn vdrv 0 merrin_bench_nor
RG gd s2g 1k

* PH_OFF
* High from S2's turn-on to the trip, as the sequencer clears it on ZC.
XPH1 ph_off q offn vddd 0 merrin_bench_nor

.subckt merrin_bench_nor y a b vdd vss
XP1 m a vdd vdd sg13_hv_pmos w=8u l=0.4u
XP2 y b m vdd sg13_hv_pmos w=8u l=0.4u
XN1 y a vss vss sg13_hv_nmos w=2u l=0.45u
XN2 y b vss vss sg13_hv_nmos w=2u l=0.45u
.ends

* BLOCKS UNDER TEST
XZLS vdda_zls vddd_zcd 0 vout lx1 s2g 0 zcd_en armb ib_zls outa outb merrin_zls
XZCMP vdda_zcmp vddd_zcd 0 outa outb zcd_en ton_flag ph_off s2g ib_zcmp zc zcd armb merrin_zcmp

* LOADS
CZC zc 0 20f
XCWA armb 0 cparasitic c=5f
XLP zcdl zcd vddd vddd sg13_lv_pmos w=1.12u l=0.13u
XLN zcdl zcd 0 0 sg13_lv_nmos w=0.74u l=0.13u

.tran 0.1n {tstart+tperiod}

* FIGURES
.meas tran ipk max i(vil) from={toff-20n} to={toff+5n}
.meas tran ts2on when v(s2g)={vdd/2} rise=1 td={toff}
.meas tran ts2off when v(s2g)={vdd/2} fall=1 td={toff+tdead+5n}
.meas tran ires find i(vil) when v(s2g)={vdd/2} fall=1 td={toff+tdead+5n}
.meas tran residual_pct param='100*ires/ipk'

* SUPPLY CURRENT OF BOTH CELLS
* Mean over one whole 90 kHz period from the enable, so the edges and the recovery of the bias lines count
.meas tran qa1 integ i(vddz) from={tstart} to={tstart+tperiod}
.meas tran qa2 integ i(vddc) from={tstart} to={tstart+tperiod}
.meas tran qd integ i(vdddz) from={tstart} to={tstart+tperiod}
.meas tran zcd_na param='-1e9*(qa1+qa2+qd)/tperiod'

* LOOP DELAY
* From the replica's last crossing (the follower gates equal) before the current's zero to S2's gate falling
* through half its swing. The gates also cross at S2's turn-on, as they leave the hold.
.meas tran trep when v(xzls.gatea)=v(xzls.gateb) rise=last from={toff+tdead+2n} to={toff+tdead+211n/vout}
.meas tran loop_ns param='(ts2off-trep)*1e9'
.meas tran irep find i(vil) when v(xzls.gatea)=v(xzls.gateb) rise=last from={toff+tdead+2n} to={toff+tdead+211n/vout}
.meas tran lead_ns param='1e9*irep*220u/vout'

.end
