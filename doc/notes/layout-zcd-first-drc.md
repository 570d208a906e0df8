# Zero-current core layout, first DRC run

The first `signoff run` of the drawn merrin_zls and merrin_zcmp found five rules broken in each cell. Both cells matched their schematics in `signoff extract`, so the wiring itself is right.

- M1.d (Metal1 area 0.09 um2): the 0.21 by 0.29 um Metal1 pads under each Via1 are 0.061 um2. They must grow to at least 0.31 um in height.
- M2.b (Metal2 space 0.21 um): gate drops of devices with l=0.4u pass 0.17 um from the source drop where the source pad widens. The gate drop must move or the drops must narrow to the strip width below the pad.
- V2.a (Via2 0.19 um): a drop that lands exactly on a track edge leaves two overlapping via shapes. Each drop needs one via only.
- TM1.a (TopMetal1 width 1.64 um): the strap from each MIM top plate to its Metal5 island is 1.8 um tall but narrows where it meets the PCell's TopMetal1. It must overlap the plate by at least 1.64 um in both directions.
- LU.a (P+ active 20 um from an n-tap at most): every PMOS group has a single tap at its left end. Taps must be repeated along groups wider than 20 um.

Note that the full run also refused LVS on both cells because the schematics still hold their cparasitic wire loads (XCW1 to XCW6). Those lines must leave spice/zls.spice and spice/zcmp.spice once the layout is adopted.
