# Bandgap loop with high-frequency positive feedback

The first loop-gain sweep of merrin_bgr gave a phase margin of 44 degrees at tt, and the phase kept falling well past -180 degrees above the crossover. The transfer from the mirror gate line to the core difference voltage (the 8x node minus the 1x node) changed sign near 50 kHz.

Both core nodes are fed by equal mirror currents. At low frequency the 8x node moves more, because R1 and the 8x diodes sit in series there, and the loop is negative. At high frequency each node voltage is set by its own capacitance instead. The 1x node carried only R2A and one small PNP, about 0.2 pF, against about 0.3 pF on the 8x node (R2B plus one end of R1), so the 1x node moved more and the positive-feedback input of the amplifier took over. This acts as a right-half-plane zero.

We added a 0.49 pF cap_cmim (XCA) on the 1x node, so that this node always has the larger capacitance and the difference voltage keeps its sign. The compensation cap on GA was raised to 1.84 pF at the same time. The loop now reads as follows (loop-gain testbench, loop opened between GA and GP).

| Corner  | Phase margin | Crossover | DC loop gain |
|---------|--------------|-----------|--------------|
| tt      | 74 deg       | 12.2 kHz  | 57.5 dB      |
| ss_cold | 64 deg       | 16.2 kHz  | 59.1 dB      |
| ff_hot  | 81 deg       | 8.4 kHz   | 49.5 dB      |

The capacitors were changed again when the core mirrors grew for matching; the figures above belong to the first cut. See the note "Bandgap loop margin with the low-offset amplifier".
