# zcmp: release of zc at the start of an off phase

The concern is an early trip near full current when the comparator is still on its tripped side as S2 turns on, which is most likely at the lo point with V_out 2.0 V and a low V_in, where the peak drop across S2 is smallest against V_off.

In this netlist the raw output cannot fire from a stale state. While S2's gate is low, x2 is preset high, XM5 is cut off by run and x1 is held at its clamp by the blanking sink, which stays on for a few nanoseconds after run rises. At the S2 edge the stage therefore starts from reset, and it can only trip if the follower outputs are already on the tripped side. That happens by design when the whole off phase is shorter than T_d, that is when I_pk < V_out T_d / L (about 0.38 mA at V_out 2.0 V).

## Runs

blk_zcd at V_out 2.0 V, no mismatch, commit 3e66740 for the netlists. toff is the time from the end of the on phase to S2's gate falling.

| corner | V_in | I_pk | toff | residual |
|---|---|---|---|---|
| tt | 0.5 V | 0.96 mA | 114.6 ns | -13.0% |
| tt | 0.4 V | 0.77 mA | 91.9 ns | -13.0% |
| tt | 0.3 V | 0.58 mA | 69.5 ns | -13.9% |
| tt | 0.25 V | 0.48 mA | 61.6 ns | -21.1% |
| tt | 0.2 V | 0.39 mA | 56.0 ns | -37.3% |
| ss_cold | 0.5 V | 0.96 mA | 116.1 ns | -15.4% |
| ss_cold | 0.4 V | 0.77 mA | 94.1 ns | -16.5% |
| ss_cold | 0.3 V | 0.58 mA | 73.4 ns | -20.8% |
| ff_hot | 0.5 V | 0.96 mA | 103.7 ns | -2.9% |
| ff_hot | 0.4 V | 0.77 mA | 83.2 ns | -2.9% |
| ff_hot | 0.3 V | 0.58 mA | 64.3 ns | -5.7% |

No run tripped early. As V_in falls, the trip comes later against the current's zero, because the comparator needs 40 to 50 ns from release whatever its inputs show, so the failure at low V_in is reverse current, not an early trip. Mismatch was not run for this case.
