# Sequencer: off phases longer than the period

This records an attempt that was run on a branch of its own and is not in this netlist (spice/psw.spice and rtl/merrin_seq.sv are as the README describes). The commits named below are on that branch.

The first sequencer ended any off phase still running at the next rising clock and started no on phase in that period. At the hi point the off phase needs ton V_in / V_out, which is up to 1.14 us while V_out is below about 1.1 V, longer than the 1 us period. The clock then opened S2 and S4 with current still flowing, and the rest went through the body diodes. A missed ZC also left the sequencer waiting in its off phase until a clock edge, with S2 and S4 closed and the reverse current growing.

The rules are now these:

- A rising clock starts an on phase only from idle. One that finds the off phase running does nothing, and the off phase goes on, so the converter runs at half rate until V_out rises.
- A rising clock that finds the on phase running (a lost ton_done) ends it and starts the off phase (`off_forced`), so the inductor's energy still reaches the storage capacitor.
- The off phase ends on ZC or on OFF_DONE from the power stage, which is high once the power stage has opened S2 and S4, after ZC or after its reverse-current backup.

OFF_DONE is a new port, placed last so that the existing port order is kept. The power stage gets the matching port, also placed last.

An Icarus run of the RTL alone (a throwaway testbench, not kept) stepped through each rule: a clock during the off phase kept it and started nothing, OFF_DONE and ZC each ended it, a clock during the on phase moved to the off phase, and a second clock during that forced off phase kept it. The synthesized netlist has 13 cells. No self-checking sequencer testbench or reset test existed then, so neither was run on that version.
