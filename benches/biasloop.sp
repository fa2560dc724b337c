wsq_bias vb loop gain, broken at the amplifier input on the replica drain
.include ../spice/wsq_core.sp
.include ../spice/wsq_bias.sp
.include ../spice/wsq_dac.sp

* SUPPLY AND ENABLE
vvdd vdd 0 {vdd}
vvss vss 0 0
ven ensrc 0 {vdd}
ren ensrc en 100

* MACRO ANALOG
* The squarer's and the replica's gate networks on vb are the loop's load.
xbias en en_int vb top bottom vcm ib_ota ib_boost bias_ok vdd vss wsq_bias
xcore in vb vcm sq rep vth ib_ota ib_boost vdd vss wsq_core
* Code 38, the trim at tt, where the booster's reference sits after a search
xdac top rep bottom vth vss vdd vdd vss vss vdd vdd vss wsq_dac
rin in 0 50
cvth vth 0 20f
cok bias_ok 0 5f
cen_int en_int 0 15f

* LOOP BREAK
* The replica drain reaches the loop only through the gate of the amplifier's input
* device, so the loop gain is the product of vb over a forced drain voltage and the drain
* voltage over a forced vb. Each forcing source is held off by 1 Tohm until its run.
vfdrain fdrain 0 dc 0 ac 0
rfdrain fdrain xbias.vdr 1e12
vfvb fvb 0 dc 0 ac 0
rfvb fvb vb 1e12

.control
set num_threads=1

* OPERATING POINT
op
let vdr0 = v(xbias.vdr)
let vb0 = v(vb)
set vdr_s = "$&vdr0"
set vb_s = "$&vb0"
echo "vb_op_v = $&vb0"
echo "vdr_op_v = $&vdr0"

* DRAIN FORCED
alter vfdrain dc = $vdr_s
alter vfdrain acmag = 1
alter rfdrain = 1e-3
ac dec 40 1k 10g
let a_amp = v(vb)/v(xbias.vdr)

* VB FORCED
alter vfdrain acmag = 0
alter rfdrain = 1e12
alter vfvb dc = $vb_s
alter vfvb acmag = 1
alter rfvb = 1e-3
ac dec 40 1k 10g
let a_rep = v(xbias.vdr)/v(vb)

* LOOP GAIN
* T is the loop gain with the sign taken out, so a stable loop starts near 0 degrees.
let loop = -ac1.a_amp * a_rep
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let dc_gain_db = loop_db[0]
echo "dc_gain_db = $&dc_gain_db"
let ugf = -1
meas ac ugf when loop_db=0 fall=1
if ugf > 0
  meas ac phase_ugf find loop_deg at=ugf
  let ugf_mhz = ugf/1e6
  let pm_deg = 180 + phase_ugf
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
end
.endc
.end
