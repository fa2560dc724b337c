# vb settling after en longer than 100 ns

vb is held by the preset unit until about 70 ns after en, then the amplifier takes over.
The startup bench times the last moment that vb is more than 5 mV from its final value:
121, 150 and 115 ns at tt, ss_cold and ff_hot, against 100 ns.

Three things add up. The PTAT core and the V_GS/R cell take about 40 ns (tt) to 60 ns
(ss_cold) to settle, and the target diode and the preset current follow them. The preset
unit runs at V_DS = V_GS, so it lands 10 to 25 mV from the loop's value (above at tt,
below at ss_cold, where M1's drain sits at 0.74 V). After release the amplifier removes
that error with a tail of about 25 ns, although the loop's unity-gain frequency is 25 to
30 MHz. The tail comes from the squarer's and replica's R_b and C_in, which take charge
from vb through 14 to 28 kohm.

Still open. A preset unit held at the target diode's drain voltage, or a bias_ok that
waits for vb, would remove most of it. The calibration logic waits 192 ns after bias_ok,
so the search itself starts on a settled vb.
