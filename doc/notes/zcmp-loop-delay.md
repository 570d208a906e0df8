# Zero-current loop: delay, current and the present figures

The circuit in this note was built and run in commits ec25171 to fa0873c, which the history holds but the netlist of this commit does not. On its last commits the drawn and extracted core no longer tripped at tt, so the earlier level shifter and comparator stay in spice/ (note on the zero-current loop's delay).

The rebuilt path is: PMOS followers (0.5 uA from ZCD_EN, 1.5 uA from ARMB, 10 nA trickle), a PMOS preamplifier with rppd loads (gain about 7, 3 uA from ARMB), a PMOS decision stage with the adaptive tail (1 uA from ARMB, loop gain about 0.5), a gain stage enabled after the blanking, two current-starved edge stages, the gated NOR and the ZC latch. ARMB is the on-time flag or PH_OFF, whichever comes first, shifted to VDDA in the comparator and taken by the level shifter as a port. The replica stack and its dummy take a buffered copy of S2's gate.

zcd_block prints the residual, the loop delay from the replica's last crossing before the current's zero to S2's gate (loop_ns), the lead of that crossing (lead_ns) and the mean current of both cells from VDDA and VDDD over one whole 90 kHz period from the enable (zcd_na). The rows zcd_loop_delay (at most 12 ns) and zcd_supply (at most 270 nA) in signoff/merrin_zcd.toml judge the last two.

## Schematic, tt

`signoff sim build/scratch/zcd.toml zcd_block --corner tt --schematic --at vout=...` (scratch configuration with the same cells as schematics). Netlists not committed unless a commit is named.

| step | V_out | loop delay | residual | both cells |
|---|---|---|---|---|
| first build, followers idle at 0.1 uA, T_d 13 ns | 3.0 V | 41.9 ns | -40.4% | 725 nA |
| followers 1 uA from ZCD_EN, full-period current | 1.0 / 3.0 V | 75.3 / 44.6 ns | -28.8 / -47.4% | 811 / 699 nA |
| followers w=60u l=3.4u, 0.5 + 1 uA | 1.0 / 3.0 V | 66.2 / 51.3 ns | -23.7 / -53.8% | 699 / 614 nA |
| clamp nearer the trip, T_d 57 ns | 1.0 / 3.0 V | 52.2 ns / early | -1.2 / +21.1% | 631 / 554 nA |
| T_d 45 ns (commit 4d72e25) | 0.5 / 3.0 V | 29.5 ns / not read | +2.6 / +8.1% | 756 / 552 nA |

The delay splits, at V_out 3.0 V and 1.5 uA in the followers, into about 10 ns in the followers, 18 ns in the preamplifier (234 kOhm into about 80 fF) and 20 ns from the preamplifier's crossing through the decision and gain stages to S2's gate. The loop delay target of 12 ns was not reached on the schematics. The lead was therefore sized to the delay (T_d = N L / R_off, N = 409, 45 ns), and the spread of the delay between V_out 1.0 and 3.0 V (about 15 ns) is what moves the residual.

The current is above the 270 nA target on the schematics too. The largest shares are the preamplifier, decision stage and clamp while armed (about 5 uA, 1% to 3% of the period), the followers at 0.5 uA for the whole enable window, the standing bias lines and trickles (about 85 nA), and the edges of the enable and arm shifters.

## Extracted

`signoff run signoff/merrin_zcd.toml -j 2` on commit 4d72e25 (every corner) and `signoff sim signoff/merrin_zcd.toml zcd_block --corner tt` on later commits. The drawn core tripped falsely at the end of the blanking at tt and ff_hot (note on the drawn core's false trips), and drew 1.2 to 2.7 uA.

| commit | corner | V_out | S2 off after turn-on | residual | both cells |
|---|---|---|---|---|---|
| 4d72e25 | tt | 1.0 / 3.0 V | 61.7 / 61.2 ns | +62.7 / +0.4% | 1,858 / 2,512 nA |
| 4d72e25 | ss_cold | 1.0 / 3.0 V | 258.1 / 130.1 ns | -33.3 / -95.9% | 1,395 / 1,230 nA |
| 4d72e25 | ff_hot | 1.0 / 3.0 V | 45.2 / 45.0 ns | +71.3 / +23.4% | 2,482 / 2,689 nA |
| ae7991a | tt | 1.0 V | 21.5 ns | +83.6% | 1,252 nA |
| fb3a544 | tt | 1.0 V | 18.4 ns | +85.3% | 1,266 nA |

On fb3a544 the blanking node was still pulled down by about 1.4 V at S2's turn-on, so the gain stage was enabled while the preamplifier, which settles with a time constant near 20 ns after the arm, still stood on the tripped side.

On babeb88 (blanking nodes on tracks of their own) the false trip at tt was gone, and the decision and gain stages switched at the crossing, but the drawn core no longer tripped at all (`signoff sim signoff/merrin_zcd.toml zcd_block --corner tt --at vout=1.0,3.0 -j 2`, no value for ts2off at either V_out). With the nodes written out at V_out 3.0 V, x3 rose at the crossing and x4 stopped at 2.7 V: the IB line of the comparator stood at 0.46 to 0.49 V and the sink of the second edge stage (XM10, w=20u l=0.5u on IB) carried almost nothing. An operating point of the same diode with 50 nA gives 0.604 V and 3.3 uA in XM10 (kit models at tt), so the reference gave the comparator a small part of its 50 nA in that run. The reference itself held 50 nA into each block and VREF at 0.503 V throughout, and the comparator's IB line fell from 0.605 to 0.49 V at the trip and stayed there. A smaller boost cap device (XMF5 at w=4u l=1u instead of w=40u l=10u, commit 6b2faa4) did not bring the trip back at tt (same command, both V_out), so it was reverted. The cause was not traced further.

## Offset

`signoff sim build/scratch/zcd.toml zcd_loop --corner tt --schematic --samples 10 -j 1` on commit 4755d04 gives the comparator alone (preamplifier and decision stage) a trip sigma of 1.8 mV (-3.67 to +1.29 mV), a preamplifier gain of 4.99 to 5.49 and a loop gain of 0.46 to 0.67. The decision stage's small pair and mirror, divided by a gain near 5, dominate. The offset of the whole path (followers and their sources included) is read by benches/zcd_offset.sp, which was not run, so the 0.9 mV target is not shown and is missed by the comparator alone.
