# vb amplifier out of headroom at both ends

The amplifier compares the replica drain (vdr) with the target diode (vdt), both a PMOS
diode drop under vdd: 1.06 V at tt, 0.74 V at ss_cold and 1.40 V at ff_hot. An NMOS pair
cannot drive vb (0.74 V at ff_hot) below its own tail node, which sits near 1.0 V there.

We moved to a PMOS pair, but at w=8 l=1 it needed 0.77 V of V_SG at ss_cold, which left
its tail 0.1 V from vdd and in triode. The loop then slewed vb at about 0.5 mV/ns after
the preset let go. The pair is now two w=16 l=0.5 fingers a side (0.61 V at 4 uA), which
gives the tail about 0.2 V.
