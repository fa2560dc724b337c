Replica servo loop gain, Tian probe in vload
.include ../spice/wsq_squarer.sp
.include ../spice/wsq_replica.sp
.include ../spice/wsq_ota.sp
.include ../spice/wsq_booster.sp
.include ../spice/wsq_dac.sp
.include ../spice/wsq_comp.sp

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vb vb 0 0.8
Iota vdd ibo 10u
Iboost vdd ibb 10u
Itop 0 top dc 8u
Ibottom bottom 0 dc 8u

* QUIET INPUT
Vin src 0 0
Rsource src in 50

* CORE WITH THE PROBE
* The blocks are wired as in wsq_core, except that vload is split at the OTA output so
* the probe can sit there. Keep the two netlists in step.
Xsquarer in vb vload sq vdd 0 wsq_squarer
Xreplica vb vload rep vdd 0 wsq_replica
Xota rep vcm vdrive ibo vdd 0 wsq_ota
Xbooster sq bref vth ibb vdd 0 wsq_booster
Xbrt vdd brt 0 sky130_fd_pr__res_high_po w=0.35 l=50
Xbrt2 brt bref 0 sky130_fd_pr__res_high_po w=0.35 l=50
Xbrb bref brb 0 sky130_fd_pr__res_high_po w=0.35 l=50
Xbrb2 brb 0 0 sky130_fd_pr__res_high_po w=0.35 l=50
Xbrc bref 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Cw_vload vload 0 10f
Cw_bref bref 0 4f
Vprobe vdrive vload dc 0 ac 0
Iprobe 0 vdrive dc 0 ac 0

* STRING AND COMPARATOR ON REP
* Code 38, the trim at tt, where the booster's reference sits after a search. The clock
* is held low for the operating point, which leaves
* the StrongARM in reset with its input pair as the load.
Xdac top rep bottom vth code0 code1 code2 code3 code4 code5 vdd 0 wsq_dac
Vcode0 code0 0 0
Vcode1 code1 0 {vdd}
Vcode2 code2 0 {vdd}
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 {vdd}
Xcomp sq vth clk cmp_en 0 q vdd 0 wsq_comp
Vclk clk 0 0
Vcmp_en cmp_en 0 {vdd}

* TOP-LEVEL ROUTES
Csq sq 0 12f
Cvth vth 0 8f
Crep rep 0 20f
Ctop top 0 8f
Cbottom bottom 0 8f
Cvb vb 0 10f
Cvcm vcm 0 10f

* UNIT DEVICE FOR THE G'M PEAK
XMunit ud ug 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vud ud 0 1.0
Vug ug 0 0.8

.control
set num_threads=1
save v(ug) i(Vud) v(xsquarer.drain) v(vdrive) i(Vprobe) v(rep) v(vload)

* G'M PEAK AT THE SQUARER'S VDS
* Every point of a sweep on this netlist needs gmin stepping, so the sweep is one pass at
* 2 mV, at the drain voltage that the preset vb gives. The squarer bench resolves 1 mV.
op
let vds = v(xsquarer.drain)
set vds_s = "$&vds"
alter Vud dc = $vds_s
dc Vug 0.66 1.0 2m
let gm2 = deriv(deriv(-i(Vud)))
let k = 5
let kmax = 5
let top = length(gm2) - 5
while k < top
  if gm2[k] > gm2[kmax]
    let kmax = k
  end
  let k = k + 1
end
let sweep = v(ug)
let vb_peak_v = sweep[kmax]
echo "vb_peak_v = $&vb_peak_v"
alter Vb dc = vb_peak_v

* OPERATING POINT
op
let rep_v = v(rep)
let vload_v = v(vload)
echo "rep_v = $&rep_v"
echo "vload_v = $&vload_v"

* VOLTAGE AND CURRENT INJECTION
* Earlier plots are dropped so that the two runs are named ac1 and ac2.
destroy all
alter Vprobe acmag = 1
alter Iprobe acmag = 0
ac dec 40 1k 10g
alter Vprobe acmag = 0
alter Iprobe acmag = 1
ac dec 40 1k 10g
let iv = ac1.vprobe#branch
let vv = ac1.vdrive
let ii = ac2.vprobe#branch
let vi = ac2.vdrive

* TIAN'S FORMULA
* T is the loop gain with the sign taken out, so a stable loop starts near 0 degrees.
let loop = (2*(iv*vi - vv*ii) + vv + ii)/(2*(vv*ii - iv*vi) - vv - ii + 1)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let dc_gain_db = loop_db[0]
echo "dc_gain_db = $&dc_gain_db"
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_ugf
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
