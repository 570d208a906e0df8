# zls: followers not settled at the off phase

The circuit in this note was built and run in commits ec25171 to fa0873c, which the history holds but the netlist of this commit does not. On its last commits the drawn and extracted core no longer tripped at tt, so the earlier level shifter and comparator stay in spice/ (note on the zero-current loop's delay).

The plan idles the followers at about 0.1 uA while ZCD_EN is high and runs them at 1.5 uA from the on-time flag. We built that first and ran zcd_block at tt, V_out 3.0 V, schematic (`signoff sim build/scratch/zcd.toml zcd_block --corner tt --schematic`, netlist not committed, scratch configuration with the cells as schematics).

## What failed

- At 0.1 uA the follower outputs charged from VSS at about 0.26 mV/ns and stood at 0.14 V, not near 0.9 V, when the flag came. The output node carries about 0.4 to 0.6 pF: the follower's own gate-to-source and well capacitance and the preamplifier's 200 um2 gates.
- From the flag they slewed for another 100 ns and were still rising 1.3 mV/ns at the crossing. The follower gates took this slew back through their 0.6 pF, so `gatea` sat 0.1 V above LX1 plus V_off at the start of the off phase.
- With 1 uA from ZCD_EN and the preamplifier off until the flag, the tail of the preamplifier took 120 ns to rise at the flag, because the pair's well was on its own tail. Loop delay 41.9 ns, residual -40.4%.
- At w=20u l=10u and 1.5 uA the followers run in strong inversion at about 12 uS, so OUTA lagged the gate by 35 to 38 ns at V_out 1.0 V (loop delay 75.3 ns).

## Fix

- A 10 nA trickle source on each output runs whenever VDDA is up, so the outputs stay within about 0.2 V of their working level between cycles and from power-up on.
- 0.5 uA from ZCD_EN (196 um2 sources) and 1 uA more from ARMB, 1.5 uA at the crossing.
- Followers at w=60u l=3.4u (204 um2), near weak inversion at 1.5 uA.
- The preamplifier pair's well is on VDDA, so its gate capacitance loads the followers, which settle during the on phase, and not its tail.

The trickle departs from the rule that a block draws nothing while it waits. It costs 20 nA of VDDA, against about 100 nA for recharging both outputs from VSS every period.
