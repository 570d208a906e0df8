# Transient stop at the comparator trip

Three sweep runs of blk_ton stopped with "timestep too small" exactly at a comparator trip. With the netlist of commit 50e4a5c these were tt at -40 C and 3.3 V and ff_hot at 27 C and 2.2 V. After wire loads were added on the latch nodes (commit 90673fb), ff_hot at -40 C and 3.3 V stopped instead. Each named the reference's PNP.

The output stage was then a latch. A keeper gated by cmpb and a feedback pull-down enabled by TON_EN closed a positive loop around cmp. The last accepted points of the failing ff_hot run had cmp at 0.41 V and cmpb at 0.58 V, with both inverters of the loop in their linear region and steps of 0.1 to 0.2 ns. The wire loads moved the stop to another corner and did not remove it, so the loop itself was taken as the cause.

The loop was removed. cmp now has a fixed weak pull-up and XMN4, whose current grows exponentially with out, so it still falls within about 6 ns. out is cleared by en_n as TON_EN falls, so it no longer waits for the comparator's 50 nA to discharge. The failing ff_hot case at -40 C and 3.3 V runs through, and so do all 45 runs of the characterisation note (commit 97b3fc0).
