# zcmp: false trips of the drawn core at the end of the blanking

The circuit in this note was built and run in commits ec25171 to fa0873c, which the history holds but the netlist of this commit does not. On its last commits the drawn and extracted core no longer tripped at tt, so the earlier level shifter and comparator stay in spice/ (note on the zero-current loop's delay).

The rebuilt core (preamplifier, armed bias, buffered S2 gate copies) was drawn with the packed-track script and run whole in its own configuration, `signoff run signoff/merrin_zcd.toml -j 2`, on commit 4d72e25. DRC, LVS and extraction passed. zcd_block gave, extracted (S2 off is counted from S2's turn-on):

| corner | V_out | S2 off after turn-on | residual | supply, both cells |
|---|---|---|---|---|
| tt | 1.0 V | 61.7 ns | +62.7% | 1,858 nA |
| tt | 3.0 V | 61.2 ns | +0.4% | 2,512 nA |
| ss_cold | 1.0 V | 258.1 ns | -33.3% | 1,395 nA |
| ss_cold | 3.0 V | 130.1 ns | -95.9% | 1,230 nA |
| ff_hot | 1.0 V | 45.2 ns | +71.3% | 2,482 nA |
| ff_hot | 3.0 V | 45.0 ns | +23.4% | 2,689 nA |

At tt and ff_hot the trip came at the same time after S2's turn-on whatever V_out, so it was not the crossing. The loop delay printed by that bench version was wrong, because its crossing measure caught the follower gates leaving the hold.

## Causes

Read from the node voltages of the extracted tt run at V_out 1.0 V (the same deck with the nodes written out, short window):

- The clamp reference was charged from VSS by 50 nA at each enable. With the drawn wiring it was still rising at the end of the on phase, and the clamp lifted x1 above XM5's trip level, so the gain stage tripped as soon as the blanking ended.
- The preamplifier's tail collapsed while disarmed. With its pair's well on VDDA, the pair needs about 1.3 V at tt, and 3 uA took the whole lead of the on-time flag to charge the tail, so the preamplifier turned on at S2's edge. The step went through the pair's 200 um2 gates into both follower outputs and gates (+0.2 to +0.3 V, 60 mV apart) and set the preamplifier on the tripped side for about 20 ns.
- The blanking node was held by a 0.1 uA pull-up. The rising edge of `run` pulled it down to about 2 V through the wiring, so `go` half rose before the blanking had ended.

## Fix

- The clamp reference runs at 20 nA whenever VDDA is up.
- A 20 nA trickle holds the preamplifier's tail near its armed level.
- The blanking pull-up is back at 1 uA, and `go` is an inverter whose pull-down is limited to about 0.2 uA.
- Signal nodes take tracks of their own with an empty track beside each. gatea's coupling to s2gr fell to 1.2 fF in the extraction.

The results after these changes are in the note on the loop delay.
