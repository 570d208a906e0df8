# On-time stretch at 1 MHz

With the bias taken from merrin_bgr, the first-cut merrin_ton gave 437.5 ns on the first pulse and 456.4 ns on the ninth at 1 MHz, while at 90 kHz every pulse stayed within 437.5 to 437.9 ns (blk_ton, tt, no mismatch, first-cut netlist, uncommitted bench). R_in at the 0.74 mW point would therefore sit about 8% above its 90 kHz value.

The cause was the charging copy and the comparator boost, both switched at their drains. Each switch-on pulled pb down by about 15 mV within a nanosecond, and each switch-off pushed it back. The PMOS diode recovers pb with a time constant of several microseconds, so at 1 MHz pb never returned to its resting value and settled about 8 mV higher during the ramp. The 1 pF on pb only slowed the recovery.

No device on pb is switched now. The ramp copy runs all the time and the reset transistor sinks it while TON_EN is low. The comparator tail is a constant 50 nA, because a tail step also reaches the free ramp through the input device. After the change the 1 MHz pulses are about 1.1 ns (0.25%) shorter than the 90 kHz pulses at every point of the corner sweep, and the first pulse after the operating point matches the 90 kHz pulses within 0.1 ns (blk_ton at commit 97b3fc0). The remaining 1.1 ns was not traced. The reset step that the tail couples into the filtered reference, which recovers over about a microsecond, is the likely source.
