# Oscillator: the 0.74 mW point stops at a clock edge

With the fixed-current oscillator and trapezoidal steps of up to 1 ns, the 0.74 mW point at tt stops with "timestep too small" at 24.249 us, in the short run of `make typ` (typ_hi, 30 periods) and in conv_hi of the sign-off run on commit 3f5c844 alike. The message names the reference's PNP. At ss_cold conv_hi stopped at 92.8 us, naming LX1, and conv_1u at tt stopped at 275 us with its 100 ns steps. Neither stop was traced.

We traced the tt stop by rerunning the same deck from 23.9 us with every node saved. Up to the stop the steps are the 1 ns cap. In the last accepted points the largest moves are on the oscillator's clock buffer: `clkb` moves 0.42 V and CLK 0.34 V in a step, with `up` 0.12 V and `down` 0.09 V, and the sequencer's clock inputs follow. So the failed solve is at a rising clock edge, where the first inverter of the clock buffer is fed by `up`, a node that the 300 nA drivers move in about 20 ns. That inverter is a logic gate on a slow analog edge, which the boundary rule forbids. The 10 uW point ran without a stop in psw_lo at every corner and in typ_lo at tt, and why the edge fails at the 0.74 mW point only was not found.

With 0.5 ns steps the same deck ran 28 periods at tt with trap and with gear (note on simulator settings), so conv_hi now uses them. That only lets the simulator take the edge in smaller steps, and the fix of the circuit is not made. The 300 nA drivers give `up` an edge of roughly 10 to 20 ns, which the first clock inverter turns into a step within one 1 ns time point. The clock buffer needs an input edge that a logic gate crosses within a few points, from a stage of defined current of its own between the direction state and the inverters. A starved first inverter would only slow the edge that the next one sees. In the sign-off run on commit e045d91, conv_hi with 0.5 ns steps ran its whole run at tt (77.78%, R_in 2616 Ohm) and ff_hot, and stopped at 74.2 us at ss_cold, naming the reference's PNP. That stop was not traced, so eff_hi at ss_cold stays on the pending list, and so does the clock buffer's fix (dr15_osc_edges).
