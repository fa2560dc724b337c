# Detect time at ss_cold with slow level shifters

The comparator's PMOS followers pull a shifted node down through the device but up only
through their load. With 50 kohm loads and about 60 fF on each shifted node a rising
sq reached the StrongARM about 3 ns late at ss_cold, so a 150 mV burst was flagged one
clock edge later than the squarer allowed, at 9.4 ns against 10.

The squelch bench then had one 150 mV burst at one clock phase. Three more bursts, 0.5,
1 and 1.5 ns later in the clock period, gave 8.9, 8.4 and 8.0 ns at ss_cold, so the
first phase was the worst of the four, and a phase just short of it would reach about
9.9 ns.

Fix: the squelch bench keeps the four phases and reports the slowest, and the loads are
25 kohm. The same bench at ss_cold then gave 8.4 ns for the slowest phase.
