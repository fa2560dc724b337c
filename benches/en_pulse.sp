* wensquelch en pulses while listening: one at the filter's edge and one of 100 ns, each followed by a 150 mV burst
.include ../spice/wensquelch.sp
.include ../spice/wsq_logic_cosim.sp
.include macro_fixture.sp

* PULSE WIDTHS
* w_edge sits on the en filter's edge at tt, where en_sweep ignored a 4.9 ns pulse at the
* pin and this bench's 5.0 ns pulse gave a recalibration. The pin sees w plus 0.1 ns.
.param w_edge=4.9n w_long=100n
.param t_first=540n t_second=1120n

* SUPPLY AND ENABLE
* en rises at 20 ns. Each pulse has 100 ps edges at the 100 ohm driver.
vdd vdd 0 {vdd}
vss vss 0 0
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd}
+ {t_first} {vdd} {t_first+0.1n} 0 {t_first+0.1n+w_edge} 0 {t_first+0.2n+w_edge} {vdd}
+ {t_second} {vdd} {t_second+0.1n} 0 {t_second+0.1n+w_long} 0 {t_second+0.2n+w_long} {vdd})
ren en_src en 100

* BURSTS
* Each 150 mV burst comes after the slowest corner's recalibration would have ended,
* about 520 ns after the pulse before it.
venv env 0 pwl(0 0 1070n 0 1071n 0.15 1100n 0.15 1101n 0
+ 1740n 0 1741n 0.15 1770n 0.15 1771n 0)

* ngspice lowers trtol to 1 when XSPICE devices are present; 3 as in the squelch bench.
.options klu xtrtol=3

.control
set num_threads=1
save v(vdd) v(env) v(detect) v(ready) v(en) v(cal_err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

* Free steps while en is steady and the input quiet, and 40 ps at most from 10 ns
* before each edge of en and each burst to 15 ns after it. ngspice reads
* nostepsizelimit again at every resume, and a stop condition stays until deleted.
set nostepsizelimit
stop when time > 530n
tran 40p 1790n
unset nostepsizelimit
delete all
stop when time > 560n
resume
set nostepsizelimit
delete all
stop when time > 1060n
resume
unset nostepsizelimit
delete all
stop when time > 1235n
resume
set nostepsizelimit
delete all
stop when time > 1730n
resume
unset nostepsizelimit
delete all
resume
let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / v(vdd)
wrdata en_pulse.dat v(env) v(detect) v(ready) v(en) v(cal_err) code
.endc
.end
