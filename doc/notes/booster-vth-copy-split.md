# Booster's copy of vth off by up to 70 mV

The booster's PMOS diode now hangs from `pcopy`, a copy of `vth` made by an NMOS
follower and a matched NMOS diode with their sources on one node. In the first
version `pcopy` sat 44 mV above `vth` at tt and 70 mV above at ff_hot. The diode's
current is what is left of six 1.25 uA PMOS fingers after the 5 uA that the PMOS
diode takes, and the fingers, at a V_SD of about 0.8 V against 0.5 V in their own
diode, gave 8.1 uA. The NMOS diode then ran at twice the follower's current, in
moderate inversion.

Fix: the sixth finger is half width and the pair is w=8 l=1, in weak inversion.
`pcopy` now sits 15, 20 and 39 mV above `vth` at ss_cold, tt and ff_hot (bench
booster, schematic). The offset is common to every part at a corner, and R_p
(l = 18) was chosen with it in.
