# Bandgap start-up under mismatch

The first cut of merrin_bgr did not always reach its bandgap state with the kit's mismatch. The design review (DR-10) found 7 of 30 ref_start samples at ss_cold that never got there, and one of 30 at tt. Our own run of ref_start at tt with 30 samples on the first cut gave 299.7 us at sample 4 over a 300 us run, and ref_loop gave -219 deg at the same sample. The amplifier's input offset sigma was about 7.8 mV, mostly from its 0.5u x 10u NMOS mirrors, and the old detector (an NMOS whose gate sat on the 1x node) had no threshold tied to the PNPs. With an offset of the wrong sign the core could either sit with both PNPs nearly off or cycle with the kick firing again and again.

## Amplifier offset

We sized the pair and every mirror of the amplifier for an input offset sigma near 2 mV:

- input pair 4u x 20u (0.5 mV each by the kit's mismatch coefficient)
- NMOS mirrors 4u x 25u (0.7 mV each)
- PMOS mirror 4u x 20u (0.5 mV each)

The tail stays at 25 nA. The offset is read in ref_loop as the difference of the two core nodes at the operating point (vos_mv), because the closed loop forces that difference to the amplifier's offset.

| corner | offset sigma, 30 samples | range |
|---|---|---|
| tt | 1.92 mV | -5.23 to 2.54 mV |
| ss_cold | 1.91 mV | -4.64 to 3.08 mV |
| ff_hot | 1.89 mV | -5.05 to 2.64 mV |

Runs: ref_loop with --samples 30, commit 68718da. The mean of about -1 mV is the amplifier's systematic offset.

## Detector

The detector compares the 1x node with the emitter of a replica stack of eight unit PNPs fed with about 3 nA, a fifteenth of the 1x device's current density. A small PMOS-input comparator (12 nA tail) drives det high while the 1x node is below the replica, and det then switches a PMOS copy of the core current (about 75 nA at tt) into the amplifier's right diode, so GA falls. Every current in the detector is a copy of the core current, so the push lasts from the leakage floor up to the point where the 1x PNP carries a fifteenth of its design current, and the amplifier's own nodes stay biased. The power-up kick (XMSS, XCK, XMSC) is kept only to move GA off VDDA at the end of the supply ramp. In the bandgap state the replica sits about 70 mV below the 1x node at 27 C and 46 mV below it at -40 C, against a comparator offset sigma of about 3.4 mV.

Because the PTAT share is only a tenth of each branch, any mismatch of the two core mirrors lands in the PNP currents (see the note on the PNP share). The core mirrors are therefore 4u x 80u, and the detector's threshold must stay well under the lowest 1x current that mismatch gives.

## Results

ref_start ramps VDDA in 10 us through 100 Ohm onto 2.4 pF of decoupling, runs to 1 ms and loads each output with its receiving NMOS diode. startup_us is the last time at which VREF or the IBTON current is more than 1% from its value at 1 ms, or either PNP current more than 10% from its own. When either PNP carries less than 4% of the output current at 1 ms the bench prints 1000 and says why. Runs: ref_start with 30 samples and ref_loop with 10 samples at each corner, commit 68718da.

| corner | startup_us | vref_v | ib_na | 1x PNP, nA | 8x PNP, nA | ivdda_na |
|---|---|---|---|---|---|---|
| tt | 96.8 to 105.4 | 0.495 to 0.513 | 49.7 to 51.6 | 5.31 to 6.73 | 5.41 to 6.22 | 480 to 496 |
| ss_cold | 126.1 to 134.6 | 0.429 to 0.442 | 39.5 to 40.8 | 2.64 to 3.73 | 2.81 to 3.36 | 386 to 398 |
| ff_hot | 111.6 to 138.5 | 0.591 to 0.617 | 64.8 to 67.7 | 10.8 to 13.0 | 11.0 to 12.3 | 619 to 644 |

| corner | pm_deg | ugf | dc loop gain | lowest 1x PNP current |
|---|---|---|---|---|
| tt | 74.9 to 80.4 | 4.84 to 6.36 kHz | 59.1 to 61.4 dB | 4.62 nA |
| ss_cold | 62.5 to 77.8 | 7.18 to 9.86 kHz | 62.8 to 66.3 dB | 2.14 nA |
| ff_hot | 82.2 to 83.9 | 3.04 to 3.81 kHz | 51.5 to 53.3 dB | 9.88 nA |

ref_loop now checks its operating point first and prints pm_deg = 0 with a message if either PNP carries less than 4% of the output current. Every sample found the bandgap point. Both fail paths (ref_start printing 1000 and ref_loop printing 0) were run once on copies of the benches with the share limit raised to 50%.

## Fixed offset at plus and minus 3 sigma

ref_offset runs the same start-up as ref_start without mismatch, twice, with delvto of the PSP instance inside the input device XM1 altered to +6 mV and then -6 mV (three times the 2 mV sigma). The block under test is spice/bgr.spice unchanged. The offset column is the core node difference at 1 ms, which includes the systematic offset. Runs: ref_offset at each corner with --schematic, commit 68718da.

| corner | delvto +6 mV: offset, startup_us | delvto -6 mV: offset, startup_us |
|---|---|---|
| tt | -7.08 mV, 93.4 | +5.13 mV, 114.5 |
| ss_cold | -6.57 mV, 124.8 | +5.62 mV, 141.2 |
| ff_hot | -6.90 mV, 106.6 | +5.27 mV, 154.2 |

A copy of the bench at +8 and -8 mV (4 sigma, not committed) also reached the bandgap state at every corner, in 91.4 and 122.2 us at tt, 123.5 and 145.3 us at ss_cold, and 100.4 and 166.7 us at ff_hot.

## Crossings

The same rows were run once at three crossings outside the sign-off corners, with the same sample counts (ref_start 30, ref_loop 10, commit 68718da). Every sample reached the bandgap state.

| crossing | startup_us | pm_deg |
|---|---|---|
| ff, 105 C, 2.2 V | 97.9 to 167.1 | 82.2 to 84.0 |
| ss, 105 C, 2.2 V | 86.0 to 154.6 | 81.1 to 83.6 |
| tt, 27 C, 2.2 V | 127.4 to 138.2 | 75.1 to 80.8 |

Without mismatch, ref_loop found the bandgap point at -40, 0, 27, 60 and 105 C at each corner's own supply.

## Open points

- The reference draws 487 nA at tt (1.61 uW at 3.3 V, an op at the nominal point with every output in its receiving diode), against about 280 nA in the control-rail budget. The first cut drew 478 nA in the same op. The five 50 nA outputs, the VREF branch and the two core branches alone take about 400 nA, so the budget cannot be met at these currents.
- The loop crossover at ff_hot is only about 3 kHz, so the time there depends on how near its final current the detector releases. The slowest case seen at a sign-off corner is 154 us (ff_hot, -6 mV), and at the crossings it is 167 us (ff, 105 C, 2.2 V).
- The crossings with the passives opposite to the process were not run.
