# zcmp: 200 um2 pair and load on the followers

We drew the comparator's input pair and load at 200 um2 or more per device and left the rest of the path as it is. Pelgrom with the PDK's hv mismatch (4.5 mV um for the threshold) puts each 200 um2 device at about 0.32 mV sigma, so the pair and load together come to about 0.65 mV at the input. The first cut's 50 um2 pair and 5 um2 load give about 0.9 and 2.8 mV on the same count.

## Sizes

| device | first cut | attempt 4 | attempt 5 |
|---|---|---|---|
| XM1 | 25u/2u | 50u/4u | 62.5u/4u |
| XM2 | 20u/2u | 40u/5u | 50u/4u |
| XM2B | 5u/2u | 10u/5u | 12.5u/4u |
| XM3 | 2.5u/2u | 15.6u/16u | 15.6u/16u |
| XM4 | 2u/2u | 12.5u/16u | 12.5u/16u |

Attempt 4 had a longer channel on the INN side than on XM1 by mistake, so its trip sat 9 to 14 mV off balance. Attempt 5 gives both sides the same length.

## Results

Both were run with netlists not committed, on commit eff207f. The offset is trip_mv of zcd_loop at tt with 10 mismatch samples. The residual and delay are from blk_zcd at tt without mismatch.

| version | trip_mv | loop_gain | V_out | residual | delay | zcmp VDDA |
|---|---|---|---|---|---|---|
| first cut | sigma 4.2 mV | 0.55 to 0.75 | 1.0 V | -8.8% | 39.8 ns | 219 nA |
| first cut | | | 3.0 V | -6.9% | 44.8 ns | 211 nA |
| attempt 4 | +8.9 to +14.1 mV, sigma 1.44 mV | 0.49 to 0.72 | 1.0 V | +36.0% | trips before the crossing | 212 nA |
| attempt 4 | | | 3.0 V | -60.9% | 55.0 ns | 209 nA |
| attempt 5 | -4.8 to -2.0 mV, sigma 1.12 mV | 0.54 to 0.75 | 1.0 V | +31.8% | trips 607 ns before the crossing | 213 nA |
| attempt 5 | | | 3.0 V | -71.1% | 73.2 ns | 210 nA |

## Cause

The offset fell about fourfold, and the loop gain stayed below 0.76. The rest of the 1.1 mV comes from the clamp and the gain stage, whose mismatch moves the x1 level at which XM5 trips. The 16u long load and the larger pair slow the first stage in the same way as the earlier 200 um2 attempts recorded in the note on the input pair and load. At V_out 1.0 V the stage trips during the settling after the enable, before the off phase, because the load gates (about 0.5 pF) are still charging. At 3.0 V the delay grows to 73 ns.

## Status

The netlist keeps the first cut's pair and load. Neither attempt was run at ss_cold or ff_hot, or on the whole converter. The next step is a stage of defined current between the followers and the large pair, or a folded first stage whose load mirror sits on a low-impedance node, costed against the 200 nA budget.
