# Logic bench with the clock stopped in reset

Once `clk` entered the logic through the NAND with the internal enable, five cases of the
logic bench failed: the two aborts and the three bursts during calibration saw the
search start at once, or never under way.

## Cause

These cases start `en` low through a declaration initialiser, which gives no event at
time zero, so the asynchronous reset never fired in simulation. The old logic took the
held reset on its first `clk` edge, but the new one has no edge until `en` rises, and
its code stayed unknown until then. The cases waited for the code to leave 0, took the
unknown code for the search's start, and ran their timing from there. The circuit is
not affected, because its reset is a level.

## Fix

The cases wait for a known code other than 0. The reset test and the Icarus tests of
random and unknown power-up states still cover the unknown start.
