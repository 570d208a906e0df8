# Power stage: runs at low V_out and at V_out above VDRV

This records an attempt that was run on a branch of its own and is not in this netlist (spice/psw.spice and rtl/merrin_seq.sv are as the README describes). The commits named below are on that branch.

These runs cover S4N carrying the off phase alone at V_out 0.5 V, S5P's rail when V_out is above VDRV, and the hi point while the off phase is longer than the period. All are short whole-converter runs from preset storage and reservoir voltages (psw_lo and psw_hi decks, reltol 1e-4, no mismatch).

## 10 uW point at V_out 0.5 V

With S4N at 40 um (8 fingers) the 10 uW point at V_out 0.5 V, tt, gave 57.8% over 24 settled periods (psw_lo, tt, periods 24, netlist of commit d402e01). VDRV took 18.8 pJ a period, R_in came out at 24.54 kOhm against the source's 25.25 kOhm, and the body diodes conducted about 1.18 ns a period. The first cut's S4N left 165 Ohm there and lost about 13 points.

## Hi point from V_out 0.5 V

V_in 1.3 V, code 400, HP high, V_out preset to 0.5 V, tt, 12 periods (psw_hi, netlist of commit 30bea28, in which a series switch turned the backup off with HP high). The off phase took 0.93 to 1.06 us, so each one ran through a clock edge, which started no on phase, and the converter ran at half rate as intended. S2 opened at +3.5 to +4.9% of peak in every one of the six off phases, with peaks of 2.65 to 3.01 mA. The backup never tripped.

| figure, last 10 periods | value |
|---|---|
| R_in, mean V_in over mean I_in | 4.675 kOhm |
| energy into the storage capacitor less VDRV, over the energy drawn from VIN | 71.2% |
| the same over P_avail times the window | 45.2% |
| VDRV energy per period | 18.2 pJ |

R_in is about twice the 2.273 kOhm of full rate, so the reservoir was still rising (V_in 1.42 to 1.59 V in the window) and the efficiency against P_avail has no settled meaning here.

The first attempt at this run exposed a false trip of the reverse-current backup in every other off phase. With HP high S2 is about 8 Ohm, LX1 sat only 20 mV below VSS, and the dip that the dead-time edge leaves on IB let the 200 nA pull-up win after about 45 ns. The off phase then ended at 92% of peak. The backup's output is now masked while HP is high. A four-period run with the masked output (psw_hi, tt, commit a5c8de0) repeated the first two off phases, with S2 opening at +4.9 and +4.5% of peak and `reverse` never above 4 mV.

## V_out above VDRV

At ff, 105 C, VDDA = VDRV = 2.2 V, V_in 1.3 V and V_out 0.5 V (psw_lo, three periods, netlist of commit 30bea28) V_out rose from 0.50000 to 0.50021 V, and 98.7% of the charge that the inductor carried in each off phase reached the storage capacitor.

At the same corner with V_in 0.5 V and V_out 3.0 V the current netlist does not find its operating point. Gmin stepping, source stepping and the transient operating point all fail, with every node NaN at the end. The netlist of the first cut with S5P on `vmax` found it by dynamic gmin stepping. With XS1PL and its driver removed, source stepping finds it. With XS1PL driven by a plain inverter on VDRV instead of the driver on VIN, it fails as before, so the driver is not the cause. The 300 um device on LX1 makes an operating point that was already marginal at this corner fail, and the cause inside the stepping was not found.

A one-period run of the first-cut netlist at that point (psw_lo, ff_hot, VDRV 2.2 V, V_out 3.0 V) delivered 85.5% of the off-phase inductor charge to the storage capacitor. The S4 gate charge from VOUT (about 1.35 pC) accounts for much of the remaining 3.1 pC. S5's own current was not measured, so the claim that S5 takes no off-phase current is not shown by this run.
