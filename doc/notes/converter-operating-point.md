# Operating point and time steps of the whole converter

The first whole-converter runs failed in three ways, each fixed in the benches or the simulator options, never in the circuits' function.

- The operating point did not converge. The sixteen-device replica stack of the level shifter leaves nodes that only off transistors touch. A 100 GOhm shunt on every node (option rshunt) lets the operating point converge. It adds at most a few nA to the supplies.
- With the operating point found, the oscillator could sit still, its direction latch balanced and its ramp at rest, a point that noise would leave at once. The benches set the latch to discharging and the ramp to 0.3 V for the operating point.
- Steps of more than 1 ns in idle stretches ended runs with "timestep too small" at the first switching edge. A charge tolerance of 1e-16 and 100 iterations a time point made 20 ns steps converge at the lo point, which nearly halved the run time of a lo-point cycle.
