# zls: settling of I_off after ZCD_EN

The circuit in this note was built and run in commits ec25171 to fa0873c, which the history holds but the netlist of this commit does not. On its last commits the drawn and extracted core no longer tripped at tt, so the earlier level shifter and comparator stay in spice/ (note on the zero-current loop's delay).

R_off is now 2 MOhm of rppd (ten segments of w=0.5u l=385u), against 3.25 MOhm before, so the line's RC is about 0.38 of what it was and I_off drains about 1% of the harvested current at V_out 3.0 V. The line floats at VOUT while ZCD_EN is low and discharges through its own resistance once XMO closes, so I_off starts high and settles with the slowest mode of the line.

## Bench

benches/zcd_ioff.sp holds the level shifter with S2's gate high and 0.5 mA drawn out of LX1, so I_off flows through the replica from the enable on, and the replica's drop (gatea to LX1) reads the current at R_off's lower end. ZCD_EN rises at 20 ns. The deck prints the drop 4 us later (vrep_mv) and the error of the drop against it 300, 400 and 500 ns after ZCD_EN. The earliest trip comes about 400 ns after ZCD_EN (ff_hot, V_out 3.0 V).

## Results

`signoff sim build/scratch/zcd.toml zcd_ioff --corner tt,ff_hot --schematic`, V_out 3.0 V, zls.spice of commit 320cf4c (the same R_off as now), schematic.

| corner | vrep_mv | error at 300 ns | at 400 ns | at 500 ns |
|---|---|---|---|---|
| tt | 69.4 | +4.17% | +1.13% | +0.30% |
| ff_hot | 84.7 | +3.08% | +0.75% | +0.18% |

The settling time constant is about 70 to 76 ns. At the earliest trip I_off is still 0.75% high at ff_hot, so the 0.5% target is missed by a small margin. A line of w=0.4u would cut the RC to about 0.7, but the kit's rppd PCell refuses widths under 0.5 um (`make gds` stopped with "Width < 0.5"). Starting R_off earlier is not possible, because ZCD_EN is the first signal of the cycle. Splitting the line and holding its halves at VOUT and VSS while ZCD_EN is low would remove the slowest mode, but needs a switch at VOUT/2 that works with V_out above VDDA, and was not tried.
