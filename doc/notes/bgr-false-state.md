# Bandgap low-current operating point

A temperature sweep of the merrin_bgr operating point at ff_hot settings returned VREF = 27 mV at 50 C and 0.28 V at 60 C, with both core nodes equal and well below diode level. The transient start-up testbench still started correctly, so the problem was only visible in the dc solution.

With both PNP devices off, the two core branches are just R2A and R2B. R1 carries no current, the amplifier sees no difference at any current level, and the loop has no restoring force. The first start-up circuit only watched the mirror current, which is not zero in this state, so it had already switched itself off.

We added a detector to the start-up. A small copy of the core current (about 12 nA, XMDC) pulls the sense node up, and an NMOS with its gate on the 1x core node (XMDN) pulls it down. Its threshold follows the diode voltage over temperature and stays a little below it. While the 1x node is low, sense is high and XMSD holds the kick node low, so the start-up keeps injecting. After the change, the dc sweep lands on the correct point at every corner, supply (2.2, 3.3 and 3.6 V) and temperature from -40 to 105 C. The detector adds about 14 nA to the supply current, and start-up takes 72 us at tt and 110 us at ss_cold.

This detector was replaced when the reference failed to start under mismatch; see the note "Bandgap start-up under mismatch".
