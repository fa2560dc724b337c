wsq_dac string levels over all 64 codes
.include ../spice/wsq_dac.sp
.include ../spice/wsq_comp.sp

* SUPPLIES AND STRING CURRENT
vvdd vdd 0 {vdd}
vvss vss 0 0
vrep rep 0 {vdd/2}
itop 0 top dc 8u
ibottom bottom 0 dc 8u

* CODE BITS
* The code counts up once every 100 ns, so bit k toggles every 2^k codes.
.param hold=100n edge=100p
vc0 code0 0 pulse(0 {vdd} {1*hold} {edge} {edge} {1*hold-edge} {2*hold})
vc1 code1 0 pulse(0 {vdd} {2*hold} {edge} {edge} {2*hold-edge} {4*hold})
vc2 code2 0 pulse(0 {vdd} {4*hold} {edge} {edge} {4*hold-edge} {8*hold})
vc3 code3 0 pulse(0 {vdd} {8*hold} {edge} {edge} {8*hold-edge} {16*hold})
vc4 code4 0 pulse(0 {vdd} {16*hold} {edge} {edge} {16*hold-edge} {32*hold})
vc5 code5 0 pulse(0 {vdd} {32*hold} {edge} {edge} {32*hold-edge} {64*hold})

xdac top rep bottom vth code0 code1 code2 code3 code4 code5 vdd vss wsq_dac

* COMPARATOR INPUT LOAD
vsq sq 0 {vdd/2}
vclk clk 0 0
ven cmp_en 0 0
xcomp sq vth clk cmp_en vss q vdd vss wsq_comp
croute vth 0 8f

.tran 0.5n 6.4u
.save v(vth) v(rep)

.control
set num_threads=1
run
let level = vector(64)
let code = 0
while code < 64
  let sample = (code + 0.95) * 100n
  meas tran tap find v(vth) at=$&sample
  let level[code] = tap
  let code = code + 1
end
meas tran rep_level find v(rep) at=100n

* LINEARITY
let lsb = (level[63] - level[0]) / 63
let step = level[1,63] - level[0,62]
let dnl = abs(step / lsb - 1)
let lowest = vecmin(step)
let monotonic = lowest gt 0
let distinct = lowest gt 0.5 * lsb
let lsb_mv = lsb * 1000
let dnl_max_lsb = vecmax(dnl)
let code24_err_lsb = (level[24] - rep_level) / lsb
echo "lsb_mv = $&lsb_mv"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "monotonic = $&monotonic"
echo "code24_err_lsb = $&code24_err_lsb"
echo "codes_distinct = $&distinct"
.endc
.end
