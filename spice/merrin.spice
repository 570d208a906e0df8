.subckt merrin VIN LX1 LX2 VOUT VDDA VDRV VDDD VSS EN HP FCODE0 FCODE1 FCODE2 FCODE3 FCODE4 FCODE5 FCODE6 FCODE7 FCODE8

* REFERENCE
* GA and GP are the bandgap loop's break points, joined here.
Xbgr VDDA VSS VREF GBIAS GBIAS IBOSC IBTON IBZLS IBZCMP IBPSW merrin_bgr

* TIMING
Xosc VDDA VDDD VSS VREF IBOSC FCODE0 FCODE1 FCODE2 FCODE3 FCODE4 FCODE5 FCODE6 FCODE7 FCODE8 CLK merrin_osc
Xton VDDA VDDD VSS VREF IBTON TON_EN TON_DONE merrin_ton

* ZERO-CURRENT DETECTION
Xzls VDDA VDDD VSS VOUT LX1 S2G S2GH ZCD_EN IBZLS ZLSA ZLSB merrin_zls
Xzcmp VDDA VDDD VSS ZLSA ZLSB ZCD_EN S2G IBZCMP ZC ZCD merrin_zcmp

* POWER STAGE AND SEQUENCER
Xpsw VIN LX1 LX2 VOUT VDRV VDDD VSS HP PH_ON PH_OFF ZC IBPSW S2G S2GH OFF_DONE merrin_psw
Xseq EN CLK TON_DONE ZCD PH_ON PH_OFF TON_EN ZCD_EN OFF_DONE VDDD VSS merrin_seq

* WIRE LOADS
* Bias and reference lines cross the whole floor plan, about 200 um each.
XCW0 VREF VSS cparasitic c=20f
XCW1 IBOSC VSS cparasitic c=15f
XCW2 IBTON VSS cparasitic c=15f
XCW3 IBZLS VSS cparasitic c=15f
XCW4 IBZCMP VSS cparasitic c=15f
XCW5 IBPSW VSS cparasitic c=20f
XCW6 CLK VSS cparasitic c=8f
XCW7 TON_EN VSS cparasitic c=8f
XCW8 TON_DONE VSS cparasitic c=8f
XCW9 ZCD_EN VSS cparasitic c=12f
XCW10 ZCD VSS cparasitic c=8f
XCW11 PH_ON VSS cparasitic c=10f
XCW12 PH_OFF VSS cparasitic c=10f
XCW13 ZC VSS cparasitic c=10f
XCW14 S2G VSS cparasitic c=5f
XCW17 S2GH VSS cparasitic c=5f
XCW15 ZLSA VSS cparasitic c=5f
XCW16 ZLSB VSS cparasitic c=5f
.ends merrin
