# Zero-current core layout read from the schematics

The circuit in this note was built and run in commits ec25171 to fa0873c, which the history holds but the netlist of this commit does not. On its last commits the drawn and extracted core no longer tripped at tt, so the earlier level shifter and comparator stay in spice/ (note on the zero-current loop's delay).

layout/zcd.py no longer holds its own device tables. It reads the MOS, rppd, rhigh and cap_cmim instances of merrin_zls and merrin_zcmp from spice/zls.spice and spice/zcmp.spice (and the enable shifters from spice/lvlup.spice, with their nets prefixed by the instance name), so the drawing follows every change of size or count in the schematics, such as the length of the replica stack. The matched groups are still placed by name: the follower sources with the armed pair in the middle, the followers in three wells, the replica interleaved with its ground-side twin, the preamplifier pair ABBA in its VDDA well, and the decision pair and its load mirrored about their middle units. Every other device is placed in the order of a list that follows the signal path, in runs of one type and bulk, with each resistor and MIM beside the devices it serves.

The Metal3 tracks are packed by the left-edge rule. A net takes the lowest track that is free over its span, with 0.5 um between two nets on one track, so a local net has a short track and a short drop.

## Results

`signoff extract signoff/merrin_zcd.toml merrin_zls merrin_zcmp` matched both cells. The sums below are of every capacitor in build/extracted/CELL.spice, with the nets named as in the schematics.

| drawing | merrin_zls | merrin_zcmp | gatea, gateb | OUTA, OUTB | pa, pb | x1 |
|---|---|---|---|---|---|---|
| one track a net, resistors at the end (commit ec25171's netlists) | 1,985 fF | 2,201 fF | 42, 44 fF | 56, 48 fF | 81, 77 fF | 33 fF |
| packed tracks, signal-path order (replica of 14) | 1,694 fF | 1,795 fF | 68, 65 fF | 96, 78 fF | 60, 48 fF | 51 fF |
| signal nodes on tracks of their own (commit after fb3a544) | 1,689 fF | 1,984 fF | 44, 44 fF | 51, 47 fF | 31, 30 fF | 31 fF |

These sums include the coupling between a device's own terminals, which the plan does not count as wiring: about 25 fF of gatea's 44 fF is the follower's own gate to source. signoff's wiring figures were 1,656 fF (merrin_zls) and 1,795 fF (merrin_zcmp) on commit 4d72e25, and 1,689 fF and 1,984 fF on commit eb06c6c (`signoff run signoff/merrin_zcd.toml --only drc,lvs,pex,faults -j 2`, where DRC, LVS and the planted Via1 fault all passed), against 500 fF for both.

The packed tracks took about 15% off the totals and the separate tracks halved the coupling on the signal nodes, but the cells are still one row each, 529 by 402 um and 730 by 474 um, and no signal node meets 10 fF. The switching nets (s2gr 200 fF, enb 192 fF, run 136 fF, ARMB 119 fF) run the length of the row, which is most of the extracted current. The row is long because every device is drawn with one finger, so the 200 um2 pairs alone take 60 to 100 um each. The compact drawing of the plan (matched groups in two rows, multi-finger devices, Metal1 and Metal2 between neighbours, R_off folded) was not drawn.
