.subckt wsq_booster sq ref ibias vdd vss

* BIAS MIRRORS
* 10 uA in, two 5 uA sources out
XMb1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbr pref ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbs pgate ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr1 pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr2 pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr3 pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr4 pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Four fingers for the source into ngate, because ngate sits 0.1 to 0.2 V under vdd at
* ss_cold and a single finger falls out of saturation there and starves the NMOS diode.
XMps1 ngate pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMps2 ngate pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMps3 ngate pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMps4 ngate pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS DIODE ON REF
* The output gate is taken I_B R_n below the diode's gate, so the output sits in
* weak inversion at rest and its R_in stays high until sq is well above ref.
XMnd ndrain ngate ref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrn ngate ndrain vss sky130_fd_pr__res_high_po w=0.35 l=80

* PMOS DIODE ON REF
* The diode sits in its own n-well tied to ref. With the well on vdd its threshold
* reaches 0.74 V at ss_cold and pgate leaves the 5 uA sink no headroom.
XMpd pdrain pgate ref ref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xrp pdrain pgate vss sky130_fd_pr__res_high_po w=0.35 l=40

* OUTPUTS ON SQ
XMno vdd ndrain sq vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* L = 0.7 for the PMOS output, because at L = 0.35 and ff_hot it leaks 1.8 uA with its
* gate at its source and R_in at rest falls to 22 kohm. W = 200 keeps R_in 300 mV above
* rest under a tenth of the 11 kohm R_L at ff_hot.
XMpo vss pdrain sq vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.7 ad=58 as=58 pd=400.58 ps=400.58
.ends wsq_booster
