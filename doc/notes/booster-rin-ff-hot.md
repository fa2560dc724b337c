# Booster too weak at ff_hot after R_L fell

The new load divider gives R_L of 11 kohm at ff_hot instead of 16 kohm. The booster's
R_in 300 mV above rest was 1.22 kohm there, over the tenth of R_L that the release
needs.

Fix: the PMOS output grew from w=160 to w=200 at l=0.7. R_in 300 mV above rest is
now 0.97 kohm at ff_hot (R_L / R_in = 11.3), and R_in at rest is still 26 times R_L
with a rest current of -84 nA.
