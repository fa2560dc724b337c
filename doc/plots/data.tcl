package require csv

source [file join [file dirname [info script]] .. .. benches wsq_measure.tcl]
source [file join [file dirname [info script]] .. .. benches deck.tcl]

namespace eval plots {
    variable corners {tt ss_cold ff_hot}
    variable amplitudes {70 100 150 400}
    variable bin_width 1e-9
}

# READING
# A figure must be a finite number, because ngspice prints nan or inf for a failed measure.
proc plots::number {text what} {
    if {![string is double -strict $text] || [catch {expr {abs($text) < 1e300}} finite] || !$finite} {
        error "$what is '$text', not a number"
    }
    return $text
}

# spec/values.csv from signoff: row, where, value, unit, netlist, with CRLF line ends
proc plots::read_values {path} {
    set lines [split [string trim [string map {\r ""} [deck::slurp $path]]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not begin with the header of values.csv"
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            error "line $number of $path is not a row of five fields"
        }
        lappend records $fields
    }
    return $records
}

proc plots::value {records row where} {
    foreach record $records {
        lassign $record name place value
        if {$name eq $row && $place eq $where} {
            if {$value eq ""} {
                error "$row at $where has no value"
            }
            return [plots::number $value "$row at $where"]
        }
    }
    error "no $row at $where in values.csv"
}

# A log line "name = number", as the benches and their scripts print; the last one counts.
proc plots::figure {path name} {
    set text [deck::slurp $path]
    set found {}
    foreach {- key value} [regexp -all -inline -line {^\s*(\S+)\s*=\s*(.*?)\s*$} $text] {
        if {$key eq $name} {
            set found [list $value]
        }
    }
    if {[llength $found] == 0} {
        error "no $name in $path"
    }
    return [plots::number [lindex $found 0] "$name in $path"]
}

# BINNING
# Returns {centre minimum maximum mean} a bin, times in seconds. A sample that falls
# exactly on the end of the record goes into the last bin rather than a bin of its own.
proc plots::bin {times values width} {
    set start [lindex $times 0]
    set count [expr {max(1, int(ceil(([lindex $times end] - $start) / $width - 1e-6)))}]
    for {set index 0} {$index < $count} {incr index} {
        set minimum($index) ""
    }
    foreach time $times value $values {
        set index [expr {min($count - 1, int(floor(($time - $start) / $width)))}]
        if {$minimum($index) eq ""} {
            set minimum($index) $value
            set maximum($index) $value
            set sum($index) $value
            set samples($index) 1
        } else {
            set minimum($index) [expr {min($minimum($index), $value)}]
            set maximum($index) [expr {max($maximum($index), $value)}]
            set sum($index) [expr {$sum($index) + $value}]
            incr samples($index)
        }
    }

    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set centre [expr {$start + ($index + 0.5) * $width}]
        if {$minimum($index) eq ""} {
            error [format "no sample in the bin at %.4g s" $centre]
        }
        lappend result [list $centre $minimum($index) $maximum($index) [expr {$sum($index) / $samples($index)}]]
    }
    return $result
}

proc plots::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs two values"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ($count - 1))}]
}

# RUN FOLDERS
# squelch_plot.dat holds v(in) v(xdut.sq) v(xdut.vth) v(detect) v(ready).
proc plots::squelch {path} {
    variable bin_width
    array set wave [wsq::read_wave $path {in sq vth detect ready}]
    set envelope [plots::bin $wave(time) $wave(in) $bin_width]
    foreach name {sq vth detect ready} {
        set means($name) [plots::bin $wave(time) $wave($name) $bin_width]
    }

    set rows {}
    foreach bin $envelope sq $means(sq) vth $means(vth) detect $means(detect) ready $means(ready) {
        lassign $bin centre minimum maximum
        lappend rows [format "%.1f %.2f %.2f %.4f %.4f %.3f %.3f" [expr {$centre * 1e9}] \
            [expr {$minimum * 1e3}] [expr {$maximum * 1e3}] \
            [lindex $sq 3] [lindex $vth 3] [lindex $detect 3] [lindex $ready 3]]
    }
    return $rows
}

# Folders tt_sample_1 to tt_sample_N, all of them, in order.
proc plots::samples {folder} {
    set numbers {}
    foreach path [glob -nocomplain -directory $folder -types d tt_sample_*] {
        if {[regexp {^tt_sample_(\d+)$} [file tail $path] -> number]} {
            lappend numbers $number
        }
    }
    set numbers [lsort -integer $numbers]
    if {[llength $numbers] == 0} {
        error "no mismatch samples in $folder"
    }
    if {[lindex $numbers 0] != 1 || [lindex $numbers end] != [llength $numbers]} {
        error "the mismatch samples in $folder are not numbered 1 to [llength $numbers]"
    }
    set folders {}
    foreach number $numbers {
        lappend folders [file join $folder tt_sample_$number]
    }
    return $folders
}

# WRITING
# Paths in the data files are relative to the project, so none names this machine.
proc plots::relative {path root} {
    set parts [file split [file normalize $path]]
    set base [file split [file normalize $root]]
    set common 0
    while {$common < [llength $base] && [lindex $parts $common] eq [lindex $base $common]} {
        incr common
    }
    set result [lrepeat [expr {[llength $base] - $common}] ..]
    lappend result {*}[lrange $parts $common end]
    if {[llength $result] == 0} {
        return .
    }
    return [file join {*}$result]
}

proc plots::write {path source columns rows} {
    set channel [open $path w]
    puts $channel "# written by doc/plots/data.tcl from $source"
    puts $channel "# $columns"
    foreach row $rows {
        puts $channel $row
    }
    close $channel
}

# MAIN
proc plots::main {argv} {
    variable corners
    variable amplitudes
    if {[llength $argv] > 1} {
        error "usage: tclsh doc/plots/data.tcl ?OUT?"
    }
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    set out [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff/wensquelch"}]
    set spec [file join $out spec]
    set data [file join $root doc plots data]

    # Every figure is read before a file is written, so a bad run leaves the old data.
    set values_path [file join $spec values.csv]
    set records [plots::read_values $values_path]

    set squelch_folder [file join $spec squelch tt]
    set squelch_rows [plots::squelch [file join $squelch_folder squelch_plot.dat]]

    set threshold_rows {}
    foreach corner $corners {
        lappend threshold_rows [format "%s %.3f %.3f" $corner \
            [plots::value $records vth_corners $corner] [plots::value $records model_vth_window $corner]]
    }

    set sample_folders [plots::samples [file join $spec vth]]
    set vth_samples {}
    foreach folder $sample_folders {
        lappend vth_samples [plots::figure [file join $folder post.log] vth_in_mv]
    }
    set where "tt, sigma of [llength $vth_samples] samples"
    set sigma [plots::value $records threshold_sigma $where]
    if {abs([plots::sigma $vth_samples] - $sigma) > 1e-3 * $sigma} {
        error [format "the samples give a sigma of %.4g mV, values.csv %.4g mV" [plots::sigma $vth_samples] $sigma]
    }

    set step_rows {}
    set law_rows {}
    foreach corner $corners {
        set log [file join $spec model $corner command.log]
        foreach amplitude $amplitudes {
            lappend step_rows [format "%s %d %.2f" $corner $amplitude [plots::figure $log step_${amplitude}_mv]]
        }
        lappend law_rows [format "%s %.6g %.6g %.6g" $corner \
            [plots::figure $log param_gain] [plots::figure $log param_step_max] [plots::figure $log param_knee]]
    }

    file mkdir $data
    plots::write [file join $data squelch_tt.dat] [plots::relative $squelch_folder $root] \
        "time_ns in_min_mv in_max_mv sq_v vth_v detect_v ready_v, 1 ns bins" $squelch_rows
    plots::write [file join $data threshold.dat] [plots::relative $values_path $root] \
        "corner transistors_mv model_mv" $threshold_rows
    plots::write [file join $data vth_samples.dat] \
        "[plots::relative [lindex $sample_folders 0] $root] to [file tail [lindex $sample_folders end]]" \
        "vth_in_mv" $vth_samples
    plots::write [file join $data step.dat] [plots::relative [file join $spec model] $root] \
        "corner amplitude_mv step_mv" $step_rows
    plots::write [file join $data law.dat] [plots::relative [file join $spec model] $root] \
        "corner gain_per_v step_max_v knee" $law_rows
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "data.tcl: $message"
        exit 1
    }
}
