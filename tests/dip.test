package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches dip.tcl]

# Cases are breakpoint tables (time in ns, then env, detect, ready, en, cal_err, code,
# vdd, sq); this turns one into the wrdata layout that the deck writes.
proc dip_record {case} {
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

# RECALIBRATION
test dip-1 {a full recalibration one code from the first, then both bursts judged} -body {
    set figures [dip::figures [dip_record dip_ok]]
    list [near [dict get $figures cal_ns] 449.95 0.01] [near [dict get $figures recal_ns] 451.25 0.01] \
        [dict get $figures code_before] [dict get $figures code_after] \
        [near [dict get $figures t_detect_ns] 6.25 0.01] [near [dict get $figures rest_offset_mv] 1.1 0.01] \
        [dict get $figures false_detects] [dict get $figures ok]
} -result {1 1 39 40 1 1 0 1}

test dip-2 {ready back 381 ns after the supply, before a full wait and search, fails} -body {
    set figures [dip::figures [dip_record dip_partial]]
    list [near [dict get $figures recal_ns] 381.25 0.01] [dict get $figures code_after] \
        [dict get $figures false_detects] [dict get $figures ok]
} -result {1 40 0 0}

test dip-3 {a recalibration to 43 against 39 fails, and the larger rest offset comes first} -body {
    set figures [dip::figures [dip_record dip_code]]
    list [dict get $figures code_after] [near [dict get $figures rest_offset_mv] 1.2 0.01] \
        [dict get $figures false_detects] [dict get $figures ok]
} -result {43 1 0 0}

# BURSTS
test dip-4 {a macro deaf after the dip fails and prints no count of false detects} -body {
    set figures [dip::figures [dip_record dip_deaf]]
    list [dict exists $figures t_detect_ns] [dict exists $figures false_detects] \
        [dict get $figures code_after] [dict get $figures ok]
} -result {0 0 40 0}

# INPUT
test dip-7 {a dip that starts before 20 ns of listening gives no quiet level and fails} -body {
    set wsq::notes {}
    set figures [dip::figures [dip_record dip_early]]
    list [dict get $figures ok] [dict exists $figures false_detects] [string match "*after ready*" $wsq::notes]
} -result {0 0 1}

test dip-5 {a garbled record is refused} -body {
    dip::figures [file join $here cases dip_garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

test dip-6 {a missing record is refused} -body {
    dip::figures [file join $here cases no_such_record.dat]
} -returnCodes error -match glob -result {cannot read*}

cleanupTests
