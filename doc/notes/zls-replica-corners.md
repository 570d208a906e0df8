# zls: S2 replica over the corners

The offset V_off = I_off R_rep sets the lead T_d = N L / R_off, where N = R_rep / R_on(S2). The replica is sixteen w=0.35u l=0.45u devices in series with their gates on S2G, against S2's low-power half (w=13u l=0.45u ng=2), so N is 594 by drawn width.

## Bench

benches/zcd_replica.sp is an operating point of the level shifter with S2 beside it. S2's gate is at the corner's vdd, which stands for VDRV (2.2 V at ss_cold, 3.6 V at ff_hot). A 0.5 mA current is drawn out of LX1, ZCD_EN is high and the reference supplies IB. The deck reads R_on from LX1, I_off from VOUT's current and R_rep from the drop between the follower gate and LX1, and prints N and T_d = N L I_off / V_out.

## Results

`signoff sim build/scratch/zcd.toml zcd_replica --corner tt,ss_cold,ff_hot --at vout=1.0,3.0 --samples 10 -j 2`, commit 3e66740 for the level shifter, schematic. Ranges are over the 10 samples.

| corner | V_out | R_on (Ohm) | N | T_d (ns) |
|---|---|---|---|---|
| tt | 1.0 V | 105.5 to 108.4 | 606 to 628 | 43.3 to 44.8 |
| tt | 3.0 V | 105.4 to 108.3 | 610 to 632 | 42.0 to 43.6 |
| ss_cold | 1.0 V | 113.9 to 117.1 | 618 to 644 | 40.7 to 42.3 |
| ss_cold | 3.0 V | 113.8 to 116.9 | 626 to 652 | 39.7 to 41.3 |
| ff_hot | 1.0 V | 119.8 to 123.3 | 596 to 618 | 46.6 to 48.3 |
| ff_hot | 3.0 V | 119.7 to 123.1 | 600 to 623 | 45.1 to 46.8 |

The replica follows S2 within 3% of its tt ratio at both ends of the gate drive, and N is 2 to 7% above the drawn 594 because the narrow replica devices have a higher resistance per square than S2's 6.5 um fingers. T_d moves from 39.7 to 48.3 ns, and most of that is R_off, which is rppd and follows the passives corner (I_off is 864 nA at ss_cold and 1026 nA at ff_hot for 3.0 V).

The block bench (blk_zcd) reads the lead that reaches the comparator, T_d less the follower lag: 19 to 25 ns at V_out 1.0 V and 35 to 46 ns at 3.0 V over the three corners with 10 samples. The lead at 1.0 V is about half of T_d because the LX1 follower's gate is driven through R_rep (about 70 kOhm) and lags the ramp by about 20 ns.
