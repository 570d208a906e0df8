# Oscillator: regenerative latch flip inside one time step

This records an attempt on a reworked oscillator that was run on a branch of its own and is not in this netlist. spice/osc.spice now holds the circuit of the note on the fixed-current boundary. The commits named below are on that branch.

## What failed

With the timing capacitor trimmed to 10.5 um on the first-round circuit (commit a977a79), the osc bench at tt stopped with "timestep too small" at code 16 (139.7 us) and code 64 (35.0 us), and the five-period deck of the 10 uW point stopped at ss_cold at 46.5 us. The untrimmed circuit had run the same ss_cold deck to 60 us, so the trim only moved the steps against the edges.

Code 64 was run alone at tt with every node saved, and it stopped at the same 35.0 us. At the high level the comparator pulled the node up from 2.0 V to 0.15 V over about 400 ns while the ramp ran 100 mV past VREF, because its 16 I sink only just exceeded the latch's 8 I source. Then the other side of the direction latch turned on and the cross-coupled pair finished the flip within one 20 ns step. At the last accepted point up was at 0.15 V and down was just leaving VSS. The 10 uW deck at ss_cold with the untrimmed circuit showed the same pattern at the clock latch, where clkq fell from 1.08 V to 5 mV within one 19 ns step and the solve happened to converge.

The regeneration time constant of a latch biased at 8 I into a few femtofarads is estimated at about a nanosecond at code 36, while the converter bench allows 20 ns steps. Nothing warns the step control before the loop gain passes one, so the flip is taken in one step from the state before it, and without voltage limiting in the PSP models that Newton solve either converges by luck or runs away.

## Fix

- The direction latch is removed. Each comparator has two outputs on VDDA, and each output is pulled up by a PMOS copy of one side of the input pair and down by an NMOS copy of the other. An output crosses at the pair's balance and has no feedback, so its edge follows the ramp.
- The clock latch on VDDD is set and cleared by those outputs on both nodes (an NMOS from up or down, a PMOS from upb or downb), and only a pair of 8 um long inverters holds it between the levels. The keeper is far weaker than the drivers, so a flip follows the driving edge.
- Without the 8 I latch the comparators turn later, so the capacitor and the series resistor were trimmed again (see the note on the frequency trim).

## Runs after the fix

The runs below use commit 22e1830 (16 um capacitor, 280 um resistor). The converter decks are the 10 uW and 0.74 mW benches cut to 60 us and 9 us (five and eight periods), run from a scratch configuration.

| run | corner | result |
|---|---|---|
| osc bench, 12 codes | tt | every code ran to its end, f400 = 997.56 kHz, f36 = 89.728 kHz, err_pct -0.11 to +1.81 |
| osc bench, 12 codes | ss_cold | every code ran to its end, codes 4 to 256 within 1.72 to 1.80 kHz per code, but code 400 gave 850.5 kHz and code 511 gave 1935 kHz |
| osc bench, 12 codes | ff_hot | every code ran to its end, f400 = 1217.9 kHz, f36 = 107.01 kHz, err_pct -2.38 to +1.16 |
| 10 uW deck, 60 us | ss_cold | ran to 60 us, and again at commit 5458902 with 4 clock periods of 15.48 us and 4 on and off phases |
| 10 uW deck, 60 us | tt | ran to 60 us |
| 10 uW deck, 60 us | ff_hot | ran to 60 us, clock period 8.598 us |
| 0.74 mW deck, 9 us | tt | ran to 9 us with 8 on and off phases, clock period 1.0016 to 1.0041 us |
| 0.74 mW deck, 9 us | ff_hot | stopped at 1.695 us, 2 ns into the first on phase with LX1 at 1.28 V and rising, after a clean clock edge |
| 0.74 mW deck, 9 us | ss_cold | failed operating point, as it did with the first-round oscillator |

No stop in these runs came at an oscillator edge. The ff_hot stop of the 0.74 mW deck came while S1 was turning on, and its cause was not traced.
## Still open

At ss_cold the oscillator runs much too fast at codes 400 and 511. A shorter series resistor reduces this (200 um gave 746.0 kHz at code 400 and 1669 kHz at code 511, 150 um gave 688.3 kHz and 1191 kHz, runs of the osc bench cut to codes 36, 256, 400 and 511, on scratch copies), so at least part of it is the 2 I R step at the turn, which is a larger share of the swing at ss_cold, where VREF is 0.435 V. Code 511 stays fast at every resistor tried, and that was not traced.
