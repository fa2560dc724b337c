#!/usr/bin/env tclsh
# usage: tclsh benches/wsq_measure.tcl squelch|vth|supply_ramp FILE
# FILE is ngspice wrdata output of v(env) v(detect) v(ready) v(en) v(cal_err), and
# v(xdut.sq) after them in a squelch record.

namespace eval wsq {
    variable rest_band 2e-3         ;# sq at a burst's start against its quiet level
    variable quiet_window 20e-9     ;# quiet level, averaged before the first burst
    variable rest_window 4e-9       ;# two clock periods, so comparator kickback averages out
    variable rest_lead 1e-9         ;# window ends this far before a burst's half-peak start
    variable ramp_start_window 10e-9
    variable release_window 45e-9   ;# detect must stay low from its last fall to here
    variable tail_window 150e-9     ;# the record goes on this long after the 400 mV burst
    variable listen_window 10e-9    ;# the 50 mV burst is counted this long past its end
    variable quiet_burst 199e-9     ;# the 50 mV burst is held for 200 ns
    variable notes {}
}

# Why a figure was withheld, for stderr
proc wsq::note {text} {
    variable notes
    lappend notes $text
}

# READING
# wrdata writes a time column before every vector, and all share one time base.
proc wsq::read_wave {path {names {env detect ready en cal_err}}} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set width [expr {2 * [llength $names]}]
    foreach name $names {
        set wave($name) {}
    }
    set wave(time) {}
    set rows 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "line [expr {$rows + 1}] has [llength $fields] fields, not $width"
        }
        foreach field $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                error "line [expr {$rows + 1}] holds '$field', not a number"
            }
        }
        set time [lindex $fields 0]
        incr rows
        # Steps shorter than the printed digits repeat a time stamp; the later sample stands.
        if {[llength $wave(time)] > 0 && $time == [lindex $wave(time) end]} {
            set column 1
            foreach name $names {
                lset wave($name) end [lindex $fields $column]
                incr column 2
            }
            continue
        }
        if {[llength $wave(time)] > 0 && $time < [lindex $wave(time) end]} {
            error "time does not increase at line $rows"
        }
        lappend wave(time) $time
        set column 1
        foreach name $names {
            lappend wave($name) [lindex $fields $column]
            incr column 2
        }
    }
    if {[llength $wave(time)] < 2} {
        error "$path holds [llength $wave(time)] samples"
    }
    return [array get wave]
}

# CROSSINGS
# Times at which a vector passes a level, linearly interpolated, with direction.
proc wsq::crossings {times values level} {
    set result {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous < $level && $value >= $level} {
            set at [expr {$previous_time + ($level - $previous) / ($value - $previous) * ($time - $previous_time)}]
            lappend result $at rise
        } elseif {$previous >= $level && $value < $level} {
            set at [expr {$previous_time + ($level - $previous) / ($value - $previous) * ($time - $previous_time)}]
            lappend result $at fall
        }
        set previous_time $time
        set previous $value
    }
    return $result
}

proc wsq::value_at {times values at} {
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    if {$at <= $previous_time} {
        return $previous
    }
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time >= $at} {
            return [expr {$previous + ($value - $previous) * ($at - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $previous
}

# Time-weighted mean over a window, trapezoids between the samples.
proc wsq::mean_between {times values from to} {
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $to <= $from} {
        error [format "no samples from %.4g to %.4g s" $from $to]
    }
    set area 0.0
    set previous_time $from
    set previous [wsq::value_at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} continue
        if {$time >= $to} break
        set area [expr {$area + 0.5 * ($value + $previous) * ($time - $previous_time)}]
        set previous_time $time
        set previous $value
    }
    set last [wsq::value_at $times $values $to]
    set area [expr {$area + 0.5 * ($last + $previous) * ($to - $previous_time)}]
    return [expr {$area / ($to - $from)}]
}

proc wsq::max_of {values} {
    set result [lindex $values 0]
    foreach value $values {
        if {$value > $result} {
            set result $value
        }
    }
    return $result
}

# BURSTS
# A burst is a stretch of envelope above 10 mV; start and end are where it crosses
# half its own peak, and onset is the last sample before the start at which it was
# within 1% of zero. Returns {start end peak onset} in time order.
proc wsq::bursts {times envelope} {
    set result {}
    set inside 0
    set previous_time [lindex $times 0]
    set previous [lindex $envelope 0]
    foreach time $times value $envelope {
        if {$value > 0.01 && !$inside} {
            set inside 1
            set segment_times [list $previous_time]
            set segment_values [list $previous]
        }
        if {$inside} {
            lappend segment_times $time
            lappend segment_values $value
            if {$value <= 0.01} {
                lappend result [wsq::burst_edges $segment_times $segment_values]
                set inside 0
            }
        }
        set previous_time $time
        set previous $value
    }
    if {$inside} {
        error "the envelope is still high when the record ends"
    }
    return $result
}

proc wsq::burst_edges {times values} {
    set peak [wsq::max_of $values]
    set edges [wsq::crossings $times $values [expr {$peak / 2.0}]]
    set start [lindex $edges 0]
    set end [lindex $edges end-1]
    set onset [lindex $times 0]
    foreach time $times value $values {
        if {$time >= $start} break
        if {$value <= 0.01 * $peak} {
            set onset $time
        }
    }
    return [list $start $end $peak $onset]
}

# Burst whose peak is nearest the one asked for, in volts.
proc wsq::pick_burst {bursts peak} {
    set best {}
    foreach burst $bursts {
        set distance [expr {abs([lindex $burst 2] - $peak)}]
        if {$distance < 0.2 * $peak && ($best eq "" || $distance < $best_distance)} {
            set best $burst
            set best_distance $distance
        }
    }
    if {$best eq ""} {
        error "no burst of [expr {$peak * 1e3}] mV peak in the record"
    }
    return $best
}

# Every burst within 20% of the peak asked for, in time order.
proc wsq::bursts_near {bursts peak} {
    set result {}
    foreach burst $bursts {
        if {abs([lindex $burst 2] - $peak) < 0.2 * $peak} {
            lappend result $burst
        }
    }
    if {[llength $result] == 0} {
        error "no burst of [expr {$peak * 1e3}] mV peak in the record"
    }
    return $result
}

proc wsq::first_edge {edges direction from to} {
    foreach {at kind} $edges {
        if {$kind eq $direction && $at >= $from && $at <= $to} {
            return $at
        }
    }
    return ""
}

proc wsq::count_edges {edges direction from to} {
    set count 0
    foreach {at kind} $edges {
        if {$kind eq $direction && $at >= $from && $at <= $to} {
            incr count
        }
    }
    return $count
}

# A logic signal at one level from one time to another, neither edge between
proc wsq::held {times values level from to high} {
    set at_start [expr {[wsq::value_at $times $values $from] >= $level}]
    if {$at_start != $high} {
        return 0
    }
    return [expr {[llength [wsq::crossings_between $times $values $level $from $to]] == 0}]
}

proc wsq::crossings_between {times values level from to} {
    set result {}
    foreach {at kind} [wsq::crossings $times $values $level] {
        if {$at > $from && $at <= $to} {
            lappend result $at $kind
        }
    }
    return $result
}

# REST
# Quiet level of sq before the first burst, and each burst's offset from it.
proc wsq::quiet_level {times sq bursts} {
    variable quiet_window
    variable rest_lead
    set first [lindex $bursts 0 0]
    return [wsq::mean_between $times $sq [expr {$first - $rest_lead - $quiet_window}] [expr {$first - $rest_lead}]]
}

proc wsq::rest_offset {times sq quiet start} {
    variable rest_window
    variable rest_lead
    set level [wsq::mean_between $times $sq [expr {$start - $rest_lead - $rest_window}] [expr {$start - $rest_lead}]]
    return [expr {$level - $quiet}]
}

# A burst that starts with sq off its quiet level gives no figure.
proc wsq::from_rest {offset burst} {
    variable rest_band
    lassign $burst start - peak
    if {abs($offset) > $rest_band} {
        wsq::note [format "the %.0f mV burst at %.1f ns starts with sq %.2f mV off its quiet level, outside %.1f mV" \
            [expr {$peak * 1e3}] [expr {$start * 1e9}] [expr {$offset * 1e3}] [expr {$rest_band * 1e3}]]
        return 0
    }
    return 1
}

# RECORD
# The waves, their logic level and the ready and detect edges of one record.
proc wsq::record {path {names {env detect ready en cal_err}}} {
    set wave [wsq::read_wave $path $names]
    set times [dict get $wave time]
    set logic_level [expr {[wsq::max_of [dict get $wave en]] / 2.0}]
    if {$logic_level < 0.4} {
        error "en never rises"
    }
    return [dict create signals $wave times $times logic_level $logic_level \
        ready_edges [wsq::crossings $times [dict get $wave ready] $logic_level] \
        detect_edges [wsq::crossings $times [dict get $wave detect] $logic_level] \
        end_time [lindex $times end]]
}

# SQUELCH FIGURES
# Returns a dict of the figures that could be measured; absent ones are not given, and
# wsq::notes says why.
proc wsq::squelch {path} {
    variable notes
    variable release_window
    variable tail_window
    variable listen_window
    variable quiet_burst
    set notes {}
    set record [wsq::record $path {env detect ready en cal_err sq}]
    array set wave [dict get $record signals]
    dict with record {}
    set en_edges [wsq::crossings $times $wave(en) $logic_level]

    set bursts [wsq::bursts $times $wave(env)]
    set bursts150 [wsq::bursts_near $bursts 0.15]
    set burst50 [wsq::pick_burst $bursts 0.05]
    set burst400 [wsq::pick_burst $bursts 0.40]
    lassign [lindex $bursts150 0] start150 end150
    lassign $burst50 start50 end50 - onset50
    lassign $burst400 start400 end400 - onset400
    if {$end_time < $end400 + $tail_window} {
        error "the record ends [format %.1f [expr {($end_time - $end400) * 1e9}]] ns after the 400 mV burst"
    }

    set t_en [wsq::first_edge $en_edges rise 0 $end_time]
    set t_ready [wsq::first_edge $ready_edges rise 0 $end_time]
    if {$t_en eq ""} {
        error "en never rises"
    }

    set figures [dict create]
    set ok 1

    # sq at rest when each burst starts
    set quiet [wsq::quiet_level $times $wave(sq) $bursts]
    set worst_offset 0.0
    foreach burst $bursts {
        set offset [wsq::rest_offset $times $wave(sq) $quiet [lindex $burst 0]]
        if {abs($offset) > abs($worst_offset)} {
            set worst_offset $offset
        }
        set rested([lindex $burst 0]) [wsq::from_rest $offset $burst]
        if {!$rested([lindex $burst 0])} {
            set ok 0
        }
    }
    dict set figures rest_offset_mv [expr {$worst_offset * 1e3}]

    # calibration done before the first burst, without error
    set calibrated [expr {$t_ready ne "" && $t_ready <= $start150}]
    if {!$calibrated} {
        wsq::note "ready is not up before the first 150 mV burst"
        set ok 0
    } elseif {[wsq::value_at $times $wave(cal_err) $start150] >= $logic_level} {
        set ok 0
    }

    # 150 mV: every burst flagged within 10 ns of the envelope's onset and held to its
    # end, the slowest one reported. The bursts start at different phases of the clock.
    set t_detect ""
    set flagged 1
    set timed 1
    foreach burst $bursts150 {
        lassign $burst start end - onset
        set rise [wsq::first_edge $detect_edges rise $onset $end]
        if {$rise eq "" || [wsq::value_at $times $wave(detect) $onset] >= $logic_level} {
            wsq::note [format "the 150 mV burst at %.1f ns is not flagged" [expr {$start * 1e9}]]
            set flagged 0
            continue
        }
        if {[wsq::count_edges $detect_edges fall $rise $end] > 0} {
            wsq::note [format "detect falls during the 150 mV burst at %.1f ns" [expr {$start * 1e9}]]
            set ok 0
        }
        if {!$rested($start)} {
            set timed 0
            continue
        }
        set delay [expr {($rise - $onset) * 1e9}]
        if {$t_detect eq "" || $delay > $t_detect} {
            set t_detect $delay
        }
    }
    if {!$flagged} {
        set ok 0
    }
    if {$flagged && $timed && $t_detect ne ""} {
        dict set figures t_detect_ns $t_detect
        if {$t_detect > 10.0} {
            set ok 0
        }
    }

    # 400 mV: flagged, then released after the burst ends, at the last fall of detect in
    # a window that reaches past the limit, so a detect that falls and comes back counts
    # from its final fall, and one still high at the window's end gives no figure
    set release_end [expr {$end400 + $release_window}]
    set rise400 [wsq::first_edge $detect_edges rise $onset400 $end400]
    set flagged400 [expr {$rise400 ne "" && [wsq::value_at $times $wave(detect) $onset400] < $logic_level}]
    if {!$flagged400} {
        wsq::note "the 400 mV burst is not flagged"
        set ok 0
    } elseif {$rested($start400)} {
        set fall400 ""
        foreach {at kind} $detect_edges {
            if {$kind eq "fall" && $at >= $end400 && $at <= $release_end} {
                set fall400 $at
            }
        }
        if {[wsq::value_at $times $wave(detect) $release_end] >= $logic_level} {
            wsq::note "detect is still high [format %.0f [expr {$release_window * 1e9}]] ns after the 400 mV burst"
        } elseif {$fall400 ne "" && [wsq::count_edges $detect_edges fall $rise400 $end400] == 0} {
            dict set figures t_release_ns [expr {($fall400 - $end400) * 1e9}]
        }
    }

    # 50 mV: no assertion while it lasts, nor 10 ns after, counted only while the
    # macro is shown to listen, which takes a 150 mV burst from rest flagged after it
    set listen_end [expr {$end50 + $listen_window}]
    set listening 1
    if {![wsq::held $times $wave(ready) $logic_level $onset50 $listen_end 1]} {
        wsq::note "ready is not high through the 50 mV burst"
        set listening 0
    }
    if {![wsq::held $times $wave(cal_err) $logic_level $onset50 $listen_end 0]} {
        wsq::note "cal_err is not low through the 50 mV burst"
        set listening 0
    }
    if {!$flagged} {
        wsq::note "the 150 mV bursts were not all flagged, so the 50 mV burst proves nothing"
        set listening 0
    }
    set proof 0
    foreach burst $bursts150 {
        if {[lindex $burst 3] > $listen_end && $rested([lindex $burst 0])} {
            set proof 1
        }
    }
    if {!$proof} {
        wsq::note "no 150 mV burst from rest follows the 50 mV burst, so it proves nothing"
        set listening 0
    }
    if {!$rested($start50)} {
        set listening 0
    }
    if {$end50 - $start50 < $quiet_burst} {
        wsq::note [format "the 50 mV burst lasts %.1f ns, not 200" [expr {($end50 - $start50) * 1e9}]]
        set listening 0
    }
    if {$listening} {
        set false_detects [wsq::count_edges $detect_edges rise $onset50 $listen_end]
        if {[wsq::value_at $times $wave(detect) $onset50] >= $logic_level} {
            incr false_detects
        }
        dict set figures false_detects $false_detects
        if {$false_detects != 0} {
            set ok 0
        }
    } else {
        set ok 0
    }

    # quiet input: detect rises in every stretch after ready, each burst with its
    # release window and the 50 mV burst with its listening window aside, and one
    # high at a stretch's start. Counted only when every burst was flagged.
    if {$calibrated && $flagged && $flagged400} {
        set stretches {}
        set from $t_ready
        foreach burst $bursts {
            lassign $burst - end - onset
            set until [expr {$burst eq $burst50 ? $end + $listen_window : $end + $release_window}]
            if {$onset > $from} {
                lappend stretches [list $from $onset]
            }
            set from [expr {max($from, $until)}]
        }
        lappend stretches [list $from $end_time]
        set quiet_fires 0
        foreach stretch $stretches {
            lassign $stretch from until
            incr quiet_fires [wsq::count_edges $detect_edges rise [expr {$from + 1e-15}] $until]
            if {[wsq::value_at $times $wave(detect) $from] >= $logic_level} {
                incr quiet_fires
            }
        }
        dict set figures quiet_fires $quiet_fires
        if {$quiet_fires != 0} {
            wsq::note "detect rises $quiet_fires times on a quiet input after ready"
            set ok 0
        }
    } else {
        set ok 0
    }

    # valid time only when the first burst proves the calibration
    if {$ok} {
        dict set figures t_valid_ns [expr {($t_ready - $t_en) * 1e9}]
    }
    dict set figures ok $ok
    return $figures
}

# THRESHOLD
# Envelope amplitude at the first assertion of detect during a rising ramp, in mV. A
# sample whose detect is already up at the ramp's start, or rises within
# ramp_start_window of it, has a threshold under the ramp's first level and gives no
# value, and so does one whose cal_err is high or whose detect rises only after the
# ramp's peak, while it falls.
proc wsq::vth {path} {
    variable ramp_start_window
    set record [wsq::record $path]
    array set wave [dict get $record signals]
    dict with record {}

    set ramp_start ""
    set ramp_edges [wsq::crossings $times $wave(env) 0.01]
    set ramp_start [wsq::first_edge $ramp_edges rise 0 $end_time]
    if {$ramp_start eq ""} {
        error "no ramp in the record"
    }
    set t_ready [wsq::first_edge $ready_edges rise 0 $end_time]
    if {$t_ready eq "" || $t_ready > $ramp_start} {
        error "ready is not up when the ramp starts"
    }
    if {![wsq::held $times $wave(cal_err) $logic_level $t_ready $end_time 0]} {
        error "cal_err is high after ready"
    }
    if {[wsq::count_edges $detect_edges rise $t_ready $ramp_start] > 0
            || [wsq::value_at $times $wave(detect) $t_ready] >= $logic_level} {
        error "detect fires before the ramp"
    }
    set rise [wsq::first_edge $detect_edges rise $ramp_start $end_time]
    if {$rise eq ""} {
        error "detect never rises during the ramp"
    }
    if {$rise - $ramp_start <= $ramp_start_window} {
        error [format "detect rises %.2f ns after the ramp's start" [expr {($rise - $ramp_start) * 1e9}]]
    }
    set peak [wsq::max_of $wave(env)]
    set peak_time [lindex $times [lsearch -exact -real $wave(env) $peak]]
    if {$rise > $peak_time} {
        error [format "detect rises %.2f ns after the ramp's peak" [expr {($rise - $peak_time) * 1e9}]]
    }
    return [dict create vth_in_mv [expr {[wsq::value_at $times $wave(env) $rise] * 1e3}]]
}

# The power-up record is judged as a squelch record. Its en rises with the supply,
# so the time from en to ready is no valid time and is left out.
proc wsq::figures {mode path} {
    switch -- $mode {
        squelch     {return [wsq::squelch $path]}
        vth         {return [wsq::vth $path]}
        supply_ramp {return [dict remove [wsq::squelch $path] t_valid_ns]}
        default     {error "unknown measurement '$mode'"}
    }
}

proc wsq::main {argv} {
    lassign $argv mode path
    if {$path eq "" && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $mode.dat]
    }
    set figures [wsq::figures $mode $path]
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    foreach text $wsq::notes {
        puts stderr "wsq_measure: $text"
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {wsq::main $argv} message]} {
        puts stderr "wsq_measure: $message"
        exit 1
    }
}
