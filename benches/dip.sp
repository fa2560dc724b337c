* wensquelch supply dip to 1.0 V while listening, then a full recalibration, a 150 mV and a 50 mV burst
.include ../spice/wensquelch.sp
.include ../spice/wsq_logic_cosim.sp
.include macro_fixture.sp

.param vdip=1.0 t_dip=600n

* SUPPLY
* The bench's supply source, as in the squelch bench, falls to vdip in 20 ns, stays
* there 200 ns and returns in 20 ns, with the macro listening. The dip starts 100 ns
* after ready at the slowest corner, so that sq's quiet level is read while listening.
* At 500 ns it came 2.5 ns after ready at ss_cold.
vdd vdd 0 pwl(0 {vdd} {t_dip} {vdd} {t_dip+20n} {vdip} {t_dip+220n} {vdip} {t_dip+240n} {vdd})
vss vss 0 0

* ENABLE
* en is held high through the dip by a source on the nominal supply, as the chip's
* power manager would hold it.
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_src en 100

* BURSTS
* The 150 mV burst starts over 150 ns after the slowest recalibration ends (ss_cold,
* ready back at about 1307 ns), and the 50 mV burst 150 ns after the 150 mV burst, each
* with sq at rest.
venv env 0 pwl(0 0 1480n 0 1481n 0.15 1500n 0.15 1501n 0
+ 1651n 0 1652n 0.05 1851n 0.05 1852n 0)

* ngspice lowers trtol to 1 when XSPICE devices are present; 3 as in the squelch bench.
.options klu xtrtol=3

.control
set num_threads=1
save v(vdd) v(env) v(detect) v(ready) v(en) v(cal_err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xdut.sq)

* Free steps except from 10 ns before each burst to 15 ns after it, and through the
* 50 mV burst to the end. A stop condition stays until deleted.
set nostepsizelimit
stop when time > 1470n
tran 20p 1880n
unset nostepsizelimit
delete all
stop when time > 1516n
resume
set nostepsizelimit
delete all
stop when time > 1641n
resume
unset nostepsizelimit
delete all
resume
* The co-simulated logic drives its outputs to the nominal supply through the dip, so
* the code is read against en, which sits there too.
let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / vecmax(v(en))
wrdata dip.dat v(env) v(detect) v(ready) v(en) v(cal_err) code v(vdd) v(xdut.sq)
.endc
.end
