.subckt merrin_bgr VDDA VSS VREF GA GP IBOSC IBTON IBZLS IBZCMP IBPSW

* CORE
* The 8x device is eight repeated unit instances on one emitter net.
XQA VSS VSS na pnpMPA a=2p p=6u
XQB1 VSS VSS ne pnpMPA a=2p p=6u
XQB2 VSS VSS ne pnpMPA a=2p p=6u
XQB3 VSS VSS ne pnpMPA a=2p p=6u
XQB4 VSS VSS ne pnpMPA a=2p p=6u
XQB5 VSS VSS ne pnpMPA a=2p p=6u
XQB6 VSS VSS ne pnpMPA a=2p p=6u
XQB7 VSS VSS ne pnpMPA a=2p p=6u
XQB8 VSS VSS ne pnpMPA a=2p p=6u
XR1 nb ne VSS rhigh w=0.5u l=100u b=29 $ about 10 MOhm, 5 nA PTAT share, set for flat VREF
XR2A na VSS VSS rhigh w=0.5u l=101u b=40 $ about 13 MOhm, 50 nA branch current at tt
XR2B nb VSS VSS rhigh w=0.5u l=101u b=40
XMA na GP VDDA VDDA sg13_hv_pmos w=1u l=20u $ long channel for matching and low gm
XMB nb GP VDDA VDDA sg13_hv_pmos w=1u l=20u
XCWA na VSS cparasitic c=5f
XCWB nb VSS cparasitic c=5f

* The 1x node must stay more capacitive than the 8x node, or the core difference
* changes sign above about 50 kHz and the loop loses its phase margin.
XCA na VSS cap_cmim w=18u l=18u

* AMPLIFIER
XMT tail GP VDDA VDDA sg13_hv_pmos w=0.5u l=20u $ half unit, 25 nA tail
XM1 left na tail VDDA sg13_hv_pmos w=1u l=20u $ long input pair keeps gm low
XM2 right nb tail VDDA sg13_hv_pmos w=1u l=20u
XMN1 left left VSS VSS sg13_hv_nmos w=0.5u l=10u
XMN2 right right VSS VSS sg13_hv_nmos w=0.5u l=10u
XMN4 fold left VSS VSS sg13_hv_nmos w=0.5u l=10u
XMP4 fold fold VDDA VDDA sg13_hv_pmos w=0.5u l=20u
XMP5 GA fold VDDA VDDA sg13_hv_pmos w=0.5u l=20u
XMN5 GA right VSS VSS sg13_hv_nmos w=0.5u l=10u
XCC GA VDDA cap_cmim w=35u l=35u $ 1.84 pF dominant pole, 62 deg or more at every corner

* START-UP
* While the core is off, kick stays low and XMSS lifts the right diode, so GA is pulled down.
* Once the core runs, the copy XMSC holds kick at VDDA and then carries no current.
XMSC kick GP VDDA VDDA sg13_hv_pmos w=1u l=20u
XMSL kick VSS VSS VSS sg13_hv_nmos w=0.45u l=1u $ leakage only, discharges kick when the core stops
XCK kick VSS cap_cmim w=10u l=10u $ holds kick low during the supply ramp
XMSS right kick VDDA VDDA sg13_hv_pmos w=0.45u l=10u $ long channel limits the kick current

* The core also balances at a low current with both diodes off, where R1 carries nothing.
* The detector keeps the kick active until the 1x node has reached diode level.
XMDC sense GP VDDA VDDA sg13_hv_pmos w=0.5u l=40u $ about 12 nA pull-up
XMDN sense na VSS VSS sg13_hv_nmos w=4u l=2u $ wins over the pull-up a little below diode level
XMSD kick sense VSS VSS sg13_hv_nmos w=0.45u l=1u $ overrides XMSC while sense is high
XCWS sense VSS cparasitic c=2f

* OUTPUTS
XMR VREF GP VDDA VDDA sg13_hv_pmos w=1u l=20u
XR3 VREF VSS VSS rppd w=0.5u l=99.55u b=195 $ about 10 MOhm, 0.50 V at 50 nA
XMO1 IBOSC GP VDDA VDDA sg13_hv_pmos w=1u l=20u $ unit copies, 50 nA each
XMO2 IBTON GP VDDA VDDA sg13_hv_pmos w=1u l=20u
XMO3 IBZLS GP VDDA VDDA sg13_hv_pmos w=1u l=20u
XMO4 IBZCMP GP VDDA VDDA sg13_hv_pmos w=1u l=20u
XMO5 IBPSW GP VDDA VDDA sg13_hv_pmos w=1u l=20u
XCWG GP VSS cparasitic c=5f

.ends
