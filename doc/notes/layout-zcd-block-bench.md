# Block bench of the drawn zero-current core

The bench zcd_block drives both drawn cells from the inductor's own ramp at the 10 uW point, biased from merrin_bgr. Its first runs gave no value.

## Operating point

At tt with the schematics (`signoff sim signoff/merrin_zcd.toml zcd_block --corner tt --schematic`) both V_out points failed their operating point. Gmin stepping, source stepping and the transient operating point all failed, and every node of the reference ended as NaN.

The block configuration ran with `method=gear reltol=1e-4` only. The converter's configuration adds a 100 GOhm shunt on every node, a minimum conductance of 1e-11 S and 100 iterations a time point, because the level shifter's replica stack leaves nodes that only off transistors touch (note on the converter's operating point). The block configuration now takes the same simulator options. With them the same runs found their operating point and gave -8.75% at 1.0 V and -6.92% at 3.0 V, with the estimated wire loads still in the schematics (uncommitted netlist).

## Time window

The transient ended at 800 ns, when the enable also falls. We extended it to 1.1 us, the end of the enable window plus 300 ns, so that a turn-off near the end of the window is still recorded. It cannot rescue a later trip, because the falling enable clears the comparator. With the drawn cells the first runs at 1.0 V gave no value for that reason, since the comparator had not tripped when the enable fell (note on the wire load of the drawn core).
