# usage: tclsh flow/run.tcl    (works in $SIGNOFF_DIR when set, else in build/flow)

set root [file dirname [file dirname [file normalize [info script]]]]
set config $root/flow/config.mk
set lib_dir $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners {ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95}
# make cells converts this synthesis too, so the flow places the same netlist.
set synth_home $root/build/flow
set work $synth_home
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
}

proc orfs {home args} {
    exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=$::config WORK_HOME=$home {*}$args \
        >>& $::work/flow.log
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc figure {text pattern what} {
    if {![regexp $pattern $text -> value] || ![string is double -strict $value]} {
        error "no $what"
    }
    return $value
}

proc main {} {
    global root work synth_home lib_dir corners
    set start [clock seconds]
    file mkdir $work
    file delete $work/flow.log
    set results results/sky130hd/wsq_cal/base
    orfs $synth_home synth
    # ORFS starts from the given netlist (SYNTH_NETLIST_FILES), and every later step reruns.
    set options {}
    if {$work ne $synth_home} {
        lappend options SYNTH_NETLIST_FILES=$synth_home/$results/1_2_yosys.v
    }
    orfs $work {*}$options clean_floorplan clean_place clean_cts clean_route clean_finish
    orfs $work {*}$options $work/logs/sky130hd/wsq_cal/base/6_report.log

    # ONE CORNER AT A TIME, ON THE EXTRACTED PARASITICS
    set setup {}
    set hold {}
    foreach corner $corners {
        set script $work/sta_$corner.tcl
        set channel [open $script w]
        puts $channel [join [list \
            "read_db $work/$results/6_final.odb" \
            "read_liberty $lib_dir/sky130_fd_sc_hd__$corner.lib" \
            "read_spef $work/$results/6_final.spef" \
            "set ::clock_tree_built 1" \
            "read_sdc $root/flow/wsq_cal.sdc" \
            "report_worst_slack -max -digits 4" \
            "report_worst_slack -min -digits 4" \
            "puts \"mean arrival clk_logic \[mean_clock_arrival clk_logic\] clk_search \[mean_clock_arrival clk_search\]\"" \
            "report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded"] \n]
        close $channel
        exec openroad -no_splash -no_init -threads 1 -exit $script >& $work/sta_$corner.log
        set log [slurp $work/sta_$corner.log]
        lappend setup [figure $log {worst slack max (\S+)} "setup slack at $corner"]
        lappend hold [figure $log {worst slack min (\S+)} "hold slack at $corner"]
        # The tree's latency at each corner goes to the log, for the co-simulation.
        if {![regexp {mean arrival clk_logic (\S+) clk_search (\S+)} $log -> logic search]} {
            error "no mean clock arrival at $corner"
        }
        puts stderr [format "flow: mean clock arrival at %s: clk_logic %.3f ns, clk_search %.3f ns" \
            $corner $logic $search]
    }

    # DETAILED ROUTING: DRC AND ANTENNA VIOLATIONS LEFT
    set metrics [slurp $work/logs/sky130hd/wsq_cal/base/5_2_route.json]
    set drc [figure $metrics {"detailedroute__route__drc_errors":\s*(\d+)} "DRC count"]
    set antenna [figure $metrics {"detailedroute__antenna__violating__nets":\s*(\d+)} "antenna count"]

    puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
    puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
    puts "violations = [expr {$drc + $antenna}]"
    puts stderr "flow: [expr {[clock seconds] - $start}] s"
}

if {[catch main message]} {
    puts stderr "flow: $message (logs in $work)"
    exit 1
}
