# Power stage: reverse-current backup

The circuit in this note was built and run in commits 42adb72 to 88f619b, which the history holds but the netlist of this commit does not. With each of the four of them that were tried, the first included, the whole converter finds no operating point at ff_hot (typ_hi at ff_hot, one period: gmin and source stepping both failed), so the earlier power stage and sequencer stay in spice/ and rtl/.

The off phase ends on ZC. If ZC never comes, a backup in the power stage ends it once the current through S2 nears zero and LX1 rises towards VSS. The backup does not use the level shifter or the comparator, and it acts with HP low only.

## Design

XMRS, a common-gate NMOS whose source is switched onto LX1 while S2 is on, is compared with its reference diode XMRR (both 1 um by 0.45 um, 0.5 uA). Its pull-up XMPU carries twice the diode current, so node `rise` leaves VSS as LX1 crosses about -20 mV, which is 0.2 mA of forward current with S2's low-power half at about 100 Ohm. We put the threshold below zero on purpose. Near zero current LX1 moves at only 0.9 mV/ns at V_out 2.0 V, and a common-gate stage in weak inversion changes its current by a few percent a nanosecond at that rate, so `rise` needs 15 to 25 ns to swing.

`rise` drives a current-limited stage, XMRI into a 3 uA tail against a 0.25 uA load, so its output `rev_b` has a bounded edge in both directions. The light load lets XMRI take over once `rise` is near 0.5 V, about 25 ns earlier than with a 1.5 uA load. A NOR with `hp_drv` gives `reverse`, which discharges `armed` through the same PH_OFF-gated stack as ZC. `done` then opens S2 and S4 exactly as a trip does, and `armed` holds the result until the next PH_ON. An HV inverter on VDDD passes NOT `armed` to the sequencer as OFF_DONE.

The backup is biased only while S2's gate is high. Its mirror then draws about 0.5 uA from IB through a short 2 um by 0.45 um device, and the branches take about 2 uA from VDRV. While S2 is open `vbr` is parked at VDRV and XMRS is cut from LX1, so when S2 closes XMRS holds `rise` low from the start.

With HP high S2 is about 8 Ohm, so -20 mV is most of the peak current and the backup would end every off phase early. Its output is masked while HP is high.

## Missed trip

`make dr3` runs the no_trip bench (the 10 uW point at tt, V_in preset 0.5 V, V_out 2.0 V, ZC and its logic copy held low, four periods, schematics, no mismatch). Every off phase ended on the backup. Figures of the last missed trip:

| netlist | current as PH_OFF falls | zero crossing to PH_OFF fall | energy drawn back from VOUT | coil energy left |
|---|---|---|---|---|
| first version, commit 42adb72 (V_in not preset, peak 1.67 mA) | -6.7% of peak | 11.7 ns | 1.39 pJ | 1.38 pJ |
| 0.5 uA mirror, 1.5 uA load, commit e2ad3d5 | -24.9% | 25.4 ns | 5.89 pJ | 5.82 pJ |
| 0.25 uA load, commit 08394b4 | -15.9% | 16.0 ns | 2.42 pJ | 2.40 pJ |
| threshold -20 mV, commit 2af2076 | -4.8% | 4.8 ns | 0.23 pJ | 0.23 pJ |

On commit 2af2076 the four missed trips ended at -4.8 to -5.0% of a 0.95 mA peak, and the storage capacitor gained 0.36 nJ over the run. The coil energy left is returned through the body diodes and S5. The first cut lost about 490 nJ per missed trip, and the earlier backup below 88 pJ.

The first version's figure was flattered by a fault: its 1 uA reference came through a 40 um by 2 um mirror device from IB. As XMBE closed, that device's drain stepped by about 2.5 V and lifted IB through its overlap capacitance, and IB, fed by 50 nA, took most of the off phase to recover. A scratch run of the 10 uW point with the backup on its own VDRV branch (tt, V_out 0.5 V) measured 15.3 pJ a period in the backup, 15 to 40 uA through the off phase, instead of about 4 pJ, and psw_lo gave 43.16% at V_out 0.5 V and 58.69% at 2.0 V. The mirror device is now short, so its current does not match IB's diode and follows the process (0.15 to 2 uA over the crossings, scratch operating points), which moves only the bias and the speed.

## Failures on the way

- Parked at VSS while S2 was open, `vbr` trailed the pull-up as S2 closed, and `rise` spiked to 1.6 V for about a nanosecond in every off phase (no_trip, commit 42adb72). With half the bias and `vbr` still parked at VSS, no_trip stopped with "timestep too small" at 2.347 us as the first off phase began (commit 1a4d054).
- Parked at VDRV, `vbr` held XMRS on while S2 was open, which tied LX1 to VSS through XMRD in the on phase and in idle. psw_lo at V_out 0.5 V gave 41.25% with R_in at 20.81 kOhm (commit e2ad3d5). XMRW now cuts XMRS from LX1 while S2 is open.

## Cost in normal operation

psw_lo at tt (V_in 0.5 V, R_s 25.25 kOhm, code 36, HP low, six periods, figures over the last two cycles, level shifter and comparator extracted):

| netlist | V_out | eff_pct | R_in | VDRV per cycle | current as the off phase ends |
|---|---|---|---|---|---|
| power stage and sequencer of commit 6f213fa (scratch copy of the run deck) | 0.5 V | 57.25% | 25.18 kOhm | 18.97 pJ | -13.2% of peak, on ZC |
| commit 08394b4 | 0.5 V | 52.94% | 25.07 kOhm | 24.85 pJ | +5.1%, on the backup |
| commit 2af2076 | 2.0 V | 62.75% | 25.15 kOhm | 23.03 pJ | -4.3%, on the backup |

With the extracted comparator ZC comes late at tt, so the backup ends the off phase before it at both V_out and delivers 1.4 pJ more a period at V_out 0.5 V. Its own bias took 3.6 pJ in the off phase and 0.5 pJ after it (scratch run with the backup on its own VDRV branch, commit 08394b4's netlist, V_out 0.5 V), about 3.7% of the available energy a period. It costs most at low V_out, where the off phase is long.

## Still open

- The backup trips later as V_out rises, because LX1 moves faster near zero current. At ff, 105 C, VDRV 2.2 V and V_out 3.0 V the off phases ended with 19% of peak flowing back (psw_lo, commit d6c052c), whether on ZC or on the backup. no_trip was run at tt and V_out 2.0 V only.
- A lost ZC with HP high is not ended, because the output is masked there, so the off phase would run on with S2 and S4 closed.
- The bias costs about 3.7% of the available energy a period at the 10 uW point with V_out 0.5 V. A first stage biased only near the end of the off phase would cut it, and was not run.
