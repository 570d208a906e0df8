# Bandgap timing copies over the supply

The copies that feed timing (IBOSC and IBTON) and the source of VREF have PMOS cascodes whose gates sit on VREF, so their mirror drains are held near 1.4 V whatever the load. ref_out sweeps VDDA from 2.2 to 3.6 V in dc and loads IBOSC with a 1u x 4u NMOS diode and IBTON with a 0.3u x 8u NMOS diode, the two ends of the receiving range. The spread is the highest current less the lowest over the sweep, divided by the current at 3.3 V. Runs: ref_out through a local configuration that includes the sign-off one, without mismatch and with 10 samples, commit 68718da.

| corner | IBOSC, load | IBTON, load | spread, nominal | spread, 10 samples |
|---|---|---|---|---|
| tt | 50.42 nA, 0.602 V | 50.42 nA, 0.749 V | 0.29% | 0.25 to 0.35% |
| ss_cold | 40.12 nA, 0.696 V | 40.12 nA, 0.829 V | 0.27% | 0.26 to 0.35% |
| ff_hot | 65.98 nA, 0.491 V | 65.98 nA, 0.662 V | 0.28% | 0.24 to 0.34% |

The two copies agree within 0.01% although their loads differ by 0.15 V. What remains is the core current itself moving with the supply through the amplifier's finite gain, and VREF moves by the same share (0.29%, 0.27% and 0.28%), so the ratio of bias current to VREF that sets R_in holds within 0.001%.
