# Oscillator: control-rail power over budget

This records an attempt on a reworked oscillator that was run on a branch of its own and is not in this netlist. spice/osc.spice now holds the circuit of the note on the fixed-current boundary. The commits named below are on that branch.

## What failed

The first-round block took 1.20 uW at code 36, 3.3 V, tt (205.8 nA from VDDA and 432.1 nA from VDDD, osc bench at tt), against 0.8 uW in the architecture's power budget. The 50 nA bias from merrin_bgr is not counted in that figure.

| consumer | rail | mean current at code 36 |
|---|---|---|
| off DAC bits, steered to the dump | VDDD | 297 nA |
| code mirrors, sink dump, low level, clock latch reference | VDDD | about 135 nA |
| direction latch source, against the comparator's idle sink | VDDA | 125 nA |
| comparator tails and tail reference | VDDA | 57 nA |
| direction latch reference | VDDA | 12 nA |

The VDDA split was read from a tt run at code 36 with sense sources in a copy of the netlist.

## Causes

- A steered DAC draws its whole 320 nA scale at all times, less the bits that are on. It is drawn from VDDD, the cheaper rail.
- Each comparator sinks 16 times its idle-side current from the latch node that it will later pull down. Over the last 100 mV of each ramp and the overshoot that current is several I, and it comes from VDDA through the latch source.

## After the latch change

With the direction latch replaced by push-pull comparator outputs (commit 22e1830), the block takes 1.33 uW at code 36, 3.3 V, tt (245.9 nA from VDDA and 432.3 nA from VDDD, power_nw = 1330.2 in the osc bench at tt, commit 5458902). The latch's fight against the comparator sink is gone, but each comparator now feeds two PMOS copies of its pair currents (I in all), and each of the four outputs carries twice the minor side's current while the ramp is near its level. A version with 4 times the pair currents on each output took 294.7 nA from VDDA in the same run at code 36 (scratch copy of the netlist, capacitor 16.1 um, uncommitted). The VDDA split of the new circuit was not measured.

## Not fixed

A version with an 8 I sink and a 4 I latch took 0.94 uW (128.8 nA from VDDA), but two of its 36 osc runs (tt code 511, ff_hot code 400) stopped with a failed solve, so it was not kept. Halving the tails as well stopped the oscillator, because the sink could then no longer exceed the latch source. A DAC unit of 0.3125 nA would save about 0.18 uW on VDDD and double the share of the dac net's leakage at code 4 (see the note on the f/code offset).
