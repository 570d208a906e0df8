.subckt merrin_ton VDDA VDDD VSS VREF IB TON_EN TON_DONE TON_FLAG

* ENABLE
XMEP en_n TON_EN VDDD VDDD sg13_hv_pmos w=1u l=0.4u $ wide pull-up, HV PMOS is weak at 1.08 V
XMEN en_n TON_EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XCWN en_n VSS cparasitic c=2f
XMDP en_d en_n VDDD VDDD sg13_hv_pmos w=1u l=0.4u
XMDN en_d en_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XCWE en_d VSS cparasitic c=1f

* BIAS
* The NMOS copy is cascoded from a stacked diode pair, and each PMOS copy is a self-cascode pair
* on pb, a long device at VDDA under a wider one, so that the copies hold their ratio from 2.2 to 3.6 V.
XMNI nb nb VSS VSS sg13_hv_nmos w=1u l=4u $ receiving diodes for the 50 nA bias
XMNIK IB IB nb VSS sg13_hv_nmos w=1u l=4u
XMNC nc nb VSS VSS sg13_hv_nmos w=1u l=4u
XMNCK pb IB nc VSS sg13_hv_nmos w=1u l=4u
XMPD pd pb VDDA VDDA sg13_hv_pmos w=0.5u l=15u $ strong inversion, so an error on pb moves the current less
XMPDK pb pb pd pd sg13_hv_pmos w=1u l=2u
XCWI IB VSS cparasitic c=2f
XCWNB nb VSS cparasitic c=1f
XCWB pb VSS cparasitic c=2f

* RAMP
* The ramp copy runs all the time and the reset sinks it while TON_EN is low, so no device on pb
* ever leaves saturation. Switching it on and off kicked pb by 15 mV, which stretched ton by 4% at 1 MHz.
XMPC pc pb VDDA VDDA sg13_hv_pmos w=0.5u l=15u
XMPCK ramp pb pc pc sg13_hv_pmos w=1u l=2u
XMRS ramp en_n VSS VSS sg13_hv_nmos w=1u l=0.45u $ VDDD gate, so the ramp starts with TON_EN
XMRD ramp en_d ramp VSS sg13_hv_nmos w=0.5u l=0.45u $ half-size dummy takes back the reset's channel charge
XCON ramp VSS cap_cmim w=4.36u l=4.36u $ sets ton to 440 ns at typical, with the flag device on out
XCWR ramp VSS cparasitic c=2f

* REFERENCE FILTER
* The tail follows the ramp and drops at every reset, and XM1 couples that into its gate.
* The filter keeps the step off the shared VREF line.
XRVF VREF vrefl VSS rhigh w=0.5u l=96u b=3 $ about 1.3 MOhm
XCVF vrefl VSS cap_cmim w=26u l=26u $ 1 pF

* COMPARATOR
* The tail never switches, because a step in it reaches the free ramp through XM2.
* XM1 is 2.8 times XM2, so out rises before the ramp reaches VREF by an offset that grows with
* absolute temperature. That cancels the growth of the delay, which is about 71 ns at typical.
XMT1 ts pb VDDA VDDA sg13_hv_pmos w=0.5u l=15u $ 50 nA
XMT1K tail pb ts ts sg13_hv_pmos w=1u l=2u
XM1 out vrefl tail tail sg13_hv_pmos w=2.8u l=1u ng=2 $ own well, weak inversion and VDDA kept out of the trip
XM2 dr ramp tail tail sg13_hv_pmos w=1u l=1u
XMN2 dr dr VSS VSS sg13_hv_nmos w=0.5u l=1u
XMN1 out dr VSS VSS sg13_hv_nmos w=0.5u l=1u
XCWT tail VSS cparasitic c=1f
XCWO out VSS cparasitic c=1f
XCWD dr VSS cparasitic c=1f

* OUTPUT STAGE
* cmp and cmpb are pulled through limiters of about 5 uA at tt, so no device draws more while out
* or cmp crosses slowly. XMN4L is a cascode as well, so the fall of cmp does not pull back on out.
* Neither node has feedback, because a regenerative flip stopped the simulator.
XMOR out en_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ clears out as TON_EN falls
XMN4 cmps out VSS VSS sg13_hv_nmos w=1u l=0.5u $ small gate keeps out fast
XMN4L cmp VDDD cmps VSS sg13_hv_nmos w=0.5u l=2u $ limiter, 11 times the pull-up
XMKP cmp VSS VDDD VDDD sg13_hv_pmos w=0.35u l=4u $ weak pull-up, 0.44 uA
XMCP cmp TON_EN VDDD VDDD sg13_hv_pmos w=1u l=0.4u $ presets cmp while idle
XCWC cmp VSS cparasitic c=1f
XCWS cmps VSS cparasitic c=0.5f

* EDGE STAGE
XMEL1 cmpb_p VSS VDDD VDDD sg13_hv_pmos w=1u l=1u $ limiter, 2 to 8 uA over the corners
XMIP cmpb cmp cmpb_p VDDD sg13_hv_pmos w=1u l=0.4u $ short switches, the limiters set the edge
XMIN cmpb cmp cmpb_n VSS sg13_hv_nmos w=0.5u l=0.45u
XMEL2 cmpb_n VDDD VSS VSS sg13_hv_nmos w=0.5u l=2u $ limiter, 3 to 7 uA
XCWCB cmpb VSS cparasitic c=1f
XMAP1 done_n cmpb VDDD VDDD sg13_hv_pmos w=1u l=0.4u $ NAND with TON_EN holds TON_DONE low while idle
XMAP2 done_n TON_EN VDDD VDDD sg13_hv_pmos w=1u l=0.4u
XMAN1 done_n cmpb mid VSS sg13_hv_nmos w=1u l=0.45u
XMAN2 mid TON_EN VSS VSS sg13_hv_nmos w=1u l=0.45u
XCWDN done_n VSS cparasitic c=1f
XCWM mid VSS cparasitic c=0.5f
XMOP TON_DONE done_n VDDD VDDD sg13_hv_pmos w=2u l=0.4u $ output inverter for one standard-cell input
XMON TON_DONE done_n VSS VSS sg13_hv_nmos w=1u l=0.45u

* ON-TIME FLAG
* A wider copy of XMN4 on out passes the pull-up's current earlier in the comparator's rise, so
* TON_FLAG leads TON_DONE and arms the zero-current loop before the off phase.
XMF4 flgs out VSS VSS sg13_hv_nmos w=1.5u l=0.45u
XMF4L flg VDDD flgs VSS sg13_hv_nmos w=0.5u l=2u $ limiter, as XMN4L
XMFKP flg VSS VDDD VDDD sg13_hv_pmos w=0.35u l=12u $ weaker pull-up than XMKP, so flg falls first
XMFCP flg TON_EN VDDD VDDD sg13_hv_pmos w=1u l=0.4u $ presets flg while idle
XCWF flg VSS cparasitic c=1f
XMFP TON_FLAG flg VDDD VDDD sg13_hv_pmos w=1u l=0.4u
XMFN TON_FLAG flg VSS VSS sg13_hv_nmos w=0.5u l=0.45u

.ends
