* wensquelch power-up with en tied high on a supply ramp, then the squelch bursts
.include ../spice/wensquelch.sp
.include ../spice/wsq_logic_cosim.sp
.include macro_fixture.sp

* SUPPLY AND ENABLE
* The supply rises from 0 V in 400 ns, through the supply trip, with en on it from the
* start, so the logic must wait for bias_ok and then calibrate in full.
vdd vdd 0 pwl(0 0 400n {vdd})
vss vss 0 0
ren vdd en 100

* BURSTS
* They start late enough for a calibration that restarts once during the ramp, and
* each starts 150 ns after the one before has ended, with sq at rest.
venv env 0 pwl(0 0 1260n 0 1261n 0.15 1340n 0.15 1341n 0
+ 1491n 0 1492n 0.05 1691n 0.05 1692n 0
+ 1842n 0 1843n 0.4 1882n 0.4 1883n 0)

.control
set num_threads=1
save v(vdd) v(env) v(detect) v(ready) v(en) v(cal_err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xdut.bias_ok) v(xdut.sq)
tran 20p 1940n 0 20p uic
wrdata supply_ramp.dat v(env) v(detect) v(ready) v(en) v(cal_err) v(xdut.sq)
let bits = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / v(vdd)
meas tran code_trimmed find bits at=1250n
let ok_level = v(xdut.bias_ok) - 0.5 * v(vdd)
meas tran t_bias_ok when ok_level=0 rise=1
meas tran vdd_at_bias_ok find v(vdd) at=t_bias_ok
meas tran t_bias_ok_last when ok_level=0 rise=last
.endc
.end
