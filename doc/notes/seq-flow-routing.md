# Sequencer through the stock OpenROAD flow

The sequencer is placed and routed by the kit's stock OpenROAD-flow-scripts (platform ihp-sg13g2) from `make seq-flow`, which works under build/seq_flow and never writes into the flow's own folder. The flow takes the gate netlist of the sequencer's Yosys script (build/seq/merrin_seq.v) through SYNTH_NETLIST_FILES, so the routed block is the netlist that the transistor-level runs simulate. The flow then adds its clock buffers, port buffers and ties, and the routed block has 24 cells on a 33.7 um square die.

The bench seq_flow runs the target and prints the figures of the rows seq_routed and seq_slack. The flow's LVS target fails as installed and is not used.

## Flow settings

| setting | value | reason |
|---|---|---|
| CORNERS | slow fast | repairs and reports both Liberty corners |
| HOLD_SLACK_MARGIN | 0.1 ns | |
| CORE_UTILIZATION, CORE_MARGIN | 30%, 4 um | |
| PDN_TCL | Metal1 rails, TopMetal1 straps at 12 um | the stock rings and 75.6 um straps do not fit (PDN-0185) |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cell grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the tree too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, own script | the SDC is read again on the built tree before repair |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | placed before detailed routing, no decap cells |
| POST_FINAL_REPORT_TCL | own script | writes 6_seq_slack.rpt with the worst slack per corner and check |

## Constraints

The SDC (syn/merrin_seq.sdc) carries 5% early and late derates on cells and nets. Inputs are driven by sg13g2_buf_4 and outputs load 10 fF.

| clock | source | period | edge |
|---|---|---|---|
| clk | oscillator | 781.25 ns (1.28 MHz, code 511) | 0 |
| ton_done | on-time block | 781.25 ns | 340 ns, late source latency 220 ns, high for 20 ns |

The ton_done edge covers on-times of 346 to 549 ns, the range over the corners in the on-time characterisation note. We put the edge in the waveform and the spread in the source latency, because with the whole on-time in the latency the removal check from period_end paired the wrong clk edge. The flow then saw a 530 ns removal miss at ph_off's RESET_B, inserted 126 hold buffers and stopped at its buffer limit (RSZ-0060).

| asynchronous clear | treatment |
|---|---|
| period_end into ph_off's clear | recovery and removal against ton_done |
| ton_done into ph_on's clear | recovery and removal against clk |
| ph_off into period_end's clear | recovery and removal against clk |
| en | false path. It is released once at start-up while ton_done is low, and a release next to a clk edge only moves the first on phase by one period. |
| zc | false path. It is held low from the end of each off phase until S2's gate is high in the next one, so its release never falls near a ton_done edge. |

The outputs have no output delay, because they feed analog blocks whose timing the transistor-level runs judge.

## Results

Measured by a run of the bench seq_flow with signoff sim at tt (commit 58af89d).

| figure | value |
|---|---|
| routing violations (detailed route) | 0 |
| DRC violations (KLayout, sg13g2_minimal) | 0 |
| antenna violations (check_antennas) | 0 |
| setup and recovery slack, slow | 200.92 ns |
| hold and removal slack, slow | 0.498 ns |
| setup and recovery slack, fast | 201.12 ns |
| hold and removal slack, fast | 0.204 ns |

The bench prints the three violation counts and then the four slacks in this order. The worst setup path is the recovery of ph_on's clear after a late ton_done. The worst hold path is ph_on's own loop through idle at the fast corner.

## Density rules

With the deck's defaults the first routed run gave 15 DRC items, all density rules: global Activ, GatPoly and Metal1 to Metal5 density, and the 800 um tile coverage of Activ and Metal1 to Metal5. A 34 um block cannot meet a whole-chip density, and the flow's metal fill would not reach Activ or GatPoly. We run the deck with densityRules=false, so these rules are left to the top level, where the converter's layout is filled. The DRC is run by the seq-flow target itself, because the flow's own drc target passes no options to the deck.

## Open

- The ton_done pulse is set by a loop through ph_on's clear, ton_en and the on-time block's NAND, and lasts a few gate delays, not the 20 ns of the model. The flops' minimum pulse width on CLK and RESET_B (0.06 to 0.27 ns at a sharp edge, more with slow edges) is therefore not checked by this flow.
- The density rules must be checked on the top-level layout.
