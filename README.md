# Merrin

Merrin is a buck-boost converter IP for IHP SG13G2 that harvests energy from an RF rectifier for a wirelessly powered sensor tag on industrial machinery (-40 to 105 C). It runs open loop in discontinuous conduction and charges a 10 uF storage capacitor between 0.5 and 3.0 V, while it presents to the rectifier an input resistance set by the frequency code, R_in = 2L/(ton^2 f) at typical. The process corners move R_in with the rppd and MIM devices that set f and ton, and at the 0.74 mW point the late zero-current trip raises it (function_typ, pending). Every analog block is a hand-written SPICE subcircuit on the kit's sg13_hv devices, and the phase sequencer is SystemVerilog synthesised to sg13g2_stdcell and simulated as transistors.

The blocks are at their second cut: the reference, the on-time generator and the zero-current core were reworked after the review of the first cut, the power stage's S5 and S1P got rails of their own, and the oscillator now sets its direction state through drivers of fixed current with no latch at the boundary to logic. The zero-current core (level shifter and comparator) is drawn, DRC and LVS clean, and every row simulates it extracted. The sequencer is routed through the kit's stock OpenROAD flow. Every converter run uses trapezoidal integration without KLU. The 0.74 mW point stops at ss_cold, the 100-cycle runs of the 10 uW point outlast their time limit, a short run of the 10 uW point charges at 52.6% at ff_hot, and several figures are open (see the results below and `signoff/pending`). A rebuilt zero-current core and a power stage and sequencer with an off phase that runs to zero current were built and run, but they are not in this netlist, because the first did not trip when extracted and the second lost the operating point at ff_hot (design review, drawn core's findings).

```
 VIN ──S1──┬── LX1 ──L── LX2 ──┬──S4── VOUT        S5 damps L while idle
           S2                  S3
 VSS ──────┴───────────────────┴────── VSS
 bgr ──IB, VREF──> osc, ton, zls, zcmp, psw
 FCODE ─> osc ─clk─> seq ─ph_on, ph_off─> psw (dead time, level-up, drivers) ─> S1..S5
               ton <─ton_en─ seq <─ton_done─ ton
 LX1, VOUT, S2's gates ─> zls ─> zcmp ─zc─> psw (ends S2, S4) and seq
```

## Results

Each figure names the run that made it and whether the level shifter and comparator were simulated as schematics or extracted from their layout. "CI" is the sign-off run of `.ci/run` on a clean clone of commit c086759 with an empty HOME, on 8 cores: pytest 63 passed, signoff/merrin.toml ended SIGNOFF OPEN after 7,357 s of its spec group, signoff/merrin_zcd.toml ended SIGNOFF OPEN (DRC, LVS, extraction and the layout fault pass), and the whole run took 7,602 s. The commits after it change documents and pending reasons only. "CI on e045d91" is the same sign-off on commit e045d91, whose comparator layout had no p-taps above its NMOS groups and drew XMF5 whole (note on the DRC-clean core). `sim` is `signoff sim` on the bench at the points given.

| row | limit | figure | where | netlist | run |
|---|---|---|---|---|---|
| eff_hi | at least 70% | fails with no figure: the run stops with "timestep too small" at 50.3 us at tt (node vinr) and at 44.5 us at ff_hot (node lx1), and finds no operating point at ss_cold; none of the three stops is traced | every corner | extracted | CI, conv_hi |
| eff_hi, earlier layout | at least 70% | 77.78% (tt, R_in 2616 Ohm, 99 of 100 cycles) and 75.68% (ff_hot, R_in 3261 Ohm, 98 of 100 cycles); ss_cold stopped at 74.2 us | tt, ff_hot | extracted | CI on e045d91, conv_hi (note on the oscillator's stop at the 0.74 mW point) |
| function_typ | 2045 to 2500 Ohm | fails: no figure, as the tt run of conv_hi stops at 50.3 us; R_in 2616 Ohm on the earlier layout, because the extracted comparator trips late and the reverse current at the end of each off phase returns to V_in | tt | extracted | CI, and CI on e045d91, conv_hi |
| eff_lo, function_corners, ctrl_power | 55%, 100 cycles, 4.2 uW | fail: each of their runs was ended by its 45-minute limit before a figure | all | extracted | CI |
| eff_lo, short run | at least 55% | fails at ff_hot: 52.58% over 22 settled periods (R_in 30.61 kOhm, 22 of 22 cycles) | ff_hot | extracted | sim typ_lo, reservoir preset (below) |
| eff_lo, cycles, ctrl power, short run | | 60.2%, 17 of 17 periods, 6.60 uW (R_in 25.45 kOhm, last 4 settled periods of 18) | tt | extracted | typ_lo (`make typ`) |
| ctrl_power, by block | 4.2 uW in all | reference 487 nA, on-time 168 nA, oscillator 119.5 nA (and 166.5 nA from VDDD, on an earlier netlist of the same oscillator), level shifter 128 nA, comparator 211 to 219 nA of VDDA at 3.3 V | tt | schematic | block benches ref_start, blk_ton, blk_osc, blk_zcd |
| rin_drift | -8% to +8% | fails: -8.29% (ss_cold, -40 C, 3.6 V) to +8.08% (ss_cold, 105 C, 2.2 V) | the 15 of 27 points that gave a figure | extracted | CI; every ff_hot point, ss_cold at -40 C and 2.2 V, and tt at 105 C and 3.3 or 3.6 V stop or find no operating point |
| zcd_residual | -10% to +15% | fails: -17.8% to -10.5% (tt, 1.0 V), -30.7% to -22.6% (tt, 3.0 V), -42.9% (ss_cold, 3.0 V, one run), -13.0% to -2.5% (ff_hot, 1.0 V), -34.0% to -28.1% (ff_hot, 3.0 V) | the 18 of 60 runs that gave a figure | extracted | CI; 42 runs found no operating point |
| zcd_block (drawn core) | -10% to +15% | fails: -14.9% and -30.0% (tt), -20.3% and -39.5% (ss_cold), -14.0% and -26.3% (ff_hot), at V_out 1.0 and 3.0 V | every corner | extracted | `signoff run signoff/merrin_zcd.toml` on the CI clone |
| ref_startup | at most 200 us | 96.8 to 105.4 us (30 samples), with each bias line ending in a diode-connected NMOS (the on-time line in two stacked) and VREF on one gate; wired to their blocks as at the top level, the lines carry more load and the reference settles later, which ref_start does not measure | tt | schematic | CI |
| ref_stability | at least 55 deg | 74.9 to 80.4 deg (10 samples) | tt | schematic | CI |
| zcmp_loop_gain (project) | at most 0.9 | fails on the extracted cell, where the bench prints no value because it reads device currents by instance name; 0.43 to 0.75 on the schematic | every corner | schematic | sim, zcd_loop |
| ton_typ, ton_power, ton_idle_low (project) | 418 to 462 ns, 600 nW, 60 mV | 438.5 to 440.1 ns, 521.1 nW, at most 0.71 mV | tt | schematic | CI, blk_ton |
| osc_flatness (project) | -3% to +3% | f per code against code 128: -0.01 to +3.39% (tt), 0 to +1.28% (ss_cold), -0.05 to +4.13% (ff_hot); without the shunt option 0 to +1.20%, 0 to +0.77%, -0.04 to +2.61% | codes 4 to 511 | schematic | CI, osc_codes; sim without rshunt and gmin |
| rin_code4_drift (project) | -8% to +8% | -3.47% to +2.83% | every corner, nine points each | schematic | CI, rin_code4 |
| seq_reset | 0 outputs | 0 | tt | RTL | CI, seq_rtl (Icarus) |
| seq_routed | 0 violations | 0 | tt | routed | CI, seq_flow |
| seq_slack | at least 0 ns | 0.2042 to 201.12 ns | slow and fast library corners | routed | CI, seq_flow |
| eff_1u (stretch) | at least 40% | fails: the run stops with "timestep too small" at 341.3 us with 100 ns steps, before a figure | tt | extracted | CI |
| model_agreement, model_charge, seq_bench | | not built | | | |

At ff_hot the converter's R_in is about 30.6 kOhm against the 25.25 kOhm source, so from its 0.5 V preset the reservoir needs more periods to settle than a short run holds. The ff_hot short run was therefore `signoff sim signoff/merrin.toml typ_lo --corner ff_hot --at periods=18 --at vin=0.554 --at vsrc=1.0`, which presets the reservoir near its steady state of about 0.555 V and keeps the source at 1.0 V. The bench's post rejects that preset, so the efficiency was computed from the same raw file by `merrin.converter.efficiency` with V_in 0.5 V and R_s 25.25 kOhm, as the post would.

## Blocks

| block | cell | file | supply |
|---|---|---|---|
| reference | merrin_bgr | spice/bgr.spice | VDDA |
| oscillator | merrin_osc | spice/osc.spice | VDDA, output at VDDD |
| on-time | merrin_ton | spice/ton.spice | VDDA, output at VDDD |
| level shifter | merrin_zls | spice/zls.spice | VDDA, VOUT |
| enable level shifter | merrin_lvlup | spice/lvlup.spice, used by merrin_zls and merrin_zcmp | VDDD in, VDDA out |
| zero-current comparator | merrin_zcmp | spice/zcmp.spice | VDDA, outputs at VDDA and VDDD |
| power stage | merrin_psw | spice/psw.spice | VDRV, VOUT |
| sequencer | merrin_seq | rtl/merrin_seq.sv, built to build/seq/merrin_seq.spice | VDDD |
| top level | merrin | spice/merrin.spice | wiring only |

The sequencer netlist is generated by `make seq` (Yosys with `syn/merrin_seq.tcl`, then `python -m merrin.seqnet`, which writes the SPICE subcircuit with the kit's pin order and an estimated wire load on every net). It is not committed.

### Ports

| pin | kind | range | use |
|---|---|---|---|
| VIN | power in | 0.4 to 1.3 V | rectifier output |
| LX1, LX2 | power | | inductor, input side and output side |
| VOUT | power out | 0.5 to 3.0 V | storage capacitor |
| VDDA | supply | 2.2 to 3.6 V | control rail |
| VDRV | supply | as VDDA | gate drive, on its own pin so that its energy is measured |
| VDDD | supply | 1.08 to 1.32 V | logic |
| VSS | ground | | one net, also the Kelvin reference of the level shifter |
| EN | logic in | VDDD | low holds every switch off and the sequencer in reset |
| HP | logic in | VDDD | high enables the high-power halves of S1 to S4 |
| FCODE0 to FCODE8 | logic in | VDDD | f = FCODE x 2.5 kHz at typical; the process corners move it with the rppd and MIM corners |

Both f and ton are set by VREF/I_B, the reference's rppd resistor, and by each block's MIM capacitor, so at the process corners f and ton move in opposite directions and R_in at a given code moves with them. Temperature and supply move them far less (rin_code4_drift). These figures are from the timing blocks on their own, biased by the reference, as schematics (sim rin_code4 at the corner's own temperature and supply, and sim osc_codes for code 511):

| corner | f at code 4 | f at code 511 | ton | 2L/(ton^2 f) at code 4 | against tt |
|---|---|---|---|---|---|
| tt, 27 C, 3.3 V | 10.22 kHz | 1279.5 kHz | 439.9 ns | 222.5 kOhm | |
| ss_cold, -40 C, 2.2 V | 8.148 kHz | 1031.6 kHz | 532.4 ns | 190.5 kOhm | -14.4% |
| ff_hot, 105 C, 3.6 V | 13.00 kHz | 1604.9 kHz | 358.1 ns | 263.9 kOhm | +18.6% |

### Zero-current detection

During the off phase LX1 sits at -I_L R_on(S2). The level shifter lifts LX1 and the Kelvin ground with two matched PMOS followers (0.5 uA each, 200 um2 each, biased only while zcd_en is high) and adds V_off = I_off R_rep to the LX1 side, where I_off = VOUT/R_off (3.25 MOhm of rppd) and R_rep is a replica of S2 scaled down by N = 594. The trip therefore leads the zero crossing by T_d = N L / R_off (about 40 ns), which follows S2 over temperature and gate drive and covers the loop delay. A second replica, of the high-power half, acts while HP is high. The follower's gate is held at ground until S2's gate is high, so the dead-time dip of LX1 never reaches it. The comparator's tail current rises as its input difference nears zero (loop gain at balance 0.43 to 0.75), and its output reaches the latch through stages of defined current, with no feedback on any node that drives logic. ZC is latched from the first trip in an off phase until zcd_en falls.

### Oscillator

A 361 fF MIM capacitor in series with 12 kOhm of rppd is charged by I and discharged by 2I - I, where I is FCODE times 0.625 nA, between VREF and a low level of 25 nA into 8 MOhm of rppd, so f follows I_B / VREF. The nine bit switches of the code DAC are 4 um long and no off bit is steered, and the DAC's diode and copies run from VDDD. Each comparator drives the direction nodes `up` and `down` through stages limited to 300 and 600 nA, which draw nothing while the comparator is idle, and a keeper starved to about 5 nA holds the state between turns, so no node regenerates at the boundary to logic. CLK is `up` through two inverters.

## Set-up and use

The project needs these tools on the machine: ngspice, Yosys (with read_slang), Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout and a Python with its klayout module in `$PYTHON_EXE`, Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this workplace. `signoff run` prints one verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list, `signoff/pending`.

Two commands do all the work:

- `make typ` builds the sequencer and draws the zero-current core, then runs short runs of both operating points at typical from their presets (30 periods at the 0.74 mW point, 18 at the 10 uW point, side by side), printed as typ_hi and typ_lo with the efficiency over the settled periods at the end of the run (at least 3), R_in, the cycle count and the control power. They are short runs, not the sign-off, which runs conv_hi and conv_lo for 100 cycles.
- `make test` runs the pytest tests of the measurement scripts, draws the zero-current core (`make gds`), then runs `signoff run signoff/merrin.toml` and `signoff run signoff/merrin_zcd.toml`, whole, over every corner and mismatch sample.

`.ci/run` installs what it uses (make and rsync from Debian, NumPy and pytest from PyPI into `build/venv`), builds the sequencer, runs `make test` and prints the pending list.

### Benches

Each bench is a plain ngspice deck under `benches/`. The converter decks share `benches/rig.spice`, which holds the rectifier (a Thevenin source at 2 V_in with R_s equal to the target R_in and its 10 nF reservoir), the 220 uH inductor with 21.1 Ohm, the 10 uF storage capacitor (both capacitors preset), the supplies from `{vdd}` and `{vddd}`, and the control inputs through 1 kOhm. The efficiency, R_in, control power, cycle count, body-diode time and zero-current residual are computed from the raw files by `python/merrin/converter.py`, which the benches run as their post script.

| bench | deck | prints | rows | runs | time of one run | total |
|---|---|---|---|---|---|---|
| conv_hi | benches/conv_hi.sp | eff_pct, rin_ohm, cycles, ctrl_uw, diode_ns per period | eff_hi, function_typ | 3 | 72.8 min (tt, stops at 50.3 us) and 70.1 min (ff_hot, stops at 44.5 us); ss_cold fails its operating point in 0.9 min | 144 min |
| conv_lo | benches/conv_lo.sp | eff_pct, ctrl_uw, cycles, rin_ohm, diode_ns per period | eff_lo, function_corners, ctrl_power | 3 | 45 min (limit) | 135 min |
| conv_1u | benches/conv_1u.sp | as conv_lo, 40 cycles | eff_1u (stretch) | 1 | 12.5 min, then "timestep too small" | 12.5 min |
| rin | benches/rin.sp | rin_own_ohm, rin_ref_ohm, drift_pct | rin_drift | 27 | 3.8 to 19.1 min | 347 min |
| zcd | benches/zcd.sp | residual_pct from the second cycle on | zcd_residual | 60 | 0.9 to 8.6 min | 202 min |
| rin_code4 | benches/rin_code4.sp | rin_own_ohm, rin_ref_ohm, drift_pct | rin_code4_drift (project) | 27 | 2.8 to 5.4 min | 99 min |
| osc_codes | benches/osc_codes.sp | f_khz and flat_pct per code | osc_flatness (project) | 3 | 6.8 to 7.1 min | 21 min |
| blk_ton | benches/blk_ton.sp | ton_ns per pulse, done_idle_mv, power_nw | ton_idle_low, ton_typ, ton_power | 3 | 1.3 to 1.4 min | 3.9 min |
| ref_start | benches/ref_start.sp | startup_us, vref_v, ib_na, qa_na, qb_na, ivdda_na | ref_startup | 30 | 0.1 to 0.2 min | 3.7 min |
| ref_loop | benches/ref_loop.sp | pm_deg, ugf_hz, dc_db, vos_mv | ref_stability | 10 | under 0.1 min | 0.2 min |
| zcd_loop | benches/zcd_loop.sp | loop_gain | zcmp_loop_gain | 10 | 0.1 min (no value on the extracted cell) | 0.9 min |
| seq_rtl | benches/seq_reset.sv (Icarus) | unknowns, cycles, samples | seq_reset | 1 | under 0.1 min | under 0.1 min |
| seq_flow | `make seq-flow` | violations, slack_ns | seq_routed, seq_slack | 1 | 3.1 min | 3.1 min |
| zcd_block | benches/zcd_block.sp, in signoff/merrin_zcd.toml | residual_pct | zcd_block | 6 | | 136 s for its spec group |
| typ_hi, typ_lo | benches/conv_hi.sp, conv_lo.sp with `--at periods` | as conv_hi and conv_lo | none (`make typ`) | 2 | typ_lo 20.5 min at tt with ten runs at once; typ_hi with 1 ns steps stopped at 24.25 us, and with 0.5 ns steps ran 28 periods in 786 s of CPU, but its reservoir had not settled, so it printed no efficiency | |
| blk_zcd, blk_osc, zcd_replica, ref_offset, ref_out, no_trip, supply_order, psw_s1, psw_lo | benches/ | see doc/design_review.rst | none (make dr1, dr3, dr7, dr10, dr13, zcd-corners, zcd-loop, zcd-replica, zcd-release, ton, psw-s1, psw-lo, psw-hi-low-vout) | | under 2 min each, psw_lo longer | |

Times are from the CI run on commit c086759. Each run is one single-threaded ngspice, eight at a time on 8 cores, and its time is the span of its run folder's files; the conv_lo runs were ended by their limit. The runs add up to about 970 minutes against the plan's 480 CPU minutes, and the spec group took 7,357 s, so the whole `.ci/run` took 7,602 s (126.7 minutes) against the 75 minutes that the plan allows and the specification's aim of 30, which is missed. Every run took longer than in the CI run on e045d91 (610 minutes, 4,707 s in all), osc_codes too, whose netlist did not change between the two and which gave the same figures (6.8 to 7.1 min a run against 2.3), and conv_hi at tt took 72.8 min for 129,176 accepted points against 66.2 min for 278,292, so the same work took about 2 to 4 times as long in this run; the cause was not found. The converter decks print their transient CPU time and their accepted and rejected points in the run log.

Efficiency is the energy into the storage capacitor, less the energy drawn from VDRV, over P_avail = V_in^2/R_s times a window of whole clock periods. The window starts at the first period after which the reservoir's stored energy changes by at most 1% of a period's available energy from one period to the next, and it must hold at least 20 periods, or the script fails.

### Simulator settings

Every converter run uses trapezoidal integration with reltol 1e-4 and a charge tolerance of 1e-16, with steps of at most 20 ns at the 10 uW point, 0.5 ns in conv_hi and 1 ns in rin. Trap was kept after 12-period runs at both points and every corner matched gear within 0.16% of a period's stored energy and 0.12 points of residual, with the same charge cycles (note on simulator settings). That comparison used 1 ns steps at the 0.74 mW point, but over a whole run at tt those stopped at a clock edge after 24 us, while trap and gear with 0.5 ns steps both ran 28 periods there, so conv_hi steps at most 0.5 ns. With them conv_hi ran its whole run at tt and ff_hot in CI on e045d91, and stopped at 74.2 us at ss_cold. In CI on c086759, whose comparator layout differs only by its added ties and XMF5 in two halves, it stopped at 50.3 us at tt and 44.5 us at ff_hot, and found no operating point at ss_cold, where the earlier netlist found it only by dynamic gmin stepping; these stops are not traced. rin keeps 1 ns steps, because at 0.5 ns its 27 runs would take about 400 CPU minutes, and its ff_hot runs stop near 2 us. No converter deck uses KLU, because it failed the operating point at ss_cold at both points. A 100 GOhm shunt from every node to ground (rshunt) and gmin of 1e-11 stay in every run. The shunt adds about 30 pA to the oscillator's code current for each bit that is on, which moves f per code at codes 4 to 8 by up to 1.8 points (note on the oscillator's fixed-current boundary), and it draws about 0.2% of the on-time block's bias through the gate nodes on its mirror line. The converter benches preset the oscillator's direction state for the operating point, and the measurement script fails a run whose storage capacitor or reservoir did not start at its preset voltage, because a failed operating point falls back to a transient one that drops the presets.

ngspice restarts a failed Newton solve from the failed iterate, no device starts the retry from a prediction, and the kit's PSP models apply no voltage limiting, so one failed solve at any edge ends a run with "timestep too small", whatever element the message names (note on time points).

## What is checked and what is not

- Kind models does not check that the corners are there, that the blocks are transistors, or that a figure comes from a simulation. The corners are the three locked ones (tt, ss_cold, ff_hot, with the kit's wcs and bcs passive corners at the extremes). Every bench includes `spice/merrin.spice` or a block file, and the sign-off tool replaces every listed cell with its schematic and loads the kit's device models. The post script reads only the raw file that ngspice wrote in the same run, and checks the presets at its first point.
- The level shifter and comparator are drawn by `layout/zcd.py` (`make gds`, which writes build/gds/), with the comparator's input pair and load and the level shifter's followers, sources and replica stacks common-centroid with dummies. Both cells are DRC and LVS clean in `signoff/merrin_zcd.toml`, every part of each source and drain lies within 20 um of a tie of its well or substrate (the layout script stops on a device that its ties would not reach), and every row of both configurations simulates them extracted (capacitance only). The reference is not drawn, so the drawn core's own row cannot pass yet. Plots of both cells are `doc/zls.png` and `doc/zcmp.png` (`make plots`, by `layout/plot.py`).
- The sequencer's reset test (`benches/seq_reset.sv`, Icarus, bench seq_rtl) and its route through the kit's stock OpenROAD flow (`make seq-flow`, bench seq_flow) run in CI. The flow's DRC runs the platform's deck without its density rules, which cover a whole chip (global density and 800 um tiles); they are left to the top level. The self-checking bench around the converter model is not built, because the model is not.
- Three faults are planted as patches in `tests/faults/`: a mistyped timing capacitor in the on-time block (caught by ton_typ), a dropped EN clear in the sequencer (caught by seq_reset) and a Via1 pad below the Metal1 minimum area in the layout script (caught by DRC). The fault that must move a figure of the model waits for the model.
- The design-review runs (`make dr1`, `dr3`, `dr7`, `dr10`, `dr13`, `ton`, `zcd-corners`, `zcd-loop`, `zcd-replica`, `zcd-release`, `psw-s1`, `psw-fast-low-supply`, `psw-lo`, `psw-hi-low-vout`) are not run in CI. Their results are in `doc/design_review.rst` and the notes.

## Documents

- `doc/design_review.rst`: the review findings DR-1 to DR-15 and the six cases of the second review, their fixes and the runs that cover them.
- `doc/notes/`: one note for each design failure met, with its cause and fix.
