# Squaring loss at the PMOS diode

The PMOS diode that takes M1's current converts it to a voltage by roughly a square
root. If the diode node followed the carrier, R_f and C_f would average a nearly
linear voltage and much of the squared step would be lost.

The squarer carries C_d (cap_mim_m3_1, 11 um by 11 um) on the diode's drain, ahead of
R_f. We ran the squarer bench at tt with and without it, on the netlist of that bench
(load R_L of 18 kohm, vb at the g'm peak, 0.823 V):

| | with C_d | without C_d |
|---|---|---|
| 150 mV step on sq | 155.6 mV | 150.8 mV |
| 50 mV step on sq | 22.9 mV | 22.0 mV |
| carrier on the diode node | 17.9 mV | 47.5 mV |
| carrier on sq | 0.18 mV | 0.46 mV |

The loss without C_d is about 3%, far below the 60% that a fast diode node would give,
because the gates of the diode and the mirror (twelve w=4 l=1 devices) already hold
the node. C_d stays, since it keeps the carrier on the diode node near 20 mV and
lowers the carrier on sq. Only tt was run.

The core has since been resized, and C_d is now two 8 um by 8 um units on four w=2
l=0.25 units. C_f is gone, so R_f works into the mirror's gates alone.
