# On-time flag

The circuit in this note was built and run in commits ec25171 to fa0873c, which the history holds but the netlist of this commit does not. On its last commits the drawn and extracted core no longer tripped at tt, so the earlier level shifter and comparator stay in spice/ (note on the zero-current loop's delay).

The zero-current loop runs its preamplifier, decision stage and follower boost at full current only from shortly before the off phase to its end. merrin_ton gives that start as TON_FLAG (VDDD level, new last port), which rises before TON_DONE and falls with TON_EN. A second NMOS on the comparator output `out` (XMF4) pulls `flg` against a pull-up weaker than the one on `cmp`, so `flg` falls first. `flg` is preset high while TON_EN is low, like `cmp`, and an inverter drives TON_FLAG.

## What failed

The output node `out` is light and slow (about 71 ns of comparator delay at tt), so any load on it moves ton. The runs below are blk_ton at tt with the flag output added to the instance (scratch copy of the bench, schematic).

| flag device | XCON | ton | comparator delay | flag lead on TON_DONE | power |
|---|---|---|---|---|---|
| none (before) | 4.57 um | 438.3 to 439.9 ns | 71 ns | | 521.0 nW |
| XMF4 w=8u l=0.5u, pull-up 0.44 uA | 4.57 um | 611.0 to 617.4 ns | 247.5 ns | 50.0 ns | 520.0 nW |
| XMF4 w=1.5u l=0.45u, pull-up l=12u | 4.57 um | 472.4 to 474.5 ns | 105.8 ns | 14.2 ns | 524.5 nW |
| same | 4.36 um | 443.1 to 445.3 ns | 105.2 ns | 14.1 ns | 526.4 nW |

The wide device added about 20 fF to `out` and more than tripled the comparator delay. We kept the small device and trimmed XCON from 4.57 to 4.36 um so that ton is back inside ton_typ (418 to 462 ns). TON_DONE stays low while TON_EN is low (done_idle_mv 0.00014 mV).

## Open

- The lead is 14 ns, not the 30 ns of the plan. The loop's follower currents no longer step at the flag (note on follower settling), so the lead is used only by the preamplifier tail, which settles in about 20 ns, and by the blanking after S2 turns on.
- The comparator delay grew from 71 to 105 ns. The larger XM1 offset that cancels the delay's temperature growth was sized for 71 ns, so rin_drift and the ton sweep (`make ton`) over temperature and VDDA must be rerun. They were not run with this change.
- blk_ton, no_trip and rin_code4 instantiate merrin_ton with the old port list and need TON_FLAG added as the last node.
