# Zero-current core layout, DRC clean

Both drawn cells, merrin_zls and merrin_zcmp, now pass the kit's KLayout deck on one thread and match their schematics. The script was changed at the cause of each rule that the first run broke, and two more rules met on the way were fixed the same way.

| rule | cause | fix in layout/zcd.py |
|---|---|---|
| M1.d | Via1 pads of 0.21 by 0.29 um on narrow devices and gate contacts | pads are 0.44 um tall and grow downwards, the gate contact becomes a Metal1 bar |
| M2.b | at l=0.4u the gate drop passed 0.19 um from the source and drain drops | the gate bar runs to a Via1 0.5 um beyond the drain, and the drop falls there |
| V2.a | the VSS tap drop and the first NMOS source drop overlapped on their track | every group starts 1.5 um after its tap, and the script stops on any two drops closer than 0.41 um |
| TM1.a | the strap to the MIM top plate met the plate's TopMetal1 over 0.25 um only | the strap overlaps the plate by 1.8 um both ways |
| LU.a | one n-tap at the left end of each PMOS group | n-tap strips run below and above every PMOS group and up its left end |
| M1.b | the vertical tap strip's Metal1 stopped 0.1 um short of the horizontal strips | its Metal1 runs 0.4 um into both |
| TGO.e | matched units 0.1 um apart left narrow gaps in ThickGateOx | one ThickGateOx box covers each matched group |

We also cut each Metal3 track to the span of its own drops, so no net carries wire past its last device.

The comparator's input pair and load are drawn common-centroid with a dummy at each end. The pair is eleven units mirrored about a middle unit of XM1 (five 5u/2u units of XM1, four of XM2 and two 2.5u/2u units of XM2B), and the load is nine 0.5u/2u units with XM3 in the middle and at both ends. The dummies tie every terminal to the group's bulk, so LVS drops them. The level shifter's tails, followers and replica are drawn as before.

Measured by `signoff run signoff/merrin_zcd.toml` on commit aa34856, drc, lvs and pex pass for both cells.
