# Power stage: S5 rail runs at V_out 3.0 V and at the hi point from V_out 0.5 V

S5P's well and gate-off level sit on `vmax`, the higher of VDRV and VOUT. These runs check that the storage capacitor keeps charging when V_out is above VDRV, and that S5 does not load the input when V_out is below V_in. All are psw_lo runs from a preset V_out, without mismatch.

## ff, 105 C, VDDA = VDRV = 2.2 V, V_out 3.0 V

The 10 uW point (V_in 0.5 V, code 36, three periods) lost its operating point on commit 65a5063, through S1P's well at VIN and the undefined start of the sense latches (see the note on the S1 rail). On commit 873eb4c, with S1P's well on `vmax1`, the run completed.

| figure, last two cycles | value |
|---|---|
| eff_pct | 61.65% |
| conversion efficiency | 62.36% |
| R_in | 31.30 kOhm |
| VDRV energy per cycle | 6.66 pJ |
| charge into the storage capacitor per cycle | 17.0 to 17.5 pC |
| V_out at the end | 3.000005 V |

The storage capacitor gains 51 to 52 pJ every cycle. LX2's junctions conduct only briefly:

- For about 2 ns at the start of each off phase LX2 is up to 0.44 V above VOUT, with 0.76 mA flowing, until the dead-time sense closes S4. This is the intended body-diode interval.
- For about 1.5 ns after S4 opens LX2 dips to -0.32 V, with the inductor current at -0.066 mA (8% of the 0.78 mA peak).

There is no conduction in idle. LX1 rises up to 1.53 V above VIN as it rings after the off phase, which S1P's well now follows.

R_in is 24% above the 25.25 kOhm source. The on phase at this corner and supply lasts 0.359 us against 0.441 us at tt, and the clock runs at 8.93 us against 10.96 us, which is drift of the timing blocks and not of the power stage.

## Hi point from V_out 0.5 V at tt

V_in 1.3 V, code 400, HP high, R_s 2.25 kOhm, V_out preset to 0.5 V. The run on commit 83c9178, which still had S1PL, stopped with "timestep too small" at 6.277 us. The nodes that moved in the last steps were the oscillator's comparator output `cmpl`, 20 ns ahead of a clock edge, with the power stage idle. The figures below cover the two half-rate cycles before the stop (1.205 to 5.279 us). The run on commit 873eb4c stopped with "timestep too small" at 1.186 us, with the power stage idle and the first clock edge due, so it has no figures. Its saved nodes do not show which block failed.

| figure, two half-rate cycles | value |
|---|---|
| eff_pct | 52.2% |
| conversion efficiency | 57.7% |
| R_in | 4.27 kOhm |
| VDRV energy per cycle | 36.1 pJ |

The sequencer in this netlist still ends the off phase at the next rising clock. The off phase needs about 1.2 us here, so the clock opened S2 and S4 with 1.0 and 1.2 mA still flowing. Each time, the 30 ns before S5 closed drew 13.5 and 17.0 pC from VIN (2.0 and 2.3% of the cycle's input charge). LX1 sat at -0.53 V on S2's junction, so S1's NMOS halves had about 0.5 V of gate drive from VIN. Once S5 closed, the current circulated through S5 and the coil, and VIN supplied less than 0.1 pC for the rest of the idle time. The path through S5 therefore does not load the input. The loading comes from the cut off phase, and the energy left in the inductor (about 110 pJ a cycle) is lost in S5 and the coil.

## Still open

- The sequencer now lets the off phase run through the clock edge (note on off phases longer than the period).
- The hi point from V_out 0.5 V cannot run past the oscillator's comparator edge, so no settled figure exists for it.
