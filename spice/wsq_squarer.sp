.subckt wsq_squarer in vb vload sq vdd vss

* INPUT COUPLING
* C_in is two 320 fF units against about 20 fF of gate, so the gate keeps 97% of the pin
* at 2.5 GHz. R_b is short to keep R_b C_in under 15 ns with res and cap high at 105 C.
Xcin1 in gate sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
Xcin2 in gate sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
Xrb vb gate vss sky130_fd_pr__res_high_po w=0.35 l=15.5

* SQUARING DEVICE
* Four units at the g'm peak. L = 0.25 matches them to the replica's units to about 7 mV.
* For a 150 mV burst the step in M1's mean current at 2.5 GHz is 2.5 to 3.5% above the
* one at 250 MHz at every corner and crossing run, so the longer channel costs no squaring
* at the carrier. The step on sq at 250 MHz is only 73 to 82% of the one at 2.5 GHz,
* because C_d filters the diode node less there.
XMq1 drain gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMq2 drain gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMq3 drain gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMq4 drain gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS DIODE
* two fingers per unit, the drain voltage that the bias block copies
XMd1 drain drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd2 drain drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd3 drain drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd4 drain drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd5 drain drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd6 drain drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd7 drain drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd8 drain drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DIODE NODE FILTER
* The carrier current is averaged on the diode's drain before the diode's square-root
* law acts on it. Without C_d the step falls because the mirror-gate filter averages a nearly
* linear voltage.
Xcd1 drain vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xcd2 drain vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* MIRROR GATE FILTER
* R_f works into the mirror's own gates. A MIM here as well cost 0.7 ns of rise on the
* extracted core for a carrier that C_d already holds well under 5 mV.
Xrf drain mgate vss sky130_fd_pr__res_high_po w=0.35 l=10.5

* MIRROR OUTPUT
* half of M1's current
XMo1 sq mgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo2 sq mgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo3 sq mgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo4 sq mgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SINK
* long L keeps gm/Id near 5 for a modest servo loop gain
XMs1 sq vload vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2 sq vload vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3 sq vload vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs4 sq vload vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOAD DIVIDER
* one unit each side, Thevenin vdd/2 and R_L of 12.2 kohm. The gate-to-sq gain near 5
* keeps the quiet sq within about 30 mV sigma of rep under mismatch.
Xlt vdd sq vss sky130_fd_pr__res_high_po w=1.41 l=105
Xlb sq vss vss sky130_fd_pr__res_high_po w=1.41 l=105
.ends wsq_squarer
