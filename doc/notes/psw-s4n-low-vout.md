# Power stage: S4N at low V_out

Below about 1 V the gate of S4's PMOS halves can only be pulled to VSS from a source at V_out, so they stay off and S4N carries the whole off phase. S4N is an NMOS from LX2 to VOUT with its gate on VDRV, so its gate energy is paid at every V_out, also where S4 does the work.

S4N is 40 um (8 fingers) in this netlist. The first cut had 10 um, which left about 165 Ohm at V_out 0.5 V.

## Resistance at V_out 0.5 V

In the psw_lo run at tt and V_out 0.5 V on commit 65a5063, LX2 minus VOUT over the inductor current gave 40.5 to 40.8 Ohm through the off phase. The off-phase drop cost 3.75 pJ a cycle, about 3.5% of the 107 pJ drawn from VIN.

At 2 fF per um of gate width, S4N costs about 0.022 pJ per um a cycle at VDRV 3.3 V. Conduction alone at V_out 0.5 V would place the optimum near 80 um. At V_out 2.0 V S4's PMOS carries most of the current, so extra width there is nearly all cost.

## Runs

psw_lo at tt, six periods, figures over the last two cycles. Both widths were run on the netlist of commit 808dbc0 (the 60 um one from a scratch copy that differs only in XS4N).

| S4N | V_out 0.5 V eff_pct | V_out 2.0 V eff_pct | VDRV per cycle at 0.5 and 2.0 V |
|---|---|---|---|
| 40 um | 59.24% | 68.00% | 17.64 and 17.48 pJ |
| 60 um | 59.89% | 67.77% | 18.03 and 17.69 pJ |

On the netlist of commit 873eb4c, without S1PL, the 40 um S4N gave 60.51% at V_out 0.5 V and 69.32% at V_out 2.0 V.

60 um gains 0.65 points at V_out 0.5 V and loses 0.23 points at V_out 2.0 V. Charging from 0.5 to 3.0 V at a constant input spends less than a tenth of its energy below 1 V, so the gain does not pay for the loss, and S4N stays at 40 um.

## Not run

- ss_cold, where VDRV is 2.2 V and S4N has less gate drive at V_out 0.5 V.
- Gating S4N off above about 1.2 V, which would remove its gate energy where S4 works. It needs a V_out level detector.
