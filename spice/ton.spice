.subckt merrin_ton VDDA VDDD VSS VREF IB TON_EN TON_DONE

* ENABLE LEVEL SHIFT
XMEP en_n TON_EN VDDD VDDD sg13_hv_pmos w=1u l=0.4u $ wide pull-up, HV PMOS is weak at 1.08 V
XMEN en_n TON_EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMLN1 en_hb TON_EN VSS VSS sg13_hv_nmos w=2u l=0.45u $ pull-downs overpower the latch at VDDD 1.08 V
XMLN2 en_h en_n VSS VSS sg13_hv_nmos w=2u l=0.45u
XMLP1 en_hb en_h VDDA VDDA sg13_hv_pmos w=0.45u l=1u $ weak cross-coupled loads
XMLP2 en_h en_hb VDDA VDDA sg13_hv_pmos w=0.45u l=1u
XCWH en_h VSS cparasitic c=2f
XCWHB en_hb VSS cparasitic c=2f

* RESET DELAY
* The ramp reset is released about 12 ns after the feed switch closes, so that the charge
* stored on the idle feed node is dumped into the reset and not into the ramp.
XMDP1 slow en_n VDDD VDDD sg13_hv_pmos w=0.45u l=4u $ slow rising edge sets the delay
XMDN1 slow en_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMDP2 rst slow VDDD VDDD sg13_hv_pmos w=1u l=0.4u
XMDN2 rst slow VSS VSS sg13_hv_nmos w=0.45u l=2u $ slow falling edge adds to it
XCWRS rst VSS cparasitic c=2f

* BIAS
XMNI IB IB VSS VSS sg13_hv_nmos w=1u l=4u $ receiving diode for the 50 nA bias
XMNC pb IB VSS VSS sg13_hv_nmos w=1u l=4u
XMPD pb pb VDDA VDDA sg13_hv_pmos w=0.5u l=15u $ strong inversion, so a kick on pb moves the current less
XCWB pb VSS cparasitic c=2f
XCWI IB VSS cparasitic c=2f
XCPB pb VDDA cap_cmim w=26u l=26u $ 1 pF holds pb when the feed and boost switches close

* RAMP
XMPC feed pb VDDA VDDA sg13_hv_pmos w=2u l=15u ng=4 $ four units, 200 nA charging current
XMPS feed en_h ramp VSS sg13_hv_nmos w=1u l=0.45u $ drain-side switch keeps pb free of source steps
XMRS ramp rst VSS VSS sg13_hv_nmos w=1u l=0.45u $ clears the ramp and absorbs the feed charge
XCON ramp VSS cap_cmim w=10.12u l=10.12u $ 154 fF, with parasitics and comparator delay gives 440 ns
XCWR ramp VSS cparasitic c=2f
XCWF feed VSS cparasitic c=1f

* COMPARATOR
XMT1 tail pb VDDA VDDA sg13_hv_pmos w=0.5u l=15u $ 50 nA standing tail
XMT3 boost pb VDDA VDDA sg13_hv_pmos w=1.5u l=15u ng=3 $ three more units while TON_EN is high
XMTS tail en_hb boost VDDA sg13_hv_pmos w=1u l=0.4u
XM1 dl VREF tail VDDA sg13_hv_pmos w=2u l=1u $ bulk at VDDA keeps the idle cmp level well above the inverter threshold
XM2 cmp ramp tail VDDA sg13_hv_pmos w=2u l=1u
XMN1 dl dl VSS VSS sg13_hv_nmos w=0.5u l=1u $ small load for a light cmp node
XMN2 cmp dl VSS VSS sg13_hv_nmos w=0.5u l=1u
XCWC cmp VSS cparasitic c=1f

* OUTPUT
XMIP above cmp VDDD VDDD sg13_hv_pmos w=0.6u l=0.4u $ HV inverter on VDDD, takes the VDDA-level cmp swing
XMIN above cmp VSS VSS sg13_hv_nmos w=0.45u l=0.45u
XMAP1 done_n above VDDD VDDD sg13_hv_pmos w=1u l=0.4u $ NAND with TON_EN holds TON_DONE low while idle
XMAP2 done_n TON_EN VDDD VDDD sg13_hv_pmos w=1u l=0.4u
XMAN1 done_n above mid VSS sg13_hv_nmos w=1u l=0.45u
XMAN2 mid TON_EN VSS VSS sg13_hv_nmos w=1u l=0.45u
XMOP TON_DONE done_n VDDD VDDD sg13_hv_pmos w=2u l=0.4u $ output inverter for one standard-cell input
XMON TON_DONE done_n VSS VSS sg13_hv_nmos w=1u l=0.45u

.ends
