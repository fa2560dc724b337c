# Slow g'm-peak sweep in the mismatch bench

bias_mc found the g'm peak with a DC sweep of four units in the same deck as the whole
macro analog. Each point of a DC sweep solves the whole netlist again, and with mismatch
most points needed gmin stepping, so a sample took 5 to 13 minutes on a loaded machine.

Fix: the units' gate is ramped by a PWL source in a transient after the operating point
(0.5 to 1.1 V in 1.2 us, 1 ns steps). The rest of the circuit stays at its operating
point, so each step converges at once, and the ramp's constant capacitive current drops
out of the second derivative. The peak agrees with the DC sweep within 0.5 mV at tt, and
30 samples take 2 minutes on two cores.
