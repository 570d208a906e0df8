# zcmp: preamplifier loads and headroom

The circuit in this note was built and run in commits ec25171 to fa0873c, which the history holds but the netlist of this commit does not. On its last commits the drawn and extracted core no longer tripped at tt, so the earlier level shifter and comparator stay in spice/ (note on the zero-current loop's delay).

The preamplifier sits between the followers and the decision stage. Its PMOS pair carries the 200 um2 of matching, and its gain divides the decision stage's offset. zcd_loop holds the comparator armed with S2 on, steps INP across INN at 0.9 V, and prints the preamplifier gain (pre_gain), the trip point (trip_mv), the adaptive tail's loop gain and the whole tail current. Every run below is `signoff sim build/scratch/zcd.toml zcd_loop --schematic` at the corners given, without mismatch, netlists not committed except the last row.

| pair | loads | decision stage | corner | pre_gain | trip_mv | loop_gain |
|---|---|---|---|---|---|---|
| 40u/5u, 4 uA | NMOS diodes 1u/6u | NMOS pair, XM3 equal to XM4 | tt | 3.0 | -10.2 | 0.42 |
| 40u/5u | NMOS diodes 0.5u/12u | same | tt | 0.65 | none | 0.46 |
| 100u/2u | NMOS diodes 0.5u/8u | same | tt, ss_cold, ff_hot | 5.6, 7.9, 0.05 | none, -1.2, none | 0.39 to 0.49 |
| 100u/2u | rppd 175 kOhm | PMOS pair, XM3 five fourths of XM4 | tt, ss_cold, ff_hot | 6.8, 7.1, 6.6 | -0.11, +0.28, -0.60 | 0.48 to 0.54 |

## Causes

- The inputs sit near 0.9 V, one PMOS V_GS above the follower gates. A diode load that gives a gain near 10 needs about 0.6 V of overdrive, so its drain rose to within 0.1 V of the pair's tail and the pair left saturation. At ff_hot the gain fell to 0.05.
- With XM3 equal to XM4 the tap's share of the INN side was not taken back by the mirror, a systematic offset of 10 mV.
- An NMOS decision pair needs the preamplifier's output near 1 V, which again takes the pair's headroom.

## Fix

The loads are rppd resistors (now 234 kOhm at 1.5 uA a side), so the outputs sit near 0.35 V and the pair has more than 1 V of headroom at every corner. The decision stage is a PMOS pair again, with XM3 five fourths of XM4 as in the first cut. The kit gives rppd a local sheet-resistance sigma of 1.5% for one square micron, divided by the square root of the area in the r3_cmc model, so the 225 um2 loads add under 0.1 mV at the input.
