# Deck helpers shared by the command benches, run by signoff with SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_DIR set.

namespace eval deck {}

proc deck::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc deck::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc deck::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The top level without its includes, because the netlist from signoff holds the blocks.
proc deck::top_level {root} {
    set lines {}
    foreach line [split [deck::slurp [file join $root spice wensquelch.sp]] \n] {
        if {![regexp -nocase {^\s*\.include} $line]} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

proc deck::cosim {root} {
    return [string map [list {$ROOT} $root] [deck::slurp [file join $root spice wsq_logic_cosim.sp]]]
}

# ngspice runs in the deck's folder, where its wrdata files go.
proc deck::run {deck} {
    set deck [file normalize $deck]
    set log [file rootname $deck].log
    set here [pwd]
    cd [file dirname $deck]
    set failed [catch {exec ngspice -b -o $log $deck} message]
    cd $here
    if {$failed && ![file exists $log]} {
        error "ngspice did not run on $deck: $message"
    }
    set text [deck::slurp $log]
    if {[regexp -line {^\s*(Error|ERROR)\M.*$} $text line]} {
        error "[file tail $deck]: $line"
    }
    return $text
}

proc deck::figure {text name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text -> value]
            || ![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "no figure $name"
    }
    return $value
}
