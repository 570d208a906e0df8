# zcmp: feedback on the output node stopped the hi point

## What failed

To shorten the fall of x2 into the output NOR, an NMOS from x2 to VSS gated by zcr was added, so that the NOR output pulled its own input down once it began to rise. The hi point at tt, which had run through with the same solver settings, stopped at 3.9 us with "timestep too small". With every node saved, the last accepted points show zcr rising from 0.35 to 0.65 V and x2 falling from 1.95 to 1.84 V at the first trip, with nothing else moving.

## Cause

The added device closed a regenerative loop whose gain far exceeds one while x2 is near mid-rail. The kit's PSP models apply no voltage limiting, so a Newton solve inside such a loop runs away and every retry fails.

## Fix

The device was removed. An edge into logic is sharpened here by a stage of defined current, never by positive feedback around the node itself.
