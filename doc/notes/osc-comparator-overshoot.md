# Oscillator: comparator overshoot and f/code slope

This records an attempt on a reworked oscillator that was run on a branch of its own and is not in this netlist. spice/osc.spice now holds the circuit of the note on the fixed-current boundary. The commits named below are on that branch.

## What failed

The first current-mode comparators let the ramp run 70 to 100 mV past each level. The output node crept through the logic threshold at the rate of the pair's small-signal current, so the overshoot grew with the square root of the node's charge and with the pair's inversion level. At code 400 the pair was in moderate inversion, and f/code fell 12% from code 4 to code 400. Two more terms added to the slope. The 2I sink sat in triode near the low level once the switch had pulled sinkd to VSS, and its gate node took a kick at every turn, so the discharge current per code fell 7% at high codes. The logic after the comparators added a fixed 10 to 20 ns per turn.

## Fix

- The input pairs are 16u/1u, so they stay in weak inversion up to code 511.
- The comparators sink up to 16 I straight into a current-limited direction latch, and no comparator node swings to a logic level.
- The 2I sink is steered between the ramp and VDDD, and its mirror uses 4 um channels, so sinkd never falls to VSS.
- A 23 kOhm rppd resistor in series with the timing capacitor steps the ramp by 2 I R at each turn. This removes a fixed 4 R C from the period, which cancels the part of the overshoot that grows with the slope. The value was set from the tt run at codes 36 and 400.

The direction latch was later replaced by push-pull comparator outputs, and the resistor was retrimmed with the capacitor (see the notes on the latch flip and on the frequency trim).
