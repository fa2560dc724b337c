# Servo settling after en

From vload at 0 V, `rep` settles to 2.5 mV in 197 ns at tt, 212 ns at ss_cold and
167 ns at ff_hot (`sq` 8 to 10 ns later), against about 150 ns. The small-signal
loop is sound (phase margin 69 to 70 degrees, unity gain at 8 to 10 MHz).

Cause: R_deg limits the OTA's output current to the input error over R_deg, about
2 uA for 0.4 V, so vload ramps at 10 mV/ns for the first 100 ns. The linear tail
that follows needs six time constants of the 8 MHz loop.

With the w=2 l=0.25 units and R_L of 12.2 kohm the replica's gain fell, and the same
OTA gave 240 ns at tt with 95 degrees of margin at 7.7 MHz.

Fix: R_deg is l=80 instead of l=200 (about 74 kohm), so each side passes its whole
5 uA tail at about 0.4 V of error and vload slews on 10 uA. C_c is 8 by 8 um instead
of 12 by 12 to hold the unity-gain frequency near 20 MHz, below the pole on `rep`
now that R_L has moved it out. `rep` settles in 97 ns at tt, 99 ns at ss_cold and
70 ns at ff_hot (`sq` in 79 to 111 ns), and the phase margin is 67 to 68 degrees
at unity gain of 19 to 25 MHz.
