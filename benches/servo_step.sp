* wensquelch replica servo: 15 mV step on vcm through the core, with the real bias and the macro's load on rep
.include ../spice/wsq_core.sp
.include ../spice/wsq_bias.sp
.include ../spice/wsq_dac.sp
.include ../spice/wsq_comp.sp

.param vstep=15m t_step=800n

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
vss vss 0 0
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_src en 100

* VCM STEP
* A source in series breaks the vcm line between the bias and the core.
xbias en en_int vb top bottom vcm_bias ib_ota ib_boost bias_ok vdd vss wsq_bias
vcm_step vcm vcm_bias pwl(0 0 {t_step} 0 {t_step+100p} {vstep})

* CORE ON A QUIET INPUT
xcore in vb vcm sq rep vth ib_ota ib_boost vdd vss wsq_core
rin in 0 50

* STRING, TREE AND COMPARATOR ON REP
* Code 38, the trim at tt. The comparator's clock is held low, so it loads vth and sq
* with its input capacitance and puts no kickback on rep.
xdac top rep bottom vth vss vdd vdd vss vss vdd vdd vss wsq_dac
xcomp sq vth clk cmp_en clr cmp vdd vss wsq_comp
vclk clk 0 0
vcmp_en cmp_en 0 0
vclr clr 0 0

* TOP-LEVEL ROUTES
* as in the macro
csq sq vss 12f
cvth vth vss 8f
crep rep vss 20f
ctop top vss 8f
cbottom bottom vss 8f
cvb vb vss 10f
cvcm vcm vss 10f
cen_int en_int vss 15f
cok bias_ok vss 5f

* KLU took 49 s against 66 s for the default solver at tt, with the same figures.
.options klu

.control
set num_threads=1
save v(rep)

* Free steps up to 590 ns and again from 1200 ns, 50 ps at most in between. The tail
* to 2.8 us is slow, so free steps hold it well, and its last 100 ns give the final
* value. ngspice reads nostepsizelimit again at resume.
set nostepsizelimit
stop when time > 590n
tran 50p 2800n
unset nostepsizelimit
delete all
stop when time > 1200n
resume
set nostepsizelimit
delete all
resume

meas tran rep_drift_a avg v(rep) from=600n to=700n
meas tran rep_before avg v(rep) from=700n to=800n
meas tran rep_after avg v(rep) from=2700n to=2800n
meas tran rep_peak max v(rep) from=800n to=2800n
let step = rep_after - rep_before
let step_mv = 1000 * step
let drift_mv = 1000 * abs(rep_before - rep_drift_a)
echo "rep_step_mv = $&step_mv"
echo "rep_drift_mv = $&drift_mv"

* SETTLING
* The band is 2 mV, half the smallest LSB over the corners. The settling time is the
* last time after the step that rep lies outside it.
let rep_t = v(rep)
let t_axis = time
let k = length(t_axis) - 1
let settle_idx = -1
while k > 0
  if abs(rep_t[k] - rep_after) > 2m
    let settle_idx = k
    let k = 0
  end
  let k = k - 1
end
if step_mv > 5
  let overshoot_pct = 100 * (rep_peak - rep_after) / step
  echo "overshoot_pct = $&overshoot_pct"
  if settle_idx >= 0
    let t_settle_ns = (t_axis[settle_idx] - 800n) * 1e9
    echo "t_settle_ns = $&t_settle_ns"
  end
end
.endc
.end
