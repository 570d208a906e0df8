# Oscillator: fixed offset in f/code

This records an attempt on a reworked oscillator that was run on a branch of its own and is not in this netlist. spice/osc.spice now holds the circuit of the note on the fixed-current boundary. The commits named below are on that branch.

## What failed

With every off bit steered to a dump instead of cut, f/code still rose towards low codes. At tt, 27 C the dac net carried 0.17 nA with every bit off, against 0.625 nA per code, which is the +0.7 kHz offset that the design review lists under DR-12. The current was not device leakage. Every node, including the internal gate node that each PSP instance adds, carries the simulator's 1e11 Ohm shunt to VSS, and the dac net sat near 2.8 V below VDDA with six such nodes on it. Any real leakage to the substrate from that net adds to the code current in the same way.

## Fix

The code current is now mirrored from VDDD, so the dac net sits near 0.6 V, and only three gates hang on it (the diode, the charging copy and a half-size copy for the sink). The comparator tails take their current from the NMOS sink net through a separate PMOS diode on VDDA, where an error only changes the comparator speed. The residual is about 20 pA at code 0, which puts code 4 about 1% high at tt.

The DAC unit stays at 0.625 nA. A smaller unit would cut the dump current from VDDD, but the same 20 pA would then be a larger share of code 4.
