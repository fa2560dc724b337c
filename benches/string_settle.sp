wsq_dac threshold settling for the worst code steps
.include ../spice/wsq_dac.sp
.include ../spice/wsq_comp.sp

* SUPPLIES AND STRING CURRENT
vvdd vdd 0 {vdd}
vvss vss 0 0
vrep rep 0 {vdd/2}
itop 0 top dc 8u
ibottom bottom 0 dc 8u

* CODE SEQUENCE
* Codes 31, 32, 0, 63 and 0, each held 100 ns, with 100 ps edges.
.param edge=100p
vc0 code0 0 pwl(0 {vdd} 100n {vdd} {100n+edge} 0 300n 0 {300n+edge} {vdd} 400n {vdd} {400n+edge} 0)
vc1 code1 0 pwl(0 {vdd} 100n {vdd} {100n+edge} 0 300n 0 {300n+edge} {vdd} 400n {vdd} {400n+edge} 0)
vc2 code2 0 pwl(0 {vdd} 100n {vdd} {100n+edge} 0 300n 0 {300n+edge} {vdd} 400n {vdd} {400n+edge} 0)
vc3 code3 0 pwl(0 {vdd} 100n {vdd} {100n+edge} 0 300n 0 {300n+edge} {vdd} 400n {vdd} {400n+edge} 0)
vc4 code4 0 pwl(0 {vdd} 100n {vdd} {100n+edge} 0 300n 0 {300n+edge} {vdd} 400n {vdd} {400n+edge} 0)
vc5 code5 0 pwl(0 0 100n 0 {100n+edge} {vdd} 200n {vdd} {200n+edge} 0 300n 0 {300n+edge} {vdd} 400n {vdd} {400n+edge} 0)

xdac top rep bottom vth code0 code1 code2 code3 code4 code5 vdd vss wsq_dac

* COMPARATOR INPUT LOAD
* The comparator sits idle with its clock low, as it does between decisions, and the
* top-level route to it is added.
vsq sq 0 {vdd/2}
vclk clk 0 0
ven cmp_en 0 0
xcomp sq vth clk cmp_en vss q vdd vss wsq_comp
croute vth 0 8f

.tran 10p 500n 0 20p
.save v(vth)

.control
set num_threads=1
run
meas tran level31 find v(vth) at=99n
meas tran level32 find v(vth) at=199n
meas tran level0 find v(vth) at=299n
meas tran level63 find v(vth) at=399n
meas tran level0_again find v(vth) at=499n
let lsb = (level63 - level0) / 63
let band = 0.1 * lsb

* SETTLING
* Each figure is the last time within 95 ns of the code change that v(vth) sits
* outside 0.1 LSB of the level held at the end of that code.
let inside31 = (time gt 100n) * (time lt 195n)
let late31 = inside31 * (abs(v(vth) - level32) gt band) * (time - 100n)
let t31_32_ns = vecmax(late31) * 1e9
let inside0 = (time gt 300n) * (time lt 395n)
let late0 = inside0 * (abs(v(vth) - level63) gt band) * (time - 300n)
let t0_63_ns = vecmax(late0) * 1e9
let inside63 = (time gt 400n) * (time lt 495n)
let late63 = inside63 * (abs(v(vth) - level0_again) gt band) * (time - 400n)
let t63_0_ns = vecmax(late63) * 1e9
let worst = t31_32_ns
if t0_63_ns gt worst
  let worst = t0_63_ns
end
if t63_0_ns gt worst
  let worst = t63_0_ns
end
echo "t31_32_ns = $&t31_32_ns"
echo "t0_63_ns = $&t0_63_ns"
echo "t63_0_ns = $&t63_0_ns"
echo "t_settle_ns = $&worst"
.endc
.end
