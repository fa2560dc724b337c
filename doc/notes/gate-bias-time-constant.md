# Gate bias time constant at the hot crossing

With C_in at 640 fF for the larger units and R_b at w=0.35 l=18, R_b C_in measured
from the AC corner of the input coupling was 14.2 ns at ss_cold and 16.3 ns at ff,
105 C and 1.62 V with res and cap high, over the 15 ns limit. res_high_po and the
MIM capacitor are both at their high end there.

Fix: R_b is l=15.5 (about 16 kohm), and the replica's R_b is two such units in
series against half the capacitor. R_b C_in is now 8.1 to 14.1 ns over the corners
and crossings run, and the gate still keeps 97% of the pin at 2.5 GHz.
