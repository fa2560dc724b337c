* wensquelch squelch: calibration, quiet, 150 mV, 50 mV and 400 mV bursts
.include ../spice/wensquelch.sp
.include ../spice/wsq_logic_cosim.sp
.include macro_fixture.sp

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
vss vss 0 0
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_src en 100

* BURSTS
* Peak at the pin, with 1 ns envelope edges.
venv env 0 pwl(0 0 520n 0 521n 0.15 600n 0.15 601n 0
+ 700n 0 701n 0.05 900n 0.05 901n 0
+ 960n 0 961n 0.4 1000n 0.4 1001n 0)

.control
set num_threads=1
save v(vdd) v(env) v(detect) v(ready) v(en) v(cal_err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 20p 1080n 0 20p
wrdata squelch.dat v(env) v(detect) v(ready) v(en) v(cal_err)
let bits = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / v(vdd)
meas tran code_trimmed find bits at=510n
.endc
.end
