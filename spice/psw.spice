* LOGIC HELPERS

.subckt merrin_psw_inv in out vdd vss wn=1u wp=2u nlen=0.45u plen=0.45u
XMN out in vss vss sg13_hv_nmos w={wn} l={nlen}
XMP out in vdd vdd sg13_hv_pmos w={wp} l={plen}
.ends

.subckt merrin_psw_nand2 a b out vdd vss wn=1u wp=1u
XMNA out a mid vss sg13_hv_nmos w={wn} l=0.45u
XMNB mid b vss vss sg13_hv_nmos w={wn} l=0.45u
XMPA out a vdd vdd sg13_hv_pmos w={wp} l=0.45u
XMPB out b vdd vdd sg13_hv_pmos w={wp} l=0.45u
.ends

.subckt merrin_psw_nor2 a b out vdd vss wn=1u wp=2u alen=0.45u
XMNA out a vss vss sg13_hv_nmos w={wn} l={alen}
XMNB out b vss vss sg13_hv_nmos w={wn} l=0.45u
XMPA mid a vdd vdd sg13_hv_pmos w={wp} l={alen}
XMPB out b mid vdd sg13_hv_pmos w={wp} l=0.45u
.ends

* SHIFTER FROM VDRV LOGIC
* Both nodes are pulled down by NMOS devices with VDRV-level gates, so the state is defined whether the
* high rail is above or below VDRV.

.subckt merrin_psw_lvlv in inb out outb vhi vss
XMNL outb in vss vss sg13_hv_nmos w=2u l=0.45u
XMNR out inb vss vss sg13_hv_nmos w=2u l=0.45u
XMPL outb out vhi vhi sg13_hv_pmos w=0.5u l=1u
XMPR out outb vhi vhi sg13_hv_pmos w=0.5u l=1u
.ends

* LEVEL-UP SHIFTER
* The reset input pulls the right node low, so the output is low whenever
* VDDD is missing and both inputs of the pair sit at VSS.

.subckt merrin_psw_lvl in out outb vddd vdrv vss reset
XMIP inb in vddd vddd sg13_hv_pmos w=1u l=0.45u
XMIN inb in vss vss sg13_hv_nmos w=0.5u l=0.45u
XMNL left in vss vss sg13_hv_nmos w=4u l=0.45u      $ wins against the pair at VDDD 1.08 V
XMNR right inb vss vss sg13_hv_nmos w=4u l=0.45u
XMPL left right vdrv vdrv sg13_hv_pmos w=0.5u l=1u
XMPR right left vdrv vdrv sg13_hv_pmos w=0.5u l=1u
XMNX right reset vss vss sg13_hv_nmos w=1u l=0.45u
XOUT left out vdrv vss merrin_psw_inv wn=1u wp=2u
XOUTB out outb vdrv vss merrin_psw_inv wn=1u wp=2u
.ends

.subckt merrin_psw VIN LX1 LX2 VOUT VDRV VDDD VSS HP PH_ON PH_OFF ZC IB S2G S2GH OFF_DONE

* BIAS
XMB IB IB VSS VSS sg13_hv_nmos w=2u l=2u          $ long L keeps the mirror legs free of DIBL
XMBP pbias IB VSS VSS sg13_hv_nmos w=0.4u l=2u     $ 10 nA into the VDRV mirror
XMPD pbias pbias VDRV VDRV sg13_hv_pmos w=0.4u l=2u
XMBV vbp IB VSS VSS sg13_hv_nmos w=0.4u l=2u       $ 10 nA from VOUT
XMPV vbp vbp VOUT VOUT sg13_hv_pmos w=0.5u l=0.45u
XCB1 IB VSS cap_cmim w=10u l=10u                   $ holds the sense gate while LX1 steps
XCB2 vbp VOUT cap_cmim w=12u l=12u                 $ same for LX2

* VDDD DETECTOR
XMDP vddd_low pbias VDRV VDRV sg13_hv_pmos w=0.4u l=4u $ about 5 nA, drawn only while VDDD is up
XMDN vddd_low VDDD VSS VSS sg13_hv_nmos w=0.4u l=8u $ trips between 0.34 and 0.63 V over corners
XDI1 vddd_low ok VDRV VSS merrin_psw_inv wn=0.4u wp=0.4u nlen=2u plen=2u $ slow input
XDI2 ok nok VDRV VSS merrin_psw_inv
XCW1 nok VSS cparasitic c=5f

* LEVEL-UP SHIFTERS
XLON PH_ON pon ponb VDDD VDRV VSS nok merrin_psw_lvl
XLOFF PH_OFF poff poffb VDDD VDRV VSS nok merrin_psw_lvl
XLHP HP hp_drv hp_drv_b VDDD VDRV VSS nok merrin_psw_lvl
XCW2 pon VSS cparasitic c=3f
XCW3 ponb VSS cparasitic c=5f
XCW4 poff VSS cparasitic c=3f
XCW5 hp_drv VSS cparasitic c=5f

* DEAD-TIME SENSE
* The sense nodes are precharged while PH_ON is high and hold their state
* dynamically through the off phase, so they draw no bias current.
XMS1 lx1_high IB LX1 VSS sg13_hv_nmos w=4u l=0.45u      $ trips as LX1 crosses VSS
XMP1 lx1_high ponb VDRV VDRV sg13_hv_pmos w=1u l=0.45u
XMS2 lx2_sense vbp LX2 LX2 sg13_hv_pmos w=8u l=0.45u     $ 16 times the diode, trips just before VOUT
XMND lx2_sense lx2_sense VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ mirrors of 4 and 8
XMN2 lx2_low lx2_sense VSS VSS sg13_hv_nmos w=2u l=0.45u
XMP2 lx2_low ponb VDRV VDRV sg13_hv_pmos w=1u l=0.45u

* KEEPERS
* Without them the sense nodes float near mid-rail in idle and the
* following inverters draw crowbar current.
XMK1 lx1_high lx1_neg VDRV VDRV sg13_hv_pmos w=0.4u l=2u   $ weak against the sense devices
XMK2 lx1_high lx1_neg VSS VSS sg13_hv_nmos w=0.4u l=2u
XMK3 lx2_low lx2_high VDRV VDRV sg13_hv_pmos w=0.4u l=2u
XMK4 lx2_low lx2_high VSS VSS sg13_hv_nmos w=0.4u l=2u
XCW6 lx1_high VSS cparasitic c=3f
XCW7 lx2_low VSS cparasitic c=3f


* ZC LATCH
* ZC is only taken during PH_OFF to avoid a fight with the precharge.
XMPA armed ponb VDRV VDRV sg13_hv_pmos w=1u l=0.45u
XMZ1 armed ZC zc_mid VSS sg13_hv_nmos w=1u l=0.45u
XMZ2 zc_mid poff VSS VSS sg13_hv_nmos w=1u l=0.45u
XMZ3 armed reverse zc_mid VSS sg13_hv_nmos w=1u l=0.45u
XGA armed done VDRV VSS merrin_psw_inv
XMK5 armed done VDRV VDRV sg13_hv_pmos w=0.4u l=2u
XMK6 armed done VSS VSS sg13_hv_nmos w=0.4u l=2u
XOD armed OFF_DONE VDDD VSS merrin_psw_inv wn=1u wp=2u  $ gates at VDRV level, PMOS off while armed is high
XCW18 OFF_DONE VSS cparasitic c=3f

* REVERSE-CURRENT BACKUP
* Ends the off phase when ZC never comes. XMRS compares LX1 with its reference diode XMRR, and its
* pull-up is twice the diode current, so rise leaves VSS as LX1 crosses about -20 mV with S2 on.
* The threshold sits below zero because near zero current LX1 moves at only 0.9 mV/ns (V_out 2.0 V)
* and the weak-inversion first stage needs 15 to 25 ns to swing. Bias flows only while S2 is on. The
* output is masked with HP high, where S2 is about 8 Ohm and -20 mV is most of the peak current.
* XMBR is short so that its drain step, as XMBE closes, moves IB by a few mV only. With a matched
* 40 um by 2 um device the step lifted IB and the backup drew 15 to 40 uA instead of 3 uA through
* the off phase. Its current sets only the speed and the bias, not the threshold.
XMBR rref IB VSS VSS sg13_hv_nmos w=2u l=0.45u         $ about 0.5 uA at the three corners, 0.15 to 2 uA at the crossings
XMBE vpr S2G rref VSS sg13_hv_nmos w=2u l=0.45u
XMPR vpr vpr VDRV VDRV sg13_hv_pmos w=2u l=0.45u
XMPQ vpr S2G VDRV VDRV sg13_hv_pmos w=0.5u l=0.45u     $ parks the mirror off
XMPF vbr vpr VDRV VDRV sg13_hv_pmos w=2u l=0.45u
XMRR vbr vbr vbr_src VSS sg13_hv_nmos w=1u l=0.45u
XMRE vbr_src S2G VSS VSS sg13_hv_nmos w=10u l=0.45u    $ 0.5 mV at 0.5 uA
XMRS rise vbr rise_src VSS sg13_hv_nmos w=1u l=0.45u
XMRW rise_src S2G LX1 VSS sg13_hv_nmos w=4u l=0.45u     $ 1 mV at 1 uA
XCW27 rise_src VSS cparasitic c=1f
XMPU rise vpr VDRV VDRV sg13_hv_pmos w=4u l=0.45u
XMRD rise s2_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u     $ holds rise low while S2 is open
XCW26 vbr_src VSS cparasitic c=1f

* vbr is parked at VDRV while S2 is open and falls to the diode's level as S2 closes. XMRS then holds rise
* low all the way in. Parked at VSS, vbr trailed the pull-up and rise spiked to 1.6 V as S2 closed. XMRW
* cuts XMRS from LX1 while S2 is open, or the parked gate would tie LX1 to VSS through XMRD.
XMVP vbr S2G VDRV VDRV sg13_hv_pmos w=0.5u l=0.45u
XCW19 rise VSS cparasitic c=2f
XCW20 vbr VSS cparasitic c=2f

* Current-limited stage into logic. It draws current only once rise has tripped.
XMRI rev_b rise rev_tail VSS sg13_hv_nmos w=1u l=0.45u
XMRT rev_tail vbr VSS VSS sg13_hv_nmos w=6u l=0.45u    $ 3 uA against the 0.25 uA load
XMRL rev_b vpr VDRV VDRV sg13_hv_pmos w=1u l=0.45u     $ light, so XMRI takes over with rise near 0.5 V
XMRH rev_b S2G VDRV VDRV sg13_hv_pmos w=1u l=0.45u     $ parks rev_b high while S2 is open
XCW21 rev_b VSS cparasitic c=2f
XGR1 rev_b hp_drv reverse VDRV VSS merrin_psw_nor2

* OFF PHASE LOGIC
XG1 poff armed offb VDRV VSS merrin_psw_nand2
XG2 offb off VDRV VSS merrin_psw_inv
XG3 lx1_high lx1_neg VDRV VSS merrin_psw_inv
XG4 off lx1_neg s2_b VDRV VSS merrin_psw_nand2
XG5 s2_b S2G VDRV VSS merrin_psw_inv wn=1u wp=2u      $ S2 and the zero-current replica
XG6 S2G hp_drv s2h_b VDRV VSS merrin_psw_nand2
XG7 s2h_b S2GH VDRV VSS merrin_psw_inv wn=4u wp=8u     $ 0.4 pF of S2H
XG8 lx2_low lx2_high VDRV VSS merrin_psw_inv
XG9 off lx2_high s4n_b VDRV VSS merrin_psw_nand2
XG10 s4n_b g4n VDRV VSS merrin_psw_inv wn=1u wp=2u
XCW8 S2G VSS cparasitic c=5f
XCW9 S2GH VSS cparasitic c=10f
XCW10 g4n VSS cparasitic c=5f

* S4 LATCH ON VOUT
* The pull-up of q4 is opened while the off phase is armed, so the sense
* mirror only has to discharge the node.
* Every PMOS with its source on VOUT takes a VOUT-level gate. With a VDRV-level gate it would sit half on
* while V_out is up to a threshold above VDRV, and the latch would have no defined state there.
XLOV off offb off_v off_vb VOUT VSS merrin_psw_lvlv
XLHV hp_drv hp_drv_b hp_v hp_vb VOUT VSS merrin_psw_lvlv
XMQA q4_top off_v VOUT VOUT sg13_hv_pmos w=2u l=0.45u
XMQP q4 q4b q4_top VOUT sg13_hv_pmos w=1u l=0.45u
XMQPB q4b q4 VOUT VOUT sg13_hv_pmos w=1u l=0.45u
XMQS1 q4 off set_mid VSS sg13_hv_nmos w=4u l=0.45u    $ set stack sets the LX2 edge delay
XMQS2 set_mid lx2_sense VSS VSS sg13_hv_nmos w=4u l=0.45u
XMQR q4b offb VSS VSS sg13_hv_nmos w=1u l=0.45u
XMQD q4 drv_up_v VOUT VOUT sg13_hv_pmos w=0.4u l=4u      $ holds S4 open while VDRV is down
XCW11 q4 VSS cparasitic c=3f
XCW22 off_v VSS cparasitic c=2f
XCW23 hp_v VSS cparasitic c=2f

* VDRV PRESENT, ON VOUT
* XMDV outruns the long PMOS from VDRV 1 V up, so drv_up_v sits at VOUT whenever VDRV is up and XMQD is
* fully off. XMDQ draws up to 56 nA from VOUT (ff, 105 C, V_out 3.0 V, VDRV 2.2 V), and only while V_out
* is a threshold above VDRV. A stack of three 0.4 um by 10 um devices drew 15 nA, and a 20 um long one
* 22 nA, but with either the operating point at that corner was lost.
XMDV drv_low_v VDRV VSS VSS sg13_hv_nmos w=1u l=0.45u
XMDQ drv_low_v VDRV VOUT VOUT sg13_hv_pmos w=0.4u l=8u
XDV2 drv_low_v drv_up_v VOUT VSS merrin_psw_inv wn=0.5u wp=0.5u
XCW24 drv_up_v VSS cparasitic c=2f

* S4 DRIVERS ON VOUT
XV1 q4 s4on VOUT VSS merrin_psw_inv wn=2u wp=4u
XV2 s4on g4p VOUT VSS merrin_psw_inv wn=6u wp=12u     $ 0.45 pF of S4
XV3 s4on hp_v s4h_b VOUT VSS merrin_psw_nand2
XV4 s4h_b s4h VOUT VSS merrin_psw_inv wn=2u wp=4u
XV5 s4h g4ph VOUT VSS merrin_psw_inv wn=8u wp=16u     $ 0.6 pF of S4H
XCW12 g4p VSS cparasitic c=10f
XCW13 g4ph VSS cparasitic c=10f

* ON PHASE LOGIC
XG11 pon g5p s13_b VDRV VSS merrin_psw_nand2         $ waits for S5P's own gate, which lags s5p
XG12 s13_b s13 VDRV VSS merrin_psw_inv wn=1u wp=2u
XG13 s13 s13_bb VDRV VSS merrin_psw_inv wn=3u wp=6u
XG14 s13_bb g13 VDRV VSS merrin_psw_inv wn=10u wp=20u $ 0.7 pF of S1 and S3, taper of about 3
XG15 s13 hp_drv h_b VDRV VSS merrin_psw_nand2
XG16 h_b h VDRV VSS merrin_psw_inv wn=3u wp=6u
XG17 h h_bb VDRV VSS merrin_psw_inv wn=3u wp=6u
XG18 h_bb g13h VDRV VSS merrin_psw_inv wn=10u wp=20u $ 0.85 pF of S1H and S3H
XG19 h g1p VDRV VSS merrin_psw_inv wn=10u wp=20u     $ 0.8 pF of S1P

* S1 RAIL
* LX1 rises above VIN in idle and while it rings, by up to V_out at ff and 105 C. S1P's well therefore sits on
* the higher of VIN and LX1, or its drain junction clamps LX1 into VIN.
XMY1 vmax1 LX1 VIN vmax1 sg13_hv_pmos w=2u l=0.45u
XMY2 vmax1 VIN LX1 vmax1 sg13_hv_pmos w=2u l=0.45u
XCY vmax1 VSS cap_cmim w=20u l=20u                 $ 0.8 pF

* S1 LOW-POWER PMOS
* g1pl swings between VSS and VIN through a transmission gate from VIN, so the gate charge comes from the
* input at V_in and the device is fully off at every V_in. Its well is on vmax1 with S1P's.
XG26 s13_bb s13_l VDRV VSS merrin_psw_inv wn=3u wp=6u
XMLN g1pl s13_l VSS VSS sg13_hv_nmos w=6u l=0.45u
XMLU VIN s13_bb g1pl VSS sg13_hv_nmos w=6u l=0.45u     $ passes low V_in
XMLP g1pl s13_l VIN VIN sg13_hv_pmos w=6u l=0.45u      $ passes high V_in
XCW25 g1pl VSS cparasitic c=10f

XCW14 g13 VSS cparasitic c=15f
XCW15 g13h VSS cparasitic c=15f
XCW16 g1p VSS cparasitic c=15f

* S5 DELAY
* S5 closes about 30 ns after both phases end. The ramp on delay is set by
* a mirrored 100 nA into 12 fF. e_node is left dynamic during idle, so XMDE
* discharges it against nothing and its edge stays short. A feedback pull-down
* from s5n was tried here and made s5n hunt around XS5N's threshold.
XG20 pon poff idle VDRV VSS merrin_psw_nor2
XG21 idle idle_b VDRV VSS merrin_psw_inv
XMDR delay idle_b VSS VSS sg13_hv_nmos w=1u l=0.45u
XMDC delay_src pbias VDRV VDRV sg13_hv_pmos w=1u l=0.45u $ about 100 nA
XMDS delay idle_b delay_src VDRV sg13_hv_pmos w=1u l=0.45u
XMDE e_node delay VSS VSS sg13_hv_nmos w=1u l=0.45u
XMPE e_node idle VDRV VDRV sg13_hv_pmos w=1u l=0.45u
XCD delay VSS cap_cmim w=2.5u l=2.5u                 $ swamps the Miller charge of XMDE
XG22 e_node nok s5n VDRV VSS merrin_psw_nor2
XG23 s5n s5p VDRV VSS merrin_psw_inv wn=1u wp=2u

* S5P RAIL
* LX2 sits at V_out through the off phase, and V_out can exceed VDRV by 0.8 V. S5P's well and gate-off
* level therefore follow the higher of VDRV and VOUT, or its junction and channel drain the storage capacitor.
XMX1 vmax VOUT VDRV vmax sg13_hv_pmos w=2u l=0.45u
XMX2 vmax VDRV VOUT vmax sg13_hv_pmos w=2u l=0.45u
XCX vmax VSS cap_cmim w=20u l=20u                   $ 0.8 pF, S5P's gate charge moves it by 2%
* While VOUT and VDRV are within a threshold both selector devices are off. A 2.5 nA sink then holds vmax
* on the higher rail's channel or junction, so the node has a defined DC path.
XMXS vmax IB VSS VSS sg13_hv_nmos w=0.4u l=8u
XMGL g5l s5n VSS VSS sg13_hv_nmos w=1u l=0.45u
XMGR g5r s5p VSS VSS sg13_hv_nmos w=1u l=0.45u
XMGPL g5l g5r vmax vmax sg13_hv_pmos w=0.4u l=1u
XMGPR g5r g5l vmax vmax sg13_hv_pmos w=0.4u l=1u
XG24 g5l g5lb vmax VSS merrin_psw_inv
XG25 g5lb g5p vmax VSS merrin_psw_inv wn=1u wp=2u
XCW17 g5p VSS cparasitic c=3f

* POWER SWITCHES
* Widths are about 1.5 times the tt optimum of conduction plus gate energy.
XS1 VIN g13 LX1 VSS sg13_hv_nmos w=150u l=0.45u ng=30   $ 11 Ohm at lo, tt
XS1H VIN g13h LX1 VSS sg13_hv_nmos w=180u l=0.45u ng=36
XS1P LX1 g1p VIN vmax1 sg13_hv_pmos w=400u l=0.45u ng=80 $ carries S1 at VDRV 2.2 V and V_in 1.3 V
XS1PL LX1 g1pl VIN vmax1 sg13_hv_pmos w=300u l=0.45u ng=60 $ carries S1 at VDRV 2.2 V and V_in 1.3 V with HP low
XS2 LX1 S2G VSS VSS sg13_hv_nmos w=13u l=0.45u ng=2     $ 100 Ohm minimum for the zero-current signal
XS2H LX1 S2GH VSS VSS sg13_hv_nmos w=160u l=0.45u ng=32
XS3 LX2 g13 VSS VSS sg13_hv_nmos w=140u l=0.45u ng=28   $ 10 Ohm
XS3H LX2 g13h VSS VSS sg13_hv_nmos w=160u l=0.45u ng=32
XS4 LX2 g4p VOUT VOUT sg13_hv_pmos w=220u l=0.45u ng=44 $ 34 Ohm at V_out 2.0 V, gate energy from VOUT
XS4H LX2 g4ph VOUT VOUT sg13_hv_pmos w=300u l=0.45u ng=60
XS4N VOUT g4n LX2 VSS sg13_hv_nmos w=40u l=0.45u ng=8   $ 40 Ohm, carries the off phase alone below 1 V where S4 stays off
XS5N LX1 s5n LX2 VSS sg13_hv_nmos w=5u l=0.45u         $ damping only
XS5P LX1 g5p LX2 vmax sg13_hv_pmos w=10u l=0.45u
.ends
