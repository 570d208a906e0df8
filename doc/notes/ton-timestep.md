# Transient stop at the enable edge

Some merrin_ton runs stopped with "timestep too small" at a rising TON_EN edge, naming the TON_EN or IB node. The failure came and went with small netlist changes and with the maximum step, and so it pointed at the numerics rather than at the circuit.

Two changes removed it in every run since (tt, ss_cold and ff_hot, and VDDA from 2.2 to 3.6 V at tt). The feed switch is now driven from the level-shifted enable (en_h) instead of TON_EN itself. Wire loads of 1 to 2 fF were added on en_h, en_hb, rst, feed and IB, as every internal net between device groups should have anyway. The same wire load on IB was placed in merrin_osc.

The enable level shifter and reset delay named here were later removed, and the trip stops that remained were traced to a regenerative output latch; see the note "Transient stop at the comparator trip".
