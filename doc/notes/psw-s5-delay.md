# Power stage: S5 delay

S5 closes about 30 ns after PH_OFF falls. A mirrored current charges node `delay` while both phases are low, and `delay` drives the device that discharges `e_node`.

## Slow edge and crowbar current

With only the gate of the discharge device on `delay`, its gate-drain capacitance held `delay` near threshold while `e_node` fell. `e_node` then took about 40 ns to cross the NOR threshold, and the NOR drew up to 100 uA during that time, about 1.6 pJ per cycle.

We added a 9.4 fF MIM capacitor on `delay` to swamp the Miller charge and raised the ramp current to about 100 nA, which keeps the delay near 30 ns at tt. In addition, `s5n` pulls `e_node` low through a pair of NMOS devices that is enabled only while both phases are low, so the edge is fast once the NOR starts to switch and the precharge at PH_ON does not fight it.

## Feedback pull-down removed

The pull-down from `s5n` onto `e_node` closed a regenerative loop. The review of the first cut (DR-15) traced five failed Newton solves of whole-converter runs to it, with `s5n` hunting around the threshold of XS5N, and found that tying the gate of XMEF1 to VSS removed them. The pair is gone. `e_node` is left dynamic through idle, so XMDE discharges it against nothing once `delay` passes its threshold, and the NOR still sees a short edge.

A 5.3-period run of the 10 uW point at tt (reltol 1e-4) took 3,480 to 3,540 time points a period both before and after this change, so the change removes a failure and not time points.

## S5P rail

S5P's well and gate-off level were VDRV. With VDRV at 2.2 V and V_out at 3.0 V, LX2 sits 0.8 V above the well through the off phase, and at ff and 105 C the junction and channel took the whole off-phase current. The well and the off level now come from `vmax`, the higher of VDRV and VOUT, picked by two cross-coupled PMOS devices, and a level shifter on `vmax` drives the gate. The on phase waits for S5P's own gate (`g5p`) rather than `s5p`, because the shifter adds a few ns.
