# Zero-current detector: block bench over the corners

The block bench (benches/blk_zcd.sp) drives the level shifter and the comparator with the inductor's own ramp through kit switches, and both cells take their bias from merrin_bgr, which has a supply of its own so that each block's VDDA current is read alone. The residual is the inductor current at S2's turn-off over the cycle's peak. delay is the time from the follower outputs crossing to ZC, and lead is the current at that crossing over the ramp's slope.

## Typical, no mismatch

`signoff sim build/scratch/zcd.toml blk_zcd --corner tt --at vout=1.0,3.0`, commit 3e66740, schematic.

| V_out | residual | delay | lead | zls VDDA | zcmp VDDA | IB from merrin_bgr |
|---|---|---|---|---|---|---|
| 1.0 V | -8.8% | 39.8 ns | 21.9 ns | 128 nA | 219 nA | 50.5 nA |
| 3.0 V | -6.9% | 44.8 ns | 41.1 ns | 128 nA | 211 nA | 50.5 nA |

The first cut gave -6.0% and +5.9%, 26 and 19 ns, 358 nA (zls) and 993 nA (zcmp) on the same bench with ideal 50 nA bias sources. The VDDA figures are means over an 11.1 us period with 750 ns of ZCD_EN, against budgets of 150 and 200 nA.

## Every corner, 10 mismatch samples

`signoff sim build/scratch/zcd.toml blk_zcd --corner tt,ss_cold,ff_hot --at vout=1.0,3.0 --samples 10 -j 2`, commit b70a933, whose netlists are those of 3e66740. No run stopped.

| corner | V_out | residual | mean | sigma | outside -10 to +15% | delay (ns) | lead (ns) | zls (nA) | zcmp (nA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.0 V | -16.0 to -0.1 | -7.4 | 5.0 | 4 | 19 to 57 | 19 to 25 | 120 to 136 | 210 to 234 |
| tt | 3.0 V | -19.7 to 2.2 | -5.0 | 6.9 | 2 | 37 to 54 | 39 to 43 | 120 to 136 | 200 to 218 |
| ss_cold | 1.0 V | -18.4 to -3.7 | -10.9 | 5.1 | 5 | 24 to 59 | 18 to 23 | 79 to 93 | 128 to 143 |
| ss_cold | 3.0 V | -23.2 to -1.7 | -8.4 | 6.5 | 3 | 38 to 51 | 35 to 41 | 79 to 93 | 122 to 136 |
| ff_hot | 1.0 V | -14.4 to -0.6 | -6.4 | 4.4 | 2 | 20 to 54 | 19 to 25 | 167 to 186 | 282 to 312 |
| ff_hot | 3.0 V | -9.9 to 8.5 | 2.1 | 6.0 | 0 | 35 to 50 | 42 to 46 | 167 to 186 | 266 to 288 |

16 of the 60 runs fall below -10%, so the block would fail zcd_residual on its negative side, where the first cut failed on its positive side (+17.8% at ff_hot). Shifting the centre cannot help, because the spread alone (-23.2 to +8.5%) is wider than the window.

## What limits it

- The comparator's input offset is about 4.2 mV sigma (zcd_loop, see the note on the loop gain), against 0.7 mV for the whole path. It comes mostly from the 5 um2 load mirror and the clamp and gain-stage devices, whose mismatch moves the x1 level at which XM5 trips.
- The comparator needs 19 to 59 ns from the crossing to ZC, against the plan's 10 ns with 1.5 ns of spread. x1 integrates the pair's current difference into about 70 fF (estimated from its slope at tt) and has to rise about 70 mV from its clamp, which takes 30 to 40 ns at 0.8 to 2.2 uA of tail. Offset stretches it further at the slow 1.0 V slope.
- At V_out 3.0 V the crossing comes about 27 ns after S2 turns on, while the blanking and the followers are still settling.

Offset and delay both call for more current in the comparator and the followers, and the two blocks are already at their budgets.
