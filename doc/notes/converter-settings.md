# Simulator settings of the converter runs

The converter runs use trapezoidal integration at reltol 1e-4, with steps of at most 20 ns at the 10 uW point, 0.5 ns in conv_hi and 1 ns in rin. We kept trap only after 12-period runs at every corner matched gear at reltol 1e-4 period by period. KLU is out of every converter deck, because it failed the operating point at ss_cold at both points, and itl4 is gone from the options, because ngspice uses at least 100 iterations a time point whatever it says.

## Comparison with gear

Both settings ran the same scratch copies of conv_lo (165 us, 20 ns steps) and conv_hi (16 us, no KLU, 0.5 ns steps for gear and 1 ns for trap) on the netlist of commit 6f213fa, with the drawn level shifter and comparator extracted. `python -m merrin.converter compare` reads the two raw files and gives the worst departure over the periods they share: the energy into the storage capacitor in each whole clock period, the residual at each turn-off of S2 in points of peak, and the charge cycles.

| point | corner | periods | energy, worst period | residual, worst turn-off | charge cycles, gear and trap | points a period, gear and trap |
|---|---|---|---|---|---|---|
| 10 uW | tt | 14 | 0.055% | 0.052 | 14 and 14 | 3,960 and 2,952 |
| 10 uW | ss_cold | 13 | 0.076% | 0.030 | 13 and 13 | 4,296 and 3,200 |
| 10 uW | ff_hot | 18 | 0.034% | 0.090 | 17 and 17 | 3,520 and 2,593 |
| 0.74 mW | tt | 15 | 0.156% | 0.117 | 14 and 14 | 2,955 and 1,682 |
| 0.74 mW | ss_cold | 12 | 0.120% | 0.038 | 11 and 11 | 3,443 and 1,916 |
| 0.74 mW | ff_hot | 19 | 0.094% | 0.033 | 17 and 17 | 2,504 and 1,449 |

Trap takes 0.74 to 0.75 of gear's points at the 10 uW point and 0.56 to 0.58 at the 0.74 mW point, where its step cap is also twice as long. Every departure is within the 0.5% of energy and 0.5% of peak that we set as the bar. The 10 uW point at ss_cold ran for 185 us, because its oscillator runs at about 73 kHz there and 165 us held only 11 whole periods.

The hi point at ss_cold found its operating point with V_out preset at 2.5 V and VDRV at 2.2 V once KLU was gone, with trap and with gear, and it charged in 11 of its 12 periods (the first period starts the converter).

## Shunt and gmin

The 100 GOhm shunt from every node (rshunt) and gmin of 1e-11 stay in every run. They add about 30 pA to the oscillator's code current for each bit that is on, so osc_flatness reads -0.01 to +3.39% at tt and -0.05 to +4.13% at ff_hot with them and 0 to +1.20% and -0.04 to +2.61% without (note on the oscillator's fixed-current boundary). The whole converter was not run without them, and its operating point is the reason they were added, so they go only once a converter run at every corner holds without them.

## The 0.74 mW point over a whole run

The 16 us comparison did not show that the 0.74 mW point holds for 107 periods. In the sign-off run on commit 3f5c844, with the fixed-current oscillator, conv_hi ran to its end at ff_hot but stopped with "timestep too small" at 24.25 us at tt and at 92.8 us at ss_cold. The tt stop is at a clock edge of the oscillator (note on the oscillator's stop at the 0.74 mW point). We then ran the same deck for 28 periods (29 us) at tt with 0.5 ns steps, once with gear and once with trap, on the netlist of that run. Both ran to the end: gear took 83,496 accepted points (13,415 rejected) and 904 s of transient CPU, trap 74,315 points (8,956 rejected) and 786 s, about 2,650 points and 28 s a period. So conv_hi now steps at most 0.5 ns. rin keeps 1 ns, because its 27 runs would take about 400 CPU minutes at 0.5 ns, and whether its ff_hot runs, which stop near 2 us, stop at the same clock edge was not traced. The ss_cold stop at 92.8 us was not rerun with 0.5 ns steps. In neither 28-period run had the reservoir settled, because R_in still rises period by period as the extracted comparator's late trip grows, so no efficiency was read from them.

In the sign-off run on commit e045d91, conv_hi with 0.5 ns steps ran its whole 108 us at tt (107 periods, 3,967 s of transient CPU, 278,292 accepted points) and at ff_hot (135 periods), and stopped at 74.2 us at ss_cold.

In the sign-off run on commit c086759, whose comparator layout differs from e045d91's only by p-taps above two NMOS groups and XMF5 drawn in two 20u halves (note on the DRC-clean core), conv_hi stopped with "timestep too small" at 50.3 us at tt (129,176 accepted points, node vinr named) and at 44.5 us at ff_hot (118,853 points, node lx1), and at ss_cold found no operating point: dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, with every node of the converter NaN. `signoff sim signoff/merrin.toml conv_hi --corner ss_cold --at periods=3` on commit 91af410, whose netlist is e045d91's, also failed the first Newton solve there but found the point by dynamic gmin stepping. So the hi point's operating point at ss_cold and its edges at tt and ff_hot turn on details as small as that layout change; none of the three stops is traced.
