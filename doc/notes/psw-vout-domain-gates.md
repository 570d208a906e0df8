# Power stage: VOUT-domain gates and the S5 rail in the dead band

The circuit in this note was built and run in commits 42adb72 to 88f619b, which the history holds but the netlist of this commit does not. With each of the four of them that were tried, the first included, the whole converter finds no operating point at ff_hot (typ_hi at ff_hot, one period: gmin and source stepping both failed), so the earlier power stage and sequencer stay in spice/ and rtl/.

At the hi point at ss_cold (VDRV 2.2 V) the converter found no operating point while the storage capacitor was preset 0.1 to 0.3 V above VDRV (note on the converter's operating point). In that band every PMOS with its source on VOUT and a VDRV-level gate sits at |V_GS| of 0.1 to 0.3 V, half on, and both devices of the S5 rail selector are off, so the S4 latch, `vmax` and the drivers on both rails had no defined state.

## Changes

| device | before | now |
|---|---|---|
| XMQA, pull-up of the S4 latch | gate on `off` (VDRV level) | gate on `off_v`, from a shifter on VOUT (XLOV) |
| XV3, NAND of the S4H driver | input `hp_drv` (VDRV level) | input `hp_v`, from a shifter on VOUT (XLHV) |
| XMQD, S4 hold-off while VDRV is down | gate on VDRV | gate on `drv_up_v`, a VDRV-present detector on VOUT (XMDV, XMDQ, XDV2) |
| `vmax`, S5P's well and gate-off rail | only the cross-coupled pair | pair plus a 2.5 nA sink (XMXS, mirrored from IB) |

The shifters (merrin_psw_lvlv) pull both of their nodes down with NMOS devices whose gates are at VDRV level, so they hold their state whether VOUT is above or below VDRV. In the detector an NMOS gated by VDRV outruns a 0.4 um by 8 um PMOS gated by VDRV, so `drv_up_v` sits at VOUT whenever VDRV is up. The PMOS draws up to 56 nA from VOUT at ff, 105 C, V_out 3.0 V and VDRV 2.2 V (scratch operating point of the detector alone), about 1.5 pJ a period at the 10 uW point, and only while V_out is a threshold above VDRV.

A stack of three 0.4 um by 10 um PMOS drew 15 nA there and a single 0.4 um by 20 um one 22 nA, but with either of them the operating point of psw_lo at that corner (ff, 105 C, VDRV 2.2 V, V_out 3.0 V) failed in gmin and source stepping, while the 8 um device found it by dynamic gmin stepping (scratch copies of the run deck, a 2 ns transient from the presets). That operating point turns on small changes, as the note on the S1 rail found too, and we did not find its cause.

With VOUT and VDRV within a threshold of each other, the sink holds `vmax` on the higher rail's channel or junction, at most a junction drop below it. It draws about 8 nW, 0.08% of P_avail at the 10 uW point. We kept S5P, because S5N alone has little gate drive while LX1 and LX2 sit near V_in at VDRV 2.2 V.

## Runs

`make psw-hi-ss` runs psw_lo at ss_cold (VDRV 2.2 V, -40 C) at the hi point (V_in 1.3 V, R_s 2273 Ohm, code 400, HP high), four nominal periods, figures over the last two cycles, level shifter and comparator extracted, commit 641bfe1. The operating point was found by dynamic gmin stepping at every V_out, and the presets held. These runs had the single-PMOS detector, and the backup on LX1 is masked with HP high.

| V_out preset | eff_pct | conv_pct | R_in | VDRV per cycle | current as the off phase ends |
|---|---|---|---|---|---|
| 2.3 V | 77.58% | 77.78% | 2.054 kOhm | 17.68 pJ | -17 to -23% of peak |
| 2.5 V | 77.35% | 77.53% | 2.063 kOhm | 17.49 pJ | -18 to -24% of peak |
| 2.9 V | 76.23% | 76.37% | 2.091 kOhm | 17.10 pJ | -19 to -27% of peak |

On the earlier netlist the operating point failed at 2.3 and 2.5 V. The efficiency is over two cycles with the reservoir still moving, so it is no eff_hi figure. The off phases end on ZC with 0.53 to 0.79 mA flowing back (peaks 2.95 to 3.11 mA), which is the late trip of the extracted comparator, and the backup on LX1 is masked with HP high.

The same run at V_out 2.5 V on commit d6c052c (with XS1PL, the final backup and the single-PMOS detector, `--out build/signoff/hiss`) found its operating point by dynamic gmin stepping and gave 82.68% (conversion 82.90%), R_in 2.050 kOhm and 14.30 pJ of VDRV a cycle, with the off phases ending at -18 to -23% of peak. The gain over commit 641bfe1 comes with XS1PL, which adds to S1P in the on phase, and was not split further.

## Not run

- eff_hi and rin_drift at ss_cold with this netlist, and V_out 2.3 and 2.9 V on commit d6c052c.
- The other PMOS with a source on VOUT or `vmax` were checked by reading the netlist: XMQP and XMQPB take their gates from the latch itself, XMPV is a diode, the S4 and S5P drivers and the S5P shifter sit on their own rails. The selector pair XMX1 and XMX2 still takes the other rail as its gate, which is what makes it a selector.
