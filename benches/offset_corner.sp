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

* Values that must outlive a plot are kept as variables, because every op and tran
* starts a new plot and the vectors of the last one go out of reach.
op
let value = v(vdd)
set high = "$&value"
set detect_worst = -1
set release_worst = -1
set seen = 0

foreach sign 1 -1
  let value = 3 * 37.6e-3 * $sign
  set shift = "$&value"

  * OFFSET
  * Two operating points at code 63 give the slope of sq against vmove.
  foreach bit 0 1 2 3 4 5
    alter vcode$bit dc = $high
  end
  alter vmove dc = 0
  op
  let value = v(sq) - v(rep)
  set base = "$&value"
  alter vmove dc = 1
  op
  let value = ($shift - $base) / (v(sq) - v(rep) - $base)
  alter vmove dc = $&value

  * SEARCH
  * Six decisions as the logic takes them, each an operating point with the comparator
  * in reset, against the comparator's own offset of under 1 mV without mismatch. The
  * booster acts at each trial code, so a decision that it turned is found here too.
  set found = 0
  foreach step 32 16 8 4 2 1
    let value = $found + $step
    set trial = "$&value"
    foreach bit 0 1 2 3 4 5
      let level = $high * (floor($trial / 2^$bit) - 2 * floor($trial / 2^($bit + 1)))
      alter vcode$bit dc = $&level
    end
    op
    if v(vth) le v(sq)
      set found = $trial
    end
  end
  foreach bit 0 1 2 3 4 5
    alter vcode$bit dc = 0
  end
  op
  if v(vth) le v(sq)
    let value = $found + 1
    set found = "$&value"
  end

  * The booster's pull on sq with vth at the first tap above it moves the trim.
  foreach bit 0 1 2 3 4 5
    let level = $high * (floor($found / 2^$bit) - 2 * floor($found / 2^($bit + 1)))
    alter vcode$bit dc = $&level
  end
  op
  let value = 1000 * (v(sq) - v(rep))
  set at_found = "$&value"

  let value = $found + 13
  if value gt 63
    let value = 63
  end
  set code = "$&value"
  foreach bit 0 1 2 3 4 5
    let level = $high * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter vcode$bit dc = $&level
  end
  op
  let value = 1000 * (v(sq) - v(rep))
  set quiet = "$&value"
  let value = 1000 * (v(vth) - v(sq))
  set margin = "$&value"
  let value = $quiet - $at_found
  set pull = "$&value"

  * BURSTS
  tran 10p 200n 0 20p
  let half = $high / 2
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
  echo "sign $sign: code $code, quiet sq $quiet mV from rep, vth $margin mV above it"
  echo "sign $sign: sq $pull mV under its quiet level with vth at the tap found"
  echo "sign $sign: detect $&detect_ns ns, release $&release_ns ns"
  if detect_ns gt 0 and release_ns gt 0
    let value = $seen + 1
    set seen = "$&value"
    if detect_ns gt $detect_worst
      set detect_worst = "$&detect_ns"
    end
    if release_ns gt $release_worst
      set release_worst = "$&release_ns"
    end
  end
  if $sign gt 0
    set code_plus = $code
    set quiet_plus = $quiet
  else
    set code_minus = $code
    set quiet_minus = $quiet
  end
end

echo "code_plus = $code_plus"
echo "code_minus = $code_minus"
echo "quiet_plus_mv = $quiet_plus"
echo "quiet_minus_mv = $quiet_minus"
if $seen eq 2
  echo "offset_detect_ns = $detect_worst"
  echo "offset_release_ns = $release_worst"
end
.endc
.end
