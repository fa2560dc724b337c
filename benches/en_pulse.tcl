#!/usr/bin/env tclsh
# usage: tclsh benches/en_pulse.tcl [FILE]
# FILE is ngspice wrdata output of v(env) v(detect) v(ready) v(en) v(cal_err) code.

source [file join [file dirname [file normalize [info script]]] wsq_measure.tcl]

namespace eval enp {
    variable burst_gap 150e-9     ;# least time from a disturbance of sq to a burst
    variable recal_slack 20e-9    ;# a recalibration may end this much sooner than the first
    variable full_cal 384e-9      ;# wait and search, 192 cycles of 2 ns
    variable detect_limit 10.0    ;# ns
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

    set wave [wsq::read_wave $path {env detect ready en cal_err code}]
    set times [dict get $wave time]
    set end_time [lindex $times end]
    foreach name {env detect ready en cal_err code} {
        set $name [dict get $wave $name]
    }
    set level [expr {[wsq::max_of $en] / 2.0}]
    if {$level < 0.4} {
        error "en never rises"
    }
    lassign [enp::pulses [wsq::crossings $times $en $level]] t_on pulses
    set ready_edges [wsq::crossings $times $ready $level]
    set detect_edges [wsq::crossings $times $detect $level]
    set bursts [wsq::bursts_near [wsq::bursts $times $env] 0.15]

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

    set partial 0
    set flagged 0
    set t_detect ""
    set disturbed 0.0
    set index 0
    foreach pulse $pulses {
        incr index
        lassign $pulse fall rise
        dict set figures pulse${index}_ns [expr {($rise - $fall) * 1e9}]
        set next [expr {$index < [llength $pulses] ? [lindex $pulses $index 0] : $end_time}]

        # the burst that closes this pulse
        set burst ""
        foreach candidate $bursts {
            if {[lindex $candidate 0] > $rise && [lindex $candidate 0] < $next} {
                set burst $candidate
                break
            }
        }
        if {$burst eq ""} {
            error "no 150 mV burst after pulse $index"
        }
        lassign $burst start end
        if {$start - $rise < $burst_gap || $start - $disturbed < $burst_gap} {
            error "the burst after pulse $index starts too soon after a disturbance"
        }
        foreach candidate $bursts {
            if {[lindex $candidate 0] > $start && [lindex $candidate 0] < $next} {
                error "more than one 150 mV burst after pulse $index"
            }
        }

        # outcome between the pulse and its burst
        set code_before [wsq::value_at $times $code $fall]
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
                set outcome 1
                dict set figures recal${index}_ns [expr {($t_up - $rise) * 1e9}]
            }
        }
        if {$outcome eq ""} {
            incr partial
            set ok 0
        }

        # the burst, flagged within the limit from a listening macro; the outcome is
        # printed only then, because a dead macro also leaves ready and code alone
        set listening [expr {[wsq::value_at $times $ready $start] >= $level
            && [wsq::value_at $times $cal_err $start] < $level
            && [wsq::value_at $times $detect $start] < $level}]
        set detect_rise [wsq::first_edge $detect_edges rise $start $end]
        if {$listening && $detect_rise ne ""} {
            set delay [expr {($detect_rise - $start) * 1e9}]
            dict set figures detect${index}_ns $delay
            if {$t_detect eq "" || $delay > $t_detect} {
                set t_detect $delay
            }
            if {$delay <= $detect_limit} {
                incr flagged
                if {$outcome ne ""} {
                    dict set figures outcome$index $outcome
                }
            } else {
                set ok 0
            }
        } else {
            set ok 0
        }
        dict set figures code$index [expr {round([wsq::value_at $times $code $start])}]
        set disturbed $end
    }

    # counts of what did not happen, only from a run whose bursts were all flagged
    if {$flagged == [llength $pulses]} {
        dict set figures partial_restarts $partial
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
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {enp::main $argv} message]} {
        puts stderr "en_pulse: $message"
        exit 1
    }
}
