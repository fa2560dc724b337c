* wensquelch core, string and comparator with the quiet sq moved to plus and minus 3 sigma of offset
.include ../spice/wsq_core.sp
.include ../spice/wsq_bias.sp
.include ../spice/wsq_dac.sp
.include ../spice/wsq_comp.sp

.param vdelta=0 tburst=20n tlarge=120n

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
vss vss 0 0
ven en_src 0 {vdd}
ren en_src en 100

* INPUT
* 150 mV peak from 20 to 60 ns and 400 mV from 120 to 160 ns, 2.5 GHz from 50 ohm with
* 1 ns envelope edges. The 150 mV burst is long gone by 120 ns.
venv env 0 pwl(0 0 {tburst} 0 {tburst+1n} 0.15 {tburst+40n} 0.15 {tburst+41n} 0
+ {tlarge} 0 {tlarge+1n} 0.4 {tlarge+40n} 0.4 {tlarge+41n} 0)
bline line 0 v = 2 * v(env) * sin(6.283185307e9 * 2.5 * time)
rline line in 50
rterm in 0 50

* ANALOG CHAIN
xbias en en_int vb top bottom vcm ib_ota ib_boost bias_ok vdd vss wsq_bias
xcore in vb vcm sq rep vth ib_ota ib_boost vdd vss wsq_core
xdac top rep bottom vth code0 code1 code2 code3 code4 code5 vdd vss wsq_dac
xcomp sq vth clk cmp_en clr q vdd vss wsq_comp

* OFFSET FIXTURE
* A part's quiet sq is moved by a DC current into sq from vmove through a 0.9 Mohm
* res_high_po, which loads R_L by about 1.3%. The control block sets vmove so that the
* quiet sq sits vdelta from rep with the string at code 63, where the booster is off.
vmove move 0 0
xrmove move sq vss sky130_fd_pr__res_high_po w=0.35 l=1000

* CODE
* set by the search in the control block
vcode0 code0 0 {vdd}
vcode1 code1 0 {vdd}
vcode2 code2 0 {vdd}
vcode3 code3 0 {vdd}
vcode4 code4 0 {vdd}
vcode5 code5 0 {vdd}

* CLOCK
* 500 MHz, rising edges at 1, 3, 5 ns and on, every edge a decision
vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
rclock clock_source clk 50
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
cq q vss 14f

.options klu

.control
set num_threads=1
save v(vdd) v(q) v(sq) v(vth) v(rep)
op
let high = v(vdd)
let half = high / 2
let sigma_mv = 37.6
let detect_worst = -1
let release_worst = -1
let seen = 0
let index = 0

while index lt 2
  let sign = 1 - 2 * index
  let shift = 3 * sigma_mv * sign / 1000

  * OFFSET
  * Two operating points at code 63 give the slope of sq against vmove.
  let bit = 0
  while bit lt 6
    alter vcode$&bit dc = $&high
    let bit = bit + 1
  end
  alter vmove dc = 0
  op
  let base = v(sq) - v(rep)
  alter vmove dc = 1
  op
  let slope = v(sq) - v(rep) - base
  let move = (shift - base) / slope
  alter vmove dc = $&move

  * SEARCH
  * Six decisions as the logic takes them, each an operating point with the comparator
  * in reset, against the comparator's own offset of under 1 mV without mismatch. The
  * booster acts at each trial code, so a decision that it turned is found here too.
  let found = 0
  let step = 32
  while step ge 1
    let trial = found + step
    let bit = 0
    let rest = trial
    while bit lt 6
      let level = high * (rest - 2 * floor(rest / 2))
      alter vcode$&bit dc = $&level
      let rest = floor(rest / 2)
      let bit = bit + 1
    end
    op
    if v(vth) le v(sq)
      let found = trial
    end
    let step = step / 2
  end
  let bit = 0
  while bit lt 6
    alter vcode$&bit dc = 0
    let bit = bit + 1
  end
  op
  if v(vth) le v(sq)
    let found = found + 1
  end
  let code = found + 13
  if code gt 63
    let code = 63
  end
  let bit = 0
  let rest = code
  while bit lt 6
    let level = high * (rest - 2 * floor(rest / 2))
    alter vcode$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  op
  let quiet_mv = 1000 * (v(sq) - v(rep))
  let margin_mv = 1000 * (v(vth) - v(sq))

  * BURSTS
  tran 10p 200n 0 20p
  let before = -1
  let t_detect = -1
  let t_high = -1
  let t_release = -1
  let q_end = -1
  meas tran before max v(q) from=5n to=20n
  meas tran t_detect when v(q)=$&half rise=1 from=20n to=60n
  meas tran t_high when v(q)=$&half rise=1 from=121n to=160n
  meas tran t_release when v(q)=$&half fall=last from=120n to=200n
  meas tran q_end max v(q) from=190n to=200n
  let detect_ns = -1
  let release_ns = -1
  if before lt half and t_detect gt 0
    let detect_ns = 1e9 * (t_detect - 20e-9)
  end
  if t_high gt 0 and t_release gt 160e-9 and q_end ge 0 and q_end lt half
    let release_ns = 1e9 * (t_release - 160e-9)
  end
  echo "sign $&sign: code $&code, quiet sq $&quiet_mv mV from rep, vth $&margin_mv mV above it"
  echo "sign $&sign: detect $&detect_ns ns, release $&release_ns ns"
  if detect_ns gt 0 and release_ns gt 0
    let seen = seen + 1
    if detect_ns gt detect_worst
      let detect_worst = detect_ns
    end
    if release_ns gt release_worst
      let release_worst = release_ns
    end
  end
  if index eq 0
    let code_plus = code
    let quiet_plus_mv = quiet_mv
  else
    let code_minus = code
    let quiet_minus_mv = quiet_mv
  end
  let index = index + 1
end

echo "code_plus = $&code_plus"
echo "code_minus = $&code_minus"
echo "quiet_plus_mv = $&quiet_plus_mv"
echo "quiet_minus_mv = $&quiet_minus_mv"
if seen eq 2
  echo "offset_detect_ns = $&detect_worst"
  echo "offset_release_ns = $&release_worst"
end
.endc
.end
