#!/usr/bin/env tclsh
# usage: tclsh benches/model_records.tcl RUN OUT
# RUN is a signoff out folder that holds the model and noise benches at every corner.
# Runs the long records on the real-number model with each corner's parameters.

source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] false_detect.tcl]

namespace eval records {
    variable corners {tt ss_cold ff_hot}
    variable quiet_ns 200000
}

proc records::compile {root params noise binary} {
    exec iverilog -g2012 -DNOISE_MV=$noise -DQUIET_NS=$records::quiet_ns \
        -I [file dirname $params] -o $binary -s model_records \
        [file join $root model wensquelch_model.sv] [file join $root benches model_records.sv] \
        [file join $root rtl wsq_clkin.sv] [file join $root rtl wsq_clkgate.sv] \
        [file join $root rtl wsq_cal.sv]
}

# One parameter from the model bench's file, as it wrote it.
proc records::parameter {params name} {
    if {![regexp "\\.$name\\((\[^)\]+)\\)" [deck::slurp $params] -> value]
            || ![string is double -strict $value]} {
        error "no $name in $params"
    }
    return $value
}

proc records::corner {root run out corner} {
    set folder [file join $run spec model $corner]
    set params [file join $folder model_params.svh]
    set noise_log [file join $run spec noise $corner run.log]
    set noise [deck::figure [deck::slurp $noise_log] noise_mv]

    set work [file join $out $corner]
    file mkdir $work
    file copy -force $params [file join $work model_params.svh]

    # THRESHOLD SWEEP AND LONG BURSTS
    set quiet [file join $work records.vvp]
    records::compile $root [file join $work model_params.svh] 0.0 $quiet
    set text [exec vvp -n $quiet +sweep +long]

    # FALSE DETECTS WITH NOISE
    set noisy [file join $work noisy.vvp]
    records::compile $root [file join $work model_params.svh] $noise $noisy
    append text \n [exec vvp -n $noisy +false]

    # ESTIMATE FROM .NOISE
    # Margin 13 above the quiet sq, less the kickback shift while listening, against
    # the model's step for a 50 mV burst.
    set lsb [expr {1e3 * [records::parameter $params LSB_V]}]
    set kick [expr {1e3 * [records::parameter $params KICK_V]}]
    set gain [records::parameter $params GAIN]
    set step_max [records::parameter $params STEP_MAX]
    set knee [records::parameter $params KNEE]
    set ms [expr {0.05 * 0.05 / 2.0}]
    set ideal [expr {$gain * $ms}]
    set step [expr {1e3 * $ideal / pow(1.0 + pow($ideal / $step_max, $knee), 1.0 / $knee)}]
    set threshold [expr {13 * $lsb - $kick}]
    set rates [false_detect::rates $noise $threshold $step]
    append text \n [format "estimate: sigma %.3f mV, threshold %.1f mV above quiet sq, 50 mV step %.1f mV" \
        $noise $threshold $step]
    append text \n [format "estimate: %.1f sigma quiet, %.1f sigma at 50 mV, %.3g and %.3g false decisions/s" \
        [dict get $rates quiet_sigmas] [dict get $rates burst_sigmas] \
        [dict get $rates quiet_per_s] [dict get $rates burst_per_s]]
    deck::spit [file join $work records.txt] $text\n
    return $text
}

proc records::main {argv} {
    lassign $argv run out
    if {$run eq "" || $out eq ""} {
        error "usage: tclsh benches/model_records.tcl RUN OUT"
    }
    set root [pwd]
    foreach corner $records::corners {
        puts "== $corner"
        puts [records::corner $root [file normalize $run] [file normalize $out] $corner]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {records::main $argv} message]} {
        puts stderr "model_records: $message"
        exit 1
    }
}
