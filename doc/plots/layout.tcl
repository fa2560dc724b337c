# usage: tclsh doc/plots/layout.tcl build/layout/cells OUT.gp OUT.png
# Writes a gnuplot script that draws the core from the .mag files of the layout run.

lassign $argv cells script png
set grid 0.005

# Layers drawn, bottom first, with their colours.
set styles {
    nwell   "#e8e8c8"
    ndiff   "#66bb66"
    pdiff   "#bb9944"
    poly    "#dd4444"
    metal1  "#4466dd"
    metal2  "#cc44cc"
    metal3  "#33aaaa"
    mimcap  "#aa6622"
    metal4  "#ee8833"
}
set aliases {ndiffc ndiff pdiffc pdiff nmos poly pmos poly nmoslvt poly pmoslvt poly
    ppolyres poly xpolycontact poly
    viali metal1 via1 metal2 via2 metal3 via3 metal4 mimcapcontact mimcap polycont poly}

proc read_mag {path} {
    global grid aliases styles
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set rects {}
    set uses {}
    set layer ""
    foreach line [split [read $channel] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            if {[dict exists $aliases $layer]} {
                set layer [dict get $aliases $layer]
            }
        } elseif {[regexp {^use (\S+)} $line -> cell]} {
            lappend uses [list $cell]
        } elseif {[regexp {^transform (.*)$} $line -> values]} {
            lset uses end [list [lindex $uses end 0] $values]
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]
                && [dict exists $styles $layer]} {
            lappend rects [list $layer $x1 $y1 $x2 $y2]
        }
    }
    close $channel
    return [list $rects $uses]
}

# FLATTEN
# One level of hierarchy: the top cell and the generated devices it places.
lassign [read_mag [file join $cells wsq_core.mag]] shapes uses
foreach use $uses {
    lassign $use cell transform
    lassign $transform a b c d e f
    lassign [read_mag [file join $cells $cell.mag]] rects
    foreach rect $rects {
        lassign $rect layer x1 y1 x2 y2
        set u1 [expr {$a * $x1 + $b * $y1 + $c}]
        set v1 [expr {$d * $x1 + $e * $y1 + $f}]
        set u2 [expr {$a * $x2 + $b * $y2 + $c}]
        set v2 [expr {$d * $x2 + $e * $y2 + $f}]
        lappend shapes [list $layer $u1 $v1 $u2 $v2]
    }
}
if {[llength $shapes] == 0} {
    error "no shapes in $cells"
}

# SCRIPT
set xmin 1e9; set ymin 1e9; set xmax -1e9; set ymax -1e9
foreach shape $shapes {
    lassign $shape - x1 y1 x2 y2
    foreach x [list $x1 $x2] {set xmin [expr {min($xmin, $x * $grid)}]; set xmax [expr {max($xmax, $x * $grid)}]}
    foreach y [list $y1 $y2] {set ymin [expr {min($ymin, $y * $grid)}]; set ymax [expr {max($ymax, $y * $grid)}]}
}
set channel [open $script w]
puts $channel "# written by doc/plots/layout.tcl from the .mag files of make layout"
puts $channel "set terminal pngcairo size 1600,[expr {int(1600 * ($ymax - $ymin) / ($xmax - $xmin)) + 60}] font ',9'"
puts $channel "set output '$png'"
puts $channel "set size ratio -1"
puts $channel "set xrange \[[expr {$xmin - 2}]:[expr {$xmax + 2}]\]"
puts $channel "set yrange \[[expr {$ymin - 2}]:[expr {$ymax + 2}]\]"
puts $channel "set xlabel 'um'"
puts $channel "unset key"
set index 1
foreach {layer colour} $styles {
    foreach shape $shapes {
        lassign $shape name x1 y1 x2 y2
        if {$name ne $layer} continue
        puts $channel [format "set object %d rect from %.3f,%.3f to %.3f,%.3f fc rgb '%s' fs solid 0.6 noborder" \
            $index [expr {$x1 * $grid}] [expr {$y1 * $grid}] [expr {$x2 * $grid}] [expr {$y2 * $grid}] $colour]
        incr index
    }
}
puts $channel "plot NaN"
close $channel
