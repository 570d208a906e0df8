# zcmp: adaptive tail ran away before the crossing

## What failed

With the tap-fed boost set to a loop gain of 2 at balance, the comparator gave a residual of +0.5 % at tt, V_out 3.0 V, but tripped about 70 ns after S2 turned on at V_out 1.0 and 2.0 V, long before the crossing (residual +61 % at 1.0 V). The loop gain already passed 1 at an input difference of about -14 mV. The tail then ran up to its cap, and the load mirror lag lifted x1 over the trip level.

## Fix

The loop gain is now 0.7 at balance (tap one fifth of the INN side, 7x PMOS mirror). The load mirror was cut to 2.5u/2u and 2u/2u to shorten its lag. The clamp reference and the stage-2 current were lowered so that x1 sits about 25 mV under the trip level before the crossing. The trip now follows the crossing at every corner. The delay is still 28 to 55 ns, as shown in the block bench results.
