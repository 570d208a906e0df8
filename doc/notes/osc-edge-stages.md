# Oscillator: edge stages into logic on VDDD

This records an attempt that was run and is not in this netlist. spice/osc.spice now holds the circuit of the note on the fixed-current boundary.

## What was tried

The first cut's comparators drive HV inverters on VDDD with their VDDA-level outputs, and the direction latch is made of HV devices on VDDD. The attempt gave each comparator one common-source device against a 50 nA source on VDDD (an NMOS on the low comparator, a PMOS on the high one, each conducting only while the ramp is beyond its threshold), and built the direction latch and the clock buffer from the kit's standard cells (sg13g2_inv_1, two sg13g2_nor2_1 and sg13g2_inv_2) on VDDD.

## What failed

The whole converter was run at tt from its operating point (scratch decks of conv_lo and conv_hi, uncommitted netlist). At reltol 1e-4, CLK rose once, at 1.855 us (10 uW point, 25 us run) and at 0.182 us (0.74 mW point, 6 us run), and never again, so the oscillator stopped after its first charging phase. The runs at reltol 1e-3 ran further before their stops (19.9 us against 1.88 us at the 10 uW point) only because nothing switched after the first period, so they say nothing about the edges.

## Cause and fix

The cause was not traced by a run. A reading of the netlist afterwards found that the 5 nA reference device of the low edge stage was written as one unit's width split into eight fingers (w=0.5u ng=8 where w=4u ng=8 was meant), so the low stage's pull-up was far below its 50 nA. The high edge stage pulls down with an NMOS copied from IB at a short length, and the low one pulls up with a 5 nA diode mirrored ten times. Either may hold its output on the wrong side of the standard cell's threshold at the end of the charging phase. The next step is a block run of the oscillator alone with every node saved, before it goes back into the converter.

## Second attempt, run at the block and in the converter

We rebuilt the edge stages without the slip and ran them in three versions (uncommitted netlists, copies kept outside the repository). Both comparators now end in a PMOS switch on VDDD that conducts only while the ramp is beyond its threshold (the low comparator's inputs swapped for this), with a sink mirrored at 2I from the ramp's own sink reference, so the edge current follows the code. Scratch decks of conv_lo and conv_hi ran from the operating point at tt with `save all`, and each stop was traced by the nodes that moved in the last accepted points.

| version | block bench (f at codes 6, 36, 400) | 10 uW point, reltol 1e-3, 20 ns steps | 0.74 mW point, reltol 1e-4 |
|---|---|---|---|
| committed first cut | 16.5, 91.6, 977 kHz | stop at 1.89 us, low comparator into the HV inverter | 5 ns steps: stop at 2.75 us |
| edge stages, standard-cell latch | 17.1, 93.4, 989 kHz | two periods, stop at 23.6 us at the on-time trip | 2 ns steps: stop at 4.30 us, latch flip |
| edge stages, HV latch | 17.0, 93.1, 964 kHz | stop at 1.87 us, latch flip | 2 ns and 5 ns steps: 6 us without a stop, 1,440 and 1,200 points a period against 2,860 at 0.5 ns |
| as above, switch current capped at 4I into 15 fF, 15 fF on each latch node | 15.9, 86.8, 897 kHz | stop at 2.04 us, latch flip | 1e-3 with 2 ns steps: stop at 1.32 us, latch flip |

At reltol 1e-4 and 20 ns steps the HV-latch version ran the 10 uW point for two periods at 3,547 and 3,496 points a period, the same as the first cut, so the edge stages cost nothing there. The same circuit in a 34 us run of the 0.74 mW point with 5 ns steps (standard saves, 0.5 ns print step) stopped at 1.66 us, so its 6 us run without a stop was not a margin we can rely on. With the charge tolerance back at the default of 1e-14 (reltol 1e-4), the 10 uW point stopped at the first clock edge on the first cut and the HV-latch version, and at the on-time trip (2.48 us) on the capped version.

## What we learned

- A standard-cell latch regenerates in tens of picoseconds. With no voltage limiting in the kit's MOS models, its Newton solve across the flip failed at 2 ns steps. HV devices on VDDD flip over about a nanosecond and did better, but not at 20 ns.
- Capping the switch current made the latch's input a ramp, and the stop moved to the latch itself, where `down` fell 0.25 V in one accepted step before the failed one. The stop follows whichever edge is fastest against the step the truncation error allows, so a repair of one edge only moves it.
- The capped version also moved the frequency by up to 8% and would need a new trim.

With the on-time block's new output stage merged, we ran the 10 uW point once more at reltol 1e-3 and 20 ns steps (tt). The first-cut oscillator now stops at 7.44 us, at its high comparator's HV inverter, after one whole cycle, and so does the run with the default charge tolerance. The edge stages with the standard-cell latch ran two whole cycles, at about 970 points within 20 ns of the three edges of a cycle against 2,435 at reltol 1e-4, and stopped at the third clock edge as the latch flipped (23.3 us). A cycle at reltol 1e-3 still costs about 2,000 points, because the 20 ns cap alone sets 535 a period, so reltol 1e-3 by itself would cut a 100-cycle run to about half, not to the tenth the sign-off budget needs.

None of the versions was kept. The failures are recorded in the pending row of the oscillator's edges. The next step is the step size at the edge itself rather than the stages before it: a flip that the simulator can follow at 20 ns must take several steps, which a latch on VDDD cannot do without tens of femtofarads on its nodes.
