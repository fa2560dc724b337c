package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches wsq_measure.tcl]

# Cases are breakpoint tables (time in ns, then env, detect, ready, en, cal_err);
# this turns one into the wrdata layout that the benches write.
proc wrdata_of {case} {
    set channel [open [file join $::here cases $case.txt] r]
    set lines [split [read $channel] \n]
    close $channel
    set path [makeFile {} $case.dat]
    set out [open $path w]
    foreach line $lines {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        lassign $line time env detect ready en cal_err
        set seconds [expr {$time * 1e-9}]
        puts $out "$seconds $env $seconds $detect $seconds $ready $seconds $en $seconds $cal_err"
    }
    close $out
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# SQUELCH
test squelch-1 {detect time, release and valid time of a good record} -body {
    set figures [wsq::squelch [wrdata_of squelch_ok]]
    list [near [dict get $figures t_detect_ns] 5.95 0.01] \
        [near [dict get $figures t_release_ns] 11.55 0.01] \
        [near [dict get $figures t_valid_ns] 380.0 0.01] \
        [dict get $figures false_detects] [dict get $figures ok]
} -result {1 1 1 0 1}

test supply-ramp-1 {a power-up record gives the squelch figures without a valid time} -body {
    set figures [wsq::figures supply_ramp [wrdata_of squelch_ok]]
    list [near [dict get $figures t_detect_ns] 5.95 0.01] [dict get $figures ok] \
        [dict exists $figures t_valid_ns]
} -result {1 1 0}

test measure-mode {an unknown measurement fails} -body {
    wsq::figures nomode [wrdata_of squelch_ok]
} -returnCodes error -result {unknown measurement 'nomode'}

test squelch-2 {a late detect fails and withholds the valid time} -body {
    set figures [wsq::squelch [wrdata_of squelch_slow]]
    list [near [dict get $figures t_detect_ns] 12.45 0.01] [dict get $figures ok] \
        [dict exists $figures t_valid_ns]
} -result {1 0 0}

test squelch-3 {an assertion during the 50 mV burst is counted} -body {
    set figures [wsq::squelch [wrdata_of squelch_false]]
    list [dict get $figures false_detects] [dict get $figures ok] [dict exists $figures t_valid_ns]
} -result {1 0 0}

test squelch-4 {a detect of the wrong sense gives no detect or release time} -body {
    set figures [wsq::squelch [wrdata_of squelch_inverted]]
    list [dict exists $figures t_detect_ns] [dict exists $figures t_release_ns] [dict get $figures ok]
} -result {0 0 0}

test squelch-5 {bursts are told apart by amplitude, not by order} -body {
    set figures [wsq::squelch [wrdata_of squelch_reordered]]
    list [near [dict get $figures t_detect_ns] 3.55 0.01] \
        [near [dict get $figures t_release_ns] 19.55 0.01] [dict get $figures ok]
} -result {1 1 0}

test squelch-phases-1 {the slowest of several 150 mV bursts is reported} -body {
    set figures [wsq::squelch [wrdata_of squelch_phases]]
    list [near [dict get $figures t_detect_ns] 8.025 0.01] [dict get $figures ok]
} -result {1 1}

test squelch-phases-2 {the slowest burst wins when it comes first} -body {
    set figures [wsq::squelch [wrdata_of squelch_phases_reversed]]
    list [near [dict get $figures t_detect_ns] 8.0 0.01] [dict get $figures ok]
} -result {1 1}

test squelch-phases-3 {a 150 mV burst that is never flagged fails and gives no detect time} -body {
    set figures [wsq::squelch [wrdata_of squelch_phase_missed]]
    list [dict exists $figures t_detect_ns] [dict get $figures ok] [dict exists $figures t_valid_ns]
} -result {0 0 0}

test squelch-6 {a missing record fails} -body {
    wsq::squelch [file join $here cases no_such.dat]
} -returnCodes error -match glob -result {cannot read*}

test squelch-7 {a garbled record fails} -body {
    wsq::squelch [file join $here cases garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

test squelch-8 {a record cut short fails} -body {
    set path [makeFile "0 0 0 0 0 0 0 0 0 0\n1e-9 0 1e-9 0 1e-9" short.dat]
    wsq::squelch $path
} -returnCodes error -match glob -result {*fields*}

# THRESHOLD
test vth-1 {envelope amplitude at the first assertion} -body {
    set figures [wsq::vth [wrdata_of vth_ramp]]
    near [dict get $figures vth_in_mv] 100.0 0.2
} -result 1

test vth-2 {a detect already up before the ramp fails} -body {
    wsq::vth [wrdata_of vth_early]
} -returnCodes error -result {detect fires before the ramp}

test vth-3 {a missing record fails} -body {
    wsq::vth [file join $here cases no_such.dat]
} -returnCodes error -match glob -result {cannot read*}

# COMMAND LINE
test main-1 {the command prints name = value lines} -body {
    set path [wrdata_of squelch_ok]
    exec tclsh [file join $here .. benches wsq_measure.tcl] squelch $path
} -match glob -result {*t_detect_ns = 5.95*ok = 1*}

test main-2 {the command exits non-zero on a missing record} -body {
    catch {exec tclsh [file join $here .. benches wsq_measure.tcl] squelch [file join $here cases no_such.dat]}
} -result 1

cleanupTests
