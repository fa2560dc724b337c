# wsq_cal: timing of the calibration logic, read flat (ports and leaf pins only).

# CLOCKS
# clk_pin is the macro's pin clk as the comparator takes it, with no tree. The logic's
# registers run on clk_logic through their own tree, so every path between the two
# counts the tree's latency against its budget.
create_clock -name clk_pin -period 2.0 [get_ports clk]

# clk_logic starts at the static NAND with en_int, the first cell on clk. Its output
# is clk inverted, and an inverter follows it rather than registers on the other edge,
# because the kit's integrated clock gate passes rising edges only.
create_generated_clock -name clk_logic -source [get_ports clk] -divide_by 1 -invert \
    [get_pins u_clk_in.u_nand/Y]

# clk_search is clk divided by two at the search gate: one register edge in two, that
# is the falls of clk_logic at the NAND (its edges 2 and 6, with its rise 3 between).
# The step gate behind it passes one edge in eight and stays in the same clock.
create_generated_clock -name clk_search -source [get_pins u_clk_in.u_nand/Y] \
    -master_clock clk_logic -edges {2 3 6} [get_pins u_search_gate.u_cell/GCLK]

# Late and early derate of 5% on cells and nets.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# PORTS
# Budgets count from the registers' mean clock arrival ('signoff help timing'): plain
# -clock before the tree; after it, with ::clock_tree_built set, a reference pin.
source /opt/signoff/sdc.tcl
set search_outside [at_mean_arrival clk_search]

# The comparator's SR latch puts a decision 0.6 ns after the pin's edge at ss_cold (row
# comp_decision), and no earlier than 0.2 ns. It is read by the search registers on
# clk_search, so the path has the cycle from the last decision to the step edge.
set_input_delay -clock clk_pin -max 0.6 [get_ports cmp]
set_input_delay -clock clk_pin -min 0.2 [get_ports cmp]

# margin is static while en_int is high, and reaches only the final sum (multicycle
# below). It changes only in reset, so it has no hold check.
set_input_delay {*}$search_outside 0.0 [get_ports {margin[*]}]
set_false_path -hold -from [get_ports {margin[*]}]

# en_int and bias_ok are asynchronous and only reset the two-flop synchroniser, which
# asserts at once and releases on clk_logic: their paths keep a 1 ns bound and no hold check.
set_input_delay -clock clk_pin 0.0 [get_ports {en_int bias_ok}]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports {en_int bias_ok}]
set_false_path -hold -from [get_ports {en_int bias_ok}]

# The comparator's enable latch and its clear, on the pin clock: settled 0.3 ns before
# its edge, within the two-decision window below.
set comparator_outputs [get_ports {cmp_en cmp_clr}]
set_output_delay -clock clk_pin -max 0.3 $comparator_outputs
set_output_delay -clock clk_pin -min 0.0 $comparator_outputs

# The string decoder and a gate of the power manager. code, ready and cal_err change
# only on the step edge, and are settled 0.3 ns before the next search edge.
set search_outputs [get_ports {code[*] ready cal_err}]
set_output_delay {*}$search_outside -max 0.3 $search_outputs
set_output_delay {*}$search_outside -min 0.0 $search_outputs

# SEARCH REGISTERS
# The state, the wait count and step index, trial, result, code, cal_err and ready are
# clocked only on the search edge that ends the ring's tick (step_clk), from each other
# and from margin, so those paths have eight search cycles (hold stays at the launch
# edge). The ring, tick, the comparator's enable and clear keep one search cycle.
set search {state[*]$* searching$* count[*]$* trial[*]$* result[*]$* code[*]$* ready$* cal_err$*}
set search_from [concat [get_pins [lmap cell $search {set cell $cell/CLK}]] [get_ports {margin[*]}]]
set search_to [get_pins [lmap cell $search {set cell $cell/D}]]
if {[llength $search_to] != 26} {
    error "wsq_cal.sdc: [llength $search_to] search registers found, not 26"
}
# Eight search cycles: the registers change only on the step edge (see above).
set_multicycle_path -setup 8 -from $search_from -to $search_to
# Hold at the launch edge of the eight-cycle paths above.
set_multicycle_path -hold 7 -from $search_from -to $search_to

# RESET RELEASE
# phase is reset with the rest, so the search gate is shut on the release edge and on
# the one after it, and the first search edge comes two cycles of clk_logic after the
# release. The reset of the registers on clk_search therefore has those two cycles, and
# no search edge comes near the release to need a removal check.
set search_reset [concat \
    [get_pins [lmap cell [concat $search {ring[*]$* tick$* cmp_en$*}] {set cell $cell/RESET_B}]] \
    [get_pins {cmp_clr$*/SET_B}]]
set_multicycle_path -setup -start 2 -from [get_pins {rst_sync[1]$*/CLK}] -to $search_reset
set_false_path -hold -from [get_pins {rst_sync[1]$*/CLK}] -to $search_reset

# SEARCH GATE
# ready changes only on a search edge, where phase falls, so the search gate, whose
# enable is phase and not ready, takes it two edges of clk_logic later.
set_multicycle_path -setup -end 2 -from [get_pins {ready$*/CLK}] -to [get_pins u_search_gate.u_cell/GATE]
set_multicycle_path -hold -end 1 -from [get_pins {ready$*/CLK}] -to [get_pins u_search_gate.u_cell/GATE]

# COMPARATOR DECISION
# cmp_en asks for decisions on the pin edges that follow state 7. The tree can
# bring it to the comparator's enable latch after the first of them, and then the
# decisions come one edge later, so the window is two pin cycles: the enable (and
# likewise the clear, held for three search cycles) must settle before the second
# pin edge after its launch, where at least one whole decision is taken.
set_multicycle_path -setup -end 2 -to $comparator_outputs
set_multicycle_path -hold -end 1 -to $comparator_outputs

# The last decision comes at the latest on the pin edge one cycle ahead of the step
# edge, which the input delay of cmp and the two clocks already give. No decision comes
# within 13 cycles after a step edge, and the step clock stops once listening, so cmp
# has no hold check into the search registers.
set_false_path -hold -from [get_ports cmp] -to $search_to

# detect is the comparator's latch gated by ready and cal_err, a level for the power
# manager that is not sampled on clk. It must follow within 1.5 ns of the comparator's
# edge, inside the 3 ns from the threshold crossing.
set_max_delay 1.5 -from [get_ports cmp] -to [get_ports detect]
