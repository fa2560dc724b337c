* wensquelch threshold: calibration, then a slowly rising burst
.include ../spice/wensquelch.sp
.include ../spice/wsq_logic_cosim.sp
.include macro_fixture.sp

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
vss vss 0 0
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_src en 100

* RAMP
* Peak at the pin from 20 mV at 525 ns, 40 ns after ready at the slowest corner, so a
* threshold under 50 mV shows as one. It reaches 50 mV at 540 ns and from there rises
* 0.6 mV/ns, slow against the squarer's response, to 160 mV at 723.3 ns, which leaves
* room for a threshold well above the specification's window. A detect that rises
* after the peak, while the ramp falls, gives no value.
venv env 0 pwl(0 0 524n 0 525n 0.02 540n 0.05 723.3n 0.16 724.3n 0)

* ngspice lowers trtol to 1 when XSPICE devices are present, which with free steps
* took 1.5 times the time points of trtol 7 and rejected many, so the run gained little.
* At 7, its default, a mismatch sample whose last search decision was marginal trimmed
* one code lower than with 50 ps steps throughout, and at 3 it did not.
.options klu xtrtol=3

.control
set num_threads=1
* Free steps while the input is quiet, then 50 ps at most from just before the ramp.
* ngspice reads nostepsizelimit again at resume, and a stop condition stays until
* deleted. The threshold came out within 0.02 mV of a run at 50 ps throughout at tt and
* ss_cold, which was itself within 0.01 mV of one at 20 ps at tt; 100 ps moved it by
* 1.2 mV.
* The run ends once detect is past 1.2 V, two thirds of the nominal supply: the
* threshold is read where detect crosses half the supply, and nothing after it is read.
* A run whose detect never rises goes on to the ramp's end, where the measurement
* refuses it.
save v(vdd) v(env) v(detect) v(ready) v(en) v(cal_err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
set nostepsizelimit
stop when time > 523n
tran 50p 730n
unset nostepsizelimit
delete all
stop when v(detect) > 1.2
resume
wrdata vth.dat v(env) v(detect) v(ready) v(en) v(cal_err)
let bits = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / v(vdd)
meas tran code_trimmed find bits at=520n
.endc
.end
