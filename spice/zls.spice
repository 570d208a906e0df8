.subckt merrin_zls VDDA VDDD VSS VOUT LX1 S2G S2GH ZCD_EN ARMB IB OUTA OUTB

* ENABLE
XLS VDDA VDDD VSS ZCD_EN en enb merrin_lvlup

* S2 GATE COPIES
* The replica stacks and the holds switch on these buffered copies, so the edge and ringing of
* S2's own gate line never reach the follower gates.
XMS1 s2gb S2G VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMS2 s2gb S2G VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u
XMS3 s2gr s2gb VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMS4 s2gr s2gb VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u
XMS5 s2ghb S2GH VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMS6 s2ghb S2GH VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u
XMS7 s2ghr s2ghb VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMS8 s2ghr s2ghb VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u

* BIAS
XMB0 IB IB VSS VSS sg13_hv_nmos w=2u l=10u
XMB1 pbias IB VSS VSS sg13_hv_nmos w=1u l=10u           ; 25 nA, runs always
XMB2 pbias pbias VDDA VDDA sg13_hv_pmos w=1u l=20u
XCB pbias VDDA cap_cmim w=30u l=30u

* FOLLOWER SOURCES
* 0.5 uA from ZCD_EN, so the followers and the preamplifier's 200 um2 gates have settled by the end
* of the on phase, and 1 uA more from ARMB to the end of the off phase. A 0.1 uA idle level left
* the outputs 0.6 V short after the whole on phase and still slewing at the crossing.
XMTA taila pbias VDDA VDDA sg13_hv_pmos w=14u l=14u      ; 0.5 uA, 196 um2
XMTB tailb pbias VDDA VDDA sg13_hv_pmos w=14u l=14u
XMSA OUTA enb taila VDDA sg13_hv_pmos w=2u l=0.4u
XMSB OUTB enb tailb VDDA sg13_hv_pmos w=2u l=0.4u
XMUA boosta pbias VDDA VDDA sg13_hv_pmos w=14u l=7u     ; 1 uA
XMUB boostb pbias VDDA VDDA sg13_hv_pmos w=14u l=7u
XMVA OUTA ARMB boosta VDDA sg13_hv_pmos w=2u l=0.4u
XMVB OUTB ARMB boostb VDDA sg13_hv_pmos w=2u l=0.4u
* A 10 nA trickle keeps each output within about 0.2 V of its level between cycles. Recharging the
* followers' 0.6 pF from VSS at each enable took the whole on phase and about 100 nA on average.
XMKA OUTA pbias VDDA VDDA sg13_hv_pmos w=0.5u l=25u
XMKB OUTB pbias VDDA VDDA sg13_hv_pmos w=0.5u l=25u

* FOLLOWERS
* Wide and short for 204 um2, so they stay near weak inversion at 1.5 uA. At w=20u l=10u they ran in
* strong inversion at about 12 uS and lagged 35 ns behind the gate at V_out 1.0 V.
XMFA VSS gatea OUTA OUTA sg13_hv_pmos w=60u l=3.4u
XMFB VSS gateb OUTB OUTB sg13_hv_pmos w=60u l=3.4u

* OFFSET CURRENT
* 2 MOhm of rppd. Its RC leaves I_off about 1% high 400 ns after ZCD_EN, the earliest trip.
XRO1 VOUT ro1 VSS rppd w=0.5u l=385u
XRO2 ro1 ro2 VSS rppd w=0.5u l=385u
XRO3 ro2 ro3 VSS rppd w=0.5u l=385u
XRO4 ro3 ro4 VSS rppd w=0.5u l=385u
XRO5 ro4 ro5 VSS rppd w=0.5u l=385u
XRO6 ro5 ro6 VSS rppd w=0.5u l=385u
XRO7 ro6 ro7 VSS rppd w=0.5u l=385u
XRO8 ro7 ro8 VSS rppd w=0.5u l=385u
XRO9 ro8 ro9 VSS rppd w=0.5u l=385u
XRO10 ro9 ro10 VSS rppd w=0.5u l=385u
XMO ro10 en rsteer VSS sg13_hv_nmos w=1u l=0.45u
* Steered to the ground side while S2 is off, so every off phase starts with OUTB above OUTA.
XMOA rsteer s2gr gatea VSS sg13_hv_nmos w=1u l=0.45u
XMOB rsteer s2gb gateb VSS sg13_hv_nmos w=1u l=0.45u

* S2 REPLICA AND HOLD, LX1 SIDE
* Eleven w=0.35u l=0.45u devices in series against S2's low-power half (w=13u l=0.45u ng=2) make
* N = 409, so T_d = N L / R_off is about 45 ns, sized to the loop delay. Resize the stack with S2.
XMR1 gatea s2gr rep1 VSS sg13_hv_nmos w=0.35u l=0.45u
XMR2 rep1 s2gr rep2 VSS sg13_hv_nmos w=0.35u l=0.45u
XMR3 rep2 s2gr rep3 VSS sg13_hv_nmos w=0.35u l=0.45u
XMR4 rep3 s2gr rep4 VSS sg13_hv_nmos w=0.35u l=0.45u
XMR5 rep4 s2gr rep5 VSS sg13_hv_nmos w=0.35u l=0.45u
XMR6 rep5 s2gr rep6 VSS sg13_hv_nmos w=0.35u l=0.45u
XMR7 rep6 s2gr rep7 VSS sg13_hv_nmos w=0.35u l=0.45u
XMR8 rep7 s2gr rep8 VSS sg13_hv_nmos w=0.35u l=0.45u
XMR9 rep8 s2gr rep9 VSS sg13_hv_nmos w=0.35u l=0.45u
XMR10 rep9 s2gr rep10 VSS sg13_hv_nmos w=0.35u l=0.45u
XMR11 rep10 s2gr LX1 VSS sg13_hv_nmos w=0.35u l=0.45u
XMRH gatea s2ghr LX1 VSS sg13_hv_nmos w=0.35u l=0.7u      ; S2H over 700, T_d 1.6 times the low-power one
XMH gatea s2gb VSS VSS sg13_hv_nmos w=0.6u l=1u          ; about 3 kOhm, sets the hold offset

* MATCHING DUMMIES, GROUND SIDE
XMRD1 gateb s2gr repd1 VSS sg13_hv_nmos w=0.35u l=0.45u
XMRD2 repd1 s2gr repd2 VSS sg13_hv_nmos w=0.35u l=0.45u
XMRD3 repd2 s2gr repd3 VSS sg13_hv_nmos w=0.35u l=0.45u
XMRD4 repd3 s2gr repd4 VSS sg13_hv_nmos w=0.35u l=0.45u
XMRD5 repd4 s2gr repd5 VSS sg13_hv_nmos w=0.35u l=0.45u
XMRD6 repd5 s2gr repd6 VSS sg13_hv_nmos w=0.35u l=0.45u
XMRD7 repd6 s2gr repd7 VSS sg13_hv_nmos w=0.35u l=0.45u
XMRD8 repd7 s2gr repd8 VSS sg13_hv_nmos w=0.35u l=0.45u
XMRD9 repd8 s2gr repd9 VSS sg13_hv_nmos w=0.35u l=0.45u
XMRD10 repd9 s2gr repd10 VSS sg13_hv_nmos w=0.35u l=0.45u
XMRD11 repd10 s2gr VSS VSS sg13_hv_nmos w=0.35u l=0.45u
XMRHD gateb s2ghr VSS VSS sg13_hv_nmos w=0.35u l=0.7u
XMHD gateb s2gb VSS VSS sg13_hv_nmos w=0.6u l=1u
.ends
