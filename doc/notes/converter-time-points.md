# Time points and stops of the whole converter

The cost of a converter run is its number of time points, because device evaluation takes most of the CPU. We counted the accepted points in each clock period of the raw files.

| run | netlist | points a period | CPU |
|---|---|---|---|
| 10 uW point, tt, 60 us (5.3 periods) | first cut | 3,800 (20,226 in all) | 281 s |
| 10 uW point, tt, 60 us | S5 delay without its feedback loop | 3,476 to 3,542 | 302 s |
| 10 uW point, tt, 60 us | reworked reference, on-time block and zero-current core | 20,985 in all | 292 s |
| 0.74 mW point, tt, 9 us (8 periods) | S5 delay without its feedback loop | 2,821 to 2,833 | 248 s |
| 0.74 mW point, tt, 108 us (conv_hi, 100 periods) | this commit | 2,859 to 2,869 | about 57 min |

All were run with six to nine simulations at once on 8 cores, reltol 1e-4, and steps of at most 20 ns (lo) and 0.5 ns (hi). At the hi point 2,000 of the points a period are set by the 0.5 ns cap alone. None of the circuit repairs moved the count by more than a few percent, which agrees with the review's finding that reltol 1e-4 over the gate transitions of each edge sets it.

## Why every failed solve ends the run

A stop with "timestep too small" began, in every case we traced, with one Newton solve that failed at an edge. We traced them by rerunning to the stop with every node saved from shortly before it (`save all` and a start time on the tran line) and reading which nodes moved in the last accepted points. ngspice does not restore the last accepted solution after a failed solve. It cuts the step by eight and starts again from the failed iterate. No device starts the retry from a prediction either: this build is configured with the predictor, which compiles out the built-in devices' own extrapolation, and the prediction is cleared before any device reads it. The kit's PSP models are OSDI devices, which take their voltages from the failed iterate and apply no voltage limiting, so every retry fails down to steps of 1e-20 s. The element that the message names is only the last to fail.

The stops we traced on the way:

- the oscillator's low comparator, whose VDDA-level output drives an HV inverter on VDDD (lo point at reltol 1e-3 at 1.9 us, hi point with 20 ns steps at 1.1 us, tt)
- the on-time comparator's trip, on its reworked netlist, at reltol 1e-3 (lo point, 2.6 us) and with 20 ns steps (hi point, 1.7 us)
- the zero-current comparator's output latch at the first trip of the hi point at tt, reltol 1e-4, 0.5 ns steps, both with an added feedback device and with the first-cut output stage under the reworked reference and on-time block; the reworked comparator, which reaches its latch through stages of defined current, removed it
- the reworked oscillator's direction latch at the lo point at ss_cold (31.2 us), which is why that oscillator is not in this netlist

Reltol 1e-3 and larger steps therefore stay out until the oscillator's edges are repaired.

## After the on-time output stage and with the drawn core

We counted the points again on scratch copies of conv_lo (25 us) and conv_hi (6 us) from the operating point at tt, reltol 1e-4, with the bench's own step limits.

| run | netlist | points a period |
|---|---|---|
| 10 uW point | schematics, first-cut on-time output | 3,547 and 3,496 |
| 10 uW point | drawn level shifter and comparator, extracted | 3,995 and 3,951 |
| 0.74 mW point, 0.5 ns steps | drawn core, extracted | 2,964 and 2,957 |
| 0.74 mW point, 2 ns steps | schematics, oscillator edge stages (not kept) | 1,423 to 1,443 |
| 0.74 mW point, 5 ns steps | schematics, oscillator edge stages (not kept) | 1,193 to 1,201 |

At the 10 uW point about 640 points lie within 20 ns of the clock edge, 960 within 20 ns of the end of the on phase and 820 within 20 ns of the zero-current trip, so the three edges take 2,400 of the 3,500. The extracted core adds about 12%, from its larger node capacitances. Steps of 2 and 5 ns at the hi point would halve its cost, but a 34 us run with 5 ns steps stopped at 1.66 us where the 6 us run had not, so they are not used. Reltol 1e-3 cuts the points within 20 ns of the three edges to about 970 (see the note on the oscillator's edge stages), but the runs still stop at the oscillator's latch.

## Trapezoidal integration

We counted the accepted points a period again in the settings comparison (note on simulator settings), on the netlist of commit 6f213fa with the drawn core extracted, with six to eight simulations at once on 8 cores.

| run | gear, reltol 1e-4 | trap, reltol 1e-4 |
|---|---|---|
| 10 uW point, tt, 20 ns steps | 3,960 | 2,952 |
| 10 uW point, ss_cold | 4,296 | 3,200 |
| 10 uW point, ff_hot | 3,520 | 2,593 |
| 0.74 mW point, tt (gear 0.5 ns, trap 1 ns steps) | 2,955 | 1,682 |
| 0.74 mW point, ss_cold | 3,443 | 1,916 |
| 0.74 mW point, ff_hot | 2,504 | 1,449 |

With the fixed-current oscillator, typ_lo at tt (18 periods from the presets, commit cd6a080's netlist) took 71,130 points, 52,254 accepted and 18,876 (26.5%) rejected, about 3,000 accepted a period, and 20.5 minutes with ten simulations at once on 8 cores. The oscillator's boundary hardly moved the count, as its own note records, so the lo period stays near 3,000 points against the 2,000 we aim at, and a 100-cycle run of the 10 uW point still needs well over an hour on one core.

The decks' `rusage totaltime` printed nothing after a `write` in this build, so the converter decks now print `rusage trantime`, the transient analysis time, with the point counts.
