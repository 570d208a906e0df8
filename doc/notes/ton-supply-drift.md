# On-time drift with VDDA

The first-cut merrin_ton mirrored the 50 nA bias through a plain 1 um by 4 um NMOS into the PMOS diode. Its drain sits one PMOS gate voltage below VDDA, and with the reference in the bench its current rose 3.3% from 2.2 to 3.6 V. ton fell by about the same amount (an intermediate netlist with the steered ramp, blk_ton at tt, uncommitted).

The NMOS copy is now cascoded from a stacked pair of receiving diodes (XMNI under XMNIK), which places the IB pin at about 1.37 V. Each PMOS copy is a self-cascode pair on pb, with the upper device in its own well. The NMOS copy then follows IB within 0.05% from 2.2 to 3.6 V.

Two smaller terms were found on the way.

- The drain junction of the upper ramp device faces its own well at about VDDA minus 0.34 V, so its capacitance on the ramp falls as VDDA rises. At 8 um wide it added about 0.2% to the slope change. It is now 1 um wide.
- The PMOS copies still gain about 0.2% on the diode from 2.2 to 3.6 V in an operating point. The excess is 87 pA at 2.2 V and 185 pA at 3.6 V. This matches the current that the 100 GOhm shunt of the sign-off options draws from about seven nodes at the pb voltage (pb itself and the internal gate nodes of the devices on it). The match was inferred from the size of the excess and its growth with VDDA, and was not traced node by node. Removing the 1 pF capacitor on pb took about one node's share away. The term scales with the number of gates on pb and falls with a larger diode current, which the control-rail budget does not allow.

VREF and the copy into the IB pin both rise about 0.45% from 2.2 to 3.6 V, so their ratio, which sets ton, moves by under 0.05%.
