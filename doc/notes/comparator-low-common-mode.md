# Comparator too slow at the low common mode at ss_cold

With both inputs at 0.67 V at ss_cold the first comparator took no decision at all
within the 1 ns high phase, and at 0.95 V it took 0.64 to 0.77 ns against 0.5 ns.

Cause: three slow stages in series.

- At ss, -40 C and 1.62 V the lvt input pair sits at its threshold. An operating
  point gave V_th of 0.69 V at l=0.15 and 0.63 V at l=0.35, and about 2 uA/um at
  V_GS = 0.67 V. The drains fell at about 1.5 V/ns, and a wider pair only adds drain
  capacitance in proportion.
- The cross-coupled pair was nfet_01v8 and pfet_01v8, whose thresholds (0.82 and
  0.89 V there) leave almost no drive at 1.62 V. dn and dp hung near 0.9 V for
  about 0.3 ns before the latch regenerated.
- A rising q went through an inverter and two NOR gates with series PMOS, about
  0.2 ns at ss_cold with the 8 fF output load.

Fix: PMOS followers (pfet_01v8_lvt, bodies tied to the sources, res_high_po loads)
lift both inputs by about 0.5 V ahead of the pair, the cross pair is lvt, the clock
gate is a NAND and an inverter driven by clk, and q is a NOR of the latch node and
clr with reset also pulling q down directly. The worst decision over both ends of the
span and both signs of a 5 mV overdrive is now 0.46 ns at ss_cold, 0.36 ns at tt and
0.35 ns at ff_hot.
