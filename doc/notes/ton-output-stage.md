# Comparator output into logic

In the first cut the comparator node swung at VDDA level on a 50 to 200 nA tail and drove an HV inverter on VDDD directly. It fell through the inverter threshold over tens of nanoseconds, and the inverter sat in its linear region all that time. Such edges were where the whole-converter runs stopped with runaway Newton solves.

The comparator output (out) now drives only the gate of XMN4, which pulls on cmp, a node on VDDD with a weak fixed pull-up (XMKP). out rises at about 10 mV/ns, and in weak inversion the current of XMN4 grows roughly tenfold for each 90 mV of it, so cmp drops from VDDD to ground within a few nanoseconds once XMN4 passes the pull-up. Every gate after cmp is an ordinary CMOS gate. While TON_EN is low, XMCP holds cmp high, XMOR holds out low and the NAND holds TON_DONE low.

| edge, blk_ton at commit 97b3fc0, second 90 kHz pulse | tt | ss_cold | ff_hot |
|---|---|---|---|
| cmp falling from 70% to 30% of VDDD | 6.0 ns | 5.5 ns | 6.3 ns |
| TON_DONE rising from 30% to 70% | 0.26 ns | 0.56 ns | 0.19 ns |

Over the whole sweep the cmp edge stays between 4.7 and 8.1 ns and the TON_DONE edge between 0.15 and 0.57 ns. A scratch deck derived from blk_ton, run on the same netlist with the ramp capacitor 1% larger (uncommitted), put the rise of cmpb, the first gate after cmp, at 1.4 to 1.9 ns from 20% to 80% over the three corners, and TON_DONE falling 0.6 to 1.6 ns after TON_EN.

The pull-up carries under 1 uA once the comparator has tripped, until TON_EN falls (about 0.8 uA at tt, estimated from the VDDD figure of blk_ton). In the converter that is a few nanoseconds a cycle. The testbench holds TON_EN high for 640 ns, so its VDDD figure includes up to 300 ns of this current each pulse.
