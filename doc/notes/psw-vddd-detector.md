# Power stage: VDDD-present detector

The detector is a 5 nA PMOS current source from VDRV against an NMOS whose gate is VDDD. While VDDD is up, the NMOS holds `vddd_low` near VSS. When VDDD goes, the current source pulls `vddd_low` up within about 2 us and `nok` resets the three level shifters and the S4 latch.

## Trip point too high at ss_cold

To move the trip point towards 0.7 V we first stacked a diode-connected NMOS under the sense device. The trip point then rose to 0.85 V at tt and above 1.2 V at ss_cold, so the detector reported VDDD missing at the nominal 1.08 V. The stack doubles the spread of the threshold voltage over corners.

We went back to a single device and made it long (0.4 um by 8 um). The measured trip points are listed below. They are lower than 0.7 V, but they track the gate drive that the level shifters need, because both use the same HV NMOS.

| Corner | Trip point of VDDD |
|---|---|
| tt | 0.49 V |
| ss_cold | 0.63 V |
| ff_hot | 0.34 V |
