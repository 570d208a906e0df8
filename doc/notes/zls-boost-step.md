# zls: follower current stepped at the S2 edge

## What failed

To save VDDA current, the followers ran at 250 nA for the whole enable window and got another 1 uA each from a second pair of sources switched on while S2's gate was high. At tt and V_out 3.0 V (blk_zcd, no mismatch, netlist not committed) the comparator tripped about 25 ns after S2 turned on, with 52% of the peak current still flowing.

## Cause

The followers sit in moderate inversion, so the fivefold current step raised both outputs by about 0.45 V. The comparator's tail followed, and through the lag of its load mirror the step lifted x1 past the trip level while the blanking sink (250 nA) could not hold it.

## Fix

The followers run at one current (0.5 uA each, 225 um2 sources) for the whole enable window, and the switched sources were removed. The standing bias diode was cut from 50 to 25 nA instead. The mean VDDA current of the level shifter is 128 nA at tt over an 11.1 us period.
