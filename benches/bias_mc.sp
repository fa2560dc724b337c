wsq_bias vb and string LSB in one mismatch sample
.include ../spice/wsq_core.sp
.include ../spice/wsq_bias.sp
.include ../spice/wsq_dac.sp

* SUPPLY AND ENABLE
vvdd vdd 0 {vdd}
vvss vss 0 0
ven ensrc 0 {vdd}
ren ensrc en 100

* MACRO ANALOG
xbias en en_int vb top bottom vcm ib_ota ib_boost bias_ok vdd vss wsq_bias
xcore in vb vcm sq rep vth ib_ota ib_boost vdd vss wsq_core
* Code 38, the trim at tt, where the booster's reference sits after a search
xdac top rep bottom vth vss vdd vdd vss vss vdd vdd vss wsq_dac
rin in 0 50
cvth vth 0 20f
cok bias_ok 0 5f
cen_int en_int 0 15f

* G'M PEAK REFERENCE
* Four M1 units, each its own instance and so its own draw, swept at M1's drain voltage.
* The sweep is a slow transient ramp, because a DC sweep solves the whole macro again
* with gmin stepping at every point. The ramp's capacitive current is constant, so it
* drops out of the second derivative.
vud ud 0 1
vug ug 0 pwl(0 0.5 100n 0.5 1.3u 1.1)
xmu1 ud ug 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu2 ud ug 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu3 ud ug 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu4 ud ug 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* OPERATING POINT
op
let vb_v = v(vb)
let vds = v(xcore.xsquarer.drain)
let lsb = 1000 * (v(top) - v(bottom)) / 64
let ok = v(bias_ok)
set vb_s = "$&vb_v"
set vds_s = "$&vds"
set lsb_s = "$&lsb"
set ok_s = "$&ok"

* PEAK OF G'M
alter vud dc = $vds_s
tran 1n 1.3u 100n 1n
linearize v(ug) i(vud)
let gm2 = deriv(deriv(-i(vud)))
let k = 25
let kmax = 25
let last = length(gm2) - 25
while k < last
  if gm2[k] > gm2[kmax]
    let kmax = k
  end
  let k = k + 1
end
let sweep = v(ug)
let vpeak_v = sweep[kmax]

* FIGURES
* Nothing is printed unless bias_ok is high at the operating point.
let vb_offset_mv = 1000 * ($vb_s - vpeak_v)
let vb_err_mv = abs(vb_offset_mv)
let lsb_mv = $lsb_s
echo "vpeak_v = $&vpeak_v"
echo "vb_v = $vb_s"
if $ok_s > 0.9
  echo "vb_offset_mv = $&vb_offset_mv"
  echo "vb_err_mv = $&vb_err_mv"
  echo "lsb_mv = $&lsb_mv"
end
.endc
.end
