# zcmp: first off phase after EN at low V_out

The circuit in this note was built and run in commits ec25171 to fa0873c, which the history holds but the netlist of this commit does not. On its last commits the drawn and extracted core no longer tripped at tt, so the earlier level shifter and comparator stay in spice/ (note on the zero-current loop's delay).

In the converter at tt the first off phase after EN ended on a zero-current trip 18 to 19 ns in, with 95 to 98% of the peak still flowing, at V_out 0.5 V (lo and hi points), and not at 3.0 V.

## Cause

The follower outputs had no bias at all while ZCD_EN was low. After EN had been low for a long time they sat at VSS, and at the first enable their 0.5 uA had to charge about 0.4 pF on each output (the follower's own gate and well capacitance and the comparator pair) through about 0.9 V, which takes some 700 ns against an on phase of 440 ns. The first off phase therefore started with both outputs still slewing, and their difference was set by how the two sides slewed, not by LX1. Between later cycles the outputs only decay part of the way in 11 us, so they settle in time. During the hold the offset current lifts the ground side by I_off times the hold resistance, which keeps the comparator on the right side. That margin is proportional to V_out, about 9 mV at 3.0 V and 1.5 mV at 0.5 V, so only the low V_out tripped. The same slewing at every enable was seen on the new core's first cut (note on follower settling), where the outputs stood at 0.14 V at the end of the on phase.

## Fix

The followers keep a 10 nA trickle whenever VDDA is up, so their outputs stand within about 0.2 V of their working level from power-up on, and the first enable after EN starts from the same state as every later one. The 0.5 uA from ZCD_EN then settles them during the on phase. The comparator's gain stage only runs after the blanking that follows S2's turn-on, from a state in which x2 is preset high.

## Runs

zcd_block starts from an operating point with ZCD_EN low, so its one off phase is the first after enable. `signoff sim build/scratch/zcd.toml zcd_block --corner tt --schematic --at vout=0.5,3.0 -j 2`, netlists of commit 4d72e25, schematic, scratch configuration with the same cells as signoff/merrin_zcd.toml:

| V_out | S2 off after S2 on | residual of the first off phase |
|---|---|---|
| 0.5 V | 351 ns | +2.62% |
| 3.0 V | 56 ns | +8.05% |

The old core's first off phase was not rerun on the block bench, and the converter's first cycle after EN (conv_lo and conv_hi at V_out 0.5 V) was not rerun with the new core.
