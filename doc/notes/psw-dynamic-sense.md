# Power stage: dead-time sense nodes

The dead-time sense is dynamic. The nodes `lx1_high`, `lx2_low` and `armed` are precharged while PH_ON is high, and a common-gate sense device (or ZC) discharges them during the off phase.

## Crowbar current in idle

In the first version the nodes had no keeper. After the off phase they floated near 1 V for the rest of the 11.1 us period, and the inverters they feed drew crowbar current. The VDRV energy came out at about 1.3 nJ per cycle instead of 15 pJ.

We added a weak keeper (0.4 um by 2 um pair, fed back from the following inverter) to each node. The keeper turns the node into a latch that the sense device sets and the precharge resets.

## Sense gates kicked by the switch nodes

The gate of the LX1 sense device sits on IB and the gate of the LX2 sense device on `vbp`. Both nodes are fed by about 10 to 50 nA. When LX1 fell by 0.6 V the gate capacitance pulled IB from 0.5 V to 0.1 V, and LX2 pushed `vbp` above VOUT, so neither sense device turned on in time and S4 was never closed.

We added a 150 fF MIM capacitor from IB to VSS and a 216 fF one from `vbp` to VOUT. On an edge IB now moves by less than 40 mV and `vbp` by about 0.15 V.
