* wensquelch power-up with en tied high on a slow ramp from 1.2 to 1.62 V, then a 150 mV and a 50 mV burst
.include ../spice/wensquelch.sp
.include ../spice/wsq_logic_cosim.sp
.include macro_fixture.sp

* SUPPLY AND ENABLE
* The supply starts at 1.2 V and reaches the bottom of its range in 2 us, with en on it
* throughout, so the calibration runs wherever the supply trip lets it.
vdd vdd 0 pwl(0 1.2 2u 1.62)
vss vss 0 0
ren vdd en 100

* BURSTS
* They start once the supply has stopped, 150 ns apart, with sq at rest.
venv env 0 pwl(0 0 2150n 0 2151n 0.15 2180n 0.15 2181n 0
+ 2331n 0 2332n 0.05 2531n 0.05 2532n 0)

* ngspice lowers trtol to 1 when XSPICE devices are present; 3 as in the squelch bench.
.options klu xtrtol=3

.control
set num_threads=1
save v(vdd) v(env) v(detect) v(ready) v(cal_err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xdut.bias_ok)

* Free steps except from 10 ns before each burst to the end.
set nostepsizelimit
stop when time > 2140n
tran 20p 2545n uic
unset nostepsizelimit
delete all
resume

* The co-simulated logic drives its outputs to the corner's nominal vdd, not to the
* ramp, so the code is read against the high level of ready.
let logic_high = vecmax(v(ready))
let bits = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / logic_high
meas tran code_trimmed find bits at=2140n
let ok_level = v(xdut.bias_ok) - 0.5 * v(vdd)
meas tran t_bias_ok when ok_level=0 rise=last
meas tran vdd_at_bias_ok find v(vdd) at=t_bias_ok
let ready_level = v(ready) - 0.5 * v(vdd)
meas tran t_ready when ready_level=0 rise=last
meas tran vdd_at_ready find v(vdd) at=t_ready
meas tran cal_err_end find v(cal_err) at=2140n

* DETECT
* The 150 mV burst's detect time and the rises of detect after it, which only count
* once that burst was flagged.
let detect_level = v(detect) - 0.5 * v(vdd)
let t_axis = time
let n_last = length(t_axis) - 1
let rises_before = 0
let rises_150 = 0
let rises_after = 0
let t_flag = -1
let k = 1
while k <= n_last
  if detect_level[k] >= 0
    if detect_level[k-1] < 0
      if t_axis[k] < 2150.5n
        let rises_before = rises_before + 1
      else
        if t_axis[k] < 2180.5n
          let rises_150 = rises_150 + 1
          if t_flag < 0
            let t_flag = t_axis[k]
          end
        else
          let rises_after = rises_after + 1
        end
      end
    end
  end
  let k = k + 1
end
let vdd_end = v(vdd)[n_last]
echo "supply_end_v = $&vdd_end"
if t_flag > 0
  let t_detect_ns = (t_flag - 2150.5n) * 1e9
  let false_detects = rises_before + rises_after
  echo "t_detect_ns = $&t_detect_ns"
  echo "false_detects = $&false_detects"
end
.endc
.end
