# ORFS POST_CTS_TCL for wsq_cal (SKIP_CTS_REPAIR_TIMING = 1).
set ::clock_tree_built 1
source /opt/signoff/sdc.tcl
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# No delay goes into the tree. Every path between two levels of it has a search cycle
# (the gates' enables, the reset release, the search registers into cmp_en and
# cmp_clr), so the flops that drive the gates' enables keep their place in the tree.

# Port budgets now count from the built tree; repair as cts.tcl would have.
read_sdc $::env(WSQ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
