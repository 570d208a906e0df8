# Bandgap PNP share and core mirror mismatch

With the first cut's 1u x 20u core mirrors and the first version of the replica detector, ref_loop at ss_cold with 10 samples gave a phase margin of -83 deg at sample 8 (uncommitted netlist). Its operating point had det at 0.51 V, the 1x PNP at 0.60 nA and the 8x PNP at 1.63 nA, against about 3.1 nA each without mismatch. Across the same samples the 1x PNP current ran from 0.60 to 4.7 nA.

Each PNP carries only about a tenth of its branch current, because most of the branch flows in R2. A mismatch of the two core mirrors therefore lands almost whole in the PNP currents. One sigma of threshold mismatch between two 20 um2 PMOS (1.4 mV) makes the branch currents differ by about 5% at -40 C, which is 2 nA, or two thirds of the PNP current. In sample 8 the genuine bandgap point lay below the detector's threshold, so the detector and the amplifier settled against each other with det half on.

We made the core mirrors 4u x 80u (0.25 mV each) and lowered the detector's threshold to a fifteenth of the 1x device's design current density. Over 10 ref_loop samples at ss_cold the 1x PNP now carries 2.14 to 3.92 nA. Runs: ref_loop at ss_cold with 10 samples, commit 68718da.

The wider core devices made the 1u x 20u output copies deliver 54.6 nA against the core's 50.4 nA at tt (5 to 12% more over the corners), because the two geometries differ in their narrow-width and short-channel terms. Every output copy and the VREF source are now 4u x 80u, and IBZLS delivers 50.47 nA against IBOSC's 50.42 nA at tt. Their gates also carry most of the dominant-pole capacitance on GA, so the compensation capacitor fell from 1.84 pF to 0.1 pF.
