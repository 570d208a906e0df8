# Power stage: reverse-current backup

This records an attempt that was run on a branch of its own and is not in this netlist (spice/psw.spice and rtl/merrin_seq.sv are as the README describes). The commits named below are on that branch.

The off phase ends on ZC. If ZC never comes, a backup in the power stage ends it once the inductor current has reversed through S2 and LX1 has risen above VSS. The backup does not use the level shifter or the comparator.

## Design

XMR1 is a copy of the LX1 dead-time sense device (4 um by 0.45 um, gate on IB, source on LX1). A 200 nA pull-up mirrored from `pbias` runs against it only while S2 is on, and node `rise` is held low otherwise. With 50 nA on IB a DC sweep of XMR1 gives 386 nA at LX1 = 0 and 194 nA at +20 mV, so `rise` trips at about +20 mV statically. Once `rise` crosses the skewed inverter XGR1, `reverse` rises (unless HP is high) and discharges `armed` through the same PH_OFF-gated stack as ZC. `done` then opens S2 and S4 exactly as a ZC trip does, and an HV inverter on VDDD passes it to the sequencer as OFF_DONE. `armed` holds the result until the next PH_ON, so opening S2, which resets `rise`, cannot close S2 again.

OFF_DONE is high from the end of every off phase, whether ZC or the backup ended it, until the next on phase precharges `armed`. The sequencer takes it as a second clear of the off phase next to ZC.

## Reverse current

The no_trip testbench (`make dr3`, tt, no mismatch) runs the 10 uW point at V_out 2.0 V with ZC and its logic copy held low, for four periods. Three netlists were run.

- Commit d402e01 (XGR1 of 2 um by 0.45 um, no HP masking) ran all four periods. Its figures are in the table.
- Commit a5c8de0 (HP masking added) gave the same figures in its first three periods and then stopped with "timestep too small" at 35.39 us, at the fourth trip of the backup.
- Commit c54c078 (XGR1 with 2 um channels) ran all four periods, with the slower trip shown in the last column.

| figure | d402e01 | c54c078 |
|---|---|---|
| peak current | 0.956 to 0.963 mA | 0.956 to 0.971 mA |
| reverse current as the off phase ends | 0.454 to 0.458 mA, 47% of peak | 0.875 to 0.885 mA, 90 to 91% of peak |
| time from the zero crossing to PH_OFF falling | 51 to 52 ns | 101 to 102 ns |
| energy drawn back from the storage capacitor per missed trip | 23.3 to 23.7 pJ | 88.5 to 90.8 pJ |
| inductor energy left at the end, returned through the body diodes and S5 | 22.7 to 23.1 pJ | 84.2 to 86.2 pJ |
| net energy into the storage capacitor over the run | 0.26 nJ | -0.04 nJ |

Without the backup the first cut lost about 490 nJ per missed trip, and the sequencer waited in its off phase with S2 and S4 on. The sequencer now leaves the off phase every period. The storage capacitor still gained 0.26 nJ over the d402e01 run and lost 0.04 nJ over the final one.

## Still failing

The long-channel XGR1 keeps the run going, but the slow `rise` node still drives a logic gate, which is the pattern that the review of the first cut found behind its failed solves, and the trip now takes about 100 ns. A fix would give `rise` a defined fast edge, for example a current-limited latch released only while S2 is on. It was not run.

The reverse current is 47 to 91% of peak against the 10% that the architecture asks for. With S2's low-power half at about 100 Ohm, 10% of the 1 mA peak is 10 mV on LX1, and LX1 rises at about 0.9 mV/ns once the current has reversed. Resolving that within 10 ns needs a transconductance of roughly 0.4 mS on a node of 20 fF, that is, several uA in the sense path for the whole off phase (0.4 to 1.5 points of efficiency at the 10 uW point per uA, from V_out 2.0 to 0.5 V). The 200 nA pull-up costs about 0.07 pJ a cycle. With HP high S2 is about 8 Ohm, so the same trip level would be reached only at several mA of reverse current, and in a hi-point run from V_out 0.5 V the backup tripped falsely in every other off phase, because the dead-time edge leaves a dip on IB while LX1 sits only 20 mV below VSS. The backup's output is therefore masked while HP is high, and a lost ZC at HP high is still not ended. A faster backup was not run.

## Masking with HP

The first way of turning the backup off with HP high was a PMOS switch, gated by `hp_drv`, in series with the pull-up. The no_trip run (tt) then stopped with "timestep too small" at 2.347 us, as the first on phase ended, and again with 2 fF wire loads on both nodes of the pull-up. With the switch in series, the node between the two switches sat at VDRV and shared its charge with `rise` each time S2 closed. The pull-up is back to a single switch, and HP now masks the output instead (XGR2 is a NOR of `rise_b` and `hp_drv`).
