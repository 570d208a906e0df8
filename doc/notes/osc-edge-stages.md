# Oscillator: edge stages into logic on VDDD

This records an attempt that was run and is not in this netlist. spice/osc.spice is still the first cut.

## What was tried

The first cut's comparators drive HV inverters on VDDD with their VDDA-level outputs, and the direction latch is made of HV devices on VDDD. The attempt gave each comparator one common-source device against a 50 nA source on VDDD (an NMOS on the low comparator, a PMOS on the high one, each conducting only while the ramp is beyond its threshold), and built the direction latch and the clock buffer from the kit's standard cells (sg13g2_inv_1, two sg13g2_nor2_1 and sg13g2_inv_2) on VDDD.

## What failed

The whole converter was run at tt from its operating point (scratch decks of conv_lo and conv_hi, uncommitted netlist). At reltol 1e-4, CLK rose once, at 1.855 us (10 uW point, 25 us run) and at 0.182 us (0.74 mW point, 6 us run), and never again, so the oscillator stopped after its first charging phase. The runs at reltol 1e-3 ran further before their stops (19.9 us against 1.88 us at the 10 uW point) only because nothing switched after the first period, so they say nothing about the edges.

## Cause and fix

The cause was not traced by a run. A reading of the netlist afterwards found that the 5 nA reference device of the low edge stage was written as one unit's width split into eight fingers (w=0.5u ng=8 where w=4u ng=8 was meant), so the low stage's pull-up was far below its 50 nA. The high edge stage pulls down with an NMOS copied from IB at a short length, and the low one pulls up with a 5 nA diode mirrored ten times. Either may hold its output on the wrong side of the standard cell's threshold at the end of the charging phase. The next step is a block run of the oscillator alone with every node saved, before it goes back into the converter.
