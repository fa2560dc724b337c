# g'm-peak servo swamped by drain-voltage error

The third difference of the four servo units is about 1% of each weighted sum at
d = 25 mV and under 2% at d = 50 mV. The units are l = 0.15 devices whose drains sit
on PMOS diodes at four different currents, so their drain voltages differ by up to
0.2 V and their currents by several percent. In the startup bench at tt the servo ran
to whichever end of its range it started towards: +90 mV from vb at vdd, -90 mV from
vb at 0.

A first version also turned one sum round through an NMOS mirror into the integrator
node. Its channel-length error alone reversed the sign of the loop above the peak.

A first fix landed both sums in matched diodes read by an integrator, with d at 50 mV
and the correction clamped to 25 mV around the preset, which held vb within about
30 mV of the peak at tt only.

Fix: the servo is gone. A replica unit on its own copy of M1's diode is driven to the
drain voltage of a target diode that carries nine times a mix of the PTAT and V_GS/R
currents, so no current difference is formed at all.
