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

On the bias alone the pulse at which `en_int` first falls lies between 4.5 and 4.6 ns at
tt, 7 and 7.5 ns at ss_cold and 3.2 and 3.3 ns at ff_hot, mostly from the spread of R_f
C_f. The bias then drew 3.5 nA from vdd with `en` low against 2.7 nA before, and the
same 117 uA with `en` high (tt, transient).
