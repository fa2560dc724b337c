# Booster bias current pulling vcm

The booster's NMOS and PMOS diodes hung on `vcm`, so the difference of their two
5 uA sources flowed into the bias block's divider. At ss_cold ngate sits 0.1 V under
vdd and pgate 0.1 V over vss, so the single-finger source into ngate and the sink
under pgate both leave saturation. The net 0.7 uA pulled `vcm` about 30 mV under
vdd/2, and the servo took `rep` and `sq` with it.

Fix: the diodes sit on `bref`, a divider of their own in wsq_core (45 kohm
Thevenin, 10 uA), and the source into ngate is four w=2 l=1 fingers. `bref` sits
10 mV under vdd/2 at tt, 22 mV under at ss_cold and 13 mV over at ff_hot, which
moves only the booster's onset. The rest current into `sq` stays between -85 and
-25 nA.

The booster bench first drove `sq` through a source tied to `ref`. With `ref` on a
divider, the current that the booster takes from `sq` then returned through the
divider and R_in 300 mV above rest read 28 kohm. The bench now sweeps `sq` from an
ideal vdd/2, the quiet level that the load divider gives.
