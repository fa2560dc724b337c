package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches en_pulse.tcl]

# Cases are breakpoint tables (time in ns, then env, detect, ready, en, cal_err, code, sq);
# this turns one into the wrdata layout that the deck writes.
proc pulse_record {case} {
    set channel [open [file join $::here cases $case.txt] r]
    set lines [split [read $channel] \n]
    close $channel
    set path [makeFile {} $case.dat]
    set out [open $path w]
    foreach line $lines {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        set seconds [expr {[lindex $line 0] * 1e-9}]
        set row {}
        foreach value [lrange $line 1 end] {
            lappend row $seconds $value
        }
        puts $out [join $row " "]
    }
    close $out
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# OUTCOMES
test en-pulse-1 {edge pulse ignored and 100 ns pulse recalibrated, with the slower burst second} -body {
    set figures [enp::figures [pulse_record en_pulse_ok]]
    list [dict get $figures outcome1] [dict get $figures outcome2] \
        [near [dict get $figures pulse1_ns] 4.6 0.01] [near [dict get $figures pulse2_ns] 100.1 0.01] \
        [near [dict get $figures cal_ns] 449.95 0.01] [near [dict get $figures recal2_ns] 455.0 0.01] \
        [near [dict get $figures detect1_ns] 6.25 0.01] [near [dict get $figures t_detect_ns] 7.45 0.01] \
        [dict get $figures code1] [dict get $figures code2] \
        [dict get $figures partial_restarts] [dict get $figures false_detects] \
        [near [dict get $figures rest_offset_mv] 0.0 0.001] [dict get $figures ok]
} -result {0 1 1 1 1 1 1 1 38 38 0 0 1 1}

# CODE AFTER A RECALIBRATION
test en-pulse-2 {a recalibration from code 38 to 36 is a partial restart, with the slower burst first} -body {
    set figures [enp::figures [pulse_record en_pulse_recal]]
    list [dict exists $figures outcome1] [dict exists $figures outcome2] \
        [near [dict get $figures recal1_ns] 452.0 0.01] [near [dict get $figures t_detect_ns] 8.35 0.01] \
        [dict get $figures code1] [dict get $figures partial_restarts] [dict get $figures ok] $wsq::notes
} -result {0 0 1 1 36 2 0 {{pulse 1 recalibrates from code 38 to 36} {pulse 2 recalibrates from code 36 to 38}}}

test en-pulse-12 {a recalibration from code 38 to 30, and the one back, are partial restarts} -body {
    set figures [enp::figures [pulse_record en_pulse_wrong_code]]
    list [dict exists $figures outcome1] [dict exists $figures outcome2] [dict get $figures code1] \
        [dict get $figures code2] [dict get $figures partial_restarts] [dict get $figures ok]
} -result {0 0 30 38 2 0}

test en-pulse-13 {a recalibration one code off stands} -body {
    set path [pulse_record en_pulse_recal]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set out [open $path w]
    puts -nonewline $out [regsub -all { 36 } $text { 37 }]
    close $out
    set figures [enp::figures $path]
    list [dict get $figures outcome1] [dict get $figures code1] [dict get $figures partial_restarts] \
        [dict get $figures ok]
} -result {1 37 0 1}

# PARTIAL RESTARTS
test en-pulse-3 {ready back 300 ns after en, before a full wait and search, is a partial restart} -body {
    set figures [enp::figures [pulse_record en_pulse_early]]
    list [dict get $figures outcome1] [dict exists $figures outcome2] [dict exists $figures recal2_ns] \
        [dict get $figures partial_restarts] [dict get $figures ok]
} -result {0 0 0 1 0}

test en-pulse-4 {detect firing on a quiet input while ready stays high is a partial restart} -body {
    set figures [enp::figures [pulse_record en_pulse_detect]]
    list [dict exists $figures outcome1] [dict get $figures outcome2] \
        [dict get $figures partial_restarts] [dict get $figures ok]
} -result {0 1 1 0}

test en-pulse-5 {a code that moves while ready stays high is a partial restart} -body {
    set figures [enp::figures [pulse_record en_pulse_code]]
    list [dict exists $figures outcome1] [dict get $figures partial_restarts] [dict get $figures ok]
} -result {0 1 0}

# BURSTS
test en-pulse-6 {a burst never flagged fails and withholds its outcome and the counts of partial restarts and false detects} -body {
    set figures [enp::figures [pulse_record en_pulse_missed]]
    list [dict get $figures outcome1] [dict exists $figures outcome2] [dict exists $figures detect2_ns] \
        [dict exists $figures partial_restarts] [dict exists $figures false_detects] [dict get $figures ok]
} -result {0 0 0 0 0 0}

test en-pulse-7 {a burst flagged after 12.5 ns fails} -body {
    set figures [enp::figures [pulse_record en_pulse_slow]]
    list [near [dict get $figures t_detect_ns] 12.55 0.01] [dict exists $figures outcome1] \
        [dict get $figures outcome2] [dict exists $figures partial_restarts] [dict get $figures ok]
} -result {1 0 1 0 0}

# 50 mV BURSTS
test en-pulse-14 {a detect in the 50 mV burst after a pulse is counted} -body {
    set figures [enp::figures [pulse_record en_pulse_false]]
    list [dict get $figures false_detects] [dict get $figures partial_restarts] [dict get $figures ok]
} -result {1 0 0}

test en-pulse-15 {a 50 mV burst on sq 3.5 mV above rest is not counted} -body {
    set figures [enp::figures [pulse_record en_pulse_tail]]
    list [near [dict get $figures rest_offset_mv] 3.5 0.01] [dict exists $figures false_detects] \
        [dict get $figures partial_restarts] [dict get $figures ok] [llength $wsq::notes]
} -result {1 0 0 0 1}

# INPUT
test en-pulse-8 {a missing record fails} -body {
    enp::figures [file join $here cases no_such_record.dat]
} -returnCodes error -match glob -result {cannot read*}

test en-pulse-9 {a garbled record fails} -body {
    enp::figures [file join $here cases en_pulse_garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

test en-pulse-10 {a record of the squelch deck's five vectors fails} -body {
    enp::figures [file join $here cases garbled.dat]
} -returnCodes error -match glob -result {*fields, not 14}

test en-pulse-11 {the command exits non-zero on a missing record} -body {
    set status [catch {exec tclsh [file join $here .. benches en_pulse.tcl] \
        [file join $here cases no_such_record.dat]} message]
    list $status [string match {*cannot read*} $message]
} -result {1 1}

cleanupTests
