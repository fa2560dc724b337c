* wensquelch signal-detect macro
.include wsq_core.sp
.include wsq_bias.sp
.include wsq_dac.sp
.include wsq_comp.sp

.subckt wensquelch in clk en margin0 margin1 margin2 margin3 margin4
+ detect ready code0 code1 code2 code3 code4 code5 cal_err vdd vss

* ANALOG BLOCKS
xbias en en_int vb top bottom vcm ib_ota ib_boost bias_ok vdd vss wsq_bias
xcore in vb vcm sq rep vth ib_ota ib_boost vdd vss wsq_core
xdac top rep bottom vth code0 code1 code2 code3 code4 code5 vdd vss wsq_dac
xcomp sq vth clk cmp_en cmp_clr cmp vdd vss wsq_comp

* TOP-LEVEL ROUTES
* Estimated at 0.2 fF/um of metal 2 over routes of 30 to 100 um between the blocks.
csq sq vss 12f
cvth vth vss 8f
crep rep vss 20f
ctop top vss 8f
cbottom bottom vss 8f
cvb vb vss 10f
cvcm vcm vss 10f
cclk clk vss 15f
ccmp cmp vss 6f
ccmp_en cmp_en vss 6f
ccmp_clr cmp_clr vss 6f
cen_int en_int vss 15f

* CALIBRATION LOGIC
* The bench includes one view of wsq_logic: spice/wsq_logic_cosim.sp (Icarus through
* d_cosim) or the synthesised kit cells written by flow/logic_cells.tcl (no clock tree;
* at ss_cold they never calibrate).
xlogic clk en_int bias_ok margin0 margin1 margin2 margin3 margin4 cmp
+ code0 code1 code2 code3 code4 code5 cmp_en cmp_clr detect ready cal_err vdd vss wsq_logic
.ends wensquelch
