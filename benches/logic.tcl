#!/usr/bin/env tclsh
# usage: tclsh benches/logic.tcl, from the project root, with SIGNOFF_DIR set by signoff

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {model/wensquelch_model.sv rtl/wsq_clkin.sv rtl/wsq_clkgate.sv rtl/wsq_cal.sv}
}

# RESULT LINES
# Exactly one line "RESULT name=count ...", with the given names in order.
proc logic::result {text names} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*RESULT\M} $line]} {
            lappend lines [string trim $line]
        }
    }
    if {[llength $lines] == 0} {
        error "no RESULT line"
    }
    if {[llength $lines] > 1} {
        error "[llength $lines] RESULT lines"
    }
    set line [lindex $lines 0]
    set words [lrange [regexp -all -inline {\S+} $line] 1 end]
    if {[llength $words] != [llength $names]} {
        error "garbled result line '$line'"
    }
    set values [dict create]
    foreach word $words name $names {
        if {![regexp {^([a-z_]+)=(.*)$} $word -> key value] || $key ne $name} {
            error "garbled result line '$line'"
        }
        if {![regexp {^(0|[1-9][0-9]*)$} $value]} {
            error "$name=$value in '$line' is not a count"
        }
        dict set values $name $value
    }
    return $values
}

proc logic::failures {text} {
    set values [logic::result $text {failures checks}]
    set failures [dict get $values failures]
    set checks [dict get $values checks]
    if {$checks == 0} {
        error "the bench made no check"
    }
    if {$failures > $checks} {
        error "$failures failures in $checks checks"
    }
    return $failures
}

proc logic::unknowns {text} {
    return [dict get [logic::result $text unknowns] unknowns]
}

# RTL START VALUES
# An initial block or an initialised declaration in the logic would hide the unknown
# power-up state from the reset test.
proc logic::check_start_values {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all -line {//.*$} $text {} text
    if {[regexp {\minitial\M} $text]} {
        error "[file tail $path] has an initial block"
    }
    if {[regexp -line {^\s*(logic|reg|bit|int|integer)\M[^;(]*=} $text line]} {
        error "[file tail $path] gives a start value: [string trim $line]"
    }
}

# BUILD AND RUN
proc logic::simulate {dir top bench} {
    variable root
    variable sources
    set binary [file join $dir $top.vvp]
    set log [file join $dir $top.log]
    file delete -force $binary $log

    set files {}
    foreach source [concat $sources [list benches/$bench]] {
        lappend files [file join $root $source]
    }
    if {[catch {exec iverilog -g2012 -o $binary -s $top {*}$files 2>@1} message]} {
        error "iverilog on $bench failed: $message"
    }

    set failed [catch {exec vvp -n $binary 2>@1} output]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$failed} {
        error "vvp on $top failed: [join [lrange [split $output \n] end-5 end] \n]"
    }
    return $output
}

proc logic::main {} {
    variable root
    variable sources
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir [file join $root build logic]
    }
    file mkdir $dir

    foreach source $sources {
        if {[string match rtl/* $source]} {
            logic::check_start_values [file join $root $source]
        }
    }

    set bench [logic::simulate $dir logic_bench logic_bench.sv]
    set reset [logic::simulate $dir logic_reset logic_reset.sv]
    set failures [logic::failures $bench]
    set unknowns [logic::unknowns $reset]

    # Failed checks and unknowns go to the log, the figures to stdout.
    foreach line [split "$bench\n$reset" \n] {
        if {[string match FAIL* $line] || [string match unknown* $line]} {
            puts stderr $line
        }
    }
    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {logic::main} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
