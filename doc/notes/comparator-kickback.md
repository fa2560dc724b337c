# Comparator kickback and unequal sources

The comparator bench found no decision. sq moved by about 100 mV at each clock
edge and the comparator always decided the same way.

Cause: the lvt input pair takes about 2 fC from each gate as the tail and drains
fall. sq has about 125 fF behind 15 kohm and vth only about 45 fF behind the
string, so vth dipped three times further and won the decision.

Fix: both gates sit behind 20 kohm of res_high_po with 7 fF of MIM, and a
half-width device driven by the inverted drain gives the charge back. Kickback
on sq fell to 4.3 mV at tt and 6.3 mV at ff_hot (budget 3 mV).

At ss_cold with 0.81 V common mode a single decision after gated edges did not
finish within the 1 ns high phase, even at 10 mV overdrive. The comparator was
then rebuilt behind PMOS level shifters, without the cancellation devices (note
*Comparator too slow at the low common mode at ss_cold*), and kickback fell under
3 mV at every corner.
