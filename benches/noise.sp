* wensquelch noise at the comparator input, an estimate from .noise at the quiet operating point
.include ../spice/wsq_core.sp
.include ../spice/wsq_bias.sp
.include ../spice/wsq_dac.sp
.include ../spice/wsq_comp.sp

* Devices are silent in transient and ngspice has no periodic noise analysis, so the
* clocked comparator is frozen in reset and the figures are a small-signal estimate. The
* StrongARM's own noise during a decision is not in them.

* KLU refuses .noise, so this deck runs on Sparse.
.option sparse

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
vss vss 0 0
ven en_src 0 {vdd}
ren en_src en 100

* QUIET INPUT
* The line's 50 ohm and the lane's 50 ohm termination both make noise.
vline line 0 dc 0 ac 1
rline line in 50
rterm in 0 50

* ANALOG CHAIN
xbias en en_int vb top bottom vcm ib_ota ib_boost bias_ok vdd vss wsq_bias
xcore in vb vcm sq rep vth ib_ota ib_boost vdd vss wsq_core
xdac top rep bottom vth code0 code1 code2 code3 code4 code5 vdd vss wsq_dac
xcomp sq vth clk cmp_en clr q vdd vss wsq_comp

* CODE
* Set in the control block to the trim that a calibration with margin 13 reaches. The
* first operating point is taken at code 63, because with vth under the quiet sq the
* booster's PMOS half conducts and holds sq down.
vcode0 code0 0 {vdd}
vcode1 code1 0 {vdd}
vcode2 code2 0 {vdd}
vcode3 code3 0 {vdd}
vcode4 code4 0 {vdd}
vcode5 code5 0 {vdd}

* COMPARATOR IN RESET
* With clk low the tail is off, so sq and vth see the isolation resistors, the biased
* followers and the pair's gates, as they do between decisions.
vclk clk_src 0 0
rclk clk_src clk 50
vcmp_en cmp_en 0 {vdd}
vclr clr 0 0

* TOP-LEVEL ROUTES
csq sq vss 12f
cvth vth vss 8f
crep rep vss 20f
ctop top vss 8f
cbottom bottom vss 8f
cvb vb vss 10f
cvcm vcm vss 10f
cclk clk vss 15f
cq q vss 6f
ccmp_en cmp_en vss 6f
cclr clr vss 6f

.control
set num_threads=1

* QUIET OPERATING POINT
* A search stops at the first tap at or above the quiet sq, and the margin is added.
op
let high = v(vdd)
let running = v(bias_ok) gt 0.5 * high
set running = "$&running"
let lsb = (v(top) - v(bottom)) / 64
let code = 24 + ceil((v(sq) - v(rep)) / lsb) + 13
if code gt 63
  let code = 63
end
set code = "$&code"
set lsb = "$&lsb"
let bit = 0
let rest = code
while bit lt 6
  let level = high * (rest - 2 * floor(rest / 2))
  alter vcode$&bit dc = $&level
  let rest = floor(rest / 2)
  let bit = bit + 1
end

op
let lsb_mv = 1000 * $lsb
let margin_mv = 1000 * (v(vth) - v(sq))
echo "code = $code"
echo "lsb_mv = $&lsb_mv"
echo "margin_mv = $&margin_mv"

* FOLLOWER GAIN
ac lin 1 1meg 1meg
let follower_gain = mag((v(xcomp.shift_p) - v(xcomp.shift_n)) / (v(sq) - v(vth)))
set follower_gain = "$&follower_gain"
echo "follower_gain = $follower_gain"

* BAND
* From 100 kHz, because slower noise is drift that the trim at each rise of en absorbs.
* noise_low_mv gives what the cut leaves out down to 1 kHz. About nine tenths of the power
* lies below 100 MHz, so 10 GHz clears the sq filter and the followers by far.
* No input-referred figure is printed, because the small-signal gain from the pin is the
* squarer's linear gain, not its squaring gain.

* AT THE COMPARATOR INPUT
* A res_high_po unit of the string between rep and vth must make noise, or the kit's poly
* resistors are silent and the figure is withheld.
noise v(sq,vth) vline dec 20 100k 10g 1
let string_unit = "onoise_total_r.xdac.xr24.rbody"
let noise_mv = 1000 * onoise_total
if string_unit gt 0 and $running
  echo "noise_mv = $&noise_mv"
else
  echo "no noise_mv: bias_ok low or the string's poly resistors are silent"
end

* BELOW THE BAND
noise v(sq,vth) vline dec 20 1k 100k 1
let noise_low_mv = 1000 * onoise_total
echo "noise_low_mv = $&noise_low_mv"

* AT THE PAIR
* The noise on the pair's gates, referred back through the followers, and the share of it
* that comes from the isolation resistors, followers and loads. The names are those of the
* wsq_comp schematic.
noise v(xcomp.shift_p, xcomp.shift_n) vline dec 20 100k 10g 1
let front_v2 = "onoise_total.m.xcomp.xfollowp.msky130_fd_pr__pfet_01v8_lvt"^2
let front_v2 = front_v2 + "onoise_total.m.xcomp.xfollown.msky130_fd_pr__pfet_01v8_lvt"^2
let front_v2 = front_v2 + "onoise_total_r.xcomp.xisop.rbody"^2 + "onoise_total_r.xcomp.xisop.rhead"^2
let front_v2 = front_v2 + "onoise_total_r.xcomp.xison.rbody"^2 + "onoise_total_r.xcomp.xison.rhead"^2
let front_v2 = front_v2 + "onoise_total_r.xcomp.xloadp.rbody"^2 + "onoise_total_r.xcomp.xloadp.rhead"^2
let front_v2 = front_v2 + "onoise_total_r.xcomp.xloadn.rbody"^2 + "onoise_total_r.xcomp.xloadn.rhead"^2
let noise_pair_mv = 1000 * onoise_total / $follower_gain
let noise_front_mv = 1000 * sqrt(front_v2) / $follower_gain
echo "noise_pair_mv = $&noise_pair_mv"
echo "noise_front_mv = $&noise_front_mv"
.endc
.end
