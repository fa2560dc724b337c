# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/wsq_core.tcl
# from the project root; writes build/layout/wsq_core.gds

namespace eval wsq {}

set root [pwd]
set out [file join $root build layout]
file mkdir [file join $out cells]

# GRID AND RULES
# All coordinates are in um, snapped to the 5 nm grid.
set grid 0.005
set gap 2.0            ;# between device boxes, over the 1.27 um n-well spacing
set column_pitch 0.7   ;# metal2 and metal4 columns in a gap
set track_pitch 1.0    ;# metal3 tracks in a channel
set wire 0.3           ;# metal2 columns and jogs
set track_width 0.5
set rails {vdd vss}
set rail_width 2.0
set finger_max 8.0     ;# wider transistors are drawn as fingers
set segment_max 25.0   ;# longer resistors are drawn in pieces

proc wsq::snap {value} {
    return [expr {round($value / $::grid) * $::grid}]
}

proc wsq::paint_box {layer x1 y1 x2 y2} {
    set x1 [wsq::snap $x1]; set y1 [wsq::snap $y1]; set x2 [wsq::snap $x2]; set y2 [wsq::snap $y2]
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc wsq::paint_via {via x y size} {
    set half [expr {$size / 2.0}]
    wsq::paint_box $via [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# NETLIST
# The core's subcircuits are read from spice/ and flattened. Wire-load capacitors
# and other bare elements are not drawn.
proc wsq::read_subcircuits {path} {
    global subckt
    set channel [open $path r]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[string match +* [string trim $line]]} {
            lset lines end "[lindex $lines end] [string range [string trim $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel
    set current ""
    foreach line $lines {
        set line [string trim [lindex [split $line \$] 0]]
        if {$line eq "" || [string match \\** $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".include"} {
            wsq::read_subcircuits [file join [file dirname $path] [lindex $words 1]]
        } elseif {$keyword eq ".subckt"} {
            set current [lindex $words 1]
            set subckt($current,ports) [lrange $words 2 end]
            set subckt($current,body) {}
        } elseif {$keyword eq ".ends"} {
            set current ""
        } elseif {$current ne ""} {
            lappend subckt($current,body) $words
        }
    }
}

proc wsq::flatten {cell prefix connections} {
    global subckt devices
    foreach port $subckt($cell,ports) net $connections {
        set map($port) $net
    }
    foreach words $subckt($cell,body) {
        set name [lindex $words 0]
        if {![string match -nocase x* $name]} continue
        set nodes {}
        set params [dict create]
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } elseif {![dict size $params]} {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set nets {}
        foreach node $nodes {
            if {[info exists map($node)]} {
                lappend nets $map($node)
            } else {
                lappend nets ${prefix}${node}
            }
        }
        if {[info exists subckt($model,ports)]} {
            wsq::flatten $model ${prefix}${name}_ $nets
        } else {
            lappend devices [dict create name ${prefix}${name} model $model nets $nets params $params]
        }
    }
}

wsq::read_subcircuits [file join $root spice wsq_core.sp]
set devices {}
wsq::flatten wsq_core "" $subckt(wsq_core,ports)
set ports $subckt(wsq_core,ports)

# Long resistors are drawn as straight pieces in series, because the extracted length
# of a bent one falls short of its drawn length. LVS merges the pieces again.
set pieces {}
foreach device $devices {
    set params [dict get $device params]
    if {[dict get $device model] ne "sky130_fd_pr__res_high_po" || [dict get $params l] <= $segment_max} {
        lappend pieces $device
        continue
    }
    set count [expr {int(ceil([dict get $params l] / $segment_max - 1e-9))}]
    lassign [dict get $device nets] plus minus body
    set name [dict get $device name]
    dict set params l [expr {[dict get $params l] / $count}]
    for {set index 1} {$index <= $count} {incr index} {
        set high [expr {$index == 1 ? $plus : "${name}_node[expr {$index - 1}]"}]
        set low [expr {$index == $count ? $minus : "${name}_node$index"}]
        lappend pieces [dict create name ${name}_piece$index model sky130_fd_pr__res_high_po \
            nets [list $high $low $body] params $params]
    }
}
set devices $pieces

# KIT CELLS
# Transistors wider than finger_max are split into equal fingers. Every device keeps
# the generator's guard ring, tied through a metal1 strip along its bottom side.
proc wsq::resistor_cell {width} {
    foreach {drawn name} {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} {
        if {abs($width - $drawn) < 0.001} {
            return sky130_fd_pr__res_high_po_$name
        }
    }
    error "res_high_po width $width is not one the kit draws"
}

proc wsq::kit_cell {device} {
    set model [dict get $device model]
    set params [dict get $device params]
    set w [dict get $params w]
    set l [dict get $params l]
    switch -glob -- $model {
        sky130_fd_pr__nfet_* - sky130_fd_pr__pfet_* {
            if {$l < 0.25} {
                error "[dict get $device name]: l = $l leaves no room for the source and drain vias"
            }
            set fingers [expr {int(ceil($w / $::finger_max - 1e-9))}]
            return [list $model [list w [expr {$w / $fingers}] l $l nf $fingers m 1 botc 0 viagb 100]]
        }
        sky130_fd_pr__res_high_po {
            return [list [wsq::resistor_cell $w] [list w $w l $l m 1 nx 1 viagb 100]]
        }
        sky130_fd_pr__cap_mim_m3_1 {
            return [list $model [list w $w l $l m 1]]
        }
    }
    error "[dict get $device name]: no kit cell for $model"
}

# PLACEMENT ORDER
# The squarer's and the replica's units share one row in common centroid, with a
# dummy at each end: D S R S S R S D.
proc wsq::unit_devices {prefix} {
    set result {}
    foreach device $::devices {
        if {[string match ${prefix}_XMq* [dict get $device name]]} {
            lappend result $device
        }
    }
    return $result
}

proc wsq::dummy_unit {name template} {
    set params [dict get $template params]
    return [dict create name $name model [dict get $template model] \
        nets {vss vss vss vss} params $params]
}

set squarer_units [wsq::unit_devices Xsquarer]
set replica_units [wsq::unit_devices Xreplica]
if {[llength $squarer_units] != 4 || [llength $replica_units] != 2} {
    error "the common centroid is drawn for four squarer units and two replica units"
}
lassign $squarer_units s1 s2 s3 s4
lassign $replica_units r1 r2
set row [list [wsq::dummy_unit Xdummy_left $s1] $s1 $r1 $s2 $s3 $r2 $s4 [wsq::dummy_unit Xdummy_right $s1]]

# The rest follows the signal: input capacitors and bias first, the squarer, the
# booster and its reference on sq, then the replica and its servo.
set placed {}
foreach device $row {
    lappend placed [dict get $device name]
}
set before {}
set after {}
proc wsq::block_of {name} {
    if {[regexp {^(Xsquarer|Xreplica|Xota|Xbooster)_} $name -> block]} {
        return $block
    }
    return top
}

foreach block {Xsquarer Xbooster top Xreplica Xota} {
    foreach device $devices {
        set name [dict get $device name]
        if {[wsq::block_of $name] eq $block && [lsearch -exact $placed $name] < 0} {
            if {[string match Xsquarer_Xc* $name] || [string match Xsquarer_Xrb* $name]} {
                lappend before $device
            } else {
                lappend after $device
            }
            lappend placed $name
        }
    }
}
foreach device $devices {
    if {[lsearch -exact $placed [dict get $device name]] < 0} {
        error "[dict get $device name] has no place in the layout"
    }
}
set order [concat $before $row $after]

# GENERATION
# Each device is drawn once by the kit's generator, out of the way, and read back from
# its .mag file for its outline and terminals. It is moved into the row afterwards.
cd [file join $out cells]
load wsq_core -force
set index 0
foreach device $order {
    lassign [wsq::kit_cell $device] model params
    set instance [dict get $device name]
    box [expr {$index * 300}]um -2000um [expr {$index * 300}]um -2000um
    magic::gencell sky130::$model $instance {*}$params
    incr index
}
select clear
writeall force

proc wsq::read_mag {path} {
    set channel [open $path r]
    set layers [dict create]
    set layer ""
    foreach line [split [read $channel] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [expr {$x1 * $::grid}] [expr {$y1 * $::grid}] \
                [expr {$x2 * $::grid}] [expr {$y2 * $::grid}]]
        }
    }
    close $channel
    return $layers
}

# Outline of each instance in its own coordinates, from the use lines of the top cell.
proc wsq::read_uses {path} {
    set channel [open $path r]
    set uses [dict create]
    set cell ""
    foreach line [split [read $channel] \n] {
        if {[regexp {^use (\S+)\s+(\S+)} $line -> cell instance]} {
            dict set uses $instance cell $cell
        } elseif {[regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict set uses $instance box [list [expr {$x1 * $::grid}] [expr {$y1 * $::grid}] \
                [expr {$x2 * $::grid}] [expr {$y2 * $::grid}]]
        }
    }
    close $channel
    return $uses
}

# Rectangles that overlap or touch make one shape; returns the shapes' outlines.
proc wsq::shapes {rects} {
    set groups {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set merged [list $x1 $y1 $x2 $y2]
        set members [list $rect]
        set rest {}
        foreach group $groups {
            set joined 0
            foreach member [dict get $group members] {
                lassign $member a1 b1 a2 b2
                if {$a1 <= $x2 && $x1 <= $a2 && $b1 <= $y2 && $y1 <= $b2} {
                    set joined 1
                    break
                }
            }
            if {$joined} {
                lassign [dict get $group outline] a1 b1 a2 b2
                lassign $merged x1 y1 x2 y2
                set merged [list [expr {min($a1, $x1)}] [expr {min($b1, $y1)}] \
                    [expr {max($a2, $x2)}] [expr {max($b2, $y2)}]]
                set members [concat $members [dict get $group members]]
            } else {
                lappend rest $group
            }
        }
        set groups [concat $rest [list [dict create outline $merged members $members]]]
    }
    set result {}
    foreach group $groups {
        lappend result [dict get $group outline]
    }
    return $result
}

proc wsq::layer_rects {layers names} {
    set result {}
    foreach name $names {
        if {[dict exists $layers $name]} {
            set result [concat $result [dict get $layers $name]]
        }
    }
    return $result
}

proc wsq::sort_by {index shapes} {
    return [lsort -real -index $index $shapes]
}

# TERMINALS
# Each terminal is a via point on the device and a way out: up to the top channel,
# down to the bottom channel, or a metal2 jog to a column in the gap on its left or
# right. Coordinates are the cell's own.
proc wsq::terminal {net route points {layer metal2}} {
    return [dict create net $net route $route points $points layer $layer]
}

proc wsq::transistor_terminals {device layers} {
    global extensions
    lassign [dict get $device nets] drain gate source body
    set channel {}
    foreach name {nmos pmos nmoslvt pmoslvt} {
        set channel [concat $channel [wsq::layer_rects $layers $name]]
    }
    set bottom 1e9
    set top -1e9
    foreach rect $channel {
        lassign $rect - y1 - y2
        set bottom [expr {min($bottom, $y1)}]
        set top [expr {max($top, $y2)}]
    }
    set pads {}
    set strips {}
    set rings {}
    foreach shape [wsq::shapes [wsq::layer_rects $layers {metal1 viali}]] {
        lassign $shape x1 y1 x2 y2
        if {$y1 > $top} {
            lappend pads $shape
        } elseif {$y2 < $bottom} {
            lappend rings $shape
        } else {
            lappend strips $shape
        }
    }
    if {[llength $pads] < 1 || [llength $rings] != 1 || [llength $strips] != [llength $pads] + 1} {
        error "[dict get $device name]: unexpected metal1 in the generated cell"
    }

    # Each finger has its own gate contact, so a metal1 bar joins them.
    set pads [wsq::sort_by 0 $pads]
    lassign [lindex $pads 0] x1 y1
    lassign [lindex $pads end] - - x2 y2
    lappend extensions [list $x1 $y1 $x2 $y2]
    set result {}
    set x [expr {($x1 + $x2) / 2.0}]
    lappend extensions [list [expr {$x - 0.2}] [expr {$y2 - 0.1}] [expr {$x + 0.2}] [expr {$y2 + 0.5}]]
    lappend result [wsq::terminal $gate up [list [list $x [expr {$y2 + 0.25}]]]]

    set sources {}
    set drains {}
    set index 0
    foreach shape [wsq::sort_by 0 $strips] {
        lassign $shape x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        if {$index % 2 == 0} {
            set y [expr {$y2 - 0.3}]
            lappend sources [list $x $y]
        } else {
            set y [expr {$y1 + 0.3}]
            lappend drains [list $x $y]
        }
        lappend extensions [list [expr {$x1 - 0.07}] [expr {$y - 0.25}] [expr {$x2 + 0.07}] [expr {$y + 0.25}]]
        incr index
    }
    lappend result [wsq::terminal $source left $sources] [wsq::terminal $drain right $drains]

    lassign [lindex $rings 0] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    lappend extensions [list [expr {$x - 0.25}] [expr {$y1 - 0.17}] [expr {$x + 0.25}] $y2]
    lappend result [wsq::terminal $body down [list [list $x [expr {($y1 - 0.17 + $y2) / 2.0}]]]]
    return $result
}

proc wsq::resistor_terminals {device layers} {
    global extensions contacts
    lassign [dict get $device nets] plus minus body
    set metal [wsq::sort_by 1 [wsq::shapes [wsq::layer_rects $layers {metal1 viali}]]]
    if {[llength $metal] == 1} {
        # A snake ends in bare poly contacts; they get metal1 and contacts here.
        set ends [wsq::sort_by 1 [wsq::shapes [wsq::layer_rects $layers xpolycontact]]]
        if {[llength $ends] != 2} {
            error "[dict get $device name]: unexpected poly contacts in the generated cell"
        }
        foreach end $ends {
            lassign $end x1 y1 x2 y2
            set inset [expr {min(0.1, ($x2 - $x1 - 0.17) / 2.0)}]
            lappend contacts [list [expr {$x1 + $inset}] [expr {$y1 + 0.1}] [expr {$x2 - $inset}] [expr {$y2 - 0.1}]]
            lappend extensions $end
        }
        set metal [concat $metal $ends]
    }
    if {[llength $metal] != 3} {
        error "[dict get $device name]: unexpected metal1 in the generated cell"
    }
    lassign $metal ring low high
    set result {}
    lassign $high x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    lappend extensions [list [expr {$x - 0.2}] [expr {$y2 - 0.5}] [expr {$x + 0.2}] $y2]
    lappend result [wsq::terminal $plus up [list [list $x [expr {$y2 - 0.25}]]]]
    lassign $low x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    lappend extensions [list [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]]
    lappend result [wsq::terminal $minus right [list [list $x $y]]]
    lassign $ring x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    lappend extensions [list [expr {$x - 0.25}] [expr {$y1 - 0.17}] [expr {$x + 0.25}] $y2]
    lappend result [wsq::terminal $body down [list [list $x [expr {($y1 - 0.17 + $y2) / 2.0}]]]]
    return $result
}

# The top plate comes first in the netlist. Its metal4 is the larger shape; the
# generator's bottom-plate contact is a metal4 strip beside it.
proc wsq::capacitor_terminals {device layers} {
    lassign [dict get $device nets] plate bottom
    set metal [wsq::shapes [wsq::layer_rects $layers {metal4 via3 mimcapcontact}]]
    if {[llength $metal] != 2} {
        error "[dict get $device name]: unexpected metal4 in the generated cell"
    }
    lassign $metal first second
    lassign $first x1 y1 x2 y2
    lassign $second a1 b1 a2 b2
    if {($x2 - $x1) * ($y2 - $y1) < ($a2 - $a1) * ($b2 - $b1)} {
        set metal [list $second $first]
    }
    lassign [lindex $metal 0] x1 y1 x2 y2
    set result [list [wsq::terminal $plate up [list [list [expr {$x1 + 0.5}] [expr {$y2 - 0.3}]]] metal4]]
    lassign [lindex $metal 1] x1 y1 x2 y2
    lappend result [wsq::terminal $bottom up [list [list [expr {($x1 + $x2) / 2.0}] [expr {$y2 - 0.2}]]] metal4]
    return $result
}

# ROW
# Devices stand bottom-aligned on y = 0 in the placement order, with a column pitch
# added to a gap for each jog that leaves into it.
set uses [wsq::read_uses [file join $out cells wsq_core.mag]]
set x 0.0
set previous_right 0
set items {}
foreach device $order {
    set instance [dict get $device name]
    set cell [dict get $uses $instance cell]
    set layers [wsq::read_mag [file join $out cells $cell.mag]]
    set extensions {}
    set contacts {}
    switch -glob -- [dict get $device model] {
        sky130_fd_pr__res_high_po {set terminals [wsq::resistor_terminals $device $layers]}
        sky130_fd_pr__cap_mim_m3_1 {set terminals [wsq::capacitor_terminals $device $layers]}
        default {set terminals [wsq::transistor_terminals $device $layers]}
    }
    set lefts 0
    set rights 0
    foreach item $terminals {
        switch -- [dict get $item route] {
            left {incr lefts}
            right {incr rights}
        }
    }
    lassign [dict get $uses $instance box] bx1 by1 bx2 by2
    set x [expr {$x + $gap + ($previous_right + $lefts) * $column_pitch}]
    set origin_x [wsq::snap [expr {$x - $bx1}]]
    set origin_y [wsq::snap [expr {-$by1}]]
    select cell $instance
    move to [wsq::snap $x]um 0um
    select clear
    lappend items [dict create device $device terminals $terminals extensions $extensions contacts $contacts \
        origin [list $origin_x $origin_y] left [wsq::snap $x] right [wsq::snap [expr {$x + $bx2 - $bx1}]] \
        top [expr {$by2 - $by1}]]
    set x [expr {$x + $bx2 - $bx1}]
    set previous_right $rights
}
set row_right [expr {$x + $gap + $previous_right * $column_pitch}]

# LOCAL WIRING
# Metal1 pads under every via, the via1 itself, and the jogs. Each column is recorded
# with its net, x, the y where it starts, the channel it goes to and its layer.
set columns {}
set row_top 0
foreach item $items {
    lassign [dict get $item origin] ox oy
    set row_top [expr {max($row_top, [dict get $item top])}]
    foreach box [dict get $item extensions] {
        lassign $box x1 y1 x2 y2
        wsq::paint_box metal1 [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]
    }
    foreach box [dict get $item contacts] {
        lassign $box x1 y1 x2 y2
        wsq::paint_box mcon [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]
    }
    foreach item_terminal [dict get $item terminals] {
        set net [dict get $item_terminal net]
        set layer [dict get $item_terminal layer]
        set points {}
        foreach point [dict get $item_terminal points] {
            lassign $point px py
            set px [wsq::snap [expr {$ox + $px}]]
            set py [wsq::snap [expr {$oy + $py}]]
            lappend points [list $px $py]
            if {$layer eq "metal2"} {
                wsq::paint_via via1 $px $py 0.26
                wsq::paint_via metal2 $px $py 0.46
            }
        }
        set xs [lsort -real [lmap point $points {lindex $point 0}]]
        set y [lindex $points 0 1]
        switch -- [dict get $item_terminal route] {
            up {
                lappend columns [dict create net $net x [lindex $xs 0] y $y channel top layer $layer]
            }
            down {
                lappend columns [dict create net $net x [lindex $xs 0] y $y channel bottom layer $layer]
            }
            left {
                set column [expr {[dict get $item left] - 0.6}]
                wsq::paint_box metal2 [expr {$column - $wire / 2}] [expr {$y - $wire / 2}] \
                    [lindex $xs end] [expr {$y + $wire / 2}]
                lappend columns [dict create net $net x $column y $y channel top layer metal2]
            }
            right {
                set column [expr {[dict get $item right] + 0.6}]
                wsq::paint_box metal2 [lindex $xs 0] [expr {$y - $wire / 2}] \
                    [expr {$column + $wire / 2}] [expr {$y + $wire / 2}]
                lappend columns [dict create net $net x $column y $y channel top layer metal2]
            }
        }
    }
}

# TIES BETWEEN THE CHANNELS
# Nets in the bottom channel (the guard rings) reach the top channel through metal2
# columns left of the row.
set tie_x [expr {-1.0}]
set bottom_nets [lsort -unique [lmap column $columns {
    expr {[dict get $column channel] eq "bottom" ? [dict get $column net] : [continue]}
}]]
set ties {}
foreach net $bottom_nets {
    dict set ties $net $tie_x
    set tie_x [expr {$tie_x - $column_pitch}]
}

# CHANNELS
# Left-edge track assignment: a net takes the lowest track that is free over its span.
proc wsq::assign_tracks {spans} {
    set tracks {}
    set result [dict create]
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        set index 0
        while {$index < [llength $tracks] && [lindex $tracks $index] > $x1 - 1.5} {
            incr index
        }
        if {$index == [llength $tracks]} {
            lappend tracks $x2
        } else {
            lset tracks $index $x2
        }
        dict set result $net $index
    }
    return [list $result [llength $tracks]]
}

proc wsq::spans {columns channel ties} {
    set extent [dict create]
    foreach column $columns {
        if {[dict get $column channel] ne $channel} continue
        dict lappend extent [dict get $column net] [dict get $column x]
    }
    dict for {net x} $ties {
        if {[dict exists $extent $net] || $channel eq "bottom"} {
            dict lappend extent $net $x
        }
    }
    set result {}
    dict for {net xs} $extent {
        set xs [lsort -real $xs]
        lappend result [list $net [lindex $xs 0] [lindex $xs end]]
    }
    return $result
}

# Signal tracks come first from the row; the supplies follow as wide rails, so that
# their drop along the row stays small against the squarer's offset to the replica.
proc wsq::place_tracks {spans base direction} {
    set signals {}
    set rails {}
    foreach span $spans {
        if {[lindex $span 0] in $::rails} {
            lappend rails $span
        } else {
            lappend signals $span
        }
    }
    lassign [wsq::assign_tracks $signals] index count
    set result [dict create]
    dict for {net k} $index {
        dict set result $net [list [wsq::snap [expr {$base + $direction * $k * $::track_pitch}]] $::track_width]
    }
    set offset [expr {$count * $::track_pitch + $::rail_width / 2 + 0.5}]
    foreach span [lsort -index 0 $rails] {
        dict set result [lindex $span 0] [list [wsq::snap [expr {$base + $direction * $offset}]] $::rail_width]
        set offset [expr {$offset + $::rail_width + 1.0}]
    }
    return [list $result [expr {$offset - $::rail_width / 2 - 1.0}]]
}

set top_base [wsq::snap [expr {$row_top + 3.0}]]
set bottom_base -3.0
lassign [wsq::place_tracks [wsq::spans $columns top $ties] $top_base 1] top_tracks top_height
lassign [wsq::place_tracks [wsq::spans $columns bottom $ties] $bottom_base -1] bottom_tracks bottom_height

proc wsq::track {channel net} {
    if {$channel eq "top"} {
        return [dict get $::top_tracks $net]
    }
    return [dict get $::bottom_tracks $net]
}

proc wsq::track_y {channel net} {
    return [lindex [wsq::track $channel $net] 0]
}

proc wsq::track_width {channel net} {
    return [lindex [wsq::track $channel $net] 1]
}

# Columns up or down to their tracks, with via2 (or via3 from metal4) at the track.
foreach column $columns {
    set net [dict get $column net]
    set channel [dict get $column channel]
    set x [dict get $column x]
    set y [dict get $column y]
    set ty [wsq::track_y $channel $net]
    set half [expr {$wire / 2}]
    if {[dict get $column layer] eq "metal4"} {
        wsq::paint_box metal4 [expr {$x - 0.2}] [expr {min($y, $ty)}] [expr {$x + 0.2}] [expr {max($y, $ty)}]
        wsq::paint_via via3 $x $ty 0.32
        wsq::paint_via metal4 $x $ty 0.5
        wsq::paint_via metal3 $x $ty 0.5
    } else {
        wsq::paint_box metal2 [expr {$x - $half}] [expr {min($y, $ty)}] [expr {$x + $half}] [expr {max($y, $ty)}]
        wsq::paint_via via2 $x $ty 0.28
        wsq::paint_via metal2 $x $ty 0.46
    }
}

dict for {net x} $ties {
    set y1 [wsq::track_y bottom $net]
    set y2 [wsq::track_y top $net]
    wsq::paint_box metal2 [expr {$x - $wire / 2}] $y1 [expr {$x + $wire / 2}] $y2
    foreach y [list $y1 $y2] {
        wsq::paint_via via2 $x $y 0.28
        wsq::paint_via metal2 $x $y 0.46
    }
}

foreach channel {top bottom} {
    foreach span [wsq::spans $columns $channel $ties] {
        lassign $span net x1 x2
        set y [wsq::track_y $channel $net]
        set half [expr {[wsq::track_width $channel $net] / 2}]
        wsq::paint_box metal3 [expr {$x1 - 0.25}] [expr {$y - $half}] [expr {$x2 + 0.25}] [expr {$y + $half}]
    }
}

# PORTS
# Each port is labelled on its top track, at the left end.
set index 1
foreach port $ports {
    if {![dict exists $top_tracks $port]} {
        error "port $port has no track"
    }
    foreach span [wsq::spans $columns top $ties] {
        if {[lindex $span 0] eq $port} {
            set x [lindex $span 1]
        }
    }
    set y [wsq::track_y top $port]
    box [wsq::snap [expr {$x - 0.2}]]um [wsq::snap [expr {$y - 0.2}]]um [wsq::snap [expr {$x + 0.2}]]um [wsq::snap [expr {$y + 0.2}]]um
    label $port c metal3
    port make $index
    incr index
}

# OUTPUT
select top cell
puts "wsq_core: [llength $items] devices, \
[format %.1f [expr {$row_right + 3.0}]] um by [format %.1f [expr {$top_base + $top_height - $bottom_base + $bottom_height}]] um"
save wsq_core
gds write [file join $out wsq_core.gds]
quit -noprompt
