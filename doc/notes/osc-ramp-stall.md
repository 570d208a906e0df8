# Oscillator: ramp stalled at the low level

This records an attempt on a reworked oscillator that was run on a branch of its own and is not in this netlist. spice/osc.spice now holds the circuit of the note on the fixed-current boundary. The commits named below are on that branch.

## What failed

With the ramp steering driven straight from the current-limited direction latch, code 400 stopped at the low level with down at 0.55 V. The comparator pulled down only as far as the ramp fell, and the half-open steering pair then balanced charge against discharge, so the ramp and the latch settled together.

## Fix

The steering pair is driven from a second latch with its own hysteresis (the clock latch), which flips only once the direction latch has committed. The ramp keeps its direction until then, so the comparator keeps pulling the latch over.

The direction latch was later removed (see the note on the latch flip). The clock latch is now set and cleared by the comparator outputs themselves, and the ramp still keeps its direction until that latch has crossed over.
