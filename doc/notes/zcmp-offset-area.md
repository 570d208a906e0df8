# zcmp: input pair and load at 200 um2

## What failed

The offset budget asks for at least 200 um2 per device in every matched pair of the path. The followers (200 um2) and their sources (225 um2) meet it. The comparator's input pair and its load were also drawn at 200 um2 or more, and the block bench (blk_zcd, tt, no mismatch, netlists not committed) gave these figures. The rest of the comparator was being changed between these runs as well, so the rows show the trend rather than one change each.

| version | V_out | delay | residual |
|---|---|---|---|
| pair 50u/5u and 40u/5u, load 25u/10u and 20u/10u, 1 uA tail | 3.0 V | 57 ns | -78% |
| same, load gates preset from IB while disabled | 3.0 V | 72 ns | -98% |
| pair 100u/2.5u and 80u/2.5u, first-cut load, 0.8 uA tail | 3.0 V | 90 ns | -94% |
| first-cut pair and load, 0.8 uA tail (kept) | 3.0 V | 45 ns | -7% |

## Cause

- The pair's gate capacitance (about 0.3 pF a device in weak inversion) hangs on the follower outputs, whose source impedance is about 70 kOhm at 0.5 uA. The tail node moves with the LX1 side and drags the ground-side output along through that capacitance, so the differential signal at the comparator is a third to a half of the one at the follower gates.
- The load gates carry about 0.7 pF. With 0.5 uA a side they took over 400 ns to charge after each enable, lifting x1 meanwhile, and their mirror pole (about 20 ns) adds its own delay and lets a rising tail lift x1.

## Status

The comparator keeps the first cut's pair (25u/2u against 20u/2u plus 5u/2u) and load (2.5u/2u and 2u/2u). It therefore misses the 200 um2 rule. Meeting it needs about four times the follower current, or a buffer between the followers and a large pair, and neither fits the 150 nA budget of the level shifter. The mismatch spread that results is in the corner results note.
