package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches wsq_measure.tcl]

# Cases are breakpoint tables (time in ns, then env, detect, ready, en, cal_err, and sq
# in a squelch case); this turns one into the wrdata layout that the benches write.
proc wrdata_of {case} {
    set channel [open [file join $::here cases $case.txt] r]
    set lines [split [read $channel] \n]
    close $channel
    set path [makeFile {} $case.dat]
    set out [open $path w]
    foreach line $lines {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        set seconds [expr {[lindex $line 0] * 1e-9}]
        set fields {}
        foreach value [lrange $line 1 end] {
            lappend fields $seconds $value
        }
        puts $out [join $fields " "]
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
    list [near [dict get $figures t_detect_ns] 6.45 0.01] \
        [near [dict get $figures t_release_ns] 11.55 0.01] \
        [near [dict get $figures t_valid_ns] 380.0 0.01] \
        [dict get $figures false_detects] [dict get $figures quiet_fires] [dict get $figures ok]
} -result {1 1 1 0 0 1}

test supply-ramp-1 {a power-up record gives the squelch figures without a valid time} -body {
    set figures [wsq::figures supply_ramp [wrdata_of squelch_ok]]
    list [near [dict get $figures t_detect_ns] 6.45 0.01] [dict get $figures ok] \
        [dict exists $figures t_valid_ns]
} -result {1 1 0}

test measure-mode {an unknown measurement fails} -body {
    wsq::figures nomode [wrdata_of squelch_ok]
} -returnCodes error -result {unknown measurement 'nomode'}

# RELEASE AFTER 400 mV
# detect falls 4 ns after the burst, rises again 4 ns later and falls for good 30 ns
# after it; the release counts from that last fall.
test squelch-release-chatter {a release that chatters counts from its last fall} -body {
    set figures [wsq::squelch [wrdata_of squelch_release_chatter]]
    near [dict get $figures t_release_ns] 29.95 0.01
} -result 1

test squelch-release-stuck {detect still high 45 ns after the burst gives no release} -body {
    dict exists [wsq::squelch [wrdata_of squelch_release_stuck]] t_release_ns
} -result 0

test squelch-release-short-record {a record that ends before the release window fails} -body {
    set path [wrdata_of squelch_ok]
    set channel [open $path r]
    set lines [lrange [split [string trim [read $channel]] \n] 0 end-2]
    close $channel
    set short [makeFile [join $lines \n] short_release.dat]
    wsq::squelch $short
} -returnCodes error -match glob -result {the record ends * ns after the 400 mV burst}

test squelch-tail-short {a record that ends 100 ns after the 400 mV burst fails} -body {
    set path [wrdata_of squelch_ok]
    set channel [open $path r]
    set lines [lrange [split [string trim [read $channel]] \n] 0 end-2]
    close $channel
    set time 1.1805e-06
    lappend lines "$time 0 $time 0 $time 1.8 $time 1.8 $time 0 $time 0.9"
    set short [makeFile [join $lines \n] short_tail.dat]
    wsq::squelch $short
} -returnCodes error -result {the record ends 100.0 ns after the 400 mV burst}

# ONSET
# The 150 mV bursts of squelch_ok rise from 0 to 150 mV in 1 ns, and the slowest is
# flagged 5.95 ns after its half-peak.
test squelch-onset {the detect time counts from the envelope's onset, not its half-peak} -body {
    near [dict get [wsq::squelch [wrdata_of squelch_ok]] t_detect_ns] 6.45 0.01
} -result 1

# QUIET INPUT
test quiet-1 {a 4 ns detect between two 150 mV bursts is counted} -body {
    set figures [wsq::squelch [wrdata_of squelch_between]]
    list [dict get $figures quiet_fires] [dict get $figures false_detects] [dict get $figures ok] \
        [dict exists $figures t_valid_ns]
} -result {1 0 0 0}

test quiet-2 {a detect that returns 75 ns after its release is counted} -body {
    set figures [wsq::squelch [wrdata_of squelch_return]]
    list [dict get $figures quiet_fires] [near [dict get $figures t_release_ns] 12.5 0.01] \
        [dict get $figures ok]
} -result {1 1 0}

test quiet-3 {a detect stuck high after the 400 mV burst is counted} -body {
    set figures [wsq::squelch [wrdata_of squelch_release_stuck]]
    list [dict get $figures quiet_fires] [dict get $figures ok]
} -result {1 0}

# DEAF AFTER THE LAST 150 mV BURST
test deaf-late-1 {a macro deaf after the 50 mV burst gives no false-detect or quiet count} -body {
    set figures [wsq::squelch [wrdata_of squelch_deaf_late]]
    list [dict exists $figures false_detects] [dict exists $figures quiet_fires] \
        [dict exists $figures t_release_ns] [dict get $figures ok] $wsq::notes
} -result {0 0 0 0 {{the 150 mV burst at 1568.5 ns is not flagged} {the 400 mV burst is not flagged} {the 150 mV bursts were not all flagged, so the 50 mV burst proves nothing}}}

test deaf-late-2 {an unflagged 400 mV burst clears ok} -body {
    set figures [wsq::squelch [wrdata_of squelch_missed_400]]
    list [dict exists $figures t_release_ns] [dict exists $figures quiet_fires] [dict get $figures ok] \
        [dict exists $figures t_valid_ns] $wsq::notes
} -result {0 0 0 0 {{the 400 mV burst is not flagged}}}

test deaf-late-3 {no 150 mV burst after the 50 mV burst: not counted} -body {
    set path [wrdata_of squelch_ok]
    set wave [wsq::read_wave $path {env detect ready en cal_err sq}]
    set out [open $path w]
    foreach time [dict get $wave time] envelope [dict get $wave env] detect [dict get $wave detect] \
            ready [dict get $wave ready] en [dict get $wave en] cal_err [dict get $wave cal_err] sq [dict get $wave sq] {
        if {$time > 930e-9 && $time < 968e-9} {
            set envelope 0
            set detect 0
        }
        puts $out [join [list $time $envelope $time $detect $time $ready $time $en $time $cal_err $time $sq] " "]
    }
    close $out
    set figures [wsq::squelch $path]
    list [dict exists $figures false_detects] [dict get $figures ok] [lindex $wsq::notes end]
} -result {0 0 {no 150 mV burst from rest follows the 50 mV burst, so it proves nothing}}

# HOLD
test hold-1 {a detect that drops within a later 150 mV burst fails} -body {
    set figures [wsq::squelch [wrdata_of squelch_hold_late]]
    list [dict get $figures ok] [dict exists $figures t_valid_ns] $wsq::notes
} -result {0 0 {{detect falls during the 150 mV burst at 1072.0 ns}}}

# 50 mV BURST LENGTH
test squelch-short-50 {a 50 mV burst shorter than 200 ns gives no false-detect count} -body {
    set figures [wsq::squelch [wrdata_of squelch_short_50]]
    list [dict exists $figures false_detects] [dict get $figures ok]
} -result {0 0}

# NOT A NUMBER
test squelch-nan {a nan in the record fails} -body {
    wsq::squelch [wrdata_of squelch_nan]
} -returnCodes error -match glob -result {*'nan', not a number}

test squelch-2 {a late detect fails and withholds the valid time} -body {
    set figures [wsq::squelch [wrdata_of squelch_slow]]
    list [near [dict get $figures t_detect_ns] 12.95 0.01] [dict get $figures ok] \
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
    list [near [dict get $figures t_detect_ns] 4.05 0.01] \
        [near [dict get $figures t_release_ns] 19.55 0.01] [dict get $figures ok]
} -result {1 1 1}

test squelch-phases-1 {the slowest of several 150 mV bursts is reported} -body {
    set figures [wsq::squelch [wrdata_of squelch_phases]]
    list [near [dict get $figures t_detect_ns] 8.525 0.01] [dict get $figures ok]
} -result {1 1}

test squelch-phases-2 {the slowest burst wins when it comes first} -body {
    set figures [wsq::squelch [wrdata_of squelch_phases_reversed]]
    list [near [dict get $figures t_detect_ns] 8.5 0.01] [dict get $figures ok]
} -result {1 1}

test squelch-phases-3 {a 150 mV burst that is never flagged fails and gives no detect time} -body {
    set figures [wsq::squelch [wrdata_of squelch_phase_missed]]
    list [dict exists $figures t_detect_ns] [dict get $figures ok] [dict exists $figures t_valid_ns] \
        [dict exists $figures false_detects]
} -result {0 0 0 0}

# BURSTS FROM REST
test rest-1 {bursts on the bench timeline, each from rest} -body {
    set figures [wsq::squelch [wrdata_of squelch_rest]]
    list [near [dict get $figures t_detect_ns] 8.5 0.01] \
        [near [dict get $figures t_release_ns] 12.5 0.01] \
        [near [dict get $figures t_valid_ns] 380.0 0.01] \
        [near [dict get $figures rest_offset_mv] 0.0 0.001] \
        [dict get $figures false_detects] [dict get $figures ok] $wsq::notes
} -result {1 1 1 1 0 1 {}}

test rest-2 {a 150 mV burst on a tail above rest gives no detect time} -body {
    set figures [wsq::squelch [wrdata_of squelch_tail_high]]
    list [near [dict get $figures rest_offset_mv] 3.5 0.01] [dict exists $figures t_detect_ns] \
        [dict get $figures ok] [dict exists $figures t_valid_ns] \
        [dict get $figures false_detects] [near [dict get $figures t_release_ns] 12.5 0.01] $wsq::notes
} -result {1 0 0 0 0 1 {{the 150 mV burst at 901.5 ns starts with sq 3.50 mV off its quiet level, outside 2.0 mV}}}

test rest-3 {a burst below rest is refused too, and the worst offset keeps its sign} -body {
    set figures [wsq::squelch [wrdata_of squelch_tail_low]]
    list [near [dict get $figures rest_offset_mv] -3.5 0.01] [dict exists $figures t_detect_ns] \
        [dict get $figures ok] [llength $wsq::notes] [string match {*731.0 ns*-3.50 mV*} $wsq::notes]
} -result {1 0 0 1 1}

test rest-4 {a 50 mV burst on a tail gives no false detect count} -body {
    set figures [wsq::squelch [wrdata_of squelch_tail_50]]
    list [dict exists $figures false_detects] [near [dict get $figures t_detect_ns] 8.5 0.01] \
        [dict get $figures ok] [near [dict get $figures rest_offset_mv] 2.5 0.01]
} -result {0 1 0 1}

test rest-5 {a 400 mV burst on a tail gives no release time} -body {
    set figures [wsq::squelch [wrdata_of squelch_tail_400]]
    list [dict exists $figures t_release_ns] [dict get $figures false_detects] \
        [dict get $figures ok] [near [dict get $figures rest_offset_mv] -2.5 0.01]
} -result {0 0 0 1}

test rest-6 {the quiet level is the mean over its window} -body {
    set times {0 10e-9 20e-9 30e-9 40e-9}
    set sq {0.9 0.9 0.91 0.91 0.9}
    list [near [wsq::mean_between $times $sq 10e-9 30e-9] 0.9075 1e-9] \
        [near [wsq::mean_between $times $sq 20e-9 30e-9] 0.91 1e-9]
} -result {1 1}

test rest-7 {a quiet window before the record starts fails} -body {
    wsq::mean_between {0 10e-9} {0.9 0.9} -5e-9 5e-9
} -returnCodes error -match glob -result {no samples from*}

# LISTENING
test listen-1 {no ready: the 50 mV burst is not counted} -body {
    set figures [wsq::squelch [wrdata_of squelch_no_ready]]
    list [dict exists $figures false_detects] [dict exists $figures t_detect_ns] [dict get $figures ok] \
        [expr {"ready is not high through the 50 mV burst" in $wsq::notes}]
} -result {0 0 0 1}

test listen-2 {cal_err rising during the 50 mV burst: not counted} -body {
    set figures [wsq::squelch [wrdata_of squelch_cal_err]]
    list [dict exists $figures false_detects] [near [dict get $figures t_detect_ns] 8.5 0.01] \
        [dict get $figures ok] $wsq::notes
} -result {0 1 0 {{cal_err is not low through the 50 mV burst}}}

test listen-3 {ready falling during the 50 mV burst: not counted} -body {
    set figures [wsq::squelch [wrdata_of squelch_ready_drop]]
    list [dict exists $figures false_detects] [dict get $figures ok] $wsq::notes
} -result {0 0 {{ready is not high through the 50 mV burst}}}

test listen-4 {150 mV bursts missed: the 50 mV burst is not counted} -body {
    set figures [wsq::squelch [wrdata_of squelch_deaf]]
    list [dict exists $figures false_detects] [dict exists $figures t_detect_ns] [dict get $figures ok] \
        [lindex $wsq::notes end]
} -result {0 0 0 {the 150 mV bursts were not all flagged, so the 50 mV burst proves nothing}}

test listen-5 {a listening macro that fires in the 50 mV burst is counted} -body {
    set figures [wsq::squelch [wrdata_of squelch_listen_false]]
    list [dict get $figures false_detects] [dict get $figures ok] [dict exists $figures t_valid_ns]
} -result {1 0 0}

test squelch-6 {a missing record fails} -body {
    wsq::squelch [file join $here cases no_such.dat]
} -returnCodes error -match glob -result {cannot read*}

test squelch-7 {a garbled record fails} -body {
    wsq::squelch [file join $here cases garbled_squelch.dat]
} -returnCodes error -match glob -result {*not a number*}

# The record gained sq, so a record of the five older vectors is refused.
test squelch-9 {a record without sq fails} -body {
    wsq::squelch [file join $here cases garbled.dat]
} -returnCodes error -result {line 1 has 10 fields, not 12}

test squelch-8 {a record cut short fails} -body {
    set path [makeFile "0 0 0 0 0 0 0 0 0 0\n1e-9 0 1e-9 0 1e-9" short.dat]
    wsq::squelch $path
} -returnCodes error -match glob -result {*fields*}

# READING
test read-1 {a repeated time stamp keeps the later sample} -body {
    set path [makeFile "0 0.1\n1e-9 0.2\n1e-9 0.3\n2e-9 0.4" repeated.dat]
    set wave [wsq::read_wave $path {env}]
    list [dict get $wave time] [dict get $wave env]
} -result {{0 1e-9 2e-9} {0.1 0.3 0.4}}

test read-2 {time that goes back fails} -body {
    set path [makeFile "0 0.1\n2e-9 0.2\n1e-9 0.3" backwards.dat]
    wsq::read_wave $path {env}
} -returnCodes error -result {time does not increase at line 3}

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

test vth-4 {a ramp from 20 mV as the bench runs it} -body {
    set figures [wsq::vth [wrdata_of vth_ramp20]]
    near [dict get $figures vth_in_mv] 95.0 0.05
} -result 1

test vth-11 {a record that ends just after detect rises, as the bench stops it} -body {
    set figures [wsq::vth [wrdata_of vth_stopped]]
    near [dict get $figures vth_in_mv] 95.0 0.05
} -result 1

test vth-5 {a detect that rises at the ramp's start gives no value} -body {
    wsq::vth [wrdata_of vth_start]
} -returnCodes error -result {detect rises 5.50 ns after the ramp's start}

test vth-6 {a detect that rises just past the ramp's start gives its value} -body {
    set figures [wsq::vth [wrdata_of vth_past_start]]
    near [dict get $figures vth_in_mv] 42.0 0.05
} -result 1

test vth-7 {cal_err high with ready gives no value} -body {
    wsq::vth [wrdata_of vth_cal_err]
} -returnCodes error -result {cal_err is high after ready}

test vth-8 {cal_err rising during the ramp gives no value} -body {
    wsq::vth [wrdata_of vth_cal_err_late]
} -returnCodes error -result {cal_err is high after ready}

test vth-10 {a detect that rises while the ramp falls from its peak gives no value} -body {
    wsq::vth [wrdata_of vth_fall]
} -returnCodes error -result {detect rises 0.55 ns after the ramp's peak}

test vth-9 {a garbled record fails} -body {
    wsq::vth [file join $here cases garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

# COMMAND LINE
test main-1 {the command prints name = value lines} -body {
    set path [wrdata_of squelch_ok]
    exec tclsh [file join $here .. benches wsq_measure.tcl] squelch $path
} -match glob -result {*t_detect_ns = 6.45*ok = 1*}

test main-3 {a withheld figure is explained on stderr, and the command exits zero} -body {
    set path [wrdata_of squelch_deaf]
    set code [catch {exec tclsh [file join $here .. benches wsq_measure.tcl] squelch $path 2>@1} output]
    list $code [string match {*false_detects =*} $output] \
        [string match {*wsq_measure: the 150 mV bursts were not all flagged*} $output]
} -result {0 0 1}

test main-4 {a sample whose detect rises at the ramp's start makes the command fail} -body {
    set path [wrdata_of vth_start]
    catch {exec tclsh [file join $here .. benches wsq_measure.tcl] vth $path} output
} -result 1

test main-2 {the command exits non-zero on a missing record} -body {
    catch {exec tclsh [file join $here .. benches wsq_measure.tcl] squelch [file join $here cases no_such.dat]}
} -result 1

cleanupTests
