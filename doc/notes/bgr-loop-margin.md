# Bandgap loop margin with the low-offset amplifier

Widening the amplifier's pair and mirrors for a 2 mV offset sigma took the phase margin at ss_cold from the first cut's 64 deg to 33 deg without mismatch, with the crossover at 21 kHz (ref_loop, uncommitted netlist). The larger mirror gates put the amplifier's internal poles nearer the crossover, and the wider pair added capacitance on both core nodes. In that state ref_start at ss_cold did not settle (see the note on the detector relaxation cycle).

We recovered the margin as follows:

- the core mirrors, the VREF source and every output copy became 4u x 80u, and their gates now carry most of the dominant-pole capacitance on GA, with a 0.1 pF cap_cmim (XCC) beside them
- the 1x node capacitor XCA went from 0.49 pF to 0.87 pF, so the 1x node stays clearly more capacitive than the 8x node
- the amplifier tail stayed at 25 nA, because 37 nA left only 59.3 deg at ss_cold (10 samples, with the 100 nA start-up push of commit 6a9da04)

In an intermediate netlist (uncommitted) the lowest phase margin over 10 samples at ss_cold was 55.5 deg with XCA at 0.30 pF, 61.5 deg at 0.87 pF and 64.6 deg at 1.35 pF. A larger XCA slows the 1x node in the low-current state (R2 is about 13 MOhm there), so the detector releases later and the current overshoots more. At 1.35 pF start-up at ff_hot took 165 us without mismatch, so we kept 0.87 pF.

Final figures are in the note on start-up under mismatch (ref_loop with 10 samples, commit 68718da). The lowest phase margin is 62.5 deg, at ss_cold.
