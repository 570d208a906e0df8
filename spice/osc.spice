.subckt merrin_osc VDDA VDDD VSS VREF IB F0 F1 F2 F3 F4 F5 F6 F7 F8 CLK

* CODE DAC
XMI IB IB VSS VSS sg13_hv_nmos w=40u l=8u ng=80 $ 80 units, so one DAC unit carries 0.625 nA
XMB0 tap0 IB VSS VSS sg13_hv_nmos w=0.5u l=8u ng=1 $ bit k is 2^k unit fingers
XMS0 dac F0 tap0 VSS sg13_hv_nmos w=0.5u l=0.45u $ VDDD-level bit switches need no level shift
XMB1 tap1 IB VSS VSS sg13_hv_nmos w=1u l=8u ng=2
XMS1 dac F1 tap1 VSS sg13_hv_nmos w=0.5u l=0.45u
XMB2 tap2 IB VSS VSS sg13_hv_nmos w=2u l=8u ng=4
XMS2 dac F2 tap2 VSS sg13_hv_nmos w=0.5u l=0.45u
XMB3 tap3 IB VSS VSS sg13_hv_nmos w=4u l=8u ng=8
XMS3 dac F3 tap3 VSS sg13_hv_nmos w=0.5u l=0.45u
XMB4 tap4 IB VSS VSS sg13_hv_nmos w=8u l=8u ng=16
XMS4 dac F4 tap4 VSS sg13_hv_nmos w=0.5u l=0.45u
XMB5 tap5 IB VSS VSS sg13_hv_nmos w=16u l=8u ng=32
XMS5 dac F5 tap5 VSS sg13_hv_nmos w=0.5u l=0.45u
XMB6 tap6 IB VSS VSS sg13_hv_nmos w=32u l=8u ng=64
XMS6 dac F6 tap6 VSS sg13_hv_nmos w=0.5u l=0.45u
XMB7 tap7 IB VSS VSS sg13_hv_nmos w=64u l=8u ng=128
XMS7 dac F7 tap7 VSS sg13_hv_nmos w=0.5u l=0.45u
XMB8 tap8 IB VSS VSS sg13_hv_nmos w=128u l=8u ng=256
XMS8 dac F8 tap8 VSS sg13_hv_nmos w=0.5u l=0.45u
XCWD dac VSS cparasitic c=5f
XCWI IB VSS cparasitic c=5f

* CURRENT MIRRORS
XMPD dac dac VDDA VDDA sg13_hv_pmos w=4u l=8u ng=2 $ carries FCODE x 0.625 nA, up to 320 nA
XMPC ramp dac VDDA VDDA sg13_hv_pmos w=4u l=8u ng=2 $ always on, charges with I
XMPN sinkref dac VDDA VDDA sg13_hv_pmos w=4u l=8u ng=2
XMNN sinkref sinkref VSS VSS sg13_hv_nmos w=2u l=8u
XMNS sinkd sinkref VSS VSS sg13_hv_nmos w=4u l=8u ng=2 $ 2I, so the net discharge is I
XMSW ramp down sinkd VSS sg13_hv_nmos w=1u l=0.45u $ switching on the NMOS side keeps the kick independent of VDDA
XCWP dac VDDA cparasitic c=2f

* TIMING CAPACITOR
XCOSC ramp VSS cap_cmim w=15.1u l=15.1u $ 342 fF, sets 2.5 kHz per code with 0.3 V swing
XCWR ramp VSS cparasitic c=3f

* LOW LEVEL
XMLN lowref IB VSS VSS sg13_hv_nmos w=20u l=8u ng=40 $ 25 nA, half of IB
XMLD lowref lowref VDDA VDDA sg13_hv_pmos w=1u l=8u
XMLP low lowref VDDA VDDA sg13_hv_pmos w=1u l=8u
XRL low VSS VSS rppd w=0.5u l=100u b=156 $ about 8 MOhm, low level about 0.21 V in proportion to VREF
XCWL low VSS cparasitic c=2f

* HIGH COMPARATOR
XMTH tailh dac VDDA VDDA sg13_hv_pmos w=4u l=8u ng=2 $ tail follows the code, so delay stays a fixed share of the period
XMH1 dh VREF tailh VDDA sg13_hv_pmos w=1u l=1u $ small pair for a light output node
XMH2 cmph ramp tailh VDDA sg13_hv_pmos w=1u l=1u
XMHN1 dh dh VSS VSS sg13_hv_nmos w=0.5u l=1u
XMHN2 cmph dh VSS VSS sg13_hv_nmos w=0.5u l=1u
XMHP aboveh cmph VDDD VDDD sg13_hv_pmos w=0.6u l=0.4u $ HV inverter on VDDD, takes the VDDA-level cmp swing
XMHN aboveh cmph VSS VSS sg13_hv_nmos w=0.45u l=0.45u
XCWH cmph VSS cparasitic c=1f

* LOW COMPARATOR
XMTL taill dac VDDA VDDA sg13_hv_pmos w=4u l=8u ng=2 $ same as the high comparator
XML1 dlo low taill VDDA sg13_hv_pmos w=1u l=1u
XML2 cmpl ramp taill VDDA sg13_hv_pmos w=1u l=1u
XMLN1 dlo dlo VSS VSS sg13_hv_nmos w=0.5u l=1u
XMLN2 cmpl dlo VSS VSS sg13_hv_nmos w=0.5u l=1u
XMLP1 abovel cmpl VDDD VDDD sg13_hv_pmos w=0.6u l=0.4u
XMLN3 abovel cmpl VSS VSS sg13_hv_nmos w=0.45u l=0.45u
XMLP2 belowl abovel VDDD VDDD sg13_hv_pmos w=0.6u l=0.4u
XMLN4 belowl abovel VSS VSS sg13_hv_nmos w=0.45u l=0.45u
XCWLC cmpl VSS cparasitic c=1f

* DIRECTION LATCH
XMAP1 up1 aboveh VDDD VDDD sg13_hv_pmos w=1u l=0.4u $ NOR latch, wide PMOS for the series stack
XMAP2 up down up1 VDDD sg13_hv_pmos w=1u l=0.4u
XMAN1 up aboveh VSS VSS sg13_hv_nmos w=0.45u l=0.45u
XMAN2 up down VSS VSS sg13_hv_nmos w=0.45u l=0.45u
XMBP1 down1 belowl VDDD VDDD sg13_hv_pmos w=1u l=0.4u
XMBP2 down up down1 VDDD sg13_hv_pmos w=1u l=0.4u
XMBN1 down belowl VSS VSS sg13_hv_nmos w=0.45u l=0.45u
XMBN2 down up VSS VSS sg13_hv_nmos w=0.45u l=0.45u

* CLOCK OUTPUT
XMCP CLK down VDDD VDDD sg13_hv_pmos w=2u l=0.4u $ CLK rises as the charging phase starts
XMCN CLK down VSS VSS sg13_hv_nmos w=1u l=0.45u

.ends
