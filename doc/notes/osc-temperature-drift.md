# Oscillator: f at code 4 falls when hot

This records an attempt on a reworked oscillator that was run on a branch of its own and is not in this netlist. spice/osc.spice now holds the circuit of the note on the fixed-current boundary. The commits named below are on that branch.

## What failed

f at code 4 must stay within 2% over temperature and supply at a fixed process corner. The blk_osc bench, at -40, 27 and 105 C and 2.2, 3.3 and 3.6 V, gave these moves against the same corner at 27 C and 3.3 V.

| corner | f at 27 C, 3.3 V | -40 C, worst | 27 C, 2.2 to 3.6 V | 105 C, worst |
|---|---|---|---|---|
| tt | 9.304 kHz | +3.3% (2.2 V) | +1.7% to -0.3% | -7.9% (3.6 V) |
| ss | 7.613 kHz | +3.5% (2.2 V) | +1.3% to -0.2% | -14.3% (3.6 V) |
| ff | 11.636 kHz | +3.9% (2.2 V) | +2.0% to -0.4% | -5.0% (3.6 V) |

Every one of the 27 runs finished.

## Cause, as far as it was traced

At 105 C the ramp overshoots both levels by more than 100 mV at code 4 (tt), against about 80 mV at 27 C, and the low end reaches 70 mV, where the 2I sink has little headroom. The direction latch flips when 16 times the comparator's near-side current passes the latch's 8 I source. That point is the comparator's balance only while the 16:1 NMOS mirror and the separately derived 8 I agree, and both move with temperature. An earlier netlist, whose comparator outputs balanced the mirrored currents of the two sides of the pair against each other, moved by 0.1% from 27 to 105 C at tt, 3.3 V, but it stopped with failed solves.

## Tried and not kept

Taking the latch source from the tail reference and lengthening the sink mirrors to 2 um made a single tt run at code 4 worse (-11.8% from 27 to 105 C), because the heavier comparator nodes slowed the trip. The fix that remains open is to compare the two sides of each pair against each other again, inside the current-limited latch.

## After the latch change

With the direction latch replaced by push-pull comparator outputs (commit 5458902, circuit of commit 22e1830), blk_osc at tt and 3.3 V gave 10.156 kHz at 27 C and 10.627 kHz at 105 C, a move of +4.6% against the 2%. The latch threshold no longer depends on a 16:1 mirror against a separate 8 I source, and the sign of the move has reversed. The ss and ff corners, -40 C and the supply points were not run, and the cause of the remaining move was not traced.
