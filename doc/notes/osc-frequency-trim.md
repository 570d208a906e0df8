# Oscillator: f/code below 2.5 kHz at tt

This records an attempt on a reworked oscillator that was run on a branch of its own and is not in this netlist. spice/osc.spice now holds the circuit of the note on the fixed-current boundary. The commits named below are on that branch.

## What failed

The first-round netlist gave 911.2 kHz at code 400 and 82.61 kHz at code 36 at tt (osc bench), which is 2.28 kHz per code, 8.9% below the design value. The capacitor was sized before the comparators were changed to drive the current-limited latches, and those latches added delay to every turn. R_in = 2L/(ton^2 f) then sits about 9% above 2273 Ohm at the 0.74 mW point.

## Trim

We trim with the capacitor and the series resistor together. The capacitor scales the part of the period that follows the ramp, and the resistor removes a fixed 4 R C from every period, which sets the slope of f/code at high codes. Each candidate was run with the osc bench cut to a few codes, at tt, on a renamed copy of the netlist of commit 22e1830 with only the two values changed.

A 10.5 um capacitor on the first-round circuit gave 997.5 kHz at code 400 and 90.52 kHz at code 36 (commit a977a79), but that circuit then stopped in the osc bench and the 10 uW deck (see the note on the latch flip). After the latch was replaced, the comparators turn later and the fixed delay per turn is larger, so the capacitor grew to 16 um and the resistor to 280 um of rppd (about 150 kOhm).

| capacitor, resistor | code 4 | code 36 | code 128 | code 400 | code 511 |
|---|---|---|---|---|---|
| 16.1 um, 320 um | 10.015 kHz | 88.669 kHz | 320.81 kHz | 1011.9 kHz | 1334.3 kHz |
| 15.4 um, 320 um | 10.592 kHz | 93.814 kHz | 338.94 kHz | 1057.6 kHz | 1383.9 kHz |
| 16 um, 295 um | 10.133 kHz | 89.607 kHz | 322.92 kHz | 1005.3 kHz | 1307.2 kHz |
| 16 um, 280 um (kept) | 10.156 kHz | 89.728 kHz | 322.73 kHz | 997.56 kHz | 1289.3 kHz |
| 15.8 um, 200 um | 10.449 kHz | 91.962 kHz | not run | 972.69 kHz | 1224.7 kHz |

The kept values are within 1.6% of code x 2.5 kHz from code 4 to 511 at tt, and code 400 is 0.24% low, so R_in at the 0.74 mW point is about 2278 Ohm from the oscillator alone. The kept resistor is too long for ss_cold, where the oscillator runs fast at codes 400 and 511 (see the note on the latch flip). The 200 um row brings code 400 at ss_cold to within 3.5% of f/code at code 36 there, at the cost of a spread of -4.1% to +4.5% over the codes at tt, and it was not adopted because the converter runs had been made with 280 um.
