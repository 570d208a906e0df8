# On-time ramp current at switch-on

The first merrin_ton switched the 200 nA charging copy at its source. Each time TON_EN rose, the source step coupled through the gate capacitance of the copy into the shared PMOS gate line (pb) and moved it by about 20 mV. The line recovered only over several microseconds, so the ramp current during the on-time was far from four times IB, and the error depended on the corner.

The switch was moved to the drain side of the copy (XMPS), and the ramp reset is now released about 12 ns later than the switch closes. The charge left on the idle feed node goes into the reset transistor and not into the ramp. The PMOS mirror was also moved into strong inversion (0.5 um by 15 um unit), and pb got 1 pF to VDDA. The remaining step on pb is about 14 mV, and the strong-inversion mirror turns each millivolt into less current error than before. This residue is part of the tt calibration of the ramp capacitor.

Note that the comparator boost switch (XMTS) is also placed on the drain side for the same reason.

The feed switch and the reset delay were later removed. The ramp copy now runs all the time and the reset sinks it while TON_EN is low; see the note "On-time stretch at 1 MHz".
