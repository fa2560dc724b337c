* wensquelch en pulses while listening: one at the filter's edge and one of 100 ns, each followed by a 50 mV and a 150 mV burst
.include ../spice/wensquelch.sp
.include ../spice/wsq_logic_cosim.sp
.include macro_fixture.sp

* PULSE WIDTHS
* w_edge sits on the en filter's edge at tt, where en_sweep ignored a 4.9 ns pulse at the
* pin and this bench's 5.0 ns pulse gave a recalibration. The pin sees w plus 0.1 ns.
.param w_edge=4.9n w_long=100n
.param t_first=540n t_second=1270n

* SUPPLY AND ENABLE
* en rises at 20 ns. Each pulse has 100 ps edges at the 100 ohm driver.
vdd vdd 0 {vdd}
vss vss 0 0
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd}
+ {t_first} {vdd} {t_first+0.1n} 0 {t_first+0.1n+w_edge} 0 {t_first+0.2n+w_edge} {vdd}
+ {t_second} {vdd} {t_second+0.1n} 0 {t_second+0.1n+w_long} 0 {t_second+0.2n+w_long} {vdd})
ren en_src en 100

* BURSTS
* The 50 mV burst after each pulse comes about 500 ns after it, when the slowest
* corner's recalibration has ended. The 150 mV burst follows 150 ns later, so that it
* starts from rest and shows that the macro listened through the 50 mV burst. A
* 150 mV burst before the 50 mV one as well put the run over six CPU minutes at tt.
venv env 0 pwl(0 0 1050n 0 1051n 0.05 1070n 0.05 1071n 0
+ 1221n 0 1222n 0.15 1240n 0.15 1241n 0
+ 1870n 0 1871n 0.05 1890n 0.05 1891n 0
+ 2041n 0 2042n 0.15 2060n 0.15 2061n 0)

* ngspice lowers trtol to 1 when XSPICE devices are present; 3 as in the squelch bench.
.options klu xtrtol=3

.control
set num_threads=1
save v(vdd) v(env) v(detect) v(ready) v(en) v(cal_err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xdut.sq)

* Free steps while en is steady and the input quiet, and 40 ps at most from 10 ns
* before each edge of en to 15 ns after it, from 6 ns before each 50 mV burst to 10 ns
* after it and over the first 12 ns of each 150 mV burst. ngspice reads
* nostepsizelimit again at every resume, and a stop condition stays until deleted.
set nostepsizelimit
stop when time > 530n
tran 40p 2075n
unset nostepsizelimit
delete all
stop when time > 560n
resume
set nostepsizelimit
delete all
stop when time > 1044n
resume
unset nostepsizelimit
delete all
stop when time > 1082n
resume
set nostepsizelimit
delete all
stop when time > 1215n
resume
unset nostepsizelimit
delete all
stop when time > 1235n
resume
set nostepsizelimit
delete all
stop when time > 1260n
resume
unset nostepsizelimit
delete all
stop when time > 1285n
resume
set nostepsizelimit
delete all
stop when time > 1360n
resume
unset nostepsizelimit
delete all
stop when time > 1386n
resume
set nostepsizelimit
delete all
stop when time > 1864n
resume
unset nostepsizelimit
delete all
stop when time > 1902n
resume
set nostepsizelimit
delete all
stop when time > 2035n
resume
unset nostepsizelimit
delete all
stop when time > 2055n
resume
set nostepsizelimit
delete all
resume
let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / v(vdd)
wrdata en_pulse.dat v(env) v(detect) v(ready) v(en) v(cal_err) code v(xdut.sq)
.endc
.end
