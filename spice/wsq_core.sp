.include wsq_squarer.sp
.include wsq_replica.sp
.include wsq_ota.sp
.include wsq_booster.sp

.subckt wsq_core in vb vcm sq rep vth ib_ota ib_boost vdd vss
Xsquarer in vb vload sq vdd vss wsq_squarer
Xreplica vb vload rep vdd vss wsq_replica
Xota rep vcm vload ib_ota vdd vss wsq_ota
Xbooster sq bref vth ib_boost vdd vss wsq_booster

* BOOSTER REFERENCE
* The booster's NMOS diode takes the difference of a 5 uA source and a 5 uA sink, up
* to 1.4 uA at ss_cold. It sits on a divider of its own, because on vcm that current
* pulled the bias block's divider low. bref sits 62 mV under vdd/2 at ss_cold, which
* shifts only the NMOS half's onset.
Xbrt vdd brt vss sky130_fd_pr__res_high_po w=0.35 l=50
Xbrt2 brt bref vss sky130_fd_pr__res_high_po w=0.35 l=50
Xbrb bref brb vss sky130_fd_pr__res_high_po w=0.35 l=50
Xbrb2 brb vss vss sky130_fd_pr__res_high_po w=0.35 l=50
Xbrc bref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends wsq_core
