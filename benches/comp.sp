wsq_comp decision time over the common-mode span, kickback, ripple, current, hold, clear and offset
.include ../spice/wsq_comp.sp
.include ../spice/wsq_dac.sp

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* THRESHOLD
* The string sits at code 56, 36 units above rep, so vth has the string and the tree
* behind it. rep is placed so that the unloaded copy of vth sits at 0.95 V until 30.4 ns,
* at 0.67 V until 86.4 ns and at vdd/2 for the ramp. The high end comes first because
* the followers settle slowly on a rise of the common mode. vshift is set to the string's
* drop from rep to vth after an operating point, before the transient. xdac_ref is the
* unloaded copy that ripple is measured against.
vshift shift 0 dc 0.18
brep rep 0 v = (time < 30.4e-9 ? 0.95 : (time < 86.4e-9 ? 0.67 : v(vdd) / 2)) - v(shift)
itop 0 top dc 8u
ibottom bottom 0 dc 8u
itop_ref 0 top_ref dc 8u
ibottom_ref bottom_ref 0 dc 8u
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 {vdd}
vcode4 code4 0 {vdd}
vcode5 code5 0 {vdd}
xdac top rep bottom vth code0 code1 code2 code3 code4 code5 vdd vss wsq_dac
xdac_ref top_ref rep bottom_ref vth_ref code0 code1 code2 code3 code4 code5 vdd vss wsq_dac
cvth vth 0 8f
cvth_ref vth_ref 0 8f

* SQUARER OUTPUT
* inp follows the unloaded vth with a set difference. Steps fall in the low clock phase
* and each is followed by four gated edges, so that the 1.9 ns source settles before
* the edge that is timed. From 88 ns a 0.5 mV per cycle ramp from -10 to 10 mV finds
* the offset, which is 1 to 2.2 mV at the corners without mismatch.
vdelta delta 0 pwl(0 5m 10.3n 5m 10.35n -5m 20.3n -5m 20.35n 5m 50.3n 5m 50.35n -5m
+ 60.3n -5m 60.35n 5m 88.3n 5m 88.35n -10m 168.35n 10m)
bsource source 0 v = v(vth_ref) + v(delta)

* 15 kohm and 113 fF are the squarer and booster output found by an AC run of wsq_core
* at tt; 12 fF is the route. The copy without a comparator is the reference for kickback.
rsq source inp 15k
csq inp 0 125f
rsq_ref source inp_ref 15k
csq_ref inp_ref 0 125f

* CLOCK, ENABLE AND CLEAR
* Rising edges at 1, 3, 5 ns and on. cmp_en falls 150 ps after an edge and rises 150 ps
* after the edge four cycles later, so edges 11 to 17, 21 to 27, 51 to 57 and 61 to 67
* are gated off. From 69 ns it stays low but for edges 75 and 77, which are taken with
* clr high and inp above vth, and from 85 ns it is high for every edge.
vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
rclock clock_source clk 50
ven cmp_en 0 pwl(0 {vdd} 9.15n {vdd} 9.25n 0 17.15n 0 17.25n {vdd}
+ 19.15n {vdd} 19.25n 0 27.15n 0 27.25n {vdd} 49.15n {vdd} 49.25n 0 57.15n 0 57.25n {vdd}
+ 59.15n {vdd} 59.25n 0 67.15n 0 67.25n {vdd} 69.15n {vdd} 69.25n 0 73.15n 0 73.25n {vdd}
+ 77.15n {vdd} 77.25n 0 83.15n 0 83.25n {vdd})
vclr clr 0 pwl(0 0 71.15n 0 71.25n {vdd} 79.15n {vdd} 79.25n 0)

xcomp inp vth clk cmp_en clr q vdd vss wsq_comp
* Route and one logic input
cq q 0 8f

.tran 5p 170n 0 10p
.save v(vdd) v(rep) v(inp) v(inp_ref) v(vth) v(vth_ref) v(delta) v(clk) v(clr) v(q) i(vvdd)

.control
set num_threads=1
op
let string_drop = v(vth_ref) - v(rep)
alter vshift dc = $&string_drop
run
let half = v(vdd)[0] / 2
let high = 2 * half

* COMMON MODE
let cm_low = -1
let cm_high = -1
meas tran cm_high find v(vth_ref) at=18n
meas tran cm_low find v(vth_ref) at=58n
if cm_low gt 0 and cm_high gt 0
  echo "cm_low_v = $&cm_low"
  echo "cm_high_v = $&cm_high"
end

* DECISION TIME
* Edges at 19 and 59 ns with inp 5 mV low, 29 and 69 ns with it 5 mV high, at the high
* end of the span and then at the low end. Each follows four gated edges with q holding
* the other decision, and each is checked to land within the high phase.
let edge_time = vector(4)
let edge_time[0] = 19n
let edge_time[1] = 29n
let edge_time[2] = 59n
let edge_time[3] = 69n
let delay = vector(4)
let valid = 1
let index = 0
while index < 4
  let start = edge_time[index] - 0.2n
  let stop = edge_time[index] + 0.95n
  let t_clock = -1
  let t_q = -1
  meas tran t_clock when v(clk)=$&half rise=1 from=$&start to=$&stop
  if index eq 0 or index eq 2
    meas tran t_q when v(q)=$&half fall=1 from=$&start to=$&stop
  else
    meas tran t_q when v(q)=$&half rise=1 from=$&start to=$&stop
  end
  if t_clock lt 0 or t_q lt t_clock
    let valid = 0
  end
  let delay[index] = (t_q - t_clock) * 1e9
  let index = index + 1
end
if valid
  let t_decide_high_minus_ns = delay[0]
  let t_decide_high_plus_ns = delay[1]
  let t_decide_low_minus_ns = delay[2]
  let t_decide_low_plus_ns = delay[3]
  let t_decide_ns = vecmax(delay)
  echo "t_decide_low_minus_ns = $&t_decide_low_minus_ns"
  echo "t_decide_low_plus_ns = $&t_decide_low_plus_ns"
  echo "t_decide_high_minus_ns = $&t_decide_high_minus_ns"
  echo "t_decide_high_plus_ns = $&t_decide_high_plus_ns"
  echo "t_decide_ns = $&t_decide_ns"
end

* SUPPLY CURRENT
* 32 decisions, one every cycle
let i_supply = 1
meas tran i_supply avg i(vvdd) from=100n to=164n
if i_supply lt 0
  let i_avg_ua = -i_supply * 1e6
  echo "i_avg_ua = $&i_avg_ua"
end

* KICKBACK AND RIPPLE
* Against the unloaded copies. The 18 ns after each move of rep are left out, because
* the followers take that long to settle on a common-mode step, which never happens
* in operation.
let window = (time gt 3n) * ((time lt 30.4n) + (time gt 48n)) * ((time lt 86.4n) + (time gt 104n))
let kick = window * abs(v(inp) - v(inp_ref))
let kick_mv = vecmax(kick) * 1000
echo "kick_mv = $&kick_mv"
let ripple = window * abs(v(vth) - v(vth_ref))
let ripple_mv = vecmax(ripple) * 1000
echo "ripple_mv = $&ripple_mv"

* CLOCK GATE
* q was set on the edges up to 9 ns and must hold through the gated edges with inp low.
let q_gated_min = -1
let q_after = -1
meas tran q_gated_min min v(q) from=9.8n to=19n
meas tran q_after find v(q) at=20n
if q_gated_min gt -1 and q_after gt -1
  let hold_ok = (q_gated_min gt 0.9 * high) * (q_after lt 0.1 * high)
  echo "hold_ok = $&hold_ok"
end

* CLEAR
* q is set at 69 ns. It must fall within 0.3 ns of clr, stay low through the set
* decisions at 75 and 77 ns and after clr falls, and be set again at 85 ns.
let q_before = -1
let t_clr = -1
let t_clear = -1
let q_cleared_max = -1
let q_set = -1
meas tran q_before find v(q) at=71n
meas tran t_clr when v(clr)=$&half rise=1 from=70n to=72n
meas tran t_clear when v(q)=$&half fall=1 from=70n to=72n
meas tran q_cleared_max max v(q) from=71.6n to=84.9n
meas tran q_set find v(q) at=86n
if t_clr gt 0 and t_clear gt 0 and q_before gt -1 and q_cleared_max gt -1 and q_set gt -1
  let t_clear_ns = (t_clear - t_clr) * 1e9
  echo "t_clear_ns = $&t_clear_ns"
  let clr_ok = (q_before gt 0.9 * high) * (t_clear_ns lt 0.3) * (q_cleared_max lt 0.1 * high) * (q_set gt 0.9 * high)
  echo "clr_ok = $&clr_ok"
end

* OFFSET
* Difference of the unloaded sources at the edge that first sets q on the ramp
let t_trip = -1
meas tran t_trip when v(q)=$&half rise=1 from=90n to=169n
if t_trip gt 0
  let t_edge = -1
  meas tran t_edge when v(clk)=$&half rise=last from=90n to=$&t_trip
  if t_edge gt 0
    meas tran level_inp find v(inp_ref) at=$&t_edge
    meas tran level_vth find v(vth_ref) at=$&t_edge
    let offset_mv = (level_inp - level_vth) * 1000
    echo "offset_mv = $&offset_mv"
  end
end
.endc
.end
