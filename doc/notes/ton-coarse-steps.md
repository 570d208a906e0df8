# On-time at reltol 1e-3

We ran scratch copies of blk_ton with `.option reltol=1e-3` and a larger maximum step, to see whether the block holds its figures at the settings that would shorten the converter runs. A copy differs from blk_ton only in that option, the step and a `write` of a few nodes after each transient. Accepted points were counted in the raw files, per enable window (640 ns) and within 20 ns of each TON_DONE edge. Every run finished, at tt, ss_cold and ff_hot and with both netlists.

## Time points

| run | netlist | points per enable window | within 20 ns of the trip |
|---|---|---|---|
| reltol 1e-4, 2 ns step, as blk_ton | commit 65a5063 | 371 to 382 | 44 to 48 |
| reltol 1e-4, 2 ns step, as blk_ton | commit ae2f553 | 370 to 376 | 43 to 49 |
| reltol 1e-3, 3 ns step | commit 65a5063 | 233 to 238 | 17 to 21 |
| reltol 1e-3, 3 ns step | commit ae2f553 | 234 to 237 | 17 to 20 |
| reltol 1e-3, 5 ns step | commit 65a5063 | 149 to 154 | 12 to 16 |
| reltol 1e-3, 5 ns step | commit ae2f553 | 150 to 154 | 12 to 16 |
| reltol 1e-3, 20 ns step | commit 65a5063 | 56 to 62 | 5 to 11 |
| reltol 1e-3, 20 ns step | commit ae2f553 | 56 to 64 | 5 to 14 |

Each row covers the three corners. Between pulses the count is set by the maximum step alone.

## What failed

With 20 ns steps at reltol 1e-3, ton came out short of the reltol 1e-4 run by up to 1.27%, against the 0.5% we allow for such a run.

| maximum step, netlist | tt | ss_cold | ff_hot |
|---|---|---|---|
| 20 ns, commit 65a5063 | -1.18% to -0.90% | -0.61% to -0.26% | -1.10% to -0.47% |
| 20 ns, commit ae2f553 | -1.12% to -0.63% | -1.27% to -0.78% | -1.17% to -0.75% |
| 5 ns, commit 65a5063 | -0.40% to -0.23% | -0.45% to -0.32% | -0.45% to -0.29% |
| 5 ns, commit ae2f553 | -0.42% to -0.32% | -0.36% to -0.22% | -0.77% to -0.33% |
| 3 ns, commit 65a5063 | -0.38% to -0.25% | -0.20% to -0.12% | -0.37% to -0.20% |
| 3 ns, commit ae2f553 | -0.29% to -0.20% | -0.17% to -0.11% | -0.39% to -0.31% |

The figures are pulse by pulse against the same pulse at reltol 1e-4, over all twelve pulses.

In the runs we traced (tt and ff_hot) the ramp crossed the filtered reference within 0.5 ns of the reltol 1e-4 run, so nearly all of the error sits in the comparator delay. At ff_hot with 5 ns steps the delay came out 47.9 ns against 50.2 ns. out is a node of a few femtofarads charged by tens of nanoamps. Its charge is below the default charge tolerance of the step control (10 fC), which is the likely reason that only the maximum step limits the steps through the 50 to 100 ns in which it rises. This was not checked with a run. With 20 ns steps the whole output path also switched within one or two steps, so TON_DONE was interpolated across its edge.

A 20 fF MIM capacitor on cmpb, meant to give the step control a ramp to follow, left the error at up to -1.0% at tt with 20 ns steps and added 7 ns of delay, so it was removed.

Both netlists also ran through with 100 ns steps at reltol 1e-3 at all three corners, with ton 2 to 5% short. The block alone therefore does not reproduce the failed solve that stopped the converter at this trip, and these runs cannot show whether the limited stages remove it.

## Fix

The block holds ton within 0.5% at reltol 1e-3 with steps of at most 3 ns, at all three corners. A converter deck at reltol 1e-3 must therefore cap the step near 3 ns during the on-time, or accept about 1% on ton with 20 ns steps.
