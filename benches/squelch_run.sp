* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
vss vss 0 0
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_src en 100

* BURSTS
* Peak at the pin, with 1 ns envelope edges. Each burst starts at least 150 ns after
* the one before has ended, so that sq is back at rest. The first 150 mV burst is held
* for 60 ns. Three short ones follow, 0.5, 1 and 1.5 ns later in the clock period,
* because the detect time depends on where the threshold crossing falls between
* comparator edges. The last of them comes after the 50 mV burst, to show that the
* macro still listens, and the run goes on 150 ns past the 400 mV burst so that a
* detect that returns after its release is seen.
venv env 0 pwl(0 0 520n 0 521n 0.15 580n 0.15 581n 0
+ 730.5n 0 731.5n 0.15 750.5n 0.15 751.5n 0
+ 901n 0 902n 0.15 921n 0.15 922n 0
+ 1072n 0 1073n 0.05 1272n 0.05 1273n 0
+ 1423.5n 0 1424.5n 0.15 1443.5n 0.15 1444.5n 0
+ 1594.5n 0 1595.5n 0.4 1634.5n 0.4 1635.5n 0)

* ngspice lowers trtol to 1 when XSPICE devices are present. 3 is the value that held
* the threshold bench's trim on a marginal mismatch sample.
.options klu xtrtol=3

.control
set num_threads=1
save v(vdd) v(env) v(detect) v(ready) v(en) v(cal_err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(in) v(xdut.sq) v(xdut.vth)

* Free steps while the input is quiet, and 20 ps at most where a figure is read: from
* 6 ns before each 150 mV burst to 14 ns after its onset, from 6 ns before the 50 mV
* burst to 10 ns after it, and from 2.5 ns before the end of the 400 mV burst to 45 ns
* after it. ngspice reads nostepsizelimit again at every resume, and a stop condition
* stays until deleted.
set nostepsizelimit
stop when time > 514n
tran 20p 1786n
unset nostepsizelimit
delete all
stop when time > 534n
resume
set nostepsizelimit
delete all
stop when time > 724n
resume
unset nostepsizelimit
delete all
stop when time > 745n
resume
set nostepsizelimit
delete all
stop when time > 895n
resume
unset nostepsizelimit
delete all
stop when time > 915n
resume
set nostepsizelimit
delete all
stop when time > 1066n
resume
unset nostepsizelimit
delete all
stop when time > 1284n
resume
set nostepsizelimit
delete all
stop when time > 1417n
resume
unset nostepsizelimit
delete all
stop when time > 1438n
resume
set nostepsizelimit
delete all
stop when time > 1632n
resume
unset nostepsizelimit
delete all
stop when time > 1681n
resume
set nostepsizelimit
delete all
resume

wrdata squelch.dat v(env) v(detect) v(ready) v(en) v(cal_err) v(xdut.sq)
* for the datasheet's plot
wrdata squelch_plot.dat v(in) v(xdut.sq) v(xdut.vth) v(detect) v(ready)
let bits = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / v(vdd)
meas tran code_trimmed find bits at=510n
.endc
