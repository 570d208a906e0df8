# Oscillator: fixed-current boundary to the direction state

spice/osc.spice now holds this circuit in place of the first cut.

## Circuit

A 354 fF MIM capacitor in series with 24 kOhm of rppd is charged by I and discharged by 2I - I, where I is FCODE times 0.625 nA at a 50 nA bias. The ramp turns at VREF and at a low level of 25 nA into 8 MOhm of rppd, so f follows I_B / VREF as before.

- The code DAC keeps its nine binary-weighted NMOS mirror devices. Each bit switch is 4 um long and 0.5 or 1 um wide, and no off bit is steered. The summed current feeds a PMOS diode on VDDD, so the dac net sits at 0.2 to 1.0 V and a shunt to ground on it costs little.
- The 2I sink is one NMOS mirror in weak inversion up to code 511 (64u/4u), switched onto the ramp by XMSW while `down` is high. Its drain falls to VSS while it is off, and the charge that it draws from the ramp at each high turn is the same at every code.
- Each comparator is a PMOS pair with a tail of 2I, so its overshoot past the level is the same voltage at every code. PMOS cascodes with their gates at VSS keep the output swing off VREF and the ramp. The outputs `hi` and `lo` sit near VSS while the ramp is on the near side of their level.
- Each output gates two HV NMOS, each in series with a 300 nA limiter. One pulls its direction node low, and the other pulls a PMOS diode whose 1:1 copy pulls the other direction node high. So `up` and `down` are both set and cleared by a fixed current, and no driver conducts while its comparator is idle.
- A pair of inverters starved to about 5 nA (pbias, nbias) holds `up` and `down` between the turns. The drivers are about sixty times stronger, so the state follows the driving edge and no node regenerates.
- CLK is `up` through two inverters, so it rises as the charging phase starts.

The ports and their order are unchanged. The internal nodes `up`, `down` and `ramp` keep their names, so the presets in benches/rig.spice, osc_codes and rin_code4 still apply.

| item | value | run |
|---|---|---|
| f per code at tt | 10.12 kHz (code 4), 90.13 kHz (36), 318.8 kHz (128), 1001 kHz (400), 1285 kHz (511) | osc_try, tt, commit 074bb87 |
| VDDA at code 36, tt, 3.3 V | 119.5 nA | blk_osc, tt, ideal 50 nA bias, commit 074bb87 |
| VDDD at code 36, tt, 1.2 V | 166.5 nA | as above |
| power at code 36, tt | 0.59 uW against 0.7 uW | as above |

osc_try is a scratch copy of osc_codes cut to codes 4, 36, 128, 400 and 511, run with `signoff sim` from a scratch copy of signoff/merrin.toml without rshunt and gmin, schematic. Neither file is committed.

## What failed on the way

All runs below are schematic, from the scratch configuration without rshunt and gmin.

### Newton failure at the direction edge with long steps

osc_codes at tt, code 4, stopped with "timestep too small" at 226 us with steps of period/400 (250 ns), and again at 112 us with period/1000. The last accepted point had `up` 0.16 V into its rise. A direction edge takes about 20 ns, and a step of 100 ns or more across it starts its Newton solve too far from the answer. The same deck with a 20 ns limit ran every code at every corner. osc_codes and the clock part of rin_code4 now step at most 20 ns, as the converter decks do.

### Charge pumped into the ramp by the steered sink

The first version steered the 2I sink between the ramp and VDDD. While the sink sat on VDDD, sinkd stood at VDDD less one V_GS (0.83 V at ff_hot). `up` and `down` overlap as they cross, so both steering switches conducted and sinkd drove charge into the ramp. At ff_hot, code 4, the capacitor jumped 61 mV at the low turn, and f per code at code 4 was 10.5% above code 128. A plain switch keeps sinkd below the ramp, and the error fell to 3.0%.

### Discharge current falling with the code

With the sink at 8u/4u and later 32u/2u, the discharge slope per code fell 2.1% from code 4 to code 128 at tt, because the sink left weak inversion and its drain sits at the ramp voltage while its diode sits at V_GS. At 64u/4u (diode 32u/4u) the slope per code stays within 0.3% from code 4 to 36, and f per code at code 4 fell from +2.6% to +0.9% against code 128.

### Fixed delay at high codes

Without the series resistor, f per code at codes 400 and 511 was 5.8% and 7.3% below code 128 at tt. About 40 ns a turn does not scale with the code: the direction nodes swing on the drivers' fixed current. The resistor steps the ramp by 2IR at each turn and so removes 4RC from every period. It tracks the drivers' current over the passive corners, because both follow rppd. After the drivers were made faster (300 nA, the clock buffer moved off `down`), 24 kOhm leaves codes 400 and 511 within 0.4% to 1.1% of code 128 at every corner.

### No operating point without presets

blk_osc had no presets, and its operating point failed at code 400 with and without the shunt option. The oscillator's only DC solution is the unstable balance of its loop. The bench now presets `up`, `down` and `ramp` as the other decks do. The presets remain needed, and no change of the boundary removes that.
