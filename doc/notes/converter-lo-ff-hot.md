# Converter: the 10 uW point misses 55% at ff_hot

At ff_hot the short run typ_lo charges at 52.58% over 22 settled periods (V_in 0.5 V from 1.0 V behind 25.25 kOhm, code 36, HP low, V_out 2.0 V, zero-current core extracted, commit a1f71da). From the bench's 0.5 V preset the reservoir did not settle within 18 periods of the tt clock, because the converter's R_in is about 30.6 kOhm there, so the run that gave the figure preset the reservoir near its steady state (`--at vin=0.554 --at vsrc=1.0`). Its post rejects that preset, so the efficiency was taken from the same raw file with `merrin.converter.efficiency` at V_in 0.5 V.

## Where the power goes

These figures come from the same run. The clock runs at 113.3 kHz (8.823 us) against 90 kHz at tt, because f follows the passives.

| part | uW | share of the 9.90 uW available |
|---|---|---|
| into the converter (0.548 V, 17.9 uA) | 9.81 | 99.1% |
| gate drive from VDRV at 3.6 V, 24.2 pJ a cycle | 2.75 | 27.7 points |
| stored less gate drive | 5.21 | 52.6% |

So the power stage itself passes about 81% of its input to the storage capacitor, and the gate drive costs 27.7 points. Drive energy a cycle is fixed by the low-power halves' gate charge and VDRV, while the energy a cycle falls as ton^2, and ff_hot has both the highest VDRV and the shortest ton (358 ns). The drive share at tt was not measured in the same way, so how much more it costs at ff_hot is not known.

## Fix

Not made. The gate charge of the low-power halves and of their drivers must come down, or be switched from a lower rail, and the drive share must then be measured at tt and ff_hot. eff_lo stays on the pending list.
