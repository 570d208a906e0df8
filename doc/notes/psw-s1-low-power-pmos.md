# Power stage: PMOS in the low-power half of S1

This records an attempt that was run on a branch of its own and is not in this netlist (spice/psw.spice and rtl/merrin_seq.sv are as the README describes). The commits named below are on that branch.

S1 is an NMOS and a PMOS in parallel in both halves. The low-power half now has its own PMOS (XS1PL, 300 um), driven from `s13` and so on whenever S1 is.

## Source follower with HP low

The first cut drove its only PMOS (XS1P) from the high-power gate. With HP low, V_in 1.3 V and VDRV 2.2 V, S1 was the NMOS alone, a source follower with its gate at VDRV, and the charge drawn per on phase fell by 10 to 15% between 3.3 and 2.2 V.

## Gate energy

A PMOS large enough to matter would cost too much gate energy if its gate swung between 0 and VDRV. At 2 fF per um of width, 300 um swung by 3.3 V is about 6.5 pJ a cycle, about 6 points of efficiency at the 10 uW point, where V_in is 0.5 V and the PMOS is off anyway. The driver of XS1PL therefore runs from VIN (XMLP and XMLN, input `s13`). Its gate swings between 0 and V_in, so the charge comes from the input at V_in rather than from VDRV, about 0.15 pJ a cycle at V_in 0.5 V. The pull-up is weak at V_in 0.5 V, which does no harm because the PMOS cannot conduct there, and strong at V_in 1.3 V, where the PMOS is needed.

## Charge per on phase

The psw_s1 testbench runs the power stage with the inductor from a stiff V_in of 1.3 V, HP low, V_out 2.5 V, biased by merrin_bgr, with PH_ON held for 440 ns from the testbench, and records the charge drawn from VIN in the second period (scratch configuration, netlist of commit d402e01, no mismatch).

| corner | VDRV 3.3 V | VDRV 2.2 V | change | LX1 at the end of the on phase, 3.3 and 2.2 V |
|---|---|---|---|---|
| tt, 27 C | 550.4 pC | 534.4 pC | -2.9% | 1.270 and 1.199 V |
| ss_cold, -40 C | 556.5 pC | 534.3 pC | -4.0% | 1.274 and 1.170 V |
| ff_hot, 105 C | 553.1 pC | 540.7 pC | -2.2% | 1.266 and 1.215 V |

R_in moves inversely with this charge, so with the on-time held fixed it rises by 2.2 to 4.2% from 3.3 to 2.2 V, against 10.1% (tt) and 14.9% (ss) in the first cut. A DC run of a 100 um PMOS at V_GS = -1.3 V gave 159 Ohm at tt and 178 Ohm at ss_cold, so doubling XS1PL would roughly halve the remaining change, at about 0.2 pF more on LX1.

## Whole converter with HP low

The psw_rin_lp testbench is the rin testbench with HP low (V_in 1.3 V from a stiff source, code 400, V_out 2.5 V, five settled periods). It was run once, at ss_cold (2.2 V, -40 C) against ss at 27 C and 3.3 V, on the netlist of commit 30bea28.

| condition | R_in |
|---|---|
| ss, -40 C, 2.2 V | 2103.4 Ohm |
| ss, 27 C, 3.3 V | 1978.7 Ohm |
| drift | +6.30% |

This adds the timing blocks' own drift to the switch term above. The other corners, temperatures and supplies were not run.
