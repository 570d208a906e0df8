# Early trip at the hi point

With HP high, S2's two halves conduct together (about 7.5 Ohm), while the offset replica copied only the low-power half (108 Ohm). V_off came out about 14 times too large, the comparator tripped with 78% of the peak current still flowing, and both body diodes conducted for 35 ns in every cycle.

Fix: a replica of the high-power half, with its gate on S2's high-power gate (port S2GH), in parallel with the low-power stack, and its matched dummy on the ground side. It is scaled so that T_d is longer (65 ns) at the hi point, because the comparator is slower with the smaller drop across 7.5 Ohm. The residual at the hi point is now within 1% of zero at tt.
