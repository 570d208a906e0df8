# Operating point and time steps of the whole converter

The first whole-converter runs failed in four ways. Each was fixed in the testbenches or the simulator options, never in the function of a circuit.

- The operating point did not converge. The sixteen-device replica stack of the level shifter leaves nodes that only off transistors touch. A 100 GOhm shunt on every node (option rshunt) lets the operating point converge at tt and ss_cold. It adds at most a few nA to the supplies. At ff_hot the lo point still failed, and a minimum conductance of 1e-11 S (option gmin, ten times the default) was needed as well.
- With the operating point found, the oscillator could sit still, its direction latch balanced and its ramp at rest, a point that noise would leave at once. The testbenches set the latch to discharging and the ramp to 0.3 V for the operating point.
- Steps of more than 1 ns in idle stretches ended lo-point runs with "timestep too small" at the first switching edge. A charge tolerance of 1e-16 and 100 iterations a time point made 20 ns steps converge, which nearly halved the run time of a lo-point cycle.
- The same settings did not hold at the hi point, where runs stopped at an edge after 2 to 8 us whatever the step limit. The KLU solver with steps of at most 0.5 ns ran the hi point through at -40 C and 2.2 V, where the default solver had stopped.

A fifth fault was in the drift testbench itself. Its reset between the two runs also cleared the list of saved vectors, so the reference run wrote every node of the circuit, 1.6 GB a point, which would have filled the disk over the 27 points. The list is now given again after the reset, and each raw file is 2 MB.

## Hi point at ss_cold

The hi point at ss_cold still finds no operating point. We ran the operating point alone (a 2 ns transient from the presets, scratch copies of conv_hi) to narrow it down:

| case at ss_cold (VDRV 2.2 V) | operating point |
|---|---|
| `op` with no presets, HP high or low, code 400 or 36 | found |
| presets of the reservoir and the storage capacitor only | fails, every node NaN |
| oscillator latch presets only | found |
| all presets with V_out 2.1 V in place of 2.5 V | found |
| all presets with V_out 2.3 V | fails |
| all presets with V_out 2.9 V | found |
| all presets, node sets on the S4 latch (q4 at VOUT) and on vmax | fails |
| V_out 2.5 V, scratch power stage without the S4 hold-off device | fails |
| V_out 2.5 V, scratch power stage with vmax tied to VOUT by its selector | fails |
| all presets, with node sets at VDRV on the sense nodes and the zero-current latch of the power stage | fails |

So the operating point fails only when the storage capacitor is preset a little above VDRV, by less than a PMOS threshold, where neither PMOS of the S5 rail selector conducts and the S4 latch's hold-off device (gate at VDRV, source at VOUT) sits in weak inversion. Then the S4 latch and drivers on VOUT, the S5 rail selector (both PMOS off while VOUT and VDRV are within a threshold) and the level shifters on VDRV all start from states that the presets leave undefined. The first singular node named is in the PH_ON level shifter, but every node ends as NaN, so the name says little. The two scratch power stages rule out the S5 rail selector and the hold-off device on their own. Other PMOS devices on VOUT take VDRV-level gates (the S4 latch's pull-up, for one), and each of them sits in weak inversion in this band. We have not yet found which state to define, and eff_hi at ss_cold has no figure until we do.
