#!/usr/bin/env tclsh
# usage: tclsh benches/dip.tcl [FILE]
# FILE is ngspice wrdata output of v(env) v(detect) v(ready) v(en) v(cal_err) code v(vdd) v(xdut.sq).

source [file join [file dirname [file normalize [info script]]] wsq_measure.tcl]

namespace eval dip {
    variable columns {env detect ready en cal_err code vdd sq}
    variable dip_level 0.75       ;# of the supply before the dip, where it starts and ends
    variable steady_level 0.99    ;# sq's quiet level is taken before vdd leaves this
    variable burst_gap 150e-9     ;# least time from a disturbance of sq to a burst
    variable recal_slack 20e-9    ;# a recalibration may end this much sooner than the first
    variable full_cal 384e-9      ;# wait and search, 192 cycles of 2 ns
    variable detect_limit 10.0    ;# ns
}

# Logic outputs are read against half the supply at the same time, as the pins they
# drive would read them.
proc dip::relative {values supply} {
    set result {}
    foreach value $values level $supply {
        lappend result [expr {$value / $level}]
    }
    return $result
}

# The one dip in the record as {steady start end}: where vdd first leaves its value at
# the start, and where it passes dip_level of that value down and up again.
proc dip::supply_dip {times supply} {
    variable dip_level
    variable steady_level
    set level [expr {$dip_level * [lindex $supply 0]}]
    set edges [wsq::crossings $times $supply $level]
    if {[llength $edges] != 4 || [lindex $edges 1] ne "fall" || [lindex $edges 3] ne "rise"} {
        error "vdd does not dip once below [format %.2f $level] V and return"
    }
    set steady_edges [wsq::crossings $times $supply [expr {$steady_level * [lindex $supply 0]}]]
    return [list [lindex $steady_edges 0] [lindex $edges 0] [lindex $edges 2]]
}

# Largest distance of code from a value over a window
proc dip::code_swing {times codes from to reference} {
    set swing 0.0
    foreach time $times code $codes {
        if {$time < $from} continue
        if {$time > $to} break
        set swing [expr {max($swing, abs($code - $reference))}]
    }
    return $swing
}

# FIGURES
proc dip::figures {path} {
    variable columns
    variable burst_gap
    variable recal_slack
    variable full_cal
    variable detect_limit

    set wave [wsq::read_wave $path $columns]
    set times [dict get $wave time]
    set end_time [lindex $times end]
    foreach name $columns {
        set $name [dict get $wave $name]
    }
    foreach name {detect ready cal_err} {
        set $name [dip::relative [set $name] $vdd]
    }
    set logic_level [expr {[wsq::max_of $en] / 2.0}]
    if {$logic_level < 0.4} {
        error "en never rises"
    }
    set en_edges [wsq::crossings $times $en $logic_level]
    if {[llength $en_edges] != 2 || [lindex $en_edges 1] ne "rise"} {
        error "en does not rise once and stay high"
    }
    set t_on [lindex $en_edges 0]
    lassign [dip::supply_dip $times $vdd] steady_end - dip_end
    set ready_edges [wsq::crossings $times $ready 0.5]
    set detect_edges [wsq::crossings $times $detect 0.5]

    set bursts [wsq::bursts $times $env]
    set burst150 [wsq::pick_burst $bursts 0.15]
    set burst50 [wsq::pick_burst $bursts 0.05]
    if {[llength $bursts] != 2} {
        error "the record holds [llength $bursts] bursts, not a 150 mV and a 50 mV one"
    }
    lassign $burst150 start150 end150
    lassign $burst50 start50 end50
    if {$start150 < $dip_end || $start50 < $end150} {
        error "the bursts do not follow the dip in the order 150 mV, 50 mV"
    }
    if {$start50 - $end150 < $burst_gap} {
        error "the 50 mV burst starts too soon after the 150 mV burst"
    }
    if {$end50 - $start50 < $wsq::quiet_burst} {
        error [format "the 50 mV burst lasts %.1f ns, not 200" [expr {($end50 - $start50) * 1e9}]]
    }
    if {$end50 + 10e-9 > $end_time} {
        error "the record ends before the 50 mV burst's listening window"
    }

    set figures [dict create]
    set ok 1

    # first calibration, listening when the supply starts to fall
    set t_ready [wsq::first_edge $ready_edges rise $t_on $steady_end]
    if {$t_ready eq "" || ![wsq::held $times $ready 0.5 [expr {$t_ready + 1e-9}] $steady_end 1]
            || [wsq::value_at $times $cal_err $steady_end] >= 0.5} {
        dict set figures ok 0
        return $figures
    }
    # the quiet level before the dip must come from listening, after the search's last
    # decisions, whose kickback holds sq elsewhere
    if {$t_ready > $steady_end - $wsq::quiet_window} {
        wsq::note [format "the supply leaves its value %.1f ns after ready, before %.0f ns of listening" \
            [expr {($steady_end - $t_ready) * 1e9}] [expr {$wsq::quiet_window * 1e9}]]
        dict set figures ok 0
        return $figures
    }
    set t_cal [expr {$t_ready - $t_on}]
    set code_before [expr {round([wsq::value_at $times $code $steady_end])}]
    dict set figures cal_ns [expr {$t_cal * 1e9}]
    dict set figures code_before $code_before

    # the recalibration: ready falls and rises once, after a full wait and search
    set falls [wsq::count_edges $ready_edges fall $steady_end $start150]
    set rises [wsq::count_edges $ready_edges rise $steady_end $start150]
    set t_down [wsq::first_edge $ready_edges fall $steady_end $start150]
    set t_up [wsq::first_edge $ready_edges rise $steady_end $start150]
    if {$falls != 1 || $rises != 1} {
        set t_up ""
    }
    set full 0
    if {$t_up ne "" && $t_up > $t_down} {
        set recal [expr {$t_up - $dip_end}]
        dict set figures recal_ns [expr {$recal * 1e9}]
        set least [expr {max($full_cal, $t_cal - $recal_slack)}]
        set searched [expr {[dip::code_swing $times $code $dip_end $t_up $code_before] >= 0.5}]
        if {$recal >= $least && $searched} {
            set full 1
        }
        set code_after [expr {round([wsq::value_at $times $code $t_up])}]
        dict set figures code_after $code_after
        if {abs($code_after - $code_before) > 1} {
            wsq::note "the recalibration trims to $code_after against $code_before before the dip"
            set ok 0
        }
        if {$start150 - $t_up < $burst_gap} {
            error "the 150 mV burst starts too soon after ready"
        }
    } else {
        wsq::note "ready falls $falls and rises $rises times between the dip and the 150 mV burst"
    }
    if {!$full} {
        set ok 0
    }

    # listening from the recalibration to the end
    set listening 0
    if {$t_up ne ""} {
        set from [expr {$t_up + 1e-9}]
        set listening [expr {[wsq::held $times $ready 0.5 $from $end_time 1]
            && [wsq::held $times $cal_err 0.5 $from $end_time 0]}]
    }
    if {!$listening} {
        set ok 0
    }

    # sq at rest at each burst, against its level while listening before the dip
    set quiet [wsq::mean_between $times $sq [expr {$steady_end - $wsq::quiet_window}] $steady_end]
    set rested 1
    set worst 0.0
    foreach burst [list $burst150 $burst50] {
        set offset [wsq::rest_offset $times $sq $quiet [lindex $burst 0]]
        if {abs($offset) > abs($worst)} {
            set worst $offset
        }
        if {![wsq::from_rest $offset $burst]} {
            set rested 0
        }
    }
    dict set figures rest_offset_mv [expr {$worst * 1e3}]
    if {!$rested} {
        set ok 0
    }

    # 150 mV burst flagged within the limit
    set flagged 0
    set rise [wsq::first_edge $detect_edges rise $start150 $end150]
    if {$listening && $rise ne "" && [wsq::value_at $times $detect $start150] < 0.5} {
        set delay [expr {($rise - $start150) * 1e9}]
        dict set figures t_detect_ns $delay
        if {$delay <= $detect_limit} {
            set flagged 1
        }
    }
    if {!$flagged} {
        wsq::note "the 150 mV burst after the dip is not flagged within $detect_limit ns"
        set ok 0
    }

    # no detect from the dip to the end outside the 150 mV burst and its release
    set release_end [expr {$end150 + $wsq::release_window}]
    set false_detects 0
    if {[wsq::value_at $times $detect $steady_end] >= 0.5} {
        incr false_detects
    }
    foreach {at kind} $detect_edges {
        if {$kind eq "rise" && $at > $steady_end && ($at < $start150 || $at > $release_end)} {
            incr false_detects
        }
    }
    if {[wsq::value_at $times $detect $release_end] >= 0.5} {
        wsq::note "detect is still high [format %.0f [expr {$wsq::release_window * 1e9}]] ns after the 150 mV burst"
        incr false_detects
    }
    if {$flagged && $rested} {
        dict set figures false_detects $false_detects
    }
    if {$false_detects != 0} {
        set ok 0
    }

    dict set figures ok $ok
    return $figures
}

proc dip::main {argv} {
    lassign $argv path
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "no record named and no SIGNOFF_DIR"
        }
        set path [file join $::env(SIGNOFF_DIR) dip.dat]
    }
    set wsq::notes {}
    dict for {name value} [dip::figures $path] {
        puts [format "%s = %.6g" $name $value]
    }
    foreach text $wsq::notes {
        puts stderr "dip: $text"
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {dip::main $argv} message]} {
        puts stderr "dip: $message"
        exit 1
    }
}
