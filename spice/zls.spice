.subckt merrin_zls VDDA VDDD VSS VOUT LX1 S2G S2GH ZCD_EN IB OUTA OUTB

* ENABLE AND S2 GATE SENSE
XLS VDDA VDDD VSS ZCD_EN en enb merrin_lvlup
XMS1 s2gb S2G VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMS2 s2gb S2G VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u

* BIAS
XMB0 IB IB VSS VSS sg13_hv_nmos w=2u l=10u
XMB1 pbias IB VSS VSS sg13_hv_nmos w=1u l=10u           ; 25 nA, runs always
* At 10 nA the tail gates recovered from each enable edge over several periods, so the first cycles after a
* start tripped up to 17% early at ff_hot. The line capacitor holds them through the edge at 25 nA.
XMB2 pbias pbias VDDA VDDA sg13_hv_pmos w=1u l=20u
XCB pbias VDDA cap_cmim w=30u l=30u

* FOLLOWER SOURCES
XMTA taila pbias VDDA VDDA sg13_hv_pmos w=15u l=15u      ; 0.5 uA, 225 um2 for offset
XMTB tailb pbias VDDA VDDA sg13_hv_pmos w=15u l=15u
XMSA OUTA enb taila VDDA sg13_hv_pmos w=2u l=0.4u
XMSB OUTB enb tailb VDDA sg13_hv_pmos w=2u l=0.4u

* FOLLOWERS
XMFA VSS gatea OUTA OUTA sg13_hv_pmos w=20u l=10u
XMFB VSS gateb OUTB OUTB sg13_hv_pmos w=20u l=10u

* OFFSET CURRENT
XRO1 VOUT ro1 VSS rppd w=0.5u l=626u
XRO2 ro1 ro2 VSS rppd w=0.5u l=626u
XRO3 ro2 ro3 VSS rppd w=0.5u l=626u
XRO4 ro3 ro4 VSS rppd w=0.5u l=626u
XRO5 ro4 ro5 VSS rppd w=0.5u l=626u
XRO6 ro5 ro6 VSS rppd w=0.5u l=626u
XRO7 ro6 ro7 VSS rppd w=0.5u l=626u
XRO8 ro7 ro8 VSS rppd w=0.5u l=626u
XRO9 ro8 ro9 VSS rppd w=0.5u l=626u
XRO10 ro9 ro10 VSS rppd w=0.5u l=626u
XMO ro10 en rsteer VSS sg13_hv_nmos w=1u l=0.45u
* The offset current is steered to the ground side while S2 is off, so OUTB sits above OUTA during the hold
* and the comparator starts every off phase from the right side. R_off never stops conducting, which avoids its slow RC.
XMOA rsteer S2G gatea VSS sg13_hv_nmos w=1u l=0.45u
XMOB rsteer s2gb gateb VSS sg13_hv_nmos w=1u l=0.45u

* S2 REPLICA AND HOLD, LX1 SIDE
* S2's low-power half is w=13u l=0.45u. Sixteen w=0.35u l=0.45u devices in series make N = 594, so
* T_d = N L / R_off is 40 ns for R_off = 3.25 MOhm. That covers the follower lag and the comparator delay
* and centres the residual between V_out 1.0 and 3.0 V. Resize the stack with S2.
XMR1 gatea S2G rep1 VSS sg13_hv_nmos w=0.35u l=0.45u
XMR2 rep1 S2G rep2 VSS sg13_hv_nmos w=0.35u l=0.45u
XMR3 rep2 S2G rep3 VSS sg13_hv_nmos w=0.35u l=0.45u
XMR4 rep3 S2G rep4 VSS sg13_hv_nmos w=0.35u l=0.45u
XMR5 rep4 S2G rep5 VSS sg13_hv_nmos w=0.35u l=0.45u
XMR6 rep5 S2G rep6 VSS sg13_hv_nmos w=0.35u l=0.45u
XMR7 rep6 S2G rep7 VSS sg13_hv_nmos w=0.35u l=0.45u
XMR8 rep7 S2G rep8 VSS sg13_hv_nmos w=0.35u l=0.45u
XMR9 rep8 S2G rep9 VSS sg13_hv_nmos w=0.35u l=0.45u
XMR10 rep9 S2G rep10 VSS sg13_hv_nmos w=0.35u l=0.45u
XMR11 rep10 S2G rep11 VSS sg13_hv_nmos w=0.35u l=0.45u
XMR12 rep11 S2G rep12 VSS sg13_hv_nmos w=0.35u l=0.45u
XMR13 rep12 S2G rep13 VSS sg13_hv_nmos w=0.35u l=0.45u
XMR14 rep13 S2G rep14 VSS sg13_hv_nmos w=0.35u l=0.45u
XMR15 rep14 S2G rep15 VSS sg13_hv_nmos w=0.35u l=0.45u
XMR16 rep15 S2G LX1 VSS sg13_hv_nmos w=0.35u l=0.45u
XMRH gatea S2GH LX1 VSS sg13_hv_nmos w=0.3u l=0.7u        ; S2H over 830, T_d 65 ns for the slower trip at 8 Ohm
XMH gatea s2gb VSS VSS sg13_hv_nmos w=0.6u l=4u          ; about 10 kOhm, sets the hold offset

* MATCHING DUMMIES, GROUND SIDE
XMRD1 gateb S2G repd1 VSS sg13_hv_nmos w=0.35u l=0.45u
XMRD2 repd1 S2G repd2 VSS sg13_hv_nmos w=0.35u l=0.45u
XMRD3 repd2 S2G repd3 VSS sg13_hv_nmos w=0.35u l=0.45u
XMRD4 repd3 S2G repd4 VSS sg13_hv_nmos w=0.35u l=0.45u
XMRD5 repd4 S2G repd5 VSS sg13_hv_nmos w=0.35u l=0.45u
XMRD6 repd5 S2G repd6 VSS sg13_hv_nmos w=0.35u l=0.45u
XMRD7 repd6 S2G repd7 VSS sg13_hv_nmos w=0.35u l=0.45u
XMRD8 repd7 S2G repd8 VSS sg13_hv_nmos w=0.35u l=0.45u
XMRD9 repd8 S2G repd9 VSS sg13_hv_nmos w=0.35u l=0.45u
XMRD10 repd9 S2G repd10 VSS sg13_hv_nmos w=0.35u l=0.45u
XMRD11 repd10 S2G repd11 VSS sg13_hv_nmos w=0.35u l=0.45u
XMRD12 repd11 S2G repd12 VSS sg13_hv_nmos w=0.35u l=0.45u
XMRD13 repd12 S2G repd13 VSS sg13_hv_nmos w=0.35u l=0.45u
XMRD14 repd13 S2G repd14 VSS sg13_hv_nmos w=0.35u l=0.45u
XMRD15 repd14 S2G repd15 VSS sg13_hv_nmos w=0.35u l=0.45u
XMRD16 repd15 S2G VSS VSS sg13_hv_nmos w=0.35u l=0.45u
XMRHD gateb S2GH VSS VSS sg13_hv_nmos w=0.3u l=0.7u
XMHD gateb s2gb VSS VSS sg13_hv_nmos w=0.6u l=4u
.ends
