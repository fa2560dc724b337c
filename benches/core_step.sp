wsq_core step and rise on sq for a 150 mV burst, recovery after a 400 mV burst
.include ../spice/wsq_core.sp
.include ../spice/wsq_dac.sp

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vb vb 0 0.8
iota vdd ibo 10u
iboost vdd ibb 10u

* INPUT
venv env 0 pwl(0 0 100n 0 101n 0.15 160n 0.15 161n 0 260n 0 261n 0.4 300n 0.4 301n 0)
bline line 0 v = 2 * v(env) * sin(6.283185307e9 * 2.5 * time)
rline line in 50
rterm in 0 50

xcore in vb vcm sq rep vth ibo ibb vdd 0 wsq_core

* LOADS
* The comparator's input and its route on sq, the string at code 38 (the trim at tt)
* on rep and on the booster's reference.
csq sq 0 15f
xdac top rep bottom vth 0 vdd vdd 0 0 vdd vdd 0 wsq_dac
itop 0 top 8u
ibottom bottom 0 8u
cvth vth 0 10f

* G'M PEAK OF ONE UNIT
* Swept at the drain voltage that the squarer's PMOS diode leaves, about vdd - 0.8 V.
* The gate is ramped 1 mV/ns in a transient, because a DC sweep of the whole extracted
* core needed gmin stepping at every point. Each step starts from the last, and the
* ramp's constant capacitive current drops out of the second derivative. The ramp runs
* at reltol 1e-6, because at the default the second derivative is too noisy to place
* the peak to 1 mV.
vud ud 0 1
vug ug 0 pwl(0 0.5 600n 1.1)
xunit ud ug 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(vdd) i(vud) v(ug)
op
let vds = v(vdd) - 0.8
set vds_value = "$&vds"
alter vud dc = $vds_value
option reltol=1e-6
tran 1n 600n 0 1n
option reltol=1e-3
linearize i(vud) v(ug)
let gm2 = deriv(deriv(-i(vud)))
let k = 10
let kmax = 10
let last = length(gm2) - 10
while k < last
  if gm2[k] > gm2[kmax]
    let kmax = k
  end
  let k = k + 1
end
let sweep = v(ug)
let peak = sweep[kmax]
set peak_value = "$&peak"
alter vb dc = $peak_value

save v(sq) v(rep)
tran 10p 400n 0 10p
meas tran sq_rest avg v(sq) from=60n to=100n
meas tran sq_150 avg v(sq) from=140n to=160n
meas tran sq_400 avg v(sq) from=280n to=300n
let rise_level = sq_rest + 0.07
meas tran t_up when v(sq)=$&rise_level rise=1 from=100n to=160n
let level = sq_rest + 0.05
meas tran t_back when v(sq)=$&level fall=1 from=300.5n to=400n
let step150_mv = 1000 * (sq_150 - sq_rest)
let step400_mv = 1000 * (sq_400 - sq_rest)
let recovery_ns = 1e9 * (t_back - 300.5e-9)
let rise_ns = 1e9 * (t_up - 100.5e-9)
let vb_peak_v = $peak_value
echo "vb_peak_v = $&vb_peak_v"
echo "step150_mv = $&step150_mv"
echo "step400_mv = $&step400_mv"
echo "rise_ns = $&rise_ns"
if recovery_ns > 0
  echo "recovery_ns = $&recovery_ns"
end
.endc
.end
