* wsq_logic in Icarus through d_cosim

* Latency of the logic's clock tree, added to the logic's clock alone. At ss_n40C_1v60
* the routed logic's registers take the pin's edge 2.30 ns late on average, and the search
* registers, which drive every output, 2.44 ns (1.97 to 2.57 ns; make flow on 2026-12-23,
* extracted layout). A deck that sets .param logic_tree_delay after including this file
* overrides it.
.param logic_tree_delay = 0

.subckt wsq_logic clk en_int bias_ok margin_0 margin_1 margin_2 margin_3 margin_4 cmp
+ code_0 code_1 code_2 code_3 code_4 code_5 cmp_en cmp_clr detect ready cal_err vdd vss

* The input bridge delay of 150 ps stands for the cells' clock-to-output delay,
* and the output bridges give 100 ps edges.
ain [cmp margin_4 margin_3 margin_2 margin_1 margin_0 bias_ok en_int]
+ [d_cmp d_m4 d_m3 d_m2 d_m1 d_m0 d_bias_ok d_en] wsq_logic_in
aclk [clk] [d_clk] wsq_logic_clock_in
alogic [d_cmp d_m4 d_m3 d_m2 d_m1 d_m0 d_bias_ok d_en d_clk]
+ [d_cmp_clr d_cal_err d_ready d_detect d_cmp_en d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] wsq_logic_sim
aout [d_cmp_clr d_cal_err d_ready d_detect d_cmp_en d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [cmp_clr cal_err ready detect cmp_en code_5 code_4 code_3 code_2 code_1 code_0] wsq_logic_out

.model wsq_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=150p fall_delay=150p
.model wsq_logic_clock_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay={150p + logic_tree_delay} fall_delay={150p + logic_tree_delay}
.model wsq_logic_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wsq_logic.vvp"]
.model wsq_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
+ input_load=1f
.ends wsq_logic
