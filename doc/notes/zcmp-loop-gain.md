# zcmp: loop gain of the adaptive tail

The tail gets seven times the current of the tap XM2B, which carries a tenth of the tail at balance, so the boost loop has a gain of about 0.7 there. The boost mirror is linear, so the loop gain at any input equals the boost current over the whole tail current. We read both currents from the devices while INP is stepped across INN.

## Bench

benches/zcd_loop.sp holds the comparator alone, biased by merrin_bgr, with ZCD_EN and S2's gate high so that the boost is armed as in the off phase. INN sits at 0.8 V, about the followers' level, and INP is stepped from 0.75 to 0.82 V in 0.5 mV steps. It prints:

| figure | meaning |
|---|---|
| loop_gain | boost over tail current at INP = INN |
| loop_gain_trip | the same where x2 falls through 1.0 V |
| trip_mv | INP - INN where x2 falls through 1.0 V |
| tail_ua | whole tail current at INP = INN |

## Results

`signoff sim build/scratch/zcd.toml zcd_loop --corner tt,ss_cold,ff_hot --samples 10 -j 2`, commit 3e66740, schematic.

| corner | loop_gain | loop_gain_trip | trip_mv | tail_ua |
|---|---|---|---|---|
| tt | 0.55 to 0.75 (sigma 0.074) | 0.53 to 0.75 | -11.1 to +0.6 (sigma 4.2) | 1.8 to 3.3 |
| ss_cold | 0.43 to 0.73 (sigma 0.11) | 0.42 to 0.74 | -9.6 to +1.7 (sigma 4.0) | 1.0 to 2.3 |
| ff_hot | 0.58 to 0.73 (sigma 0.056) | 0.56 to 0.73 | -12.6 to -0.7 (sigma 4.3) | 2.6 to 4.2 |

The gain stays below 0.76 in all 30 runs, so the loop cannot run away before the crossing. Its spread comes from the 1u/1u boost mirror devices.

The same runs show the comparator's input offset at about 4.2 mV sigma, six times the 0.7 mV that the offset budget allows for the whole path. With the same bench at tt and 10 samples (netlists not committed), a 10 times wider load (25u/2u and 20u/2u) brought it to 2.9 mV, a pair four times larger to 2.7 mV, and larger clamp and gain-stage devices to 2.5 mV. The wider load with a weaker clamp (XMCL 1u/1u or 0.5u/1u), which moves the trip past balance, gave 2.7 and 2.6 mV. The wider load added about 13 ns of delay at V_out 3.0 V and the larger gain-stage device about 80 ns, so none of them was kept.

We propose the gain as a project row on this bench, at every corner with 10 samples:

```
[[spec]]
name = "zcmp_loop_gain"
figure = "zcd_loop.loop_gain"
max = 0.9
samples = 10
about = "Loop gain of the zero-current comparator's adaptive tail at balance (boost over whole tail current), stepped dc, schematic, every corner with 10 mismatch samples"
```

The limit of 0.9 keeps the worst of ten samples (0.75 here) clear of 1 with room for the boost mirror's spread.
