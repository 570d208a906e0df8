# Sequencer: off phases longer than the period

The circuit in this note was built and run in commits 42adb72 to 88f619b, which the history holds but the netlist of this commit does not. With each of the four of them that were tried, the first included, the whole converter finds no operating point at ff_hot (typ_hi at ff_hot, one period: gmin and source stepping both failed), so the earlier power stage and sequencer stay in spice/ and rtl/.

The first sequencer ended any off phase still running at the next rising clock and started no on phase in that period. At the hi point the off phase needs ton V_in / V_out, which is up to 1.14 us while V_out is below about 1.1 V, longer than the 1 us period. The clock then opened S2 and S4 with current still flowing, and the rest went through the body diodes and S5. A hi-point run from V_out 0.5 V at tt on that sequencer cut 15 of 16 off phases with 42 to 48% of peak flowing and ran at 43.6% (design review, DR-21). A missed ZC also left the sequencer waiting in its off phase until a clock edge, with S2 and S4 closed and the reverse current growing.

## Rules

- A rising clock starts an on phase only from idle. One that finds the off phase running does nothing, and the off phase goes on, so the converter runs at half rate until V_out rises.
- A rising clock that finds the on phase running (a lost ton_done) ends it and starts the off phase, so the inductor's energy still reaches the storage capacitor.
- The off phase ends on ZC or on OFF_DONE from the power stage, which is high once the power stage has opened S2 and S4, after ZC or after its reverse-current backup (note on the reverse-current backup).

The off phase is held by two flops, `off_timed` (set by ton_done) and `off_forced` (set by the clock edge that finds the on phase running), both cleared by EN, ZC and OFF_DONE, and PH_OFF is their OR. Setting PH_OFF from the fall of PH_ON instead would leave a gap of one clock-to-output delay in ZCD_EN, and an asynchronous set from ton_done would be released by a pulse as short as the clear of PH_ON. The synthesised netlist has 13 cells.

OFF_DONE is a new port of both cells, placed last so that the existing order is kept:

| cell | ports |
|---|---|
| merrin_seq | EN CLK TON_DONE ZC PH_ON PH_OFF TON_EN ZCD_EN OFF_DONE VDDD VSS |
| merrin_psw | VIN LX1 LX2 VOUT VDRV VDDD VSS HP PH_ON PH_OFF ZC IB S2G S2GH OFF_DONE |

OFF_DONE is high in idle, from the end of each off phase until PH_ON precharges the power stage's latch, so it is a false path in the sequencer's constraints like ZC.

## Runs

The reset test (`iverilog -g2012 -o /tmp/x rtl/merrin_seq.sv benches/seq_reset.sv && vvp -n /tmp/x`) prints unknowns = 0 over 2,203 samples and 13 cycles, and with the planted EN fault (tests/faults) applied it prints 6,627 unknowns. A throwaway Icarus bench stepped through each rule above: a clock in the off phase kept it and started nothing, OFF_DONE and ZC each ended it, a clock in the on phase moved to the off phase, and a clock in that forced off phase kept it.

`make psw-hi-low-vout` (psw_lo at tt, V_in 1.3 V, R_s 2273 Ohm, code 400, HP high, V_out preset 0.5 V, six nominal periods, level shifter and comparator extracted, commit 42adb72) ran to its end. Off phases from the raw file:

| off phase | length | clock edges inside | peak | current as it ends |
|---|---|---|---|---|
| first | 19 ns | 0 | 2.627 mA | +98.4% of peak |
| second | 1164 ns | 1 | 3.486 mA | +5.8% |
| third | 949 ns | 1 | 2.674 mA | +4.8% |

No off phase was cut by the clock, and the converter ran at half rate as intended. The first off phase is the early trip of the first off phase after EN that design review DR-22 describes, so the second on phase starts with about 2.6 mA left in the coil and peaks at 3.5 mA. Over the last two cycles eff_pct is 60.76%, the conversion efficiency 68.52% and R_in 4.579 kOhm (twice the source's 2273 Ohm at half rate), with 31.1 pJ of VDRV a cycle. The reservoir is still rising in a run this short, so these are no settled figures.

The same run on the final power stage (commit 2af2076, `--out build/signoff/hilow`) stopped with "timestep too small" at 2.205 us, as the second on phase was due. A scratch copy of its deck that saved every node and stopped at 2.21 us ran through that point, and its last steps moved the oscillator's low comparator output `cmpl` from 0.12 to 0.54 V with the power stage idle. This is the oscillator edge of the pending row dr15_osc_edges, so the hi point from V_out 0.5 V has no figures on the final netlist.

`make seq-flow` on this RTL (unchanged since commit 42adb72, run on the tree of commit 08394b4): 0 routing, DRC and antenna violations, setup slack 200.91 ns (slow) and 201.12 ns (fast), hold slack 0.420 ns (slow) and 0.171 ns (fast).

## Still open

- The self-checking sequencer bench with missing and stuck events around the converter model is not built.
