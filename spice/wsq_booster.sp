.subckt wsq_booster sq ref vth ibias vdd vss

* BIAS MIRRORS
* 10 uA in, 5 uA sinks and 1.25 uA PMOS fingers out
XMb1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbr pref ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbs pgate ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbn ref ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbf shift ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
XMpc1 pcopy pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpc2 pcopy pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpc3 pcopy pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpc4 pcopy pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpc5 pcopy pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpc6 pcopy pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COPY OF VTH
* A matched NMOS follower and diode at about 2.5 uA each, both sources on shift, so
* their drops cancel and pcopy follows vth while it sources the PMOS diode's 5 uA. vth
* is a string tap behind switches and drives only the follower's gate. The pair is NMOS
* because pcopy must follow vth up to code 63 at ss_cold, where vth plus a PMOS
* follower's V_SG leaves its source no headroom under 1.62 V. With vth 66 mV above
* vdd/2, pcopy sits 15 to 39 mV above it over the corners, because the sixth finger's
* half width only roughly balances the fingers' channel-length modulation. At code 60
* and ss_cold the gap shrinks to 1.5 mV.
XMf shift vth vdd vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMc pcopy pcopy shift vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpc pcopy vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* NMOS DIODE ON REF
* The output gate is taken I_B R_n below the diode's gate, so the output sits in
* weak inversion at rest and its R_in stays high until sq is well above ref.
XMnd ndrain ngate ref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrn ngate ndrain vss sky130_fd_pr__res_high_po w=0.35 l=80

* PMOS DIODE ON THE COPY OF VTH
* The diode sits in its own n-well tied to its source for headroom at ss_cold. R_p is
* shorter than R_n because vth already sits the trim margin above the quiet sq, so the
* onset follows each part's own quiet level. During the search the output conducts
* only where vth is near or under sq, and there it pulls sq toward vth. Its current
* grows with sq - vth, so sq - vth still rises as vth falls and a decision keeps its
* sign. With vth at the first tap above the quiet sq, sq sat at most 3.8 mV under its
* quiet level at plus and minus 3 sigma of offset, under one LSB (offset_corner at
* ss_cold and ff_hot), so the trim moves by at most one code.
XMpd pdrain pgate pcopy pcopy sky130_fd_pr__pfet_01v8_lvt w=16 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xrp pdrain pgate vss sky130_fd_pr__res_high_po w=0.35 l=18

* OUTPUTS ON SQ
XMno vdd ndrain sq vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* L = 0.7 for the PMOS output, because at L = 0.35 and ff_hot it leaks 1.8 uA with its
* gate at its source and R_in at rest falls to 22 kohm. W = 200 keeps R_in 300 mV above
* rest under a tenth of the 11 kohm R_L at ff_hot.
XMpo vss pdrain sq vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.7 ad=58 as=58 pd=400.58 ps=400.58
.ends wsq_booster
