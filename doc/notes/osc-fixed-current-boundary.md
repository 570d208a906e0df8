# Oscillator: fixed-current boundary to the direction state

spice/osc.spice now holds this circuit in place of the first cut.

## Circuit

A 361 fF MIM capacitor in series with 12 kOhm of rppd is charged by I and discharged by 2I - I, where I is FCODE times 0.625 nA at a 50 nA bias. The ramp turns at VREF and at a low level of 25 nA into 8 MOhm of rppd, so f follows I_B / VREF as before.

- The code DAC keeps its nine binary-weighted NMOS mirror devices. Each bit switch is 4 um long and 0.5 or 1 um wide, and no off bit is steered. The summed current feeds a PMOS diode on VDDD, so the dac net sits at 0.2 to 1.0 V.
- The 2I sink is one NMOS mirror in weak inversion up to code 511 (64u/4u), switched onto the ramp by XMSW while `down` is high. Its drain falls to VSS while it is off, so the charge that it draws from the ramp at each high turn is the same at every code.
- Each comparator is a PMOS pair with a tail of 2I, so its overshoot past the level is nearly the same voltage at every code. PMOS cascodes with their gates at VSS keep the output swing off VREF and the ramp. The outputs `hi` and `lo` sit near VSS while the ramp is on the near side of their level.
- Each output gates two HV NMOS, each in series with a 300 nA limiter. One pulls its direction node low, and the other pulls a PMOS diode whose copy pulls the other direction node high (300 nA onto `up`, 600 nA onto `down`, which carries the sink switch's gate). So `up` and `down` are both set and cleared by a fixed current, and no driver conducts while its comparator is idle.
- A pair of inverters starved to about 5 nA (pbias, nbias) holds `up` and `down` between the turns. The drivers are sixty times stronger or more, so the state follows the driving edge and no node regenerates.
- CLK is `up` through two inverters, so it rises as the charging phase starts.

The ports and their order are unchanged. The internal nodes `up`, `down` and `ramp` keep their names, so the presets in benches/rig.spice, osc_codes and rin_code4 still apply. The presets remain needed: the oscillator's only DC solution is the unstable balance of its loop, and blk_osc without them failed its operating point at code 400 with and without the shunt option.

We moved the DAC's diode, its copies and the low level from VDDA to VDDD. VDDA then carries the comparator tails and their reference only, 119.5 nA at code 36 against about 210 nA in the plan, and VDDD 166.5 nA. The block takes 0.59 uW in all against its 0.7 uW.

## Results

Every figure is from `signoff sim` on the schematic at commit be68f36 unless the row names another. Commit 02c2505 only trims the capacitor from 369 to 361 fF. "shunt" means signoff/merrin.toml, whose options hold rshunt=1e11 and gmin=1e-11. "no shunt" means a scratch copy of it with both removed (not committed).

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| osc_flatness, no shunt | 0% to +1.20% | 0% to +0.77% | -0.04% to +2.61% | osc_codes |
| osc_flatness, shunt | -0.02% to +3.29% | 0% to +1.24% | -0.06% to +4.00% | osc_codes |
| rin_code4_drift, shunt | -3.46% to +2.70% | -3.34% to +2.82% | -3.44% to +2.51% | rin_code4, commit 02c2505 |
| f at codes 4, 128 and 511 | 10.01, 312.9 and 1255 kHz | 7.980, 252.3 and 1011 kHz | 12.73, 391.8 and 1575 kHz | osc_codes, shunt |
| VDDA and VDDD at code 36, 3.3 V | 119.5 and 166.5 nA | | | blk_osc, ideal 50 nA bias, on an uncommitted netlist between 66a51e4 and 074bb87 with the final bias, tails and drivers' limits; not rerun on the final netlist |

With the shunt option the rows miss at tt (code 5) and ff_hot (codes 4 to 6). The option adds to the code current through every node on the DAC's path, about 30 pA for each bit that is on, so f per code at codes 4 to 8 reads up to 1.8 points higher at tt and 1.5 points higher at ff_hot than without it. At be68f36, f per code at code 128 was 2.2% below 2.5 kHz at tt, because the drivers' gates went back to 1 um (below) after the capacitor was trimmed, and commit 02c2505 trims it back.

### Inside the converter

The 10 uW point was run from its preset with psw_lo (`signoff sim signoff/merrin.toml psw_lo --corner C --at periods=5`, V_out 0.5 V, 57.05 us, level shifter and comparator extracted, the other blocks schematic). The points a period are counted between rising edges of CLK in the raw file, leaving out the first period.

| corner | oscillator | end | whole periods | points a period |
|---|---|---|---|---|
| tt | first cut, commit 6f213fa | no stop | 5 | 3,818 to 3,834 |
| tt | commit be68f36 | no stop | 4 | 3,814 to 3,818 |
| ss_cold | commit be68f36 | no stop | 3 | 4,214 to 4,220 |
| ff_hot | commit be68f36 | no stop | 6 | 3,439 to 3,447 |

Every period had its on phase and its zero-current trip, and every run started from its presets. Within 1 us of the falling clock edge, where the oscillator alone switches, the first cut took 302 points at tt and commit be68f36 274. The count a period hardly moves, because reltol 1e-4 over the whole converter's edges sets it (see the note on time points). Reltol 1e-3 was not run.

## What failed on the way

All runs below are schematic, without the shunt options.

### Newton failure at the direction edge with long steps

osc_codes at tt, code 4, stopped with "timestep too small" at 226 us with steps of period/400 (250 ns), and again at 112 us with period/1000. The last accepted point had `up` 0.16 V into its rise. A direction edge takes about 20 ns, and a step of 100 ns or more across it starts its Newton solve too far from the answer. The same deck with a 20 ns limit ran every code at every corner. osc_codes and the clock part of rin_code4 now step at most 20 ns, as the converter decks do.

### Charge pumped into the ramp by the steered sink

The first version steered the 2I sink between the ramp and VDDD. While the sink sat on VDDD, sinkd stood at VDDD less one V_GS (0.83 V at ff_hot). `up` and `down` overlap as they cross, so both steering switches conducted and sinkd drove charge into the ramp. At ff_hot, code 4, the capacitor jumped 61 mV at the low turn, and f per code at code 4 was 10.5% above code 128. A plain switch keeps sinkd below the ramp, and the error fell to 5.0%.

### Discharge current falling with the code

With the sink at 8u/4u and later 32u/2u, the discharge slope per code fell 2.1% from code 4 to code 128 at tt, because the sink left weak inversion while its drain sits at the ramp voltage and its diode at V_GS. At 64u/4u (diode 32u/4u) the slope per code stays within 0.3% from code 4 to 36, and f per code at code 4 fell from +2.6% to +0.9% against code 128.

### Fixed delay at high codes

Without the series resistor, f per code at codes 400 and 511 was 5.8% and 7.3% below code 128 at tt. About 40 ns a turn did not scale with the code, because the direction nodes swing on the drivers' fixed current. The resistor steps the ramp by 2IR at each turn and so removes 4RC from every period. The faster the drivers were made (the clock buffer moved off `down`, 600 nA onto `down`, lighter comparator outputs), the less resistor was needed, from 47 to 12 kOhm.

### Converter operating point at ff_hot

With driver gates of 0.45 um (commits 474a4b0 and abd60bc), psw_lo at ff_hot failed its operating point (gmin and source stepping), and the transient operating point that followed dropped the presets, so V_out started at 0.169 V. The same deck found its operating point with the oscillator of commit 074bb87, and with abd60bc's oscillator and 1 um driver gates, which is commit be68f36. The presets hold `up`, `down` and `ramp`, and the drivers are off at the preset, so the cause was not traced further. The narrow gates had brought f per code at code 4 to +0.8% at tt and +2.0% at ff_hot without the shunt option (osc_try), against the figures in the results above.

### Overshoot growing with the code

The remaining slope of f per code from code 4 to code 128 (+1.6% at tt before the last change) came from the high comparator's overshoot, 21.3 mV at code 4 and 25.8 mV at code 128. A driver gate is reached later on a faster ramp, so the comparator output must climb further before the direction nodes move. Lighter cascodes and mirrors on `hi` and `lo` and the 600 nA pull-up on `down` are kept. Narrower driver gates helped further but were dropped (above). A tail of 3I instead of 2I changed the slope by less than 0.3 points and cost 45 nA of VDDA at code 36, so it was not kept.
