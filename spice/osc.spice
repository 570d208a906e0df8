.subckt merrin_osc VDDA VDDD VSS VREF IB F0 F1 F2 F3 F4 F5 F6 F7 F8 CLK

* CODE DAC
* Bit switches are 4 um long, so an off bit leaks about 1.4 pA per 0.5 um of width at ff and 105 C.
XMI IB IB VSS VSS sg13_hv_nmos w=40u l=8u ng=80 $ 80 units, so one DAC unit carries 0.625 nA
XMB0 tap0 IB VSS VSS sg13_hv_nmos w=0.5u l=8u ng=1 $ bit k is 2^k unit fingers
XMS0 dac F0 tap0 VSS sg13_hv_nmos w=0.5u l=4u
XMB1 tap1 IB VSS VSS sg13_hv_nmos w=1u l=8u ng=2
XMS1 dac F1 tap1 VSS sg13_hv_nmos w=0.5u l=4u
XMB2 tap2 IB VSS VSS sg13_hv_nmos w=2u l=8u ng=4
XMS2 dac F2 tap2 VSS sg13_hv_nmos w=0.5u l=4u
XMB3 tap3 IB VSS VSS sg13_hv_nmos w=4u l=8u ng=8
XMS3 dac F3 tap3 VSS sg13_hv_nmos w=0.5u l=4u
XMB4 tap4 IB VSS VSS sg13_hv_nmos w=8u l=8u ng=16
XMS4 dac F4 tap4 VSS sg13_hv_nmos w=0.5u l=4u
XMB5 tap5 IB VSS VSS sg13_hv_nmos w=16u l=8u ng=32
XMS5 dac F5 tap5 VSS sg13_hv_nmos w=0.5u l=4u
XMB6 tap6 IB VSS VSS sg13_hv_nmos w=32u l=8u ng=64
XMS6 dac F6 tap6 VSS sg13_hv_nmos w=0.5u l=4u
XMB7 tap7 IB VSS VSS sg13_hv_nmos w=64u l=8u ng=128
XMS7 dac F7 tap7 VSS sg13_hv_nmos w=0.5u l=4u
XMB8 tap8 IB VSS VSS sg13_hv_nmos w=128u l=8u ng=256
XMS8 dac F8 tap8 VSS sg13_hv_nmos w=1u l=4u $ keeps tap8 above 0.1 V at 160 nA, ss and -40 C
XCWD dac VSS cparasitic c=5f
XCWI IB VSS cparasitic c=5f

* CODE CURRENT COPIES
* The code current is mirrored from VDDD, so the dac net sits below 0.8 V and carries no current of its own.
XMPD dac dac VDDD VDDD sg13_hv_pmos w=16u l=4u ng=4 $ wide for headroom at code 511, ss and -40 C
XMPC ramp dac VDDD VDDD sg13_hv_pmos w=16u l=4u ng=4 $ charges with I
XMPN sinkref dac VDDD VDDD sg13_hv_pmos w=16u l=4u ng=4
XMNN sinkref sinkref VSS VSS sg13_hv_nmos w=32u l=4u ng=2
XMNS sinkd sinkref VSS VSS sg13_hv_nmos w=64u l=4u ng=4 $ 2I, so the net discharge is I; weak inversion to code 511 keeps it saturated at the low level
XMNT tailref sinkref VSS VSS sg13_hv_nmos w=32u l=4u ng=2
XMPT tailref tailref VDDA VDDA sg13_hv_pmos w=2u l=4u
XCWP dac VSS cparasitic c=2f
XCWS sinkref VSS cparasitic c=2f
XCWT tailref VSS cparasitic c=2f

* SINK SWITCH
* A switch rather than steering to a dump: sinkd then never sits above the ramp, so no charge is pumped into
* it while the direction nodes cross.
XMSW ramp down sinkd VSS sg13_hv_nmos w=2u l=0.45u
XCWK sinkd VSS cparasitic c=1f

* TIMING CAPACITOR
XRS ramp rc VSS rppd w=0.5u l=22u $ about 12 kOhm, steps the ramp by 2IR at each turn against the drivers' fixed delay
XCOSC rc VSS cap_cmim w=15.53u l=15.53u $ 361 fF, trimmed for 2.5 kHz per code at tt
XCWR ramp VSS cparasitic c=3f

* LOW LEVEL
XMLN lowref IB VSS VSS sg13_hv_nmos w=20u l=8u ng=40 $ 25 nA, half of IB
XMLD lowref lowref VDDD VDDD sg13_hv_pmos w=1u l=8u $ from VDDD, the cheaper rail
XMLP low lowref VDDD VDDD sg13_hv_pmos w=1u l=8u
XRL low VSS VSS rppd w=0.5u l=100u b=156 $ about 8 MOhm, low level about 0.21 V in proportion to VREF
XCWL low VSS cparasitic c=2f

* HIGH COMPARATOR
* The tail follows the code, so the overshoot past the level is the same voltage at every code. The
* cascodes, gates at VSS, keep the swing of the output off VREF and the ramp.
XMTH tailh tailref VDDA VDDA sg13_hv_pmos w=4u l=4u ng=2 $ 2I
XMH1 ch1 ramp tailh VDDA sg13_hv_pmos w=4u l=1u $ weak inversion up to code 511
XMH2 ch2 VREF tailh VDDA sg13_hv_pmos w=4u l=1u
XMHC1 dh VSS ch1 VDDA sg13_hv_pmos w=0.45u l=0.45u
XMHC2 hi VSS ch2 VDDA sg13_hv_pmos w=0.45u l=0.45u
XMHN1 dh dh VSS VSS sg13_hv_nmos w=0.5u l=2u
XMHN2 hi dh VSS VSS sg13_hv_nmos w=0.5u l=2u
XCWH hi VSS cparasitic c=1f

* LOW COMPARATOR
XMTL taill tailref VDDA VDDA sg13_hv_pmos w=4u l=4u ng=2
XML1 cl1 low taill VDDA sg13_hv_pmos w=4u l=1u
XML2 cl2 ramp taill VDDA sg13_hv_pmos w=4u l=1u
XMLC1 dl VSS cl1 VDDA sg13_hv_pmos w=0.45u l=0.45u
XMLC2 lo VSS cl2 VDDA sg13_hv_pmos w=0.45u l=0.45u
XMLN1 dl dl VSS VSS sg13_hv_nmos w=0.5u l=2u
XMLN2 lo dl VSS VSS sg13_hv_nmos w=0.5u l=2u
XCWLC lo VSS cparasitic c=1f

* DRIVER BIAS
XMBN pbias IB VSS VSS sg13_hv_nmos w=8u l=8u ng=16 $ 10 nA
XMBP pbias pbias VDDD VDDD sg13_hv_pmos w=1u l=2u
XMBQ nbias pbias VDDD VDDD sg13_hv_pmos w=1u l=2u
XMBD nbias nbias VSS VSS sg13_hv_nmos w=1u l=2u
XCWB pbias VSS cparasitic c=2f
XCWN nbias VSS cparasitic c=2f

* DIRECTION DRIVERS
* Each comparator sets both nodes of the direction state, with a 300 nA sink on one and a mirrored source on the
* other, sixty times the keeper or more, so the state follows the driving edge. The source onto down is
* 600 nA, because down carries the sink switch's gate and its rise turns the ramp at the high level.
XDH1 up hi sh1 VSS sg13_hv_nmos w=1u l=0.45u
XDL1 sh1 nbias VSS VSS sg13_hv_nmos w=30u l=2u
XDH2 ph hi sh2 VSS sg13_hv_nmos w=1u l=0.45u
XDL2 sh2 nbias VSS VSS sg13_hv_nmos w=30u l=2u
XDHP ph ph VDDD VDDD sg13_hv_pmos w=1u l=0.45u
XDHM down ph VDDD VDDD sg13_hv_pmos w=2u l=0.45u
XDE1 down lo se1 VSS sg13_hv_nmos w=1u l=0.45u
XDL3 se1 nbias VSS VSS sg13_hv_nmos w=30u l=2u
XDE2 pl lo se2 VSS sg13_hv_nmos w=1u l=0.45u
XDL4 se2 nbias VSS VSS sg13_hv_nmos w=30u l=2u
XDLP pl pl VDDD VDDD sg13_hv_pmos w=1u l=0.45u
XDLM up pl VDDD VDDD sg13_hv_pmos w=1u l=0.45u
XCWQ1 ph VSS cparasitic c=1f
XCWQ2 pl VSS cparasitic c=1f

* DIRECTION KEEPER
* Both inverters are starved to about 5 nA, so they only hold the state between the levels.
XKP1 up down kp1 VDDD sg13_hv_pmos w=0.45u l=0.45u
XKL1 kp1 pbias VDDD VDDD sg13_hv_pmos w=0.5u l=2u
XKN1 up down kn1 VSS sg13_hv_nmos w=0.45u l=0.45u
XKL2 kn1 nbias VSS VSS sg13_hv_nmos w=0.5u l=2u
XKP2 down up kp2 VDDD sg13_hv_pmos w=0.45u l=0.45u
XKL3 kp2 pbias VDDD VDDD sg13_hv_pmos w=0.5u l=2u
XKN2 down up kn2 VSS sg13_hv_nmos w=0.45u l=0.45u
XKL4 kn2 nbias VSS VSS sg13_hv_nmos w=0.5u l=2u
XCWU up VSS cparasitic c=1f
XCWV down VSS cparasitic c=1f

* CLOCK OUTPUT
* A small first inverter keeps the buffer's gates off the direction nodes.
XMCA clkb up VDDD VDDD sg13_hv_pmos w=0.45u l=0.45u
XMCB clkb up VSS VSS sg13_hv_nmos w=0.45u l=0.45u
XMCP CLK clkb VDDD VDDD sg13_hv_pmos w=2u l=0.45u $ CLK rises as the charging phase starts
XMCN CLK clkb VSS VSS sg13_hv_nmos w=1u l=0.45u
XCWC clkb VSS cparasitic c=1f

.ends
