# Bandgap detector relaxation cycle and overshoot

The first version of the replica detector pulled the amplifier's left diode to ground while the 1x node was below the replica. At ss_cold without mismatch ref_start never settled. VREF swung between 0.36 and 0.57 V with a period of about 450 us, the detector fired once a cycle, and the loop had only 33 deg of margin at that corner (see the loop-margin note). Once the margin was restored the cycle stopped, but at tt the current still overshot by 21% after the detector released, and GA kept falling for about 20 us after det went low.

Pulling the left diode to ground cut off XMN4, so the fold node went to VDDA and XMP5 turned off. After the release the left and fold nodes, each about 1 pF of gate at 12 nA, took tens of microseconds to return to their bias, and the amplifier could not pull GA back up until they had.

We changed the detector so that it switches a PMOS copy of the core current into the amplifier's right diode instead. The amplifier's internal nodes then move by a diode step only, and the loop takes over as soon as det falls. ref_start settles at every corner (figures in the note on start-up under mismatch).
