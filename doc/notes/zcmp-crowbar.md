# zcmp: crowbar currents at the trip and at the S2 edges

## What failed

With the tail cut to 1 uA, the comparator still drew 560 to 600 nA mean from VDDA at tt (blk_zcd, V_out 1.0 and 3.0 V, no mismatch, netlist not committed). The supply current was integrated device by device over one enable window. Four places drew most of the excess.

| place | what it did | charge per period |
|---|---|---|
| x2 preset XM6P | once S2 opened, it pulled x2 up against XM5 while x1 was still high, 40 to 70 uA for about 100 ns | about 5 pC |
| output NOR | x4 crossed the NOR's threshold slowly, 77 uA through the PMOS stack | 0.8 pC |
| blanking inverter | driven straight from the RC node, up to 70 uA at every S2 edge | 0.2 to 0.5 pC |
| boost mirror XMF4 | leaked 11 nA into the tail node while disabled | 0.1 pC |

## Fix

- XM5 has a series switch driven by run, so the preset never fights it.
- The NOR's pull-up is fed from a 10 uA source, and x2 reaches it through two current-starved inverters (20 uA sources). None of these stages draws current between edges.
- The blanking inverter's pull-up is fed from a 1 uA source, and its RC is now rhigh with a 5 um x 5 um MIM, which also cut the charge of the RC node from 0.5 to about 0.15 pC.
- XMF4 has a series switch at its source, off while ZCD_EN is low.

The mean VDDA current is now 211 to 219 nA at tt (same bench), against the 200 nA budget.

## Edges into logic

At tt and V_out 3.0 V (blk_zcd, no mismatch, commit 3e66740) x3 rises in 3.4 ns (10 to 90%), ZC in 1.3 ns and the VDDD copy ZCD in 0.23 ns. No gate that sees the slow x2 edge conducts more than its source's 20 uA. The whole converter was not run with this netlist, so the count of failed Newton solves at this edge is not known yet.
