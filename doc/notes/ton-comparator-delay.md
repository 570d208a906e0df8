# Comparator delay over temperature

The ramp rises at only 1.1 mV/ns, and the comparator runs on 50 nA, so it needs tens of nanoseconds of overdrive before its output reaches a logic threshold. The first-cut comparator took about 57 ns at tt and 27 C (blk_ton with the first-cut netlist, uncommitted). With a plain matched input pair the delay of the new comparator went from 92.5 ns at -40 C to 110.7 ns at 105 C (tt, 2.2 V, an intermediate netlist, uncommitted), which alone would move R_in by about 4% over temperature. The drift budget allows 5 ns with 25% spread.

A short delay would need microamps in the comparator, which the control-rail budget does not have. We made the delay steady instead. In weak inversion the delay grows roughly as the square root of absolute temperature. XM1, on the reference side, is 2.4 times as wide as XM2, which gives an input offset of n kT/q ln 2.4 and lets the output rise before the ramp reaches VREF. That offset grows in proportion to absolute temperature and cancels the slope of the delay. Ratios of 1 and 4 gave +18 ns and -11 ns over -40 to 105 C, and 2.4 was interpolated between them.

The delay from the ramp passing the filtered reference to TON_DONE is now 71.3 to 72.2 ns at tt, 96.8 to 98.0 ns at ss and 49.6 to 50.5 ns at ff, each over -40 to 105 C and 2.2 to 3.6 V (blk_ton, commit 97b3fc0). The ramp capacitor absorbs the fixed part at tt, and the spread between process corners is part of each corner's own reference for the drift. The full sweep is in the on-time characterisation note.

The input pair sits in a well tied to its tail, so VDDA does not enter the trip through the body effect. With the wells at VDDA the pair needed 1.3 V between tail and ramp at tt and responded far more slowly.
