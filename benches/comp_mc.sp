wsq_comp input offset of one mismatch sample
.include ../spice/wsq_comp.sp
.include ../spice/wsq_dac.sp

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* THRESHOLD
* Code 56 on a string hung on rep at vdd/2 less the string's drop, so that vth sits
* near vdd/2 with the string and the tree behind it
vshift shift 0 dc 0.18
brep rep 0 v = v(vdd) / 2 - v(shift)
itop 0 top dc 8u
ibottom bottom 0 dc 8u
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 {vdd}
vcode4 code4 0 {vdd}
vcode5 code5 0 {vdd}
xdac top rep bottom vth code0 code1 code2 code3 code4 code5 vdd vss wsq_dac
cvth vth 0 8f

* SQUARER OUTPUT
* A 2 mV per cycle ramp from 60 mV below vth to 60 mV above it, through the squarer's
* output impedance. The copy without a comparator gives the level at each edge.
vdelta delta 0 pwl(0 -60m 4.35n -60m 124.35n 60m)
bsource source 0 v = v(vdd) / 2 + v(delta)
rsq source inp 15k
csq inp 0 125f
rsq_ref source inp_ref 15k
csq_ref inp_ref 0 125f

* CLOCK
vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
rclock clock_source clk 50
ven cmp_en 0 {vdd}
vclr clr 0 0

xcomp inp vth clk cmp_en clr q vdd vss wsq_comp
cq q 0 8f

* 20 ps steps at most gave the same offsets as 10 ps within 0.01 mV on four samples at
* tt, in half the time; 50 ps moved them by one 2 mV cycle.
.tran 5p 126n 0 20p
.save v(vdd) v(rep) v(vth) v(inp_ref) v(clk) v(q)

.control
set num_threads=1
op
let string_drop = v(vth) - v(rep)
alter vshift dc = $&string_drop
* The run ends once q is past 1.2 V after its first trip: the offset is read at the
* clock edge before it, and nothing later is read. q may start high from the operating
* point, so the stop is armed only after the first decisions at 1, 3 and 5 ns. On three
* samples at tt the offsets were those of the whole ramp, in 9 s instead of 22 s.
stop when time > 6n
run
delete all
stop when v(q) > 1.2
resume
let half = v(vdd)[0] / 2

* OFFSET
* inp_ref at the edge that first sets q, less vth averaged over the cycle before it,
* which removes the kickback ripple on vth
let t_trip = -1
meas tran t_trip when v(q)=$&half rise=1 from=6n to=125n
if t_trip gt 0
  let t_edge = -1
  meas tran t_edge when v(clk)=$&half rise=last from=6n to=$&t_trip
  if t_edge gt 0
    let t_cycle = t_edge - 2n
    meas tran level_inp find v(inp_ref) at=$&t_edge
    meas tran level_vth avg v(vth) from=$&t_cycle to=$&t_edge
    let offset_mv = (level_inp - level_vth) * 1000
    echo "offset_mv = $&offset_mv"
  end
end
.endc
.end
