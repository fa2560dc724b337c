.subckt wsq_replica vb vload rep vdd vss

* GATE BIAS
* Every part is half the squarer or two of its units in series, so the gate, diode and
* mirror filters have the squarer's time constants and rep follows sq on a supply step.
Xrb1 vb rb vss sky130_fd_pr__res_high_po w=0.35 l=15.5
Xrb2 rb gate vss sky130_fd_pr__res_high_po w=0.35 l=15.5
Xcin gate vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5

* SQUARING DEVICE
XMq1 drain gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMq2 drain gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS DIODE
XMd1 drain drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd2 drain drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd3 drain drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd4 drain drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DIODE NODE FILTER
Xcd drain vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* MIRROR GATE FILTER
* twice the squarer's R_f into half its gate capacitance
Xrf1 drain rf vss sky130_fd_pr__res_high_po w=0.35 l=10.5
Xrf2 rf mgate vss sky130_fd_pr__res_high_po w=0.35 l=10.5

* MIRROR OUTPUT
XMo1 rep mgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo2 rep mgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SINK
XMs1 rep vload vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2 rep vload vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOAD DIVIDER
* two squarer load units in series each side, 2 R_L Thevenin
Xlt1 vdd lt vss sky130_fd_pr__res_high_po w=1.41 l=105
Xlt2 lt rep vss sky130_fd_pr__res_high_po w=1.41 l=105
Xlb1 rep lb vss sky130_fd_pr__res_high_po w=1.41 l=105
Xlb2 lb vss vss sky130_fd_pr__res_high_po w=1.41 l=105
.ends wsq_replica
