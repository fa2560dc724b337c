# ORFS PRE_IO_PLACEMENT_TCL for wsq_cal.
# cmp to detect has 0.9 ns, so the two pins sit side by side; clk and en_int meet at
# the NAND, which is placed at the clk pin.
set_io_pin_constraint -group -order -pin_names {cmp detect}
set_io_pin_constraint -group -order -pin_names {en_int clk}
