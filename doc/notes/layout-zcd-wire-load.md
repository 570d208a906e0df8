# Wire load of the drawn zero-current core

With the estimated wire loads removed and the drawn cells simulated as extracted (capacitance only), the comparator trips far later than its schematic. The residual of the block bench moved from about -7% to between -23% and -94% of peak, against the specification's -10% to +15%.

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

The sign-off run on commit 0cd3b70 gave -26.6% and -49.5% at tt, -37.9% and -94.1% at ss_cold, and -23.1% and -44.5% at ff_hot.

## Cause

Every net runs on a Metal3 track below the devices, with a Metal2 drop from each terminal. A track of a few hundred microns carries tens of fF, and neighbouring tracks at 0.5 um pitch coupled up to 45 fF between x1 and d1 in the first drawing.

- The clamp reference charges from 50 nA at each enable. With about 50 fF on vclamp it needed over 1 us to reach 1.23 V, against about 300 ns in the schematic. Until then the clamp held x1 below the trip level of XM5, so the comparator had not tripped when the enable fell at 800 ns.
- x2 is pulled down by XM5 near its threshold. With 50 fF on x2 its fall took about 80 ns.
- The follower gates carry about 50 fF each against an estimate of 3 fF, so the input crossing itself comes about 12 ns later at 1.0 V.

We ordered the tracks so that x1, vclamp, x2, d1, the tail and the edge stages lie nearest the devices, with supply tracks between them, and widened the pitch to 1 um. We placed the clamp reference's PMOS beside its NMOS, and drew the comparator along its path (tail sources, pair, load, clamp, NMOS of the gain and edge stages, then their PMOS). The extracted loads at commit 0cd3b70, summed over every capacitor on the net, are given below.

| node | estimated load | extracted |
|---|---|---|
| x1 | 2 fF | 36.8 fF |
| x2 | 2 fF | 15.5 fF |
| x3 | 2 fF | 15.2 fF |
| x4 | 2 fF | 23.1 fF |
| zcr | 2 fF | 38.6 fF |
| tail | 3 fF | 72.9 fF |
| d1 | none | 57.0 fF |
| vclamp | none | 10.9 fF |
| gatea, gateb | 3 fF | 51.0 fF, 55.1 fF |
| OUTA, OUTB | 5 fF | 60.5 fF, 47.8 fF |

The crossing-to-turn-off delay is now 65 to 68 ns at tt, against about 38 ns in the schematics.

## Status

The row is still missed. The comparator's delay budget was set on schematic loads of a few fF, and the replica's 40 ns lead was sized on that delay. Two layout steps remain that we expect to cut the loads further.

- The common-centroid pair is twenty units in one row, about 80 um long, and x1, d1 and the tail span it. Two rows with point symmetry would halve it.
- Neighbouring devices could be joined on Metal1 and Metal2 directly instead of through the tracks.

Note that the sign-off row also fails while merrin_bgr has no layout, because the bench includes it.
