# Zero-current trip lost by the sequencer

In the first whole-converter run at the hi point, zc reached the sequencer as a 0.5 V runt, so the off phase was only ended by the next clock edge and every second period carried no cycle.

Cause: zc was held low until S2's gate was high, and the trip itself opens S2. The hold came back within a few nanoseconds of the trip and cut the pulse before the VDDD copy had swung.

Fix: a NOR latch after the raw comparator output. ZC is set by the first rising edge of the raw output in an off phase and cleared only when ZCD_EN falls, so the power stage and the sequencer both see a full-swing edge.
