# Writes the calibration logic as a SPICE subcircuit of sky130_fd_sc_hd cells, wsq_logic,
# for the power bench, from the netlist of the flow's own synthesis (ORFS's 1_2_yosys.v,
# make synth), which flow/run.tcl places and routes.
# usage: yosys -c flow/logic_cells.tcl -- NETLIST.v OUT.sp   (from the project root)
yosys -import

set source [lindex $argv end-1]
set out [lindex $argv end]
set hd $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set cell_spice $hd/spice/sky130_fd_sc_hd.spice

# THE FLOW'S NETLIST, WITH BUS PORTS SPLIT
read_liberty -lib $hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $source
hierarchy -check -top wsq_cal
splitnets -ports -format _
opt_clean -purge
check -assert
set netlist [file rootname $out].v
write_verilog -noattr -noexpr $netlist

# PORT ORDER OF THE KIT'S CELLS
set channel [open $cell_spice r]
while {[gets $channel line] >= 0} {
    if {[regexp {^\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)$} $line -> cell pins]} {
        set order($cell) [regexp -all -inline {\S+} $pins]
    }
}
close $channel

# NETLIST TO SPICE
# Bus bits become name_index; supplies map to the macro's vdd and vss.
proc net_name {text} {
    set text [string trim $text]
    if {[regexp {^\\?([A-Za-z_][A-Za-z0-9_$.]*)\s*\[(\d+)\]$} $text -> base index]} {
        return ${base}_$index
    }
    return [string trimleft $text \\]
}

set channel [open $netlist r]
set text [read $channel]
close $channel
# An assign joins an inner net to an output port: the inner net takes the port's name.
foreach {whole left right} [regexp -all -inline {assign\s+([^=;]+?)\s*=\s*([^;]+?)\s*;} $text] {
    set left [net_name $left]
    set right [net_name $right]
    if {[info exists alias($right)]} {
        error "$right drives both $alias($right) and $left"
    }
    set alias($right) $left
}

set lines {}
foreach {whole cell instance body} [regexp -all -inline {(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(([^;]*)\);} $text] {
    if {![info exists order($cell)]} {
        error "no SPICE subcircuit for $cell"
    }
    array unset pin
    foreach {all name net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $body] {
        set pin($name) [net_name $net]
        if {[info exists alias($pin($name))]} {
            set pin($name) $alias($pin($name))
        }
    }
    set nodes {}
    foreach name $order($cell) {
        switch -- $name {
            VGND - VNB {lappend nodes vss}
            VPWR - VPB {lappend nodes vdd}
            default {
                # an unused output, such as the spare side of conb_1
                if {![info exists pin($name)] || $pin($name) eq ""} {
                    set pin($name) open_[string map {\\ {} . _ $ _} $instance]_$name
                }
                lappend nodes $pin($name)
            }
        }
    }
    lappend lines "x[string map {\\ {} . _ $ _} $instance] [join $nodes] $cell"
}
if {[llength $lines] == 0} {
    error "no cells in $netlist"
}

set ports {clk en_int bias_ok margin_0 margin_1 margin_2 margin_3 margin_4 cmp
           code_0 code_1 code_2 code_3 code_4 code_5 cmp_en cmp_clr detect ready cal_err}

# A port left out of the list would float inside the subcircuit, so both lists must match.
set declared {}
foreach {whole direction name} [regexp -all -inline {\m(input|output)\s+(?:wire\s+)?([^\s;]+)\s*;} $text] {
    lappend declared [net_name $name]
}
if {[lsort $declared] ne [lsort $ports]} {
    error "the netlist's ports {[lsort $declared]} differ from the subcircuit's {[lsort $ports]}"
}
set channel [open $out w]
puts $channel "* wsq_logic as sky130_fd_sc_hd cells, written by flow/logic_cells.tcl"
puts $channel ".include $cell_spice"
puts $channel ".subckt wsq_logic [join $ports] vdd vss"
puts $channel [join $lines \n]
puts $channel ".ends wsq_logic"
close $channel
puts "logic_cells: [llength $lines] cells in $out"
