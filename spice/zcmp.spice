.subckt merrin_zcmp VDDA VDDD VSS INP INN ZCD_EN TON_FLAG PH_OFF S2G IB ZC ZCD ARMB

* ENABLE
XLS VDDA VDDD VSS ZCD_EN en enb merrin_lvlup

* ARM, FROM THE ON-TIME FLAG OR PH_OFF
* Whichever comes first, so an off phase that the clock starts after a lost ton_done is still watched.
XMA1 an TON_FLAG VDDD VDDD sg13_hv_pmos w=2u l=0.4u
XMA2 armd PH_OFF an VDDD sg13_hv_pmos w=2u l=0.4u
XMA3 armd TON_FLAG VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMA4 armd PH_OFF VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XLA VDDA VDDD VSS armd ARMB arm merrin_lvlup

* S2 GATE SENSE
XMS1 s2gb S2G VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMS2 s2gb S2G VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u
XMS3 s2gh s2gb VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMS4 s2gh s2gb VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u

* RUN, ARMED AND S2 ON
XMN1 hold arm hn VSS sg13_hv_nmos w=1u l=0.45u
XMN2 hn s2gh VSS VSS sg13_hv_nmos w=1u l=0.45u
XMN3 hold arm VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u
XMN4 hold s2gh VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u
XMN5 run hold VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMN6 run hold VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u

* BLANKING
* The gain stage waits about 15 ns after S2 turns on, until the replica, followers and preamplifier
* have left the hold level. The pull-up is fed from a 1 uA source because rundl crosses slowly.
XRD run rundl VSS rhigh w=0.5u l=200u
XCD rundl VSS cap_cmim w=8u l=8u
XMD1 blank rundl VSS VSS sg13_hv_nmos w=1u l=0.45u
XMD2 blank rundl blp VDDA sg13_hv_pmos w=1u l=0.4u
XMD3 blp pbias VDDA VDDA sg13_hv_pmos w=2u l=1u          ; 1 uA, so run's edge cannot pull blank down
* go rises at full strength. Its pull-down is limited to about 0.2 uA, the crowbar while blank rises
* slowly at each disarm.
XMD4 go blank gon VSS sg13_hv_nmos w=0.6u l=0.45u
XMD6 gon IB VSS VSS sg13_hv_nmos w=2u l=2.5u
XMD5 go blank VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u

* BIAS
XMB0 IB IB VSS VSS sg13_hv_nmos w=2u l=10u
XMB1 pbias IB VSS VSS sg13_hv_nmos w=1u l=10u           ; 25 nA, runs always
XMB2 pbias pbias VDDA VDDA sg13_hv_pmos w=1u l=20u
XCB pbias VDDA cap_cmim w=20u l=20u

* CLAMP REFERENCE
* Runs whenever VDDA is up. Charged from VSS at each enable, 50 nA took about 2 us through the drawn wiring,
* and the rising clamp lifted x1 over the trip level at the end of the blanking.
XMC0 vclamp pbias VDDA VDDA sg13_hv_pmos w=1u l=25u      ; 20 nA
XMC1 vclamp vclamp vc1 VSS sg13_hv_nmos w=1u l=2u         ; x1 sits about 60 mV under XM5's trip
XMC2 vc1 vc1 VSS VSS sg13_hv_nmos w=1u l=2u

* PREAMPLIFIER
* Gain near 7 into rppd loads, so the decision stage's offset is divided by it. The pair carries the
* matching area, and the loads' mismatch is divided by the gain as well. The pair's well is on VDDA,
* so its 200 um2 gates load the followers, which settle in the on phase, and not the tail, which
* then rises in about 20 ns at arm.
XMPT ptail0 pbias VDDA VDDA sg13_hv_pmos w=12u l=2u      ; 3 uA while armed
XMPTS ptail ARMB ptail0 VDDA sg13_hv_pmos w=4u l=0.4u
* A 20 nA trickle holds the tail within about 0.3 V of its armed level. With the well on VDDA the pair
* needs some 1.3 V at tt, and charging the tail from the followers' level took the whole flag lead.
XMPK ptail pbias VDDA VDDA sg13_hv_pmos w=1u l=25u
XMP1 pa INP ptail VDDA sg13_hv_pmos w=50u l=4u
XMP2 pb INN ptail VDDA sg13_hv_pmos w=50u l=4u
XRPA pa VSS VSS rppd w=0.5u l=450u                       ; 234 kOhm, 0.35 V at 1.5 uA
XRPB pb VSS VSS rppd w=0.5u l=450u

* DECISION STAGE
* x1 rises as INP passes INN, that is as pa falls below pb.
XMT0 tail0 pbias VDDA VDDA sg13_hv_pmos w=4u l=2u        ; 1 uA while armed
XMT0S tail ARMB tail0 VDDA sg13_hv_pmos w=2u l=0.4u
XM1 d1 pb tail tail sg13_hv_pmos w=5u l=1u               ; matches XM2 and XM2B together
XM2 x1 pa tail tail sg13_hv_pmos w=4u l=1u
XM2B fb pa tail tail sg13_hv_pmos w=1u l=1u              ; feedback tap, a fifth of the pa side
XM3 d1 d1 VSS VSS sg13_hv_nmos w=2.5u l=1u               ; five fourths of XM4, as XM1 is to XM2
XM4 x1 d1 VSS VSS sg13_hv_nmos w=2u l=1u

* X1 CLAMP AND RESET
XMCL VDDA vclamp x1 VSS sg13_hv_nmos w=3u l=1u
XMRX x1 blank rx VSS sg13_hv_nmos w=1u l=0.45u
XMRX2 rx IB VSS VSS sg13_hv_nmos w=2u l=10u              ; 50 nA against the clamp

* ADAPTIVE TAIL
* The tail gets six times the tap current, a loop gain near 0.6 at balance. Keep it well below 1,
* because a loop that runs away before the crossing lifts x1 through the mirror lag.
XMF1 fb fb VSS VSS sg13_hv_nmos w=1u l=1u
XMF2 pboost fb flim VSS sg13_hv_nmos w=1u l=1u
XMF2S flim run flims VSS sg13_hv_nmos w=1u l=0.45u
XMF5 flims IB VSS VSS sg13_hv_nmos w=40u l=10u            ; 1 uA cap
XMF3 pboost pboost VDDA VDDA sg13_hv_pmos w=1u l=1u
XMF4 tail pboost bsrc VDDA sg13_hv_pmos w=6u l=1u        ; 6x
XMF4S bsrc ARMB VDDA VDDA sg13_hv_pmos w=4u l=0.4u

* GAIN STAGE
XM5 x2 x1 x5s VSS sg13_hv_nmos w=6u l=1u                 ; trips close above the clamp level
XM5S x5s go VSS VSS sg13_hv_nmos w=4u l=0.45u
XM6 x2s pbias VDDA VDDA sg13_hv_pmos w=4u l=20u          ; 100 nA
XM6S x2 hold x2s VDDA sg13_hv_pmos w=2u l=0.4u
XM6P x2 s2gh VDDA VDDA sg13_hv_pmos w=1u l=0.4u          ; x2 preset high until S2 is on

* EDGE STAGES
* Two current-starved inverters give the logic below a defined edge of about 2 V/ns.
XM7 x3p pbias VDDA VDDA sg13_hv_pmos w=20u l=0.5u        ; about 20 uA
XM7A x3 x2 x3p VDDA sg13_hv_pmos w=2u l=0.4u
XM7B x3 x2 x3n VSS sg13_hv_nmos w=1u l=0.45u
XM8 x3n IB VSS VSS sg13_hv_nmos w=20u l=0.5u             ; about 20 uA
XM9 x4p pbias VDDA VDDA sg13_hv_pmos w=20u l=0.5u
XM9A x4 x3 x4p VDDA sg13_hv_pmos w=2u l=0.4u
XM9B x4 x3 x4n VSS sg13_hv_nmos w=1u l=0.45u
XM10 x4n IB VSS VSS sg13_hv_nmos w=20u l=0.5u

* OUTPUTS
XMO0 zc0 pbias VDDA VDDA sg13_hv_pmos w=10u l=0.5u        ; about 10 uA
XMO1 zc1 x4 zc0 VDDA sg13_hv_pmos w=3u l=0.4u
XMO2 zc2 enb zc1 VDDA sg13_hv_pmos w=3u l=0.4u
XMO3 zcr s2gb zc2 VDDA sg13_hv_pmos w=3u l=0.4u
XMO4 zcr x4 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMO5 zcr enb VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMO6 zcr s2gb VSS VSS sg13_hv_nmos w=0.6u l=0.45u

* OUTPUT LATCH
* Set by the first raw trip in an off phase and cleared only when ZCD_EN falls.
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
