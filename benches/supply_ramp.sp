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
venv env 0 pwl(0 0 860n 0 861n 0.15 940n 0.15 941n 0
+ 1040n 0 1041n 0.05 1240n 0.05 1241n 0
+ 1300n 0 1301n 0.4 1340n 0.4 1341n 0)

.control
set num_threads=1
save v(vdd) v(env) v(detect) v(ready) v(en) v(cal_err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xdut.bias_ok)
tran 20p 1420n 0 20p uic
wrdata supply_ramp.dat v(env) v(detect) v(ready) v(en) v(cal_err)
let bits = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / v(vdd)
meas tran code_trimmed find bits at=850n
let ok_level = v(xdut.bias_ok) - 0.5 * v(vdd)
meas tran t_bias_ok when ok_level=0 rise=1
meas tran vdd_at_bias_ok find v(vdd) at=t_bias_ok
.endc
.end
