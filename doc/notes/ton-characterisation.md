# On-time generator characterisation

merrin_ton charges XCON with a 50 nA copy of IB. The copy runs all the time, and while TON_EN is low the reset transistor XMRS sinks it, so the ramp starts from ground as soon as en_n falls. A PMOS pair on a constant 50 nA tail compares the ramp with VREF, taken through a 1.3 MOhm and 1 pF filter. The pair's output pulls cmp, a VDDD node with a weak pull-up, to ground, and a NAND with TON_EN drives TON_DONE. The notes on pulse rate, supply drift, comparator delay, the output stage and the trip stop give the reasons.

| pin | level | use |
|---|---|---|
| VDDA | 2.2 to 3.6 V | bias, ramp and comparator |
| VDDD | 1.08 to 1.32 V | enable inverters and output stage |
| VSS | 0 V | |
| VREF | 0.50 V | threshold, from merrin_bgr |
| IB | 50 nA in, about 1.37 V at tt | bias, from merrin_bgr into a stacked diode pair |
| TON_EN | VDDD | high starts the ramp |
| TON_DONE | VDDD | rises when the ramp passes VREF, low while TON_EN is low |

## Testbench

blk_ton biases the block from merrin_bgr, whose other outputs go into 1 um by 4 um NMOS diodes. TON_EN comes from a VDDD pulse source through 1 kOhm with 0.2 ns edges and stays high for 640 ns, because nothing in the testbench ends it on TON_DONE. Nine pulses at 1 MHz are followed, after a reset, by three at 90 kHz. TON_DONE drives the input devices of one sg13g2_inv_1 and 8 fF, and VREF, IB, TON_EN and TON_DONE carry the wire loads of the top level. The deck prints ton_ns for every pulse, the comparator delay from the ramp passing the filtered reference to TON_DONE (tcmp_ns), the cmp and TON_DONE edges, the largest TON_DONE voltage while TON_EN is low (done_idle_mv), and the mean supply currents and power over two 90 kHz periods.

## Results

Every figure below comes from blk_ton at commit 97b3fc0, run with signoff sim at each corner with --at temp=-40,27,105 and --at vdd=2.2,3.3,3.6, without mismatch. All 27 runs finished. Drift is taken against 27 C and 3.3 V of the same corner. ton at 1 MHz is the ninth pulse and ton at 90 kHz the third. The first pulse after the operating point came within 0.1 ns of the 90 kHz value at every point.

### tt

| temperature | VDDA | ton at 1 MHz | ton at 90 kHz | drift at 1 MHz | drift at 90 kHz | comparator delay |
|---|---|---|---|---|---|---|
| -40 C | 2.2 V | 435.7 ns | 436.8 ns | -0.83% | -0.83% | 71.8 ns |
| -40 C | 3.3 V | 434.4 ns | 435.5 ns | -1.11% | -1.12% | 71.4 ns |
| -40 C | 3.6 V | 434.2 ns | 435.3 ns | -1.16% | -1.17% | 71.3 ns |
| 27 C | 2.2 V | 440.5 ns | 441.7 ns | +0.27% | +0.30% | 72.2 ns |
| 27 C | 3.3 V | 439.3 ns | 440.4 ns | +0.00% | +0.00% | 71.8 ns |
| 27 C | 3.6 V | 439.1 ns | 440.2 ns | -0.05% | -0.05% | 71.8 ns |
| 105 C | 2.2 V | 448.1 ns | 449.3 ns | +2.01% | +2.01% | 72.2 ns |
| 105 C | 3.3 V | 446.8 ns | 447.9 ns | +1.71% | +1.70% | 71.7 ns |
| 105 C | 3.6 V | 446.6 ns | 447.6 ns | +1.65% | +1.64% | 71.6 ns |

### ss, slow passives, VDDD 1.08 V

| temperature | VDDA | ton at 1 MHz | ton at 90 kHz | drift at 1 MHz | drift at 90 kHz | comparator delay |
|---|---|---|---|---|---|---|
| -40 C | 2.2 V | 532.9 ns | 533.9 ns | -0.76% | -0.75% | 97.4 ns |
| -40 C | 3.3 V | 531.1 ns | 532.0 ns | -1.09% | -1.11% | 96.8 ns |
| -40 C | 3.6 V | 530.7 ns | 531.8 ns | -1.16% | -1.15% | 96.8 ns |
| 27 C | 2.2 V | 538.8 ns | 539.8 ns | +0.35% | +0.35% | 98.0 ns |
| 27 C | 3.3 V | 537.0 ns | 537.9 ns | +0.00% | +0.00% | 97.3 ns |
| 27 C | 3.6 V | 536.7 ns | 537.6 ns | -0.05% | -0.06% | 97.2 ns |
| 105 C | 2.2 V | 548.0 ns | 548.9 ns | +2.06% | +2.05% | 97.8 ns |
| 105 C | 3.3 V | 545.8 ns | 547.0 ns | +1.65% | +1.68% | 97.0 ns |
| 105 C | 3.6 V | 545.5 ns | 546.6 ns | +1.60% | +1.61% | 96.9 ns |

### ff, fast passives, VDDD 1.32 V

| temperature | VDDA | ton at 1 MHz | ton at 90 kHz | drift at 1 MHz | drift at 90 kHz | comparator delay |
|---|---|---|---|---|---|---|
| -40 C | 2.2 V | 347.5 ns | 348.6 ns | -0.93% | -0.96% | 49.9 ns |
| -40 C | 3.3 V | 346.7 ns | 347.7 ns | -1.16% | -1.19% | 49.7 ns |
| -40 C | 3.6 V | 346.5 ns | 347.6 ns | -1.20% | -1.24% | 49.6 ns |
| 27 C | 2.2 V | 351.5 ns | 352.7 ns | +0.21% | +0.22% | 50.4 ns |
| 27 C | 3.3 V | 350.7 ns | 351.9 ns | +0.00% | +0.00% | 50.1 ns |
| 27 C | 3.6 V | 350.6 ns | 351.8 ns | -0.03% | -0.04% | 50.1 ns |
| 105 C | 2.2 V | 357.8 ns | 359.0 ns | +2.02% | +2.02% | 50.5 ns |
| 105 C | 3.3 V | 357.0 ns | 358.2 ns | +1.79% | +1.78% | 50.2 ns |
| 105 C | 3.6 V | 356.8 ns | 358.0 ns | +1.73% | +1.73% | 50.2 ns |

## Summary

| corner | 2.2 to 3.6 V at -40 C | at 27 C | at 105 C | TON_DONE while TON_EN low, largest | VDDA current | VDDD current | power at 27 C, 3.3 V |
|---|---|---|---|---|---|---|---|
| tt | -0.33%, -0.34% | -0.32%, -0.35% | -0.35%, -0.37% | 0.3 uV | 153 nA | 15.2 nA | 523 nW |
| ss_cold | -0.40%, -0.40% | -0.40%, -0.40% | -0.45%, -0.43% | 0.1 uV | 122 nA | 8.1 nA | 410 nW |
| ff_hot | -0.27%, -0.28% | -0.25%, -0.27% | -0.28%, -0.29% | 1.0 uV | 205 nA | 28.8 nA | 715 nW |

The 2.2 to 3.6 V columns give the change at 1 MHz and then at 90 kHz. VDDA moves ton by 0.45% at most, against the 0.5% set in the Merrin design review (DR-13). The comparator delay moves by at most 1.2 ns within a corner. The 1 MHz pulses are about 1.1 ns (0.25%) shorter than the 90 kHz pulses at every point.

The temperature term of ton, about -1.2% at -40 C and +1.6 to +2.1% at 105 C, comes from the ramp and not from the comparator, whose delay stays within 1.2 ns. In operating points of the same testbench at tt and 2.2 V (a scratch copy with ammeters, uncommitted), the ratio of VREF to the bias current moved -0.93% at -40 C and +1.53% at 105 C against 27 C, which is most of the -1.11% and +1.72% of ton there. The Merrin architecture (Input resistance) expects R_in to follow the ratio of the bias current to VREF, because the oscillator's frequency follows it too.

The currents include the after-trip current of the output pull-up for up to 300 ns each pulse, because TON_EN stays high for 640 ns. At tt the block takes 523 nW against its budget of 0.6 uW.

## Whole converter

The rin bench was run at tt only, with the on-time netlist of commit 97b3fc0 and the other blocks at their first cut. R_in was 2274.2 Ohm at 27 C and 3.3 V against the design value of 2273 Ohm.

| rin at tt | R_in | drift against 27 C, 3.3 V |
|---|---|---|
| -40 C, 2.2 V | 2336.6 Ohm | +2.74% |
| 27 C, 2.2 V | 2330.8 Ohm | +2.49% |
| 27 C, 3.6 V | 2277.5 Ohm | +0.15% |
| 105 C, 2.2 V | 2319.0 Ohm | +1.97% |

At 27 C and 2.2 V the on-time moves +0.30%, which alone would lower R_in by about 0.6%. The +2.49% therefore comes from the other blocks at 2.2 V (the switches on VDRV or the oscillator), which this work did not separate.

## Crossings

Each process was also run with the opposite passives, over the same nine points (blk_ton at commit 97b3fc0, scratch corners with res, cap and hbt set to the other extreme, VDDD 1.08 V with ss and 1.32 V with ff). All 18 runs finished.

| process, passives | ton at 27 C, 3.3 V, 90 kHz | 2.2 to 3.6 V, largest | drift over temperature and VDDA | comparator delay | TON_DONE while TON_EN low, largest |
|---|---|---|---|---|---|
| ss, fast | 355.8 ns | -0.31% | -1.20% to +2.10% | 56.0 to 57.1 ns | 0.13 uV |
| ff, slow | 529.6 ns | -0.42% | -1.18% to +1.92% | 86.6 to 87.8 ns | 1.0 uV |

## Not run

- Mismatch. No sample was run.
- The whole converter at ss_cold and ff_hot, and rin at the other points of its sweep. conv_hi and conv_lo were not run with this netlist.
