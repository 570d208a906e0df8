# Power stage: psw_lo testbench

psw_lo runs the whole converter from a preset storage voltage for a few periods and prints its figures over the last two cycles. V_in, the source resistance, V_out, HP, the frequency code, the nominal period and the number of periods are parameters, so the same deck also runs the hi point.

| figure | meaning |
|---|---|
| eff_pct | conv_pct times the source's match to R_in, 4 R_s R_in / (R_s + R_in)^2 |
| conv_pct | energy into the storage capacitor less VDRV energy, over the energy drawn from VIN |
| rin_kohm | mean V_in times the window, over the charge drawn from VIN |
| edrv_pj | VDRV energy per cycle |
| window_us | length of the window |
| vout_start_v, vout_end_v | V_out at time zero and at the end of the window |

## First runs

The deck had never completed a run. At ff_hot, VDRV 2.2 V and V_out 3.0 V the operating point was lost, which was a fault of the power stage (see the note on the S1 rail). The first run that completed (tt, V_out 0.5 V, eight periods, commit 65a5063) printed 91.6%, and the fault was in the deck.

- The window was the last 22.22 us before the stop. The oscillator's own period at code 36 is 10.96 us at tt and 8.93 us at ff_hot with VDRV 2.2 V, so the window held two on phases and three off phases, and `vout_end` fell just outside the data and failed.
- The efficiency was taken against P_avail times the window. In a run of a few periods the 10 nF reservoir is still moving by several mV a cycle, and its own energy counted as input.

The window now runs between rising edges of PH_ON, two cycles apart as measured from the first two on phases, which also covers a converter at half rate. The efficiency is the conversion efficiency times the match of R_in to the source, which equals energy over available energy once the reservoir has settled. Applied to the raw file of the first run, the new figures give 60.5% with R_in at 25.11 kOhm.
