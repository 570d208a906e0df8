# Power stage: testbench start

At ss_cold the operating point of the block testbench did not converge. The transient then started from a zero state, the `.ic` values for VIN and VOUT were lost, and the converter ran with VOUT near 0 V and an S4 latch in the on state.

The testbench now starts the transient with `uic`, and the reservoir and storage capacitors carry their own initial voltages. All other nodes start at 0 V, which also exercises the supply defaults of the cell. The IB decoupling capacitor needs about 2 us to charge, so the first cycle is not used for any figure.
