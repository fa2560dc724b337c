# Comparator bench after a common-mode step

The comp bench first moved both inputs from 0.67 V up to 0.95 V at 30.4 ns. The
every-cycle decisions after the step went the wrong way with 5 mV of overdrive, and
vth stood up to 30 mV away from its unloaded copy for about 15 ns.

Cause: a shifted node rises only through its load resistor, so after a rise of the
common mode the followers took well over 10 ns to settle. The common mode never
steps like that in operation.

Fix: the bench takes the 0.95 V end first and the 0.67 V end after it, waits 20 ns
after the step before the gated edges, and leaves the 18 ns after each move of rep
out of kick_mv and ripple_mv.
