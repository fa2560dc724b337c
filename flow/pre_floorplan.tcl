# ORFS PRE_FLOORPLAN_TCL for wsq_cal.
# The NAND on clk is the first cell of the logic's clock; no repair may resize, move
# or buffer it.
set_dont_touch [get_cells u_clk_in.u_nand]
