# zls: comparator started the off phase on the wrong side

## What failed

With the offset current always routed into the LX1-side follower gate, the comparator tripped within a few ns of S2 turning on at tt, V_out 3.0 V. During the hold the offset current (about 0.9 uA) flowed through the hold switch to VSS and lifted `gatea` about 2.7 mV above `gateb`, so OUTA sat above OUTB and the comparator output was already high when the hold was released.

## Fix

The R_off current is now steered by two switches. While S2G is low it flows into `gateb` and the ground-side hold device, and while S2G is high it flows into `gatea` and the S2 replica. Both hold devices are long (w=0.6u l=4u, about 10 kOhm), so OUTB sits a few mV above OUTA during the hold and every off phase starts from the right side. R_off never stops conducting while ZCD_EN is high, which also avoids waiting on its distributed RC at the S2 edge.
