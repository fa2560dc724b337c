* wensquelch one en pulse of width w while listening, then a 50 mV and a 150 mV burst
.include ../spice/wensquelch.sp
.include ../spice/wsq_logic_cosim.sp
.include macro_fixture.sp

.param w=4.5n

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
vss vss 0 0
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd} 540n {vdd} 540.1n 0 {540.1n+w} 0 {540.2n+w} {vdd})
ren en_src en 100

* BURSTS
* As after each pulse of en_pulse
venv env 0 pwl(0 0 1050n 0 1051n 0.05 1070n 0.05 1071n 0
+ 1221n 0 1222n 0.15 1240n 0.15 1241n 0)

.control
set num_threads=1
save v(vdd) v(env) v(detect) v(ready) v(en) v(cal_err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xdut.sq)

* Free steps while en is steady and the input quiet, and 40 ps at most around the
* pulse and where the bursts are read, as in en_pulse
set nostepsizelimit
stop when time > 530n
tran 40p 1255n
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
resume
let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / v(vdd)
wrdata en_pulse.dat v(env) v(detect) v(ready) v(en) v(cal_err) code v(xdut.sq)
.endc
.end
