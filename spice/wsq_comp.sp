.subckt wsq_comp inp inn clk cmp_en clr q vdd vss

* CLOCK BUFFER
xbufn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbufp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ENABLE LATCH
* Transparent while clk is low. cmp_en changes just after a rising edge, so it is
* captured once per cycle and the gated clock never glitches.
xpass_n cmp_en clkb enable vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpass_p cmp_en clk enable vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatn enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatp enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xkeepn keep enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeepp keep enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfbn keep clk enable vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfbp keep clkb enable vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CLOCK GATE
* ck = clk and enable as a NAND and an inverter. clk drives the NAND directly so that
* ck rises two gate delays after clk.
xnandn1 ck_b clk nand_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnandn2 nand_mid enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnandp1 ck_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandp2 ck_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckn ck ck_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckp ck ck_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT ISOLATION
* About 20 kohm and 7 fF on each input, so that both followers see the same source
* during a decision. sq (about 125 fF) and vth (about 45 fF) share the kickback
* unevenly otherwise.
xisop inp gate_p vss sky130_fd_pr__res_high_po w=0.35 l=20
xison inn gate_n vss sky130_fd_pr__res_high_po w=0.35 l=20
xclocp gate_p vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xclocn gate_n vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* LEVEL SHIFT
* PMOS followers lift both inputs by about 0.5 V. At ss, -40 C and 1.62 V an lvt pair
* at 0.67 V carries about 2 uA/um, too little to slew its drains inside 0.5 ns. The
* bodies are tied to the sources to hold the shift. A rising input is followed only as
* fast as the load pulls the shifted node up, so the loads are 25 kohm. With 50 kohm
* a 150 mV burst at ss_cold was flagged one clock edge later, at 9.4 ns.
xloadp vdd shift_p vss sky130_fd_pr__res_high_po w=0.69 l=50
xloadn vdd shift_n vss sky130_fd_pr__res_high_po w=0.69 l=50
xfollowp vss gate_p shift_p shift_p sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 7 mV sigma between the two, 14 mV at w=2
xfollown vss gate_n shift_n shift_n sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* About 70 fF on each shifted node absorbs part of the pair's gate charge at each clock
* edge, which the followers' gate capacitance carries back onto sq and vth. More slows
* a rising sq, because only the load pulls a shifted node up.
xholdp shift_p vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xholdn shift_n vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* STRONGARM
* lvt cross pair, because the standard devices barely turn on at 1.62 V and -40 C
* and the latch then takes 0.3 ns to regenerate.
xtail tail ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinp xp shift_p tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn xn shift_n tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrossn1 dn dp xp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrossn2 dp dn xn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrossp1 dn dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrossp2 dp dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetdn dn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xresetdp dp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xresetxp xp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xresetxn xn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT BUFFERS
* Identical inverters on dn and dp, because gates of the latch there load the two
* nodes differently with its state and gave about 10 mV of hysteresis.
xsetn set dn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsetp set dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xrstn reset dp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrstp reset dp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* SR LATCH
* state = nor(reset, clr, state_b) and state_b = nor(set, state). set and reset are
* both low in reset, so the latch holds while ck is low or gated off.
xstaten1 state reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstaten2 state clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstaten3 state state_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstatep1 state_mid1 reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xstatep2 state_mid2 clr state_mid1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xstatep3 state state_b state_mid2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xstate_bn1 state_b set vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xstate_bn2 state_b state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstate_bp1 state_b_mid set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xstate_bp2 state_b state state_b_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* OUTPUT
* q = nor(state_b, clr), so clr forces q low in one gate even if a decision sets the
* latch. reset also pulls q down directly to save two gates on a falling decision. It
* overpowers the series PMOS until state_b rises.
xqn1 q state_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqn2 q clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqn3 q reset vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xqp1 q_mid clr vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xqp2 q state_b q_mid vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* WIRE LOADS
* 0.2 fF/um of route, lengths guessed from a 30 um by 25 um cell with the follower
* loads folded along one side.
cw_clkb clkb vss 1f
cw_enable enable vss 0.3f
cw_enable_b enable_b vss 0.5f
cw_ck_b ck_b vss 0.5f
cw_ck ck vss 3f
cw_gate_p gate_p vss 0.5f
cw_gate_n gate_n vss 0.5f
cw_shift_p shift_p vss 1f
cw_shift_n shift_n vss 1f
cw_tail tail vss 0.5f
cw_xp xp vss 0.5f
cw_xn xn vss 0.5f
cw_dn dn vss 1f
cw_dp dp vss 1f
cw_set set vss 0.5f
cw_reset reset vss 0.8f
cw_state state vss 0.5f
cw_state_b state_b vss 0.8f
cw_clr clr vss 0.8f
cw_q q vss 1f
.ends wsq_comp
