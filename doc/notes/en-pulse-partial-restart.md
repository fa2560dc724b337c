# Short en pulse restarting the logic without the bias delays

The preset and bias_ok delays of wsq_bias were RC networks driven straight from the
pin, so their capacitors emptied only through their own resistors (about 80 ns). A
low pulse on `en` of a few ns reset the logic and dropped `bias_ok` for a moment, but
left both capacitors nearly charged. `bias_ok` then came back within a few ns, the
vb preset hardly ran, and the search started again on a bias that had been disturbed.
Every block also took `en` from the pin, so a pulse near the width at which one gate
switches could act on part of the macro only.

Fix: the pin drives only an RC filter of about 4 ns and a Schmitt trigger, which
clear a latch. The latch output `en_int` is the one enable inside the bias and for
the logic's reset. While it is low, two switches empty the delay capacitors, and it is
set again only once a NOR with a low threshold sees both of them discharged. On the
bias alone at tt, a pulse of 4.3 ns at the pin was ignored, and one of 4.6 ns held
`en_int` low for 3.8 ns, left 0.1 mV on the delay capacitors, and `bias_ok` rose
again 62 ns after `en_int`, as after a long pulse.

Widths below are at the pin, 0.1 ns more than the source's flat bottom. On the bias
alone `en_int` first falls for a pulse between 4.6 and 4.7 ns at tt, 7.1 and 7.6 ns at
ss_cold and 3.3 and 3.4 ns at ff_hot, mostly from the spread of R_f C_f. In the whole
macro at tt (benches en_sweep and en_pulse, extracted core) the edge lies between 4.9 and
5.0 ns, and every width from 3.1 to 6.1 ns was either ignored or gave a full
recalibration. The bias
drew 3.5 nA from vdd with `en` low against 2.7 nA before, and the same 117 uA with `en`
high (tt, transient).
