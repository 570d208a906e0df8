# Power stage: third low-power PMOS of S1

The circuit in this note was built and run in commits 42adb72 to 88f619b, which the history holds but the netlist of this commit does not. With each of the four of them that were tried, the first included, the whole converter finds no operating point at ff_hot (typ_hi at ff_hot, one period: gmin and source stepping both failed), so the earlier power stage and sequencer stay in spice/ and rtl/.

XS1PL (300 um, well on `vmax1` with S1P) is the low-power half's PMOS, so that with HP low, V_in 1.3 V and VDRV 2.2 V S1 is no longer an NMOS source follower (design review, DR-11). Two earlier versions are recorded in the notes on the S1 rail and on the low-power PMOS of S1. Each lost the operating point at ff, 105 C, VDRV 2.2 V and V_out 3.0 V or loaded the input at the 10 uW point.

## Design

The gate `g1pl` swings between VSS and VIN. XMLN pulls it to VSS for the on phase. A transmission gate from VIN turns the device off: XMLU, an NMOS with a VDRV-level gate, passes low V_in, and XMLP, a PMOS with its source on VIN and a VDRV-level gate, passes high V_in. Both are driven by XG26 from `s13_bb`. So the gate charge comes from the input at V_in, about 0.2 pC a cycle at V_in 0.5 V, and the off level is exactly V_in at every V_in. The second attempt's driver had a PMOS pull-up with only V_in of gate drive, which left XS1PL partly on through the off phase at V_in 0.5 V.

With the gate at V_in the device blocks LX1 while LX1 is below V_in + |V_tp|. Above that, as LX1 rings after the off phase or is lifted by S4's leakage at ff and 105 C, XS1PL returns the charge to the input. That path also gives LX1 a DC level while every switch is open.

## Runs

psw_s1 (stiff V_in 1.3 V, HP low, V_out 2.5 V, merrin_bgr bias, PH_ON held for 440 ns, charge drawn from VIN in the second period, no mismatch), `make psw-s1`:

| corner | VDRV 3.3 V | VDRV 2.2 V | change | LX1 at the end of the on phase, 3.3 and 2.2 V |
|---|---|---|---|---|
| tt | 557.71 pC | 543.80 pC | -2.49% | 1.270 and 1.201 V |
| ss_cold | 559.78 pC | 537.98 pC | -3.89% | 1.274 and 1.173 V |
| ff_hot | 558.73 pC | 552.14 pC | -1.18% | 1.266 and 1.216 V |

These are on commit d6c052c. The first runs of this version (before the final backup) gave -2.78%, -2.41% and -1.22%.

Without the PMOS the change was -11.1%, -14.8% and -8.1%, and the second attempt gave -3.2%, -3.8% and -1.1%. With the on-time held fixed, R_in now rises by 1.2 to 4.0% from 3.3 to 2.2 V.

`make psw-fast-low-supply` (psw_lo at ff, 105 C, VDDA = VDRV = 2.2 V, V_in 0.5 V, V_out 3.0 V, three periods, level shifter and comparator extracted) found its operating point by dynamic gmin stepping and ran to its end.

| netlist | operating point | eff_pct | conv_pct | R_in | VDRV per cycle |
|---|---|---|---|---|---|
| commit bb2e0e3 with XS1PL added (first backup) | dynamic gmin | 51.93% | 52.54% | 31.32 kOhm | 10.02 pJ |
| commit bb2e0e3, without XS1PL | dynamic gmin | 51.91% | 52.50% | 31.24 kOhm | 9.85 pJ |
| commit 2af2076 (detector stack of three PMOS) | lost | | | | |
| commit d6c052c | source stepping | 49.33% | 49.95% | 31.62 kOhm | 9.06 pJ |

The first two agree within 0.03 points, so at this point XS1PL costs nothing. The operating point lost on commit 2af2076 came back with the VDRV detector's single PMOS, with XS1PL still in (note on VOUT-domain gates), so it was not XS1PL. On commit d6c052c the off phases end with 19% of peak flowing back, because the backup trips later at V_out 3.0 V, where LX1 moves faster, and the storage capacitor gives back 5.0 pJ in the 100 ns after each off phase. Both are about 10 points below the 61.65% of the note on the S5 rail runs, which was run on an earlier netlist of every block. Energy by phase in both runs: the storage capacitor loses 5.3 to 5.6 pJ a period in idle and 3.3 to 3.6 pJ in the 100 ns after the off phase, which XS1PL does not change.

## Still open

- The R_in row with HP low, and the 10 uW point with and without XS1PL on the final netlist, were not run. psw_lo at tt gave R_in 25.07 kOhm at V_out 0.5 V and 25.15 kOhm at 2.0 V with XS1PL in (note on the reverse-current backup), so the input is not loaded as in the second attempt.
- The operating point at ff, 105 C, VDRV 2.2 V and V_out 3.0 V is still found only after gmin stepping fails, and it was lost by a change in a detector elsewhere in the cell.
