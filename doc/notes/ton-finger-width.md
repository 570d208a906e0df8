# Finger count in kit MOS devices

The first ramp in merrin_ton charged about four times slower than planned. The charging copy had been written as w=1u ng=4, on the assumption that each finger is w wide. In the kit MOS subcircuits w is the total width, and ng only splits it into fingers, so the copy was a 1x device.

Every multiple-unit device in the bias cells now gives the total width, for example w=2u l=15u ng=4 for four 0.5 um units.

The ramp copy has since become a self-cascode pair of single-finger devices, so the device named above is gone; the lesson on w and ng stands.
