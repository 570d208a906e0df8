# Power stage: S5 delay

S5 closes about 30 ns after PH_OFF falls. A mirrored current charges node `delay` while both phases are low, and `delay` drives the device that discharges `e_node`.

## Slow edge and crowbar current

With only the gate of the discharge device on `delay`, its gate-drain capacitance held `delay` near threshold while `e_node` fell. `e_node` then took about 40 ns to cross the NOR threshold, and the NOR drew up to 100 uA during that time, about 1.6 pJ per cycle.

We added a 9.4 fF MIM capacitor on `delay` to swamp the Miller charge and raised the ramp current to about 100 nA, which keeps the delay near 30 ns at tt. In addition, `s5n` pulls `e_node` low through a pair of NMOS devices that is enabled only while both phases are low, so the edge is fast once the NOR starts to switch and the precharge at PH_ON does not fight it.
