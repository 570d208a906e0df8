Design review
=============

The plan was reviewed before any circuit was designed. Each finding below was worked through on a concrete case, and the plan was changed as the table says. No limit of the specification was eased. The last column names the run that covers the finding, and the section after the table records what each of those runs gave.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Lo point, V_out 3.0 V, tt. With 75 nA each, the level-shifter followers slew at 0.75 mV/ns while LX1 ramps at 1.36 mV/ns in a 73 ns off phase, and the dead-time dip of LX1 to -0.6 V takes about 700 ns to recover. The trip lands 45 ns to 0.9 us late (residual -60% of peak or worse).
     - fatal
     - The followers run at 1.5 uA each, only while zcd_en is high. The LX1 follower's gate is held at the Kelvin ground, through a switch matched by a dummy in the ground branch, until S2's gate is high. The follower's lag is counted in the loop delay.
     - zcd_residual, and ``make dr1`` (level shifter and comparator driven by an LX1 ramp at V_out 1.0 and 3.0 V).
   * - DR-2
     - ff_hot, where I_pk is 0.90 mA and S2 could fall to 50 Ohm. The residual budget then sums to +15.4% to +17.9% against +15%.
     - serious
     - S2's low-power half stays at 100 Ohm or more at every corner. The loop delay is held to 10 ns with 1.5 ns of spread, the offset path to 0.7 mV sigma (taken at 2.6 sigma), and the design centre moves to +1%. The budget sums to 7.8% against a half-window of 12.5%.
     - zcd_residual at every corner with ten mismatch samples.
   * - DR-3
     - A comparator whose bias is cut leaves its output high, so the next ton_done or zc has no rising edge. A missed zc lets the reverse current reach 17.5 mA and loses about 490 nJ. A stale-high zc at the drivers keeps both body diodes on for about 10 ns.
     - serious
     - ton_done is held low while ton_en is low. zc is held low while zcd_en is low and until S2's gate is high. A rising clk ends any phase still running and starts no on phase in that period.
     - ``make dr3`` (a converter whose zero-current comparator never trips). The sequencer's self-checking bench is not built yet.
   * - DR-4
     - With R_off's lower end at an NMOS diode, the trip current falls by V_GS T_d/L (6.4% of peak, 1.6% of spread). A standing I_off = VOUT/R_off takes 10% of the lo point's input.
     - serious
     - R_off (rppd) has its lower end held at VSS by a common-gate input, and I_off flows only while zcd_en is high.
     - zcd_residual, and eff_lo, whose energy is measured at the storage capacitor.
   * - DR-5
     - Lo point. Both body diodes at 1 mA cost 1.27% of P_avail per nanosecond, and a fixed non-overlap long enough for LX2's 3 to 4 ns swing costs 3% to 6%.
     - serious
     - Adaptive dead time. S2 turns on when LX1 falls below VSS, and S4 when LX2 rises past VOUT.
     - eff_lo and eff_hi at every corner. The converter benches print the body-diode time of each cycle (diode_ns).
   * - DR-6
     - After the off phase LX1 and LX2 ring at 12 MHz with a Q of about 800 for 21 us, about 3,000 time points a cycle.
     - serious
     - Damping switch S5 across the inductor from the end of the off phase until the next on phase. A five-cycle run was timed before the CPU table was trusted.
     - The CPU time of each bench, recorded in the README.
   * - DR-7
     - VDRV up, or VOUT charged, while VDDD is 0. The level-up shifters start in a random state, two switches conduct together, and 17 to 37 mA drain the 10 uF in milliseconds.
     - serious
     - A VDDD-present detector holds every switch off, the level-up shifters default to off, and S4's gate is pulled to VOUT while VDRV is low.
     - ``make dr7`` (VOUT preset to 3.0 V, VDDD ramped last and then first).
   * - DR-8
     - ss at 105 C and 2.2 V. The loop resistance raises R_in by 0.067% per Ohm, S1's NMOS is nearly off, and the drift budget sums to 8.3% to 8.5% against 8%.
     - serious
     - S1's PMOS is sized so that S1 and S3 move by at most 10 Ohm over supply and temperature. The on-time comparator runs at four times its bias while ton_en is high.
     - rin_drift at every temperature and supply.
   * - DR-9
     - ss_cold gives ton = 532 ns and f = 75 kHz at code 36, so I_pk = 1.09 mA, and with the switch resistance doubled at 2.2 V the lo point came to 55% to 56%.
     - serious
     - Switches are sized for the worse of tt and ss_cold, about 1.5 times the typical optimum width.
     - eff_lo and eff_hi at every corner.

Results of the review runs
--------------------------

The three runs outside CI were made at tt on the schematics with ``signoff sim``. Their decks are ``benches/blk_zcd.sp``, ``benches/no_trip.sp`` and ``benches/supply_order.sp``.

DR-1, ``make dr1``
   The level shifter and comparator, with S2's low-power half as a kit device and kit switches driven from the testbench for S1, S3 and S4, see a real inductor ramp (peak 0.963 mA from 0.5 V over 440 ns). The residual at S2's turn-off is -5.6% of peak at V_out 1.0 V and +6.6% at V_out 3.0 V. The comparator delay is 26 ns and 21 ns, and S2 opens 0.6 ns after zc. Both are inside the window of -10% to +15%. The whole converter's figure over corners and mismatch is the row zcd_residual.

DR-3, ``make dr3``
   With zc held low, the sequencer's clock edge ends the off phase and starts no on phase in that period, as intended. The finding's failure is not removed, though. S2 and S4 stay on for the rest of the period (10.5 us at the lo point), the inductor current reverses to -6.6 mA, and 257 nJ are lost from the storage capacitor over two periods. A missed trip therefore costs far more than one period's energy. This stays open until an off phase gets a bound of its own (for example a maximum off time).

DR-7, ``make dr7``
   With VOUT preset to 3.0 V and EN low, the switches stay off whether VDDD comes 50 us after the analog rails or 50 us before them. The inductor current stays below 1 uA and the storage capacitor loses 20 pC and 9.5 pC. The run starts every node from 0 V (``uic``), because the operating point with every rail at 0 V did not converge. The -9.1 uA seen in the first 4 ns of both runs comes from that start, not from the supply order. EN high during the ramp was not run.

DR-2, DR-4, DR-5, DR-8 and DR-9 are covered by rows of the sign-off run, and DR-6 by the CPU times in the README. What those rows gave so far (schematics, ``signoff sim``):

- DR-2. With ten mismatch samples at every corner, the residual runs from -9.7% to +17.8%. It passes +15% at V_out 3.0 V at ss_cold (+16.8%) and ff_hot (+17.8%), so the finding is not closed. The mismatch spread (5.5 points sigma at tt and 3.0 V) is far above the budget's 0.7 mV of offset. The comparator's input pair (50 and 40 um^2) and load mirror (5 and 4 um^2) are much smaller than the planned 200 um^2, which is the likely cause.
- DR-5. The body-diode time is 1.4 to 1.5 ns a period at the lo point at tt, and 5 to 8 ns at the hi point, whose cause was not investigated.
- DR-8. At tt, -40 C and 2.2 V, R_in moves by -1.0% against 27 C and 3.3 V. The slow corner's runs at 105 C and 2.2 V were not finished when this was written.
- DR-9. At tt the lo point reaches 70.8% and the hi point 86.7%. The ss_cold runs of both stop with "timestep too small" in the reference's PNP at -40 C, so the slow corner has no figure yet.

Review of the first transistor cut
----------------------------------

The first cut was reviewed by reading its netlists and by short runs of its blocks and of the whole converter at points that no bench covered, and a second review of the plan worked six cases through it on paper. The findings and the state of each repair are below. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-10
     - ref_start with the kit's mismatch at ss_cold: 7 of 30 samples never reach the bandgap state. The amplifier's offset sigma was 7.8 mV.
     - fatal
     - Amplifier pair and mirrors sized for 1.9 mV sigma, core mirrors 4u x 80u, and a detector that compares the 1x node with a replica of eight PNPs at a fifteenth of its current density and keeps pushing until both PNPs conduct.
     - ref_startup (30 samples) and ref_stability (10 samples) at every corner, ``make dr10`` (fixed offset of +-6 mV at every corner).
   * - DR-11
     - HP low, V_in 1.3 V, VDRV 2.2 V: S1's low-power half is an NMOS source follower, and R_in rises 10 to 15%.
     - serious
     - A PMOS in the low-power half was run with three well and gate rails. Each lost the operating point at ff, 105 C, VDRV 2.2 V and V_out 3.0 V or loaded the input at the 10 uW point, so it is not in this netlist (see the results). S1's high-power PMOS now has its well at the higher of VIN and LX1.
     - ``make psw-s1``; not met (pending row dr11_s1_pmos).
   * - DR-12
     - Off bits of the oscillator DAC leak 44 pA each at ff and 105 C, and f/code has an offset at low codes.
     - serious
     - A steered DAC and current-mode comparators were designed and run in the oscillator bench, but are not in this netlist (see the results).
     - The project rows osc_flatness and rin_code4_drift, both missed (pending list).
   * - DR-13
     - The on-time copy has no cascode, so ton moves 3.5% from 3.3 to 2.2 V.
     - serious
     - Cascoded NMOS copy from stacked receiving diodes, self-cascode PMOS copies, a ramp copy that never switches, and cascoded timing copies in the reference.
     - rin_drift, the project rows ton_typ, ton_idle_low and ton_power, and ``make ton`` and ``make dr13``.
   * - DR-14
     - The ss_cold converter runs stop with "timestep too small", and CI took 6,850 of its 7,200 s.
     - fatal
     - Shorter drift and residual runs from a stiff source and from an operating point, 40 cycles at the 1 uW point, and the edge repairs of DR-15. The converter runs at ss_cold still stop (see the results).
     - Every converter row, and the CPU table of the README.
   * - DR-15
     - Every "timestep too small" starts with one failed Newton solve at a comparator-to-logic edge.
     - serious
     - The S5 delay lost its feedback loop. The on-time and zero-current comparators drive logic through stages of defined current with no feedback, and the on-time output is a current-limited cascode into a current-starved inverter. Three versions of oscillator edge stages were run and none was kept (see the results).
     - Every converter row at every corner.
   * - Case 1
     - Hi point at V_out 0.5 V: the off phase needs up to 1.14 us, the clock cuts it with current flowing, and S5 burns the rest.
     - serious
     - A sequencer in which the off phase always runs to zero current was designed and run, but is not in this netlist.
     - Not covered yet (pending row dr3_missed_trip).
   * - Case 2
     - A reference stuck in its low-current state passes the start-up row.
     - serious
     - As DR-10. ref_start prints 1000 us unless both PNPs carry at least 4% of the output current at 1 ms.
     - ref_startup.
   * - Case 3
     - With VDRV 2.2 V and V_out 3.0 V, S5's PMOS is 0.8 V forward into its well on VDRV.
     - serious
     - S5P's well and gate-off level come from the higher of VDRV and VOUT, through a cross-coupled selector and a level shifter.
     - psw_lo at ff, 105 C, VDRV 2.2 V and V_out 3.0 V (see the results).
   * - Case 4
     - Three FCODE bits are never set in any bench.
     - serious
     - The bench osc_codes sets codes 4, 5, 6, 8, 16, 32, 64, 128, 256 and 511 with the reference as bias, at every corner.
     - osc_flatness, missed (pending list).
   * - Case 5
     - The S2 replica, shifted down with the ground branch, cannot track S2 over VDRV.
     - serious
     - The replica sits between LX1 and the follower's gate, near VSS, with a matched dummy in the ground branch.
     - ``make zcd-replica``.
   * - Case 6
     - zc released while the comparator still sits in its tripped state, so S2 opens at full current.
     - serious
     - x2 is preset high, the gain stage is cut by the run signal and x1 is held by the blanking sink, so the stage starts every off phase from reset.
     - ``make zcd-release``.

Review of the drawn core and the corner work
--------------------------------------------

The third landing was reviewed by reading its netlists and layout script, by rerunning its benches, and by scratch runs of the whole converter on the extracted and the schematic core at every corner. A second reader then worked cases through the changed plan on paper (DR-23 to DR-25). No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-16
     - zcd_block at tt, V_out 3.0 V, extracted: 63 ns from the replica's crossing to S2's gate against a 41 ns lead, residual -30%. Every stage ran at nanoamps into tens of femtofarads, so the delay also changed by sqrt(3) between the two V_out points.
     - fatal
     - A core with a preamplifier of rppd loads, bias armed from an on-time flag or ph_off, buffered copies of S2's gate and a 2 MOhm R_off was built and drawn, but its extracted cells tripped falsely and then not at all, so it is not in this netlist (see the results).
     - zcd_block and zcd_residual, both missed (pending list).
   * - DR-17
     - The comparator's offset sigma of 4.2 mV (pair 50 um², load 5 um²) alone fills the residual window at 2.6 sigma.
     - serious
     - Part of the rebuilt core above, not in this netlist. Its comparator alone gave 1.8 mV sigma on the schematic.
     - zcd_residual with 10 samples and zcd_loop, missed (pending list).
   * - DR-18
     - The drawn core was one row about 450 um long with a Metal3 track for each net: 2.9 pF of wiring, 15 to 50 fF on signal nodes, about 1.27 uA from VDDA at 90 kHz.
     - serious
     - Not done. The drawing of the rebuilt core kept the row of tracks (1,689 and 1,984 fF).
     - signoff's wiring figures of both cells (pending row zcd_block).
   * - DR-19
     - The oscillator's comparator tails follow the code, their slow outputs drive a NOR latch on VDDD that flips within one step, and its short bit switches leak when hot.
     - serious
     - Comparators with a tail of twice the code current into drivers of fixed current, the direction state set and cleared on both nodes by 300 and 600 nA against a 5 nA keeper, bit switches 4 um long, the DAC's diode and copies on VDDD, a series resistor against the fixed delay at each turn.
     - osc_flatness and rin_code4_drift at every corner, and every converter run.
   * - DR-20
     - Hi point, ss_cold, VDRV 2.2 V, V_out 2.5 V: PMOS devices on VOUT and on the higher rail take VDRV-level gates and sit half on, so the S4 latch and the rail selector have no defined state. KLU also failed the operating point at ss_cold.
     - serious
     - No converter deck uses KLU. VOUT-domain gates for the S4 latch and its NAND were built and ran the hi point at ss_cold, but the power stage with them lost the operating point at ff_hot, so they are not in this netlist.
     - eff_hi and rin_drift at ss_cold.
   * - DR-21
     - Hi point from V_out 0.5 V: 15 of 16 off phases cut by the clock at 42 to 48% of peak, half rate, 43.6%.
     - serious
     - A sequencer with these rules and an LX1 backup in the power stage were built and run, but they lost the operating point at ff_hot, so they are not in this netlist.
     - The hi point from V_out 0.5 V and ``make dr3``, recorded; not met in this netlist (pending row dr3_missed_trip).
   * - DR-22
     - The first off phase after EN at V_out 0.5 V trips 18 ns in with 95% of peak flowing.
     - serious
     - A trickle that keeps the followers near their working level was built into the rebuilt core, which is not in this netlist.
     - The first off phase's residual at V_out 0.5 and 3.0 V on the rebuilt core's block bench.
   * - DR-23
     - The control-rail split left the level shifter and comparator less than their followers, bias and switched wiring draw, about 4.9 uW in all.
     - serious
     - The split of the plan (3.85 uW in all, 270 nA for the two drawn cells). The rebuilt core drew 550 to 810 nA on its schematic, and it is not in this netlist.
     - ctrl_power, which has no figure (pending list).
   * - DR-24
     - The CPU table needed 1,500 points a lo period where 3,500 to 4,000 were measured.
     - serious
     - Trapezoidal integration at both points, kept after 12-period runs at every corner matched gear, with 0.5 ns steps at the hi point, where 1 ns steps stopped over a whole run, and the README's table taken from the sign-off run.
     - The README's bench table and the CI time (pending row cpu_budget).
   * - DR-25
     - R_off of 3.25 MOhm rppd settles with a time constant of 200 to 300 ns, so I_off is a few tens of percent low at the earliest trip (ff_hot, 3.0 V).
     - serious
     - A 2 MOhm R_off was built into the rebuilt core, which is not in this netlist. Its transient at 400 ns after zcd_en was 1.13% from final at tt and 0.75% at ff_hot.
     - The rebuilt core's I_off bench, recorded; zcd_residual (pending list).
   * - DR-26
     - The documents gave f = FCODE x 2.5 kHz and R_in by code alone, true at typical only, and wrote failing rows as not run.
     - minor
     - Both stated at typical with the corners' figures, and failing rows written as failing.
     - The README's tables.

Results for the first cut's findings
------------------------------------

These runs were made with ``signoff sim`` on the schematics. Where a run used a netlist other than this commit's, the line says so.

DR-10 and case 2
   ref_start with 30 samples and ref_loop with 30 samples at every corner: start-up 96.8 to 138.5 us, every sample in the bandgap state, phase margin 62.5 to 83.9 deg, amplifier offset sigma 1.89 to 1.92 mV. ``make dr10`` with a fixed offset of +6 and -6 mV (about 3 sigma) reached the bandgap state at every corner in 93.4 to 154.2 us. The reference draws 487 nA at tt, against 280 nA in the budget.

DR-13
   ``make ton`` over the three corners at -40, 27 and 105 C and 2.2, 3.3 and 3.6 V (27 runs, on the on-time block's own branch with the first-cut reference): ton moves by at most -0.45% from 2.2 to 3.6 V at any temperature, and by -1.24% to +2.06% over temperature. ``make dr13`` gives 0.28% for the timing copies of the reference from 2.2 to 3.6 V, into the on-time block's stacked receiving diodes. The comparator delay is about 72 ns at tt, steady within 1.2 ns at each corner, against the 5 ns that the drift budget assumed.

DR-15
   Saving every node up to a stop and reading the last accepted points shows where each stop began. On this netlist the hi point at tt ran eight periods and the lo point 5.3 periods at reltol 1e-4 through every edge. With reltol 1e-3, or with 20 ns steps at the hi point, both stop within 2 us at the oscillator's low comparator, whose VDDA-level output drives an HV inverter on VDDD (pending row dr15_osc_edges). Two repairs that added positive feedback around a node that drives logic, one in the zero-current comparator and one in the on-time block, made the converter stop at the first trip, and both were removed (see their notes).

DR-14
   conv_hi at ss_cold finds no operating point, and the lo point at ss_cold was not run to its end on this netlist. The sign-off run's time is in the README.

Case 5
   ``make zcd-replica`` at every corner with 10 samples: the replica ratio N is 596 to 652 against 594 drawn, within 3% of its tt value at VDRV 2.2 and 3.6 V, and T_d is 39.7 to 48.3 ns, mostly following R_off's passive corner.

Case 6
   ``make zcd-release`` at V_out 2.0 V and V_in 0.2 to 0.5 V at every corner, without mismatch: no early trip. The comparator needs 40 to 50 ns from release, so at low V_in the trip comes late instead (-37% of peak at V_in 0.2 V, tt).

Case 3
   psw_lo at ff, 105 C, VDRV = VDDA = 2.2 V and V_out 3.0 V, three periods: the storage capacitor gains about 17 pC a cycle, the efficiency is 61.65% (conversion 62.4%), and LX2's junctions conduct only for about 2 ns as each off phase starts and 1.5 ns after S4 opens (power-stage branch, commit 873eb4c). The run needed S1P's well moved to the higher of VIN and LX1. The hi point from V_out 0.5 V gave no settled figure: one run stopped at 6.28 us at the oscillator's low comparator after two cycles at 52.2%, and on the final netlist a run stopped at 1.19 us. Once S5 closes it draws under 0.1 pC a cycle from VIN.

DR-11
   psw_s1 (S1 and S3 with the inductor, V_in 1.3 V, HP low) from VDRV 3.3 to 2.2 V: without a PMOS in the low-power half the charge a cycle changes by -11.1% (tt), -14.8% (ss_cold) and -8.1% (ff_hot). With a PMOS whose rail is tied by an NMOS and turned off by an NMOS it changes by -3.2%, -3.8% and -1.1%, but the operating point at ff, 105 C, VDRV 2.2 V and V_out 3.0 V was lost again, so the PMOS is out (note on the S1 rail).

S4 at V_out 0.5 V
   S4N is 40 um (40.7 Ohm at V_out 0.5 V). psw_lo at tt gives 59.24% at V_out 0.5 V and 68.00% at 2.0 V with 40 um, and 59.89% and 67.77% with 60 um, so 40 um stays (note on S4N at low V_out).

DR-12 and case 4
   osc_codes, biased by the reference, f per code against code 128: -2.2 to +9.1% at tt, -2.7 to +8.1% at ss_cold and -1.7 to +19.7% at ff_hot, highest at code 4 in each. rin_code4 at ff_hot gives a drift of the timing part of R_in at code 4 of -4.3%, -9.2% and -11.4% at 105 C and 2.2, 3.3 and 3.6 V. A steered DAC with current-mode comparators was run on a branch of its own but stopped the 10 uW point, so the first-cut DAC stays.

DR-15
   The on-time block's new output stage let the 10 uW point at reltol 1e-3 run through its first whole cycle; the run then stopped at the oscillator's high comparator (7.44 us). Oscillator edge stages with a standard-cell latch ran two whole cycles and stopped at the third clock edge as the latch flipped. The versions and their stops are in the note on the oscillator's edge stages. Every converter row still runs at reltol 1e-4.

Case 1
   A sequencer in which the off phase always runs to zero current, with a backup on LX1, was designed and run on a branch of its own but let the reverse current reach 90% of peak, so this netlist still ends a late off phase at the clock edge (pending row dr3_missed_trip).


Results for the drawn core's findings
-------------------------------------

The runs below were made with ``signoff sim`` unless the line says otherwise. Where a run used a netlist that is not this commit's, the line names its commit.

DR-16, DR-17, DR-22, DR-23 and DR-25
   The rebuilt zero-current core (commits ec25171 to fa0873c) gave, on its schematic at tt, a loop delay of 29.5 to 75.3 ns against 12 ns and 550 to 811 nA for the two cells against 270 nA (zcd_block). Its first off phase after enable ended at +2.6% of peak at V_out 0.5 V and +8.1% at 3.0 V once the followers had a trickle from power-up. The comparator alone had an offset sigma of 1.8 mV (zcd_loop, 10 samples), and I_off was 1.13% from its final value 400 ns after zcd_en at tt (zcd_ioff). Extracted in its own configuration on commit 4d72e25, the core tripped falsely at the end of the blanking at tt and ff_hot (+62.7% and +71.3% at V_out 1.0 V) and late at ss_cold (-33.3% and -95.9%), and from commit babeb88 on it did not trip at all at tt. The netlist of this commit therefore keeps the earlier core. The notes on the zero-current loop's delay and on the drawn core's false trips hold the runs.

DR-18
   The rebuilt core's drawing kept the row of tracks, at 1,689 fF (level shifter) and 1,984 fF (comparator) of wiring. The compact drawing was not made.

DR-19
   The oscillator with drivers of fixed current is in this netlist. osc_codes on the schematic with the shunt option gave -0.02 to +3.29% at tt, 0 to +1.24% at ss_cold and -0.06 to +4.00% at ff_hot, and without the shunt option 0 to +1.20%, 0 to +0.77% and -0.04 to +2.61% (commit be68f36, scratch configuration without rshunt and gmin). The oscillator draws 119.5 nA from VDDA and 166.5 nA from VDDD at code 36 (blk_osc, tt). psw_lo ran five periods at the 10 uW point at every corner without a stop.

DR-20, DR-21 and DR-11
   A power stage with VOUT-domain gates ran the hi point at ss_cold with V_out 2.3, 2.5 and 2.9 V at 77.6%, 77.4% and 76.2% (psw_lo, four periods, commit 641bfe1), where the earlier netlist with KLU had found no operating point. Its sequencer let two off phases of 1164 and 949 ns at V_out 0.5 V run through the clock edge and end at +5.8% and +4.8% of peak (commit 42adb72), and its LX1 backup ended a missed trip at -4.8% of peak at tt and V_out 2.0 V (no_trip, commit 2af2076) but at -19% at ff_hot and V_out 3.0 V. A third PMOS in S1's low-power half cut the change of charge a cycle from VDRV 3.3 to 2.2 V to -2.49% (tt), -3.89% (ss_cold) and -1.18% (ff_hot) (psw_s1). With each of the four commits of that branch that were tried, the first (42adb72) included, the whole converter found no operating point at ff_hot (typ_hi, one period), so none of these power stages is in this netlist. Without KLU the earlier power stage found its operating point at ss_cold with V_out 2.5 V (note on simulator settings).

DR-24
   Trapezoidal integration matched gear within 0.16% of a period's energy and 0.12 points of residual at both points and every corner, with 0.74 to 0.75 of gear's points at the 10 uW point and 0.56 to 0.58 at the 0.74 mW point (note on simulator settings).
