# core_step's DC sweep on the extracted core

The g'm peak of one unit was found by a DC sweep of its gate over 601 points. The
deck holds the extracted core beside the unit, and at tt each point needed gmin
stepping, so the sweep took minutes.

Fix: the gate is ramped 1 mV/ns in a transient and the result linearised at 1 ns,
so each point starts from the last. At the default reltol the second derivative was
noisy enough to move the peak to 0.82 V on the extracted core at tt; at reltol 1e-6
for the ramp alone it reads 0.81 V there, as the schematic does.
