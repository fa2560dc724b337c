#!/usr/bin/env tclsh
# usage: tclsh benches/en_pulse.tcl [FILE]
# FILE is ngspice wrdata output of v(env) v(detect) v(ready) v(en) v(cal_err) code v(xdut.sq).

source [file join [file dirname [file normalize [info script]]] wsq_measure.tcl]

namespace eval enp {
    variable burst_gap 150e-9     ;# least time from a disturbance of sq to a burst
    variable recal_slack 20e-9    ;# a recalibration may end this much sooner than the first
    variable full_cal 384e-9      ;# wait and search, 192 cycles of 2 ns
    variable detect_limit 10.0    ;# ns
    variable code_slack 1         ;# a full recalibration lands this near the code before
    variable listen_window 10e-9  ;# the 50 mV burst is counted this long past its end
}

# PULSES
# en must start low and rise once before its pulses; each pulse is a fall and the
# next rise, as {fall rise}.
proc enp::pulses {edges} {
    if {[llength $edges] < 2 || [lindex $edges 1] ne "rise"} {
        error "en does not start low and rise"
    }
    set on [lindex $edges 0]
    set pulses {}
    foreach {at kind} [lrange $edges 2 end] {
        if {$kind eq "fall"} {
            set fall $at
        } else {
            lappend pulses [list $fall $at]
        }
    }
    if {[llength $edges] % 4 != 2} {
        error "en ends low"
    }
    if {[llength $pulses] == 0} {
        error "no pulse on en"
    }
    return [list $on $pulses]
}

# Largest distance of code from a value over a window.
proc enp::code_swing {times codes from to reference} {
    set swing 0.0
    foreach time $times code $codes {
        if {$time < $from} continue
        if {$time > $to} break
        set distance [expr {abs($code - $reference)}]
        if {$distance > $swing} {
            set swing $distance
        }
    }
    return $swing
}

# FIGURES
proc enp::figures {path} {
    variable burst_gap
    variable recal_slack
    variable full_cal
    variable detect_limit
    variable code_slack
    variable listen_window
    set wsq::notes {}

    set names {env detect ready en cal_err code sq}
    set wave [wsq::read_wave $path $names]
    set times [dict get $wave time]
    set end_time [lindex $times end]
    foreach name $names {
        set $name [dict get $wave $name]
    }
    set level [expr {[wsq::max_of $en] / 2.0}]
    if {$level < 0.4} {
        error "en never rises"
    }
    lassign [enp::pulses [wsq::crossings $times $en $level]] t_on pulses
    set ready_edges [wsq::crossings $times $ready $level]
    set detect_edges [wsq::crossings $times $detect $level]
    set all_bursts [wsq::bursts $times $env]
    set bursts [wsq::bursts_near $all_bursts 0.15]
    set quiet_bursts [wsq::bursts_near $all_bursts 0.05]

    set figures [dict create]
    set ok 1

    # first calibration
    set first_fall [lindex $pulses 0 0]
    set t_ready [wsq::first_edge $ready_edges rise $t_on $first_fall]
    if {$t_ready eq "" || [wsq::value_at $times $cal_err $first_fall] >= $level} {
        dict set figures ok 0
        return $figures
    }
    set t_cal [expr {$t_ready - $t_on}]
    dict set figures cal_ns [expr {$t_cal * 1e9}]
    set least_recal [expr {max($full_cal, $t_cal - $recal_slack)}]

    # sq at rest when each burst starts, against its level before the first
    set quiet [wsq::quiet_level $times $sq $all_bursts]
    set worst_offset 0.0
    foreach burst $all_bursts {
        set offset [wsq::rest_offset $times $sq $quiet [lindex $burst 0]]
        if {abs($offset) > abs($worst_offset)} {
            set worst_offset $offset
        }
        set rested([lindex $burst 0]) [wsq::from_rest $offset $burst]
        if {!$rested([lindex $burst 0])} {
            set ok 0
        }
    }
    dict set figures rest_offset_mv [expr {$worst_offset * 1e3}]

    set partial 0
    set flagged 0
    set heard 0
    set false_detects 0
    set t_detect ""
    set disturbed 0.0
    set index 0
    foreach pulse $pulses {
        incr index
        lassign $pulse fall rise
        dict set figures pulse${index}_ns [expr {($rise - $fall) * 1e9}]
        set next [expr {$index < [llength $pulses] ? [lindex $pulses $index 0] : $end_time}]

        # after the pulse: a 50 mV burst, then a 150 mV burst
        set after {}
        foreach candidate $bursts {
            if {[lindex $candidate 0] > $rise && [lindex $candidate 0] < $next} {
                lappend after $candidate
            }
        }
        if {[llength $after] != 1} {
            error "[llength $after] bursts of 150 mV after pulse $index, not 1"
        }
        set burst [lindex $after 0]
        set before {}
        foreach candidate $quiet_bursts {
            if {[lindex $candidate 0] > $rise && [lindex $candidate 0] < [lindex $burst 0]} {
                lappend before $candidate
            }
        }
        if {[llength $before] != 1} {
            error "[llength $before] bursts of 50 mV between pulse $index and its 150 mV burst, not 1"
        }
        set quiet_burst [lindex $before 0]
        set first_start [lindex $quiet_burst 0]
        if {$first_start - $rise < $burst_gap || $first_start - $disturbed < $burst_gap} {
            error "the bursts after pulse $index start too soon after a disturbance"
        }

        # outcome between the pulse and its bursts; a full recalibration lands within
        # one code of the code before the pulse
        set start $first_start
        set code_before [wsq::value_at $times $code $fall]
        set code_after [wsq::value_at $times $code $start]
        set ready_falls [wsq::count_edges $ready_edges fall $fall $start]
        set ready_rises [wsq::count_edges $ready_edges rise $fall $start]
        set quiet_fires [wsq::count_edges $detect_edges rise $fall $start]
        if {[wsq::value_at $times $detect $fall] >= $level} {
            incr quiet_fires
        }
        set outcome ""
        if {$ready_falls == 0 && $ready_rises == 0} {
            if {$quiet_fires == 0 && [enp::code_swing $times $code $fall $start $code_before] < 0.5} {
                set outcome 0
            }
        } elseif {$ready_falls == 1 && $ready_rises == 1} {
            set t_down [wsq::first_edge $ready_edges fall $fall $start]
            set t_up [wsq::first_edge $ready_edges rise $t_down $start]
            if {$t_up ne "" && $quiet_fires == 0 && $t_up - $rise >= $least_recal
                    && [enp::code_swing $times $code $t_down $t_up $code_before] >= 0.5} {
                dict set figures recal${index}_ns [expr {($t_up - $rise) * 1e9}]
                if {abs($code_after - $code_before) <= $code_slack + 0.5} {
                    set outcome 1
                } else {
                    wsq::note [format "pulse %d recalibrates from code %.0f to %.0f" \
                        $index $code_before $code_after]
                }
            }
        }
        if {$outcome eq ""} {
            incr partial
            set ok 0
        }

        # the 150 mV burst, flagged within the limit of the envelope's onset from a
        # listening macro; the outcome is printed only then, because a dead macro also
        # leaves ready and code alone
        lassign $burst start_150 end_150 - onset_150
        set listening [expr {[wsq::value_at $times $ready $onset_150] >= $level
            && [wsq::value_at $times $cal_err $onset_150] < $level
            && [wsq::value_at $times $detect $onset_150] < $level}]
        set detect_rise [wsq::first_edge $detect_edges rise $onset_150 $end_150]
        set timely 0
        if {!$listening || $detect_rise eq ""} {
            wsq::note [format "the 150 mV burst at %.1f ns is not flagged" [expr {$start_150 * 1e9}]]
        } elseif {$rested($start_150)} {
            set delay [expr {($detect_rise - $onset_150) * 1e9}]
            dict set figures detect${index}_ns $delay
            if {$t_detect eq "" || $delay > $t_detect} {
                set t_detect $delay
            }
            set timely [expr {$delay <= $detect_limit}]
        }
        if {$timely} {
            incr flagged
            if {$outcome ne ""} {
                dict set figures outcome$index $outcome
            }
        } else {
            set ok 0
        }
        dict set figures code$index [expr {round($code_after)}]

        # 50 mV before it, counted only while the macro listens
        lassign $quiet_burst start_50 end_50 - onset_50
        set listen_end [expr {$end_50 + $listen_window}]
        if {$timely && $rested($start_50)
                && [wsq::held $times $ready $level $onset_50 $listen_end 1]
                && [wsq::held $times $cal_err $level $onset_50 $listen_end 0]} {
            incr heard
            incr false_detects [wsq::count_edges $detect_edges rise $onset_50 $listen_end]
            if {[wsq::value_at $times $detect $onset_50] >= $level} {
                incr false_detects
            }
        } else {
            set ok 0
        }
        set disturbed $end_150
    }

    # counts of what did not happen, only from a run whose bursts were all flagged
    if {$flagged == [llength $pulses]} {
        dict set figures partial_restarts $partial
    }
    if {$heard == [llength $pulses]} {
        dict set figures false_detects $false_detects
        if {$false_detects != 0} {
            set ok 0
        }
    }
    if {$t_detect ne ""} {
        dict set figures t_detect_ns $t_detect
    }
    dict set figures ok $ok
    return $figures
}

proc enp::main {argv} {
    lassign $argv path
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "no record named and no SIGNOFF_DIR"
        }
        set path [file join $::env(SIGNOFF_DIR) en_pulse.dat]
    }
    dict for {name value} [enp::figures $path] {
        puts [format "%s = %.6g" $name $value]
    }
    foreach text $wsq::notes {
        puts stderr "en_pulse: $text"
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {enp::main $argv} message]} {
        puts stderr "en_pulse: $message"
        exit 1
    }
}
