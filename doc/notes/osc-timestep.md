# Oscillator: failed solves at the comparator edges

This records an attempt on a reworked oscillator that was run on a branch of its own and is not in this netlist. spice/osc.spice now holds the circuit of the note on the fixed-current boundary. The commits named below are on that branch.

## What failed

Transient runs of the oscillator with merrin_bgr stopped with "timestep too small" at random codes and corners. Every stop was within one step of a flip in the logic after the comparators. Three causes were found, one after the other.

- A Schmitt trigger, and later an inverter, on VDDD took a comparator output that crossed its threshold at well under 1 mV/ns. The step had grown to hundreds of ns on the slow ramp, and the Newton solve at the snap diverged.
- A release switch driven from the near side of the NOR latch let the comparator output return before the latch had flipped, and the two fought in a loop.
- In each cross-coupled latch one node was held by neither side during the flip. HV devices need about 0.7 to 0.8 V each at ss_cold, so on VDDD at 1.08 V the pull-up and the pull-down were both off in the middle, and the node drifted below VSS before the solve failed.

## Fix

The comparators no longer drive logic. They sink current into a direction latch whose source and sink are limited to 8 I, so every edge of up and down is a bounded ramp that the step control can follow. That latch has its pull-up on VDDA, so one side always holds each node. A second latch on VDDD, limited to 8 I and with NMOS hold devices on both nodes, takes up and down at VDDA level on its NMOS inputs and drives the ramp steering and the clock buffer. The clock buffer is three plain inverters with no feedback. Every internal node has its wire capacitance.

The bench limits the step to 20 ns, which is the limit that the 10 uW converter bench uses. Earlier versions of the block, run with steps up to period/200 (500 ns at code 4), still stopped at latch flips at tt and ff_hot. The final version was run only with the 20 ns limit.

## Still open

The stops are not gone. The final netlist ran the 36 osc runs at tt, ss_cold and ff_hot without a stop. It also ran the crossing at ff, 105 C, 2.2 V and the 27 blk_osc runs without a stop. The same netlist with the capacitor and resistor trimmed for 1 MHz at code 400 stopped in 2 of 36 runs (36 kOhm and 11 um: tt code 256, ss_cold code 511) and once in the 24 runs made of another (26 kOhm and 10.85 um: ff_hot code 256), and a version with a 4 I direction latch stopped twice (tt code 511, ff_hot code 400). All of them came at codes of 256 and above, where the step is period/200 rather than 20 ns. They were not traced at the time. The later runs in the note on the latch flip trace such stops to the two latches finishing their flips inside one time step, and the direction latch was removed for that reason.
