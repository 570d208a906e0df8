# Power stage: low-power PMOS of S1 on the second cut

XS1PL (300 um, well at VIN) was added to the second-cut netlist with its driver on VIN, as in the earlier attempt, in commit 106024e. The psw_s1 testbench (stiff V_in 1.3 V, HP low, V_out 2.5 V, merrin_bgr bias, charge drawn from VIN in the second period) was run at tt only.

| corner | VDRV 3.3 V | VDRV 2.2 V | change | LX1 at the end of the on phase, 3.3 and 2.2 V |
|---|---|---|---|---|
| tt, 27 C | 555.18 pC | 535.27 pC | -3.6% | 1.270 and 1.199 V |

The ss_cold and ff_hot runs, the R_in run with HP low and the operating point at ff, 105 C, VDRV 2.2 V and V_out 3.0 V were not run. The earlier attempt lost that operating point with the same device, so the change is taken out again in the next commit and stays out of the netlist until that point has been run. We suspect that a PMOS whose well and gate-off level are both at VIN cannot block LX1 once LX1 rises above VIN (V_out 3.0 V against V_in 0.5 V), but this was not checked by a run.

The operating point at ff, 105 C, VDRV 2.2 V and V_out 3.0 V has since been run with the well of both PMOS halves on the higher of VIN and LX1. The results are in the note on the S1 rail.
