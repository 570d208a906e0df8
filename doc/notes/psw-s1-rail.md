# Power stage: S1 rail and the low-power PMOS of S1

S1P (XS1P, 400 um) has its well on `vmax1`, the higher of VIN and LX1, picked by the cross-coupled pair XMY1 and XMY2 as for S5P's `vmax`. XCY (0.8 pF) holds the rail. In idle the rail follows LX1 upward through XMY2 and S1P's drain junction, so LX1 can ring or leak above VIN without draining into the input. S1P's gate still swings to VDRV.

Two versions of a PMOS in the low-power half of S1 were run and both failed, as described below. The third version is in the netlist (note on the third low-power PMOS of S1).

## Operating point at ff, 105 C, VDRV 2.2 V, V_out 3.0 V

The psw_lo testbench at this point (V_in 0.5 V, three periods) did not find its operating point on commit 65a5063, where S1P's well is at VIN. Dynamic gmin, true gmin and source stepping all failed, and the transient operating point stopped with "timestep too small" with every node at NaN.

We ran the operating point alone from scratch copies of the generated deck:

| netlist | operating point |
|---|---|
| commit 65a5063 | fails |
| commit 65a5063 at ff_hot with VDRV 3.3 V | found by source stepping |
| commit 65a5063 at tt with VDRV 2.2 V | found by dynamic gmin stepping |
| commit 65a5063 without XS1P | found by source stepping, LX1 at 2.03 V |
| S1P's well on `vmax1` (commit 873eb4c) | found by source stepping, LX1 at 1.91 V |

With every switch open, LX1 and LX2 are set by the leakage of the open devices. At ff and 105 C the leakage of S4 from VOUT lifts them to about 2 V, where S1P's 400 um drain junction clamps LX1 into VIN. With the well on `vmax1` the clamp is gone and the operating point was found.

The clamp is not the whole cause. The sense nodes `lx1_high`, `lx2_low` and `armed` are latches with keepers and have no defined state while every switch is open. Scratch operating points with a nodeset on these three nodes gave:

| netlist | nodeset at VSS | no nodeset | nodeset at VDRV |
|---|---|---|---|
| commit 65a5063 | not run | fails | found |
| commit 808dbc0 | fails | fails | found |
| commit 873eb4c | found | found | not run |

The nodesets are not proposed for the testbench. They show that the operating point at this corner turns on the start of the sense latches as well as on S1P's junction, and we did not pin the cause down further.

## S1PL with its driver on `vmax1`

XS1PL (300 um) was placed with its well on `vmax1` and driven from `s13` by an inverter on `vmax1`, so that its gate charge comes from the input at V_in during the on phase.

- Commit 1f77b32 had the pair and a 3.2 pF capacitor only. In the psw_s1 testbench at ss_cold and VDRV 2.2 V it drew 1002 pC per on phase against about 540 pC at tt. A scratch run that saved the rail showed `vmax1` at 0.63 V with VIN at 1.3 V. LX1 sat at VIN in idle, neither device of the pair conducted, and the rail kept the low value of the operating point. The driver could not pull S1PL's gate up, so S1 stayed closed through the off phase and S2 never closed.
- Commit 83c9178 added XMY3, a PMOS that ties the rail to VIN while either phase is high. Every psw_s1 run and the ff_hot operating point completed. At the 10 uW point (psw_lo, tt, V_out 0.5 V) the converter drew 23.6 pC a cycle from VIN outside the on phase against 2.9 pC without S1PL, and R_in fell to 22.82 kOhm. The driver's PMOS pull-up has only V_in of gate drive, so at V_in 0.5 V S1PL stayed partly on and fed S2 through the off phase.
- Commit 808dbc0 made XMY3 an NMOS on `idle_b` and added XMLQ, an NMOS pull-up on `s13_b`. Every psw_s1 run completed and the 10 uW point recovered (table below), but the operating point at ff_hot, VDRV 2.2 V and V_out 3.0 V was lost again.

XS1PL was to stay only if every run completed, so it is out again (commit 873eb4c).

Even where every run completed, S1PL and its driver cost about 1.2 pJ of VDRV a cycle and 1.3 points at the 10 uW point with V_out 2.0 V (table below), which a later version must win back.

## Figures of the runs

psw_s1 (stiff V_in 1.3 V, HP low, V_out 2.5 V, merrin_bgr bias, PH_ON held for 440 ns, charge drawn from VIN in the second period, no mismatch), commit 808dbc0:

| corner | VDRV 3.3 V | VDRV 2.2 V | change | LX1 at the end of the on phase, 3.3 and 2.2 V |
|---|---|---|---|---|
| tt | 552.79 pC | 535.37 pC | -3.2% | 1.270 and 1.199 V |
| ss_cold | 551.37 pC | 530.35 pC | -3.8% | 1.274 and 1.149 V |
| ff_hot | 546.05 pC | 539.84 pC | -1.1% | 1.267 and 1.215 V |

With the on-time held fixed, R_in would rise by 1.1 to 4.0% from 3.3 to 2.2 V. Commit 83c9178 gave -3.7%, -3.6% and -1.4%. The same testbench on commit 873eb4c, without S1PL, gives the figures that DR-11 describes:

| corner | VDRV 3.3 V | VDRV 2.2 V | change | LX1 at the end of the on phase, 3.3 and 2.2 V |
|---|---|---|---|---|
| tt | 553.40 pC | 491.88 pC | -11.1% | 1.261 and 1.050 V |
| ss_cold | 553.23 pC | 471.49 pC | -14.8% | 1.267 and 1.008 V |
| ff_hot | 551.36 pC | 506.67 pC | -8.1% | 1.253 and 1.081 V |

psw_lo at tt, six periods, figures over the last two cycles:

| netlist | V_out | eff_pct | R_in | VDRV per cycle |
|---|---|---|---|---|
| commit 65a5063, figures recomputed from its raw file | 0.5 V | 60.5% | 25.11 kOhm | 16.45 pJ |
| commit 83c9178 | 0.5 V | 55.5% | 22.82 kOhm | 17.25 pJ |
| commit 83c9178 | 2.0 V | 66.8% | 24.19 kOhm | 17.10 pJ |
| commit 808dbc0 | 0.5 V | 59.2% | 25.06 kOhm | 17.64 pJ |
| commit 808dbc0 | 2.0 V | 68.0% | 25.12 kOhm | 17.48 pJ |
| commit 873eb4c, without S1PL | 0.5 V | 60.5% | 25.11 kOhm | 16.45 pJ |
| commit 873eb4c, without S1PL | 2.0 V | 69.3% | 25.15 kOhm | 16.28 pJ |

## Operating point of the variants

Scratch operating points at ff, 105 C, VDRV 2.2 V, V_out 3.0 V:

| netlist | operating point |
|---|---|
| commit 1f77b32 | found, LX1 at 0.51 V |
| commit 83c9178 | found |
| commit 808dbc0 | fails |
| commit 808dbc0 with XMLQ removed | fails |
| commit 83c9178 with XMLQ added | fails |
| commit 808dbc0 with 100 MOhm from LX2 to VSS | found |
| commit 808dbc0 with 1 GOhm from `vmax1` to VIN | found |
| commit 808dbc0 with a long NMOS from LX2 to VSS, gate on VDRV | fails |

The resistors are not proposed as a fix. They only show that the result turns on small changes.

## Still open

- The ff_hot operating point must be made robust before S1PL goes back in, most likely by giving the sense latches a defined state while every switch is open.
- The R_in row with HP low was not run.
