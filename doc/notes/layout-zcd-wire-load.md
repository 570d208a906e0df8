# Wire load of the drawn zero-current core

With the estimated wire loads removed and the drawn cells simulated as extracted (capacitance only), the comparator trips later than its schematic. The residual of the block bench moved from about -7% to between -14% and -40% of peak, against the specification's -10% to +15%.

## Runs

Every figure is from `signoff sim signoff/merrin_zcd.toml zcd_block` at tt, or from the sign-off run where noted.

| cells | 1.0 V | 3.0 V |
|---|---|---|
| schematics with estimated loads (uncommitted netlist) | -8.75% | -6.92% |
| schematics without loads (commit 3aa84f0) | -6.96% | not run |
| drawn, tracks in order of first use (uncommitted layout) | no trip | no trip |
| drawn, sensitive nodes on the first tracks (commit 3aa84f0) | no trip | -182% |
| same, clamp reference beside its own devices (uncommitted layout) | no trip | -127% |
| same, comparator drawn along its signal path (commit 0cd3b70) | -26.6% | -49.5% |
| same, pair in eleven units (commit 99134a9) | -24.8% | -45.8% |
| same, output stages stage by stage, steering beside the replica (uncommitted layout) | -23.2% | -39.3% |
| same, 0.5 um pitch past the first tracks (commit aa34856) | -14.8% | -30.4% |
| same, 0.5 um pitch on every track (uncommitted layout) | -19.4% | -39.0% |
| same, 1.5 um pitch on the first tracks (uncommitted layout) | +81.4% | -33.0% |

The sign-off run on commit aa34856 gave -14.8% and -30.4% at tt, -20.5% and -39.8% at ss_cold, and -14.2% and -26.6% at ff_hot. The +81.4% run tripped right after the blanking ended, so the comparator is close to a false trip at 1.0 V and small changes of wiring move it across.

## Cause

Every net runs on a Metal3 track below the devices, with a Metal2 drop from each terminal. A track of a few hundred microns carries tens of fF, and in the first drawing neighbouring tracks at 0.5 um pitch coupled up to 45 fF between x1 and d1.

- The clamp reference charges from 50 nA at each enable. With about 50 fF on vclamp it needed over 1 us to reach 1.23 V, against about 300 ns in the schematic. Until then the clamp held x1 below the trip level of XM5, so the comparator had not tripped when the enable fell at 800 ns.
- x2 is pulled down by XM5 near its threshold. With 50 fF on x2 its fall took about 80 ns.
- At commit cc79591 and 3.0 V the comparator needed 64 ns from the input crossing to S2's turn-off, against 42 ns in the schematics. x1 took the same 32 ns in both, while x2 through zcr took 30 ns against 9 ns.
- The follower gates carry about 50 fF each against an estimate of 3 fF. The replica's node follows LX1 through that capacitance, so the input crossing comes 9 to 11 ns later.

We ordered the tracks so that x1, vclamp, x2, d1, the tail and the edge stages lie nearest the devices, with supply tracks between them at 1 um pitch. We placed the clamp reference's PMOS beside its NMOS, drew the comparator along its path stage by stage, and put each port's pin at its own track's end. The extracted loads at commit aa34856, summed over every capacitor on the net, are given below.

| node | estimated load | extracted |
|---|---|---|
| x1 | 2 fF | 28.5 fF |
| x2 | 2 fF | 14.9 fF |
| x3 | 2 fF | 13.4 fF |
| x4 | 2 fF | 16.7 fF |
| zcr | 2 fF | 25.7 fF |
| tail | 3 fF | 48.6 fF |
| d1 | none | 41.1 fF |
| vclamp | none | 10.9 fF |
| gatea, gateb | 3 fF | 46.7 fF, 50.2 fF |
| OUTA, OUTB | 5 fF | 49.2 fF, 39.0 fF |

About 24 fF of each follower gate's load is to its own output, inside the follower's drawing, which stays as it is.

## Status

The row is still missed. The comparator's delay budget was set on schematic loads of a few fF, and the replica's 40 ns lead was sized on that delay. Two layout steps remain that we expect to cut the loads further.

- The common-centroid pair is still one row of thirteen units with its dummies, and x1, d1 and the tail span it. Two rows with point symmetry would halve it again.
- Neighbouring devices could be joined on Metal1 and Metal2 directly instead of through the tracks.

Note that the sign-off row also fails while merrin_bgr has no layout, because the bench includes it.

## Effect on the converter

With both cells extracted, conv_hi at tt (sign-off run started on commit a21e46d) gave R_in 2634.8 Ohm against the specification's 2045 to 2500 Ohm, and 78.07% efficiency against 85.9% on the schematics. The off phase grew from 260 to 294 ns over the first 30 periods, and the current at its end went from -0.33 to -0.79 mA, 30% of the 2.59 mA peak. When S2 and S4 open on a reverse current, LX1 rises until S1's body diode takes the current back to the input, so the mean input current falls and R_in rises. The fix belongs to the zero-current path rather than the layout alone: the replica's lead T_d (about 40 ns, N L / R_off) was sized for the schematic's loop delay, and the drawn wiring adds about 14 ns in the comparator and 7 to 11 ns at the followers.
