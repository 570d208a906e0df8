# Residual drifting over the first cycles

At ff_hot and V_out 3.0 V the zero-current residual of the first cycles after start-up was 17%, 6.6%, 2.8% and 0%, and it kept falling for eight cycles.

Cause: the bias gate lines of the follower tails and the comparator tail were fed by 10 nA diodes. Each enable edge pulled the lines through the tails' gate capacitance, and 10 nA needed several periods to restore them, so the tail currents and the comparator delay changed from cycle to cycle.

Fix: 50 nA in each bias diode, so that the lines settle within one period. The spread of the residual within a run at ff_hot fell from 17 points to under 4.
