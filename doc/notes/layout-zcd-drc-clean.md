# Zero-current core layout, DRC clean

Both drawn cells, merrin_zls and merrin_zcmp, now pass the kit's KLayout deck on one thread and match their schematics. The script was changed at the cause of each rule that the first run broke, and two more rules met on the way were fixed the same way.

| rule | cause | fix in layout/zcd.py |
|---|---|---|
| M1.d | Via1 pads of 0.21 by 0.29 um on narrow devices and gate contacts | pads are 0.44 um tall and grow downwards, the gate contact becomes a Metal1 bar |
| M2.b | at l=0.4u the gate drop passed 0.19 um from the source and drain drops | the gate bar runs to a Via1 0.5 um beyond the drain, and the drop falls there |
| V2.a | the VSS tap drop and the first NMOS source drop overlapped on their track | every group starts 1.5 um after its tap, and the script stops on any two drops closer than 0.41 um |
| TM1.a | the strap to the MIM top plate met the plate's TopMetal1 over 0.25 um only | the strap overlaps the plate by 1.8 um both ways |
| LU.a | one n-tap at the left end of each PMOS group | n-tap strips run below and above every PMOS group and up its left end |
| LU.b | NMOS groups had one p-tap strip, below; the tops of XM8 and XM10 (20u) lay 22 um from it and the upper half of XMF5 (40u) up to 42 um | NMOS groups whose devices reach within 1 um of the 20 um limit get p-tap strips above and up the left end too, XMF5 is drawn as two 20u halves, and the script stops on any device taller than its two ties reach |
| M1.b | the vertical tap strip's Metal1 stopped 0.1 um short of the horizontal strips | its Metal1 runs 0.4 um into both |
| TGO.e | matched units 0.1 um apart left narrow gaps in ThickGateOx | one ThickGateOx box covers each matched group |

We also cut each Metal3 track to the span of its own drops, so no net carries wire past its last device.

The comparator's input pair and load are drawn common-centroid with a dummy at each end. The pair is eleven units mirrored about a middle unit of XM1 (five 5u/2u units of XM1, four of XM2 and two 2.5u/2u units of XM2B), and the load is nine 0.5u/2u units with XM3 in the middle and at both ends. The dummies tie every terminal to the group's bulk, so LVS drops them. The level shifter's tails, followers and replica are drawn as before.

Measured by `signoff run signoff/merrin_zcd.toml` on commit aa34856, drc, lvs and pex pass for both cells.

The kit's LU.b marks only a source or drain that touches no part of the 20 um region around a substrate tie, so the deck passed the 40u and 20u NMOS whose far ends lay beyond it. A KLayout region script run by hand (every N+ part outside NWell less the substrate ties grown by 20 um, and every P+ part in NWell less the n-taps grown by 20 um; not committed) found those three places and finds none in either cell as drawn now. With the ties and the split XMF5, merrin_zcmp is 71,951 um2 (was 70,256) and carries 1,122.1 fF of wiring (was 1,095.9). The added fF are on the supply, bias and enable tracks that run the row's length; x1 to x4, zcr, the tail, d1 and vclamp keep the loads in the note on the wire load. Figures from `signoff run signoff/merrin_zcd.toml --only drc,lvs,pex`, which passes drc, lvs and pex on the working tree that became the commit adding this row.
