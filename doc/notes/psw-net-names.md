# Power stage: net and parameter names

## HP input shorted to its own level shifter

At the hi point the first bench run drew about 0.5 mA from VDRV between cycles. The internal net that carried the level-shifted HP signal was called `hp`, and SPICE names are not case sensitive, so it was the same node as the port `HP`. The shifter output then drove the 1.2 V input through the 1 kOhm source resistor of the testbench.

We renamed the shifted signal to `hp_drv`. Internal nets of the cell must never reuse a port name in another case.

## Helper parameter named ln

The inverter helper first had a length parameter `ln`, which ngspice reads as the natural logarithm, so every instance failed to expand. The length parameters are now `nlen`, `plen` and `alen`.
