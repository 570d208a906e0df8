# zcmp: false trip at the S2 turn-on edge

## What failed

The first version switched a 10 uA tail on only while S2G was high, to save power. The comparator then fired 1 to 2 ns after S2G rose, every cycle. Three effects added up:

- The tail step pulled the pair's common source up by 0.3 V, and the pair's gate capacitance kicked both follower outputs up by about 0.2 V.
- The INP-side current reaches x1 through the load mirror, which lags the direct INN-side current, so any rise of the tail lifts x1.
- A PMOS switch at the boost mirror output coupled a step into `pboost` and added a boost pulse on top.

## Fix

- The 3 uA tail runs for the whole ZCD_EN window, so the S2 edge sees no tail step.
- The adaptive boost is gated at its NMOS sink (`run`), not at the PMOS output.
- x2 is preset high until S2G is sensed high, and the output NOR is gated by the S2G sense.
- x1 is held by a 1 uA sink for about 30 ns after S2 turns on (rppd and MIM RC delay), while the boost settles.
