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
XMA na GP VDDA VDDA sg13_hv_pmos w=4u l=80u $ 0.25 mV, any mismatch lands in the 5 nA PNP share
XMB nb GP VDDA VDDA sg13_hv_pmos w=4u l=80u
XCWA na VSS cparasitic c=5f
XCWB nb VSS cparasitic c=5f

* The 1x node must stay more capacitive than the 8x node, or the core difference
* changes sign above about 50 kHz and the loop loses its phase margin.
XCA na VSS cap_cmim w=24u l=24u

* AMPLIFIER
* Pair and mirrors are sized together for an input offset sigma of about 2 mV.
XMT tail GP VDDA VDDA sg13_hv_pmos w=0.5u l=20u $ 25 nA tail
XM1 left na tail VDDA sg13_hv_pmos w=4u l=20u $ 0.5 mV each
XM2 right nb tail VDDA sg13_hv_pmos w=4u l=20u
XMN1 left left VSS VSS sg13_hv_nmos w=4u l=25u $ 0.7 mV each, long for low output conductance
XMN2 right right VSS VSS sg13_hv_nmos w=4u l=25u
XMN4 fold left VSS VSS sg13_hv_nmos w=4u l=25u
XMP4 fold fold VDDA VDDA sg13_hv_pmos w=4u l=20u $ 0.5 mV each
XMP5 GA fold VDDA VDDA sg13_hv_pmos w=4u l=20u
XMN5 GA right VSS VSS sg13_hv_nmos w=4u l=25u
XCC GA VDDA cap_cmim w=8u l=8u $ the mirror gates on GA carry most of the dominant pole

* POWER-UP KICK
* XCK holds kick low through the supply ramp, so XMSS lifts the right diode and GA is pulled down.
* Once the core runs, the copy XMSC holds kick at VDDA and then carries no current.
XMSC kick GP VDDA VDDA sg13_hv_pmos w=4u l=20u $ ends the kick once the core carries a few nA
XMSL kick VSS VSS VSS sg13_hv_nmos w=0.45u l=1u $ leakage only, rearms the kick if the core stops
XCK kick VSS cap_cmim w=5u l=5u
XMSS right kick VDDA VDDA sg13_hv_pmos w=0.45u l=10u $ long channel limits the kick current

* BANDGAP STATE DETECTOR
* The core also balances at low current with both PNPs nearly off, where R1 carries nothing.
* A replica PNP stack at about a fifteenth of the 1x device's current density sets the threshold,
* and while the 1x node is below it the detector adds a copy of the core current to the right
* diode, so GA falls. The push scales with the core and lasts down to the leakage floor, and
* the amplifier's own nodes stay biased, so the loop takes over without a recovery delay.
XMDR1 repd GP VDDA VDDA sg13_hv_pmos w=0.5u l=80u $ two in series, about 3 nA
XMDR2 rep GP repd VDDA sg13_hv_pmos w=0.5u l=80u
XQR1 VSS VSS rep pnpMPA a=2p p=6u
XQR2 VSS VSS rep pnpMPA a=2p p=6u
XQR3 VSS VSS rep pnpMPA a=2p p=6u
XQR4 VSS VSS rep pnpMPA a=2p p=6u
XQR5 VSS VSS rep pnpMPA a=2p p=6u
XQR6 VSS VSS rep pnpMPA a=2p p=6u
XQR7 VSS VSS rep pnpMPA a=2p p=6u
XQR8 VSS VSS rep pnpMPA a=2p p=6u
XMDT dtail GP VDDA VDDA sg13_hv_pmos w=0.5u l=40u $ about 12 nA
XMD1 det na dtail VDDA sg13_hv_pmos w=2u l=10u
XMD2 dref rep dtail VDDA sg13_hv_pmos w=2u l=10u
XMDN1 dref dref VSS VSS sg13_hv_nmos w=1u l=10u
XMDN2 det dref VSS VSS sg13_hv_nmos w=1u l=10u
XMDI inj GP VDDA VDDA sg13_hv_pmos w=1.5u l=20u $ push, about 75 nA at tt
XMDS inj det right VSS sg13_hv_nmos w=1u l=1u
XCWD det VSS cparasitic c=2f
XCWR rep VSS cparasitic c=2f

* OUTPUTS
* Every copy is drawn as the core devices, because a 1u x 20u unit gives 5 to 12% more.
* The timing copies and the VREF source are cascoded from VREF, so their drains sit near
* 1.4 V and the ratio to the core holds from 2.2 to 3.6 V.
XMR vrefc GP VDDA VDDA sg13_hv_pmos w=4u l=80u
XMRC VREF VREF vrefc VDDA sg13_hv_pmos w=1u l=10u
XR3 VREF VSS VSS rppd w=0.5u l=99.55u b=195 $ about 10 MOhm, 0.50 V at 50 nA
XMO1 oscc GP VDDA VDDA sg13_hv_pmos w=4u l=80u $ 50 nA each at tt
XMO1C IBOSC VREF oscc VDDA sg13_hv_pmos w=1u l=10u
XMO2 tonc GP VDDA VDDA sg13_hv_pmos w=4u l=80u
XMO2C IBTON VREF tonc VDDA sg13_hv_pmos w=1u l=10u
XMO3 IBZLS GP VDDA VDDA sg13_hv_pmos w=4u l=80u
XMO4 IBZCMP GP VDDA VDDA sg13_hv_pmos w=4u l=80u
XMO5 IBPSW GP VDDA VDDA sg13_hv_pmos w=4u l=80u
XCWG GP VSS cparasitic c=5f

.ends
