wsq_bias start-up on a slow supply ramp, from vb forced to each rail, and after a rise of en
.include ../spice/wsq_core.sp
.include ../spice/wsq_bias.sp
.include ../spice/wsq_dac.sp

.param tramp=1m tforce=1n vforce=0 force_on=0 en_step=0 ten=2m

* SUPPLY AND ENABLE
* en follows the supply unless a run asks for a step, so the bias starts unaided as the
* supply ramps.
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vvss vss 0 0
ven ensrc 0 pwl(0 0 {tramp} {vdd*(1-en_step)} {ten} {vdd*(1-en_step)} {ten+100p} {vdd})
ren ensrc en 100

* FORCED VB
* A bench switch holds vb at vforce until tforce, then lets go.
vforce force 0 {vforce}
vctl ctl 0 pwl(0 {force_on} {tforce} {force_on} {tforce+1n} 0)
sforce vb force ctl 0 forcesw
.model forcesw sw vt=0.5 vh=0.1 ron=10 roff=1e12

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
* Four M1 units, each its own instance, swept at M1's drain voltage after the run.
vud ud 0 1
vug ug 0 0.8
xmu1 ud ug 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu2 ud ug 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu3 ud ug 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu4 ud ug 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* KLU took 72 s against 94 s for the default solver at tt, with the same figures
* but the supply trip, 0.2 mV apart.
.options klu

.control
set num_threads=1
save v(vb) v(vdd) v(bias_ok) v(en) v(xcore.xsquarer.drain) i(vud) v(ug)

* RAMP
tran 1n 1.05m 0 500n uic
meas tran t_ok when v(bias_ok)=0.7 rise=1
let ramp_ok = 0
if t_ok > 0
  let ramp_ok = 1
end
meas tran trip find v(vdd) at=t_ok
meas tran vb_ramp find v(vb) at=1.04m
meas tran vds find v(xcore.xsquarer.drain) at=1.04m
set trip_val = "$&trip"
set ramp_val = "$&vb_ramp"
set vds_val = "$&vds"
set ok_val = "$&ramp_ok"
meas tran vdd_end find v(vdd) at=1.04m
set vdd_val = "$&vdd_end"

* FROM VB AT 0
alterparam tramp=10n
alterparam tforce=100n
alterparam force_on=1
alterparam vforce=0
reset
tran 1n 3u 0 5n
meas tran vb_zero find v(vb) at=2.9u
set zero_val = "$&vb_zero"

* FROM VB AT VDD
alterparam vforce=$vdd_val
reset
tran 1n 3u 0 5n
meas tran vb_full find v(vb) at=2.9u
set full_val = "$&vb_full"

* AFTER A RISE OF EN
* The supply is up and en has been low for 1 us. The settling time is the last time
* that vb is more than 5 mV from its value 2 us after en.
alterparam force_on=0
alterparam en_step=1
alterparam ten=1u
reset
tran 0.2n 3u 0 1n
meas tran vb_end find v(vb) at=3u
let vb_t = v(vb)
let t_axis = time
let n_last = length(t_axis) - 1
let k = n_last
let settle_idx = -1
while k > 0
  if abs(vb_t[k] - vb_end) > 5m
    let settle_idx = k
    let k = 0
  end
  let k = k - 1
end
let t_settle_ns = -1
if settle_idx >= 0
  let t_settle_ns = (t_axis[settle_idx] - 1u) * 1e9
end
set settle_val = "$&t_settle_ns"

* PEAK OF G'M
alter vud dc = $vds_val
dc vug 0.5 1.1 1m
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
let vpeak = sweep[kmax]

* FIGURES
let err_ramp = 1000 * ($ramp_val - vpeak)
let err_zero = 1000 * ($zero_val - vpeak)
let err_full = 1000 * ($full_val - vpeak)
let worst = abs(err_ramp)
if abs(err_zero) > worst
  let worst = abs(err_zero)
end
if abs(err_full) > worst
  let worst = abs(err_full)
end
let vpeak_v = vpeak
let supply_trip_v = $trip_val
let vb_settle_ns = $settle_val
echo "vpeak_v = $&vpeak_v"
echo "vb_ramp_err_mv = $&err_ramp"
echo "vb_zero_err_mv = $&err_zero"
echo "vb_full_err_mv = $&err_full"
if vb_settle_ns > 0
  echo "vb_settle_ns = $&vb_settle_ns"
end
if $ok_val > 0
  echo "supply_trip_v = $&supply_trip_v"
  echo "vb_err_mv = $&worst"
end
.endc
.end
