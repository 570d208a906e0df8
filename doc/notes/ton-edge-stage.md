# On-time output stage with limited currents

The Merrin design review (DR-15) traced converter stops to failed Newton solves at comparator-to-logic edges, one of them at the trip of merrin_ton. In the earlier output stage XMN4 pulled cmp straight to VSS, and cmp drove a plain HV inverter into the NAND. While out rose at about 10 mV/ns nothing but XMN4 itself bounded its current, and nothing bounded the crowbar current of the inverter on cmp through the 6 ns fall of cmp.

We now pull every node between out and the NAND through a limiter.

- XMN4L sits between cmp and the drain of XMN4 with its gate on VDDD. It caps the discharge of cmp at about 5 uA, 11 times the weak pull-up, and as a cascode it keeps the fall of cmp off the gate of XMN4.
- cmp drives a current-starved inverter (the edge stage). A PMOS with its gate on VSS and an NMOS with its gate on VDDD cap both sides, so no gate that sees the fall of cmp draws more than its limiter.
- Neither cmp nor cmpb has feedback, and the NAND and the output inverter are unchanged.

The limiters take their gate drive from the rails rather than from nb or pb, because a switched source on a shared bias line kicks it and stretches ton (see the note "On-time stretch at 1 MHz"). Their currents were measured in operating points of single devices with 0.6 V across them.

| device | size | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| XMKP, pull-up | 0.35 um by 4 um | 0.44 uA | 0.20 uA | 0.70 uA |
| XMN4L, XMEL2 | 0.5 um by 2 um | 5.1 uA | 3.2 uA | 6.7 uA |
| XMEL1 | 1 um by 1 um | 5.0 uA | 2.1 uA | 8.3 uA |

This replaces the output stage of the note "Comparator output into logic" and the XM1 ratio of the note "Comparator delay over temperature".

Without the Miller feedback from cmp, out reaches the trip of XMN4 sooner and with a different temperature slope. XM1 went from 2.4 to 2.8 times XM2 to keep the comparator delay flat, and the ramp capacitor stays at 4.57 um square.

## Results

blk_ton at reltol 1e-4, without mismatch, before (commit 65a5063) and after (commit ae2f553):

| figure | tt before | tt after | ss_cold after | ff_hot after |
|---|---|---|---|---|
| ton at 1 MHz, pulses 2 to 9 | 439.15 to 439.33 ns | 438.28 to 438.41 ns | 530.91 to 531.07 ns | 356.53 to 356.75 ns |
| ton at 90 kHz | 440.24 to 440.29 ns | 439.87 to 439.88 ns | 532.28 to 532.30 ns | 358.09 to 358.11 ns |
| comparator delay | 72.0 ns | 71.3 ns | 96.3 ns | 50.2 ns |
| TON_DONE while TON_EN low | 0.09 uV | 0.14 uV | 0.10 uV | 1.05 uV |
| VDDA current | 152.5 nA | 152.5 nA | 120.7 nA | 199.3 nA |
| VDDD current | 15.2 nA | 14.8 nA | 7.8 nA | 26.2 nA |
| power | 521.5 nW | 521.0 nW | 274.0 nW | 751.9 nW |

The power limit applies at tt only. Before the change ss_cold gave 532.18 to 533.17 ns and ff_hot 356.82 to 358.06 ns. The 1 MHz pulses are now 1.6 ns (0.36%) shorter than the 90 kHz pulses, against 1.1 ns before. The wider XM1 couples more of the reset step into the filtered reference, which is the likely cause.

The edges of the second 90 kHz pulse were read from a copy of blk_ton that writes a raw file (same deck and options).

| edge | before, tt | after, tt | after, ss_cold | after, ff_hot |
|---|---|---|---|---|
| cmp falling, 70% to 30% of VDDD | 5.98 ns | 3.34 ns | 2.79 ns | 4.32 ns |
| cmpb rising, 20% to 80% | 1.78 ns | 1.85 ns | 2.39 ns | 1.79 ns |
| done_n falling, 80% to 20% | 0.45 ns | 0.53 ns | 0.67 ns | 0.48 ns |
| TON_DONE rising, 20% to 80% | 0.39 ns | 0.40 ns | 0.83 ns | 0.29 ns |

## Drift

The sweep of the on-time characterisation (blk_ton at -40, 27 and 105 C and VDDA 2.2, 3.3 and 3.6 V at each corner, commit ae2f553) ran all 27 points. Drift is taken against 27 C and 3.3 V of the same corner, on the ninth 1 MHz pulse and the third 90 kHz pulse.

| corner | 2.2 to 3.6 V, largest | -40 C, 3.3 V | 105 C, 3.3 V | comparator delay |
|---|---|---|---|---|
| tt | -0.29% | -1.16%, -1.19% | +1.69%, +1.72% | 70.6 to 71.5 ns |
| ss_cold | -0.37% | -1.08%, -1.09% | +1.61%, +1.63% | 95.5 to 96.8 ns |
| ff_hot | -0.22% | -1.21%, -1.24% | +1.78%, +1.77% | 49.5 to 50.3 ns |

The temperature columns give the 1 MHz and then the 90 kHz figure. Before the change tt gave -1.11% and +1.71% at 1 MHz, and VDDA moved ton by up to 0.45% over the sweep. TON_DONE stayed below 1.1 uV while TON_EN was low at every point.

## Limiter at the source of XMN4

We first placed XMN4L between the source of XMN4 and VSS (commit 9a6f057). At the trip XMN4 carries only the 0.44 uA of the pull-up, where the limiter is in its linear region and degenerates XMN4 by a few tens of millivolts. That added about 4.5 ns to the comparator delay at every corner, and the added part grew with temperature. In the drift sweep of blk_ton at tt and 3.3 V the delay went from 74.9 ns at -40 C to 77.8 ns at 105 C, and ton moved -1.35% and +2.05% against 27 C instead of -1.11% and +1.71%. cmp still fell in 6.5 ns and cmpb rose in 2.7 ns, because the fall of cmp pulled back on out through XMN4. Moving the limiter to the drain removed both effects.

## Not run

- The whole converter. Whether the failed solve at this trip is gone there is not known.
- Mismatch.
