.subckt merrin_zcmp VDDA VDDD VSS INP INN ZCD_EN S2G IB ZC ZCD

* ENABLE AND S2 GATE SENSE
XLS VDDA VDDD VSS ZCD_EN en enb merrin_lvlup
XMS1 s2gb S2G VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMS2 s2gb S2G VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u
XMS3 s2gh s2gb VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMS4 s2gh s2gb VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u

* HOLD, NAND OF ENABLE AND S2 GATE
XMN1 hold en hn VSS sg13_hv_nmos w=1u l=0.45u
XMN2 hn s2gh VSS VSS sg13_hv_nmos w=1u l=0.45u
XMN3 hold en VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u
XMN4 hold s2gh VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u
XMN5 run hold VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMN6 run hold VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u

* BLANKING
* x1 stays reset for about 30 ns after S2 turns on, while the adaptive tail settles.
* The load mirror lags a rising tail, which would otherwise lift x1 and trip early at low V_out.
XRD run rundl VSS rhigh w=0.5u l=100u
XCD rundl VSS cap_cmim w=5u l=5u
* The pull-up is fed from a 1 uA source, because rundl crosses the threshold slowly.
* The pull-down is not, so blank ends as soon as rundl passes the NMOS threshold.
XMD1 blank rundl VSS VSS sg13_hv_nmos w=1u l=0.45u
XMD2 blank rundl blp VDDA sg13_hv_pmos w=1u l=0.4u
XMD3 blp pbias VDDA VDDA sg13_hv_pmos w=2u l=1u

* BIAS
XMB0 IB IB VSS VSS sg13_hv_nmos w=2u l=10u
XMB1 pbias IB VSS VSS sg13_hv_nmos w=1u l=10u           ; 25 nA, runs always
* At 10 nA the tail gates recovered from each enable edge over several periods, so the first cycles after a
* start tripped up to 17% early at ff_hot. The line capacitor holds them through the edge at 25 nA.
XMB2 pbias pbias VDDA VDDA sg13_hv_pmos w=1u l=20u
XCB pbias VDDA cap_cmim w=20u l=20u

* CLAMP REFERENCE
XMC0 clref pbias VDDA VDDA sg13_hv_pmos w=2u l=20u       ; 50 nA while enabled
XMC0S vclamp enb clref VDDA sg13_hv_pmos w=1u l=0.4u
XMC1 vclamp vclamp vc1 VSS sg13_hv_nmos w=2u l=1u
XMC2 vc1 vc1 VSS VSS sg13_hv_nmos w=2u l=1u
XMC3 vclamp enb VSS VSS sg13_hv_nmos w=0.6u l=0.45u

* INPUT STAGE
* The tail stays on for the whole enable window because a tail step at the S2 edge kicks the
* follower outputs through the pair's gate capacitance and trips the stage through the load mirror lag.
XMT0 tail0 pbias VDDA VDDA sg13_hv_pmos w=3.2u l=2u      ; 0.8 uA
XMT0S tail enb tail0 VDDA sg13_hv_pmos w=2u l=0.4u
XM1 d1 INP tail tail sg13_hv_pmos w=25u l=2u             ; matches XM2 and XM2B together
XM2 x1 INN tail tail sg13_hv_pmos w=20u l=2u
XM2B fb INN tail tail sg13_hv_pmos w=5u l=2u              ; feedback tap, a fifth of the INN side
XM3 d1 d1 VSS VSS sg13_hv_nmos w=2.5u l=2u
XM4 x1 d1 VSS VSS sg13_hv_nmos w=2u l=2u

* X1 CLAMP AND RESET
* x1 is clamped a little below the trip level of XM5 to keep its swing at the crossing small.
XMCL VDDA vclamp x1 VSS sg13_hv_nmos w=3u l=1u
XMRX x1 blank rx VSS sg13_hv_nmos w=1u l=0.45u
XMRX2 rx IB VSS VSS sg13_hv_nmos w=2u l=10u               ; 50 nA against the clamp

* ADAPTIVE TAIL
* The tail gets seven times the tap current, a loop gain of 0.7 at balance, so the tail climbs as INP nears INN.
* Keep the gain well below 1 because a loop that runs away before the crossing lifts x1 through the mirror lag.
* The sink mirror of IB caps the boost at 7 uA.
XMF1 fb fb VSS VSS sg13_hv_nmos w=1u l=1u
XMF2 pboost fb flim VSS sg13_hv_nmos w=1u l=1u
XMF2S flim run flims VSS sg13_hv_nmos w=1u l=0.45u
XMF5 flims IB VSS VSS sg13_hv_nmos w=40u l=10u            ; 1 uA cap
XMF3 pboost pboost VDDA VDDA sg13_hv_pmos w=1u l=1u
XMF4 tail pboost bsrc VDDA sg13_hv_pmos w=7u l=1u        ; 7x
XMF4S bsrc enb VDDA VDDA sg13_hv_pmos w=4u l=0.4u        ; XMF4 leaked 11 nA while disabled

* GAIN STAGE
* XM5 is cut off with run, so the preset never fights it while x1 is still high after the trip.
XM5 x2 x1 x5s VSS sg13_hv_nmos w=2u l=1u
XM5S x5s run VSS VSS sg13_hv_nmos w=2u l=0.45u
XM6 x2s pbias VDDA VDDA sg13_hv_pmos w=4u l=20u          ; 100 nA
XM6S x2 hold x2s VDDA sg13_hv_pmos w=2u l=0.4u
XM6P x2 s2gh VDDA VDDA sg13_hv_pmos w=1u l=0.4u          ; x2 preset high until S2 is on

* EDGE STAGES
* Two current-starved inverters give the logic below a defined edge of about 2 V/ns.
* Their current is capped by the sources, so no gate conducts more while x2 crosses slowly.
XM7 x3p pbias VDDA VDDA sg13_hv_pmos w=20u l=0.5u        ; about 20 uA
XM7A x3 x2 x3p VDDA sg13_hv_pmos w=2u l=0.4u
XM7B x3 x2 x3n VSS sg13_hv_nmos w=1u l=0.45u
XM8 x3n IB VSS VSS sg13_hv_nmos w=20u l=0.5u             ; about 20 uA
XM9 x4p pbias VDDA VDDA sg13_hv_pmos w=20u l=0.5u
XM9A x4 x3 x4p VDDA sg13_hv_pmos w=2u l=0.4u
XM9B x4 x3 x4n VSS sg13_hv_nmos w=1u l=0.45u
XM10 x4n IB VSS VSS sg13_hv_nmos w=20u l=0.5u

* OUTPUTS
* The pull-up of the NOR is fed from a 10 uA source to bound its crowbar current while x4 swings.
XMO0 zc0 pbias VDDA VDDA sg13_hv_pmos w=10u l=0.5u        ; about 10 uA
XMO1 zc1 x4 zc0 VDDA sg13_hv_pmos w=3u l=0.4u
XMO2 zc2 enb zc1 VDDA sg13_hv_pmos w=3u l=0.4u
XMO3 zcr s2gb zc2 VDDA sg13_hv_pmos w=3u l=0.4u
XMO4 zcr x4 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMO5 zcr enb VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMO6 zcr s2gb VSS VSS sg13_hv_nmos w=0.6u l=0.45u

* OUTPUT LATCH
* The trip opens S2, which re-arms the hold and ends the raw pulse within a few ns, so ZC is latched
* from its first rising edge until ZCD_EN falls.
XMQ1 q1 enb VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMQ2 ZC zcqb q1 VDDA sg13_hv_pmos w=1u l=0.4u
XMQ3 ZC enb VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMQ4 ZC zcqb VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMQ5 q2 zcr VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u
XMQ6 zcqb ZC q2 VDDA sg13_hv_pmos w=0.6u l=0.4u
XMQ7 zcqb zcr VSS VSS sg13_hv_nmos w=1u l=0.45u
XMQ8 zcqb ZC VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMO7 zcb ZC VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMO8 zcb ZC VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u
XMO9 ZCD zcb VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMO10 ZCD zcb VDDD VDDD sg13_hv_pmos w=2u l=0.4u
.ends
