# bias_ok high at 0.8 V on the supply ramp

In the first version of the rebuilt bias the reference-running sink was gated by the
supply-trip tap instead of en, to weaken it against the V_GS/R fingers. On the 1 ms ramp
at ss_cold that sink is off below about 1 V, the rok node floats up with the supply, and
the trip node reads "supply good" because its reference pull-up is off too. bias_ok rose
at 0.70 V and the startup bench printed that as the supply trip.

Fix: the sink is gated by en again, as a stack of six w=0.42 l=8 devices (about 1 uA),
against three V_GS/R fingers (about 3 uA). rok is also pulled low while en is low, so it
cannot start a cycle high. The trip then reads 1.32, 1.43 and 1.22 V at tt, ss_cold and
ff_hot.
