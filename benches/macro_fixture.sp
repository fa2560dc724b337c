* CLOCK
* 500 MHz with 50 ps edges through the clock driver's 50 ohm.
vclk clk_src 0 pulse(0 {vdd} 0.3n 50p 50p 950p 2n)
rclk clk_src clk 50

* MARGIN
* 13 LSB, about 95 mV at the pin at tt
vm0 margin0 0 {vdd}
vm1 margin1 0 0
vm2 margin2 0 {vdd}
vm3 margin3 0 {vdd}
vm4 margin4 0 0

* INPUT
* env is the burst's peak at the pin. The line drives twice that from 50 ohm into
* the lane's 50 ohm termination.
* The carrier runs 5000 ppm below 2.5 GHz, as a lane with spread-spectrum clocking
* does at the bottom of its sweep. At exactly five times the clock every decision would
* see the same carrier phase. Here the phase at a clock edge slips 9 degrees a period
* and a full turn every 80 ns, so each burst meets the clock at its own phase.
bline line 0 v = 2 * v(env) * sin(6.283185307e9 * 2.4875 * time)
rline line in 50
rterm in 0 50

* MACRO
xdut in clk en margin0 margin1 margin2 margin3 margin4
+ detect ready code0 code1 code2 code3 code4 code5 cal_err vdd vss wensquelch

* OUTPUT LOADS
* Each output drives one gate of the power manager.
.subckt wsq_gate_load a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
.ends
xl_detect detect vdd vss wsq_gate_load
xl_ready ready vdd vss wsq_gate_load
xl_err cal_err vdd vss wsq_gate_load
xl_c0 code0 vdd vss wsq_gate_load
xl_c1 code1 vdd vss wsq_gate_load
xl_c2 code2 vdd vss wsq_gate_load
xl_c3 code3 vdd vss wsq_gate_load
xl_c4 code4 vdd vss wsq_gate_load
xl_c5 code5 vdd vss wsq_gate_load
