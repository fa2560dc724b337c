Squarer gain, steps, ripple, supply step and timing
.include ../spice/wsq_core.sp

.param fc=2.5e9
.param fslow=250e6

* SUPPLIES AND BIAS
* vdd steps by 10 mV at 700 ns. vcm follows at half, as the bias block's divider does.
Vdd vdd 0 pwl(0 {vdd} 700n {vdd} 701n {vdd+0.01})
Evcm vcm 0 vdd 0 0.5
Vb vb 0 0.8
Iota vdd ibo 10u
Iboost vdd ibb 10u

* INPUT
* bursts of 150, 50 and 400 mV peak at fc with 1 ns edges, then 150 mV at fslow
Venv env 0 pwl(0 0 100n 0 101n 0.15 160n 0.15 161n 0 260n 0 261n 0.05 320n 0.05 321n 0 420n 0 421n 0.4 480n 0.4 481n 0)
Vslow envslow 0 pwl(0 0 560n 0 561n 0.15 620n 0.15 621n 0)
Bcarrier car 0 v=v(env)*sin(6.283185307*fc*time) + v(envslow)*sin(6.283185307*fslow*time)
Vac src car dc 0 ac 1
Rsource src in 50

Xcore in vb vcm sq rep vth ibo ibb vdd 0 wsq_core

* TRIMMED THRESHOLD
* The string at the trim of a part without offset, 13 LSB (66 mV at tt) above rep, with
* the string's output resistance.
Vmargin vth_tap rep 66m
Rvth vth_tap vth 5k

* LOADS
* comparator input and route on sq, string and tree stand-in on rep
Csq sq 0 15f
Crep rep 0 250f
Isq 0 sq dc 0 ac 0

* UNIT DEVICE FOR THE G'M PEAK
XMunit ud ug 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vud ud 0 1.0
Vug ug 0 0.8

.control
set num_threads=1
save v(ug) v(sq) v(rep) v(xcore.xsquarer.drain) v(xcore.xsquarer.gate) i(Vud) v(in) i(Vdd)
save @m.xcore.xsquarer.xmq1.msky130_fd_pr__nfet_01v8[id]

* G'M PEAK AT THE SQUARER'S VDS
* The drain moves with vb, so the peak is found twice, the second time at the
* drain voltage that the first peak gives.
repeat 2
  op
  let vds = v(xcore.xsquarer.drain)
  set vds_s = "$&vds"
  alter Vud dc = $vds_s
  dc Vug 0.5 1.1 1m
  let gm2 = deriv(deriv(-i(Vud)))
  let k = 10
  let kmax = 10
  let top = length(gm2) - 10
  while k < top
    if gm2[k] > gm2[kmax]
      let kmax = k
    end
    let k = k + 1
  end
  let sweep = v(ug)
  let vbpeak = sweep[kmax]
  set vb_s = "$&vbpeak"
  alter Vb dc = $vb_s
end
let vb_peak_v = $vb_s
let vds_v = $vds_s
echo "vds_v = $&vds_v"
echo "vb_peak_v = $&vb_peak_v"

* SMALL-SIGNAL GAIN AND GATE COUPLING
ac dec 20 100k 10g
let gain = abs(v(sq)/v(xcore.xsquarer.gate))
let coupling = abs(v(xcore.xsquarer.gate)/v(in))
meas ac gain_dc find gain at=1e6
meas ac gate_ac find coupling at=2.5e9
let f_gate = 0
meas ac f_gate when coupling=0.7071 rise=1
if f_gate > 0
  let tau_gate_ns = 1e9/(2*pi*f_gate)
  echo "tau_gate_ns = $&tau_gate_ns"
end
echo "gain_dc = $&gain_dc"
echo "gate_ac = $&gate_ac"

* OUTPUT IMPEDANCE OF SQ
* R from the low-frequency impedance, C from the admittance at 100 MHz. C holds the
* 15 fF of Csq.
alter Vac acmag = 0
alter Isq acmag = 1
ac dec 20 100k 1g
let zsq = v(sq)
let zre = real(zsq)
let yim = imag(1/zsq)
meas ac rsq find zre at=1e6
meas ac ysq_im find yim at=1e8
let r_sq_kohm = rsq/1000
let c_sq_ff = 1e15*ysq_im/(2*pi*1e8)
echo "r_sq_kohm = $&r_sq_kohm"
echo "c_sq_ff = $&c_sq_ff"

* BURSTS AND SUPPLY STEP
tran 10p 820n 0 10p
meas tran sq_rest avg v(sq) from=60n to=100n
meas tran rep_rest avg v(rep) from=60n to=100n
meas tran sq150 avg v(sq) from=140n to=160n
meas tran sq150_max max v(sq) from=140n to=160n
meas tran sq150_min min v(sq) from=140n to=160n
meas tran sq50 avg v(sq) from=300n to=320n
meas tran sq400 avg v(sq) from=460n to=480n
meas tran sq150_slow avg v(sq) from=600n to=620n
meas tran sq_rest2 avg v(sq) from=520n to=560n
meas tran gate_max max v(xcore.xsquarer.gate) from=140n to=160n
meas tran gate_min min v(xcore.xsquarer.gate) from=140n to=160n
meas tran in_max max v(in) from=140n to=160n
meas tran in_min min v(in) from=140n to=160n
meas tran dr_max max v(xcore.xsquarer.drain) from=140n to=160n
meas tran dr_min min v(xcore.xsquarer.drain) from=140n to=160n
meas tran idd avg i(Vdd) from=60n to=100n
let thr = sq_rest + 0.075
let t150 = 0
let t400 = 0
meas tran t150 when v(sq)=thr rise=1 from=100n to=160n
meas tran t400 when v(sq)=thr fall=1 from=481n to=540n
let sq_minus_rep_mv = 1000*(sq_rest - rep_rest)
let step150_mv = 1000*(sq150 - sq_rest)
let step50_mv = 1000*(sq50 - sq_rest)
let step400_mv = 1000*(sq400 - sq_rest)
let step150_slow_mv = 1000*(sq150_slow - sq_rest2)
let slow_over_fast = step150_slow_mv/step150_mv

* SQUARING AT FC AGAINST FSLOW
* The step in M1's mean current shows the device alone. The step on sq also
* holds the diode node, which is filtered less at fslow.
let id1 = @m.xcore.xsquarer.xmq1.msky130_fd_pr__nfet_01v8[id]
meas tran id_rest avg id1 from=60n to=100n
meas tran id150 avg id1 from=140n to=160n
meas tran id_rest2 avg id1 from=520n to=560n
meas tran id150_slow avg id1 from=600n to=620n
let m1_step_ua = 1e6*(id150 - id_rest)
let m1_step_slow_ua = 1e6*(id150_slow - id_rest2)
let m1_slow_over_fast = m1_step_slow_ua/m1_step_ua
let carrier_mv = 1000*(sq150_max - sq150_min)/2
let t_rise_ns = 1e9*(t150 - 100.5e-9)
let t_fall_ns = 1e9*(t400 - 480.5e-9)
let i_supply_ua = -1e6*idd
let sq_rest_v = sq_rest
let gate_ratio = (gate_max - gate_min)/(in_max - in_min)
let drain_ripple_mv = 1000*(dr_max - dr_min)/2

* SUPPLY STEP
* sq - rep before the step, its largest excursion after it, 20 ns after it and where it
* has settled. The first few ns follow the 250 fF on rep, which sq does not carry.
let diff = v(sq) - v(rep)
meas tran diff_pre avg diff from=680n to=700n
meas tran diff_max max diff from=700n to=820n
meas tran diff_min min diff from=700n to=820n
meas tran diff_20 find diff at=720n
meas tran diff_end avg diff from=800n to=820n
let vdd_step_20ns_mv = 1000*(diff_20 - diff_pre)
let vdd_step_peak_mv = 1000*max(abs(diff_max - diff_pre), abs(diff_min - diff_pre))
let vdd_step_end_mv = 1000*(diff_end - diff_pre)

echo "sq_rest_v = $&sq_rest_v"
echo "gate_ratio = $&gate_ratio"
echo "drain_ripple_mv = $&drain_ripple_mv"
echo "sq_minus_rep_mv = $&sq_minus_rep_mv"
echo "step50_mv = $&step50_mv"
echo "step150_mv = $&step150_mv"
echo "step400_mv = $&step400_mv"
echo "step150_slow_mv = $&step150_slow_mv"
echo "slow_over_fast = $&slow_over_fast"
echo "m1_step_ua = $&m1_step_ua"
echo "m1_step_slow_ua = $&m1_step_slow_ua"
echo "m1_slow_over_fast = $&m1_slow_over_fast"
echo "carrier_mv = $&carrier_mv"
if t150 > 0
  echo "t_rise_ns = $&t_rise_ns"
end
if t400 > 0
  echo "t_fall_ns = $&t_fall_ns"
end
echo "vdd_step_peak_mv = $&vdd_step_peak_mv"
echo "vdd_step_20ns_mv = $&vdd_step_20ns_mv"
echo "vdd_step_end_mv = $&vdd_step_end_mv"
echo "i_supply_ua = $&i_supply_ua"
.endc
.end
