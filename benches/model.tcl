#!/usr/bin/env tclsh
# usage: tclsh benches/model.tcl, run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set
#
# Characterises the blocks at the corner, writes the real-number model's parameters,
# and runs the model and the transistors on the same threshold ramp.

source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] wsq_measure.tcl]

namespace eval model {}

# CHARACTERISATION LOGIC
# Stands in for wsq_logic. The code steps through 0 and 63 for the string, then holds
# 37 (rep's tap plus 13). The comparator decides every cycle, as while listening, but
# from 281 to 346 ns, where it takes two adjacent decisions in 16 cycles, as in the
# search.
proc model::code_source {bit} {
    set levels {}
    foreach code {37 0 63 37} {
        lappend levels [expr {($code >> $bit) & 1}]
    }
    lassign $levels first low high last
    return "vcode$bit code_$bit vss pwl(0 {$first*vdd} 200n {$first*vdd} 201n {$low*vdd}
+ 240n {$low*vdd} 241n {$high*vdd} 280n {$high*vdd} 281n {$last*vdd})"
}

proc model::char_logic {} {
    set lines {}
    lappend lines ".subckt wsq_logic clk en_int bias_ok margin_0 margin_1 margin_2 margin_3 margin_4 cmp"
    lappend lines "+ code_0 code_1 code_2 code_3 code_4 code_5 cmp_en cmp_clr detect ready cal_err vdd vss"
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines [model::code_source $bit]
    }
    lappend lines "vcmp_en cmp_en vss pwl(0 {vdd} 280.45n {vdd} 280.55n 0 298.45n 0 298.55n {vdd}"
    lappend lines "+ 302.45n {vdd} 302.55n 0 330.45n 0 330.55n {vdd} 334.45n {vdd} 334.55n 0"
    lappend lines "+ 346.45n 0 346.55n {vdd})"
    lappend lines "vcmp_clr cmp_clr vss 0"
    lappend lines "vdetect detect vss 0"
    lappend lines "vready ready vss 0"
    lappend lines "vcal_err cal_err vss 0"
    lappend lines ".ends wsq_logic"
    return [join $lines \n]
}

# ENVELOPES
# Bursts of the characterisation run as {ns volts} points, shared with the model's
# release run.
proc model::char_envelope {} {
    return {0 0 380 0 381 0.07 440 0.07 441 0 590 0 591 0.1 650 0.1 651 0
        800 0 801 0.15 860 0.15 861 0 1010 0 1011 0.4 1050 0.4 1051 0}
}

proc model::pwl_source {name node points} {
    set text "$name $node 0 pwl("
    set pairs {}
    foreach {time value} $points {
        lappend pairs "${time}n $value"
    }
    return "$text[join $pairs { }])"
}

# Points of a PWL source in a deck, as {ns volts}. Times take the suffixes p, n and u
# or none; values are plain volts or carry m.
proc model::pwl_points {text node} {
    set lines [split $text \n]
    set found ""
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp -nocase "^\\s*v\\S*\\s+$node\\s+0\\s+pwl\\s*\\((.*)\$" $line -> rest]} {
            set found $rest
            while {[string first ) $found] < 0 && [incr index] < [llength $lines]} {
                set next [lindex $lines $index]
                if {![regexp {^\s*\+(.*)$} $next -> more]} {
                    break
                }
                append found " $more"
            }
            break
        }
    }
    if {$found eq "" || [string first ) $found] < 0} {
        error "no pwl source on $node"
    }
    set words [regexp -all -inline {\S+} [string range $found 0 [expr {[string first ) $found] - 1}]]]
    if {[llength $words] < 4 || [llength $words] % 2} {
        error "the pwl on $node has [llength $words] words"
    }
    set points {}
    set last -1.0
    foreach {time value} $words {
        set ns [model::number $time 1e9]
        if {$ns <= $last} {
            error "the pwl on $node does not advance at $time"
        }
        set last $ns
        lappend points $ns [model::number $value 1.0]
    }
    return $points
}

proc model::number {word scale} {
    set factors {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)$} $word -> mantissa suffix]} {
        error "'$word' is not a number"
    }
    set factor 1.0
    if {$suffix ne ""} {
        set factor [dict get $factors [string tolower $suffix]]
    }
    return [expr {$mantissa * $factor * $scale}]
}

# The model's ramp goes on past the transistors' peak at the slope of its last rise, up
# to top volts, so that a model far off still gives a figure.
proc model::extend_ramp {points top} {
    set peak 0
    for {set index 3} {$index < [llength $points]} {incr index 2} {
        if {[lindex $points $index] > [lindex $points [expr {2 * $peak + 1}]]} {
            set peak [expr {($index - 1) / 2}]
        }
    }
    if {$peak == 0} {
        error "the ramp never rises"
    }
    lassign [lrange $points [expr {2 * $peak - 2}] [expr {2 * $peak + 1}]] time_before value_before time_peak value_peak
    set slope [expr {($value_peak - $value_before) / ($time_peak - $time_before)}]
    if {$slope <= 0 || $top <= $value_peak} {
        return [lrange $points 0 [expr {2 * $peak + 1}]]
    }
    return [concat [lrange $points 0 [expr {2 * $peak + 1}]] \
        [list [expr {$time_peak + ($top - $value_peak) / $slope}] $top [expr {$time_peak + ($top - $value_peak) / $slope + 1.0}] 0.0]]
}

# The same envelope as a SystemVerilog function of time in ns, with the time at which
# it first rises through 10 mV, where the threshold measurement takes the ramp's start,
# and the time of its last point.
proc model::envelope_include {points} {
    set lines [list "function automatic real wsq_envelope(input real t);"]
    set start ""
    foreach {time value} $points {
        if {$start eq "" && [info exists previous_time] && $previous_value < 0.01 && $value >= 0.01} {
            set start [expr {$previous_time + (0.01 - $previous_value) / ($value - $previous_value) * ($time - $previous_time)}]
        }
        if {[info exists previous_time]} {
            lappend lines [format "    if (t < %.6g) return %.6g + (%.6g) * (t - %.6g) / %.6g;" \
                $time $previous_value [expr {$value - $previous_value}] $previous_time [expr {$time - $previous_time}]]
        }
        set previous_time $time
        set previous_value $value
    }
    if {$start eq ""} {
        error "the envelope never reaches 10 mV"
    }
    lappend lines [format "    return %.6g;" $previous_value] "endfunction"
    lappend lines [format "localparam real RAMP_START_NS = %.6g;" $start]
    lappend lines [format "localparam real RAMP_END_NS = %.6g;" $previous_time]
    return "// Written by benches/model.tcl.\n[join $lines \n]\n"
}

# TIME STEPS
# Free steps while the input is quiet, and 50 ps at most inside each window of the list
# (ns pairs). ngspice reads nostepsizelimit again at every resume, and a stop condition
# stays until it is deleted. With XSPICE devices present ngspice lowers trtol to 1, and
# xtrtol=3 in the deck sets it back up.
proc model::stepping {stop windows} {
    set lines [list "set nostepsizelimit" "stop when time > [lindex $windows 0]n" "tran 50p ${stop}n"]
    set bounded 1
    foreach edge [lrange $windows 1 end] {
        lappend lines [expr {$bounded ? "unset nostepsizelimit" : "set nostepsizelimit"}] "delete all"
        if {$edge < $stop} {
            lappend lines "stop when time > ${edge}n"
        }
        lappend lines resume
        set bounded [expr {!$bounded}]
    }
    return [join $lines \n]
}

# BLOCKS
# Quiet from en at 20 ns to 380 ns, then bursts of 70, 100 and 150 mV for 60 ns and
# 400 mV for 40 ns, each 150 ns after the one before so that it starts from rest.
proc model::char_deck {root header netlist} {
    return "wensquelch model characterisation of the analog blocks
.include $header
.include $netlist
[deck::top_level $root]
[model::char_logic]
.include [file join $root benches macro_fixture.sp]
.options klu xtrtol=3

vdd vdd 0 {vdd}
vss vss 0 0
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_src en 100
[model::pwl_source venv env [model::char_envelope]]

.control
set num_threads=1
save v(xdut.sq) v(xdut.rep) v(xdut.vth) v(xdut.bias_ok) v(xdut.cmp) v(vdd)
[model::stepping 1100 {365 455 575 665 785 890 995 1100}]
let half = v(vdd)\[0\] / 2
let sq = v(xdut.sq)

* STRING AND QUIET LEVELS
meas tran vth_low avg v(xdut.vth) from=225n to=240n
meas tran vth_high avg v(xdut.vth) from=265n to=280n
* One period of the gated decisions, from 23.5 ns after the step to code 37
meas tran rep_v avg v(xdut.rep) from=304.5n to=336.5n
meas tran rest_search avg sq from=304.5n to=336.5n
meas tran vth_search avg v(xdut.vth) from=304.5n to=336.5n
meas tran vth_listen avg v(xdut.vth) from=360n to=380n
meas tran rest_listen avg sq from=360n to=380n
echo \"vth_low_v = \$&vth_low\"
echo \"vth_high_v = \$&vth_high\"
echo \"rep_v = \$&rep_v\"
echo \"rest_search_v = \$&rest_search\"
echo \"vth_search_v = \$&vth_search\"
echo \"vth_listen_v = \$&vth_listen\"
echo \"rest_listen_v = \$&rest_listen\"

* SETTLING AND BIAS
let t_bias = -1
meas tran t_bias when v(xdut.bias_ok)=\$&half rise=1 from=20n to=200n
if t_bias > 0
  let bias_ok_ns = 1e9 * t_bias - 20.05
  echo \"bias_ok_ns = \$&bias_ok_ns\"
end
* Last sample before 200 ns that is more than 5 mV off the quiet level, with the
* comparator deciding every cycle as it does there
let deviation = abs(sq - rest_listen)
let index = length(time) - 1
while time\[index\] > 200e-9
  let index = index - 1
end
while index > 0 and deviation\[index\] < 5e-3
  let index = index - 1
end
let settle_ns = 1e9 * time\[index\] - 20.05
echo \"settle_ns = \$&settle_ns\"

* STEPS
* Each base is the 10 ns before its burst, which model::parameters holds to the quiet level.
meas tran base_70 avg sq from=370n to=380n
meas tran top_70 avg sq from=420n to=440n
meas tran base_100 avg sq from=580n to=590n
meas tran top_100 avg sq from=630n to=650n
meas tran base_150 avg sq from=790n to=800n
meas tran top_150 avg sq from=840n to=860n
meas tran base_400 avg sq from=1000n to=1010n
meas tran top_400 avg sq from=1030n to=1050n
let step_70 = top_70 - base_70
let step_100 = top_100 - base_100
let step_150 = top_150 - base_150
let step_400 = top_400 - base_400
echo \"base_70_v = \$&base_70\"
echo \"base_100_v = \$&base_100\"
echo \"base_150_v = \$&base_150\"
echo \"base_400_v = \$&base_400\"
echo \"step_70_v = \$&step_70\"
echo \"step_100_v = \$&step_100\"
echo \"step_150_v = \$&step_150\"
echo \"step_400_v = \$&step_400\"

* RISE, FALL AND RECOVERY
let rise_level = base_150 + 0.632 * step_150
let t_rise = -1
meas tran t_rise when sq=\$&rise_level rise=1 from=800.5n to=860n
if t_rise > 0
  let rise_ns = 1e9 * t_rise - 800.5
  echo \"rise_ns = \$&rise_ns\"
end
let half_level = base_150 + 0.5 * step_150
let quarter_level = base_150 + 0.25 * step_150
let t_half = -1
let t_quarter = -1
meas tran t_half when sq=\$&half_level fall=1 from=860.5n to=1000n
meas tran t_quarter when sq=\$&quarter_level fall=1 from=860.5n to=1000n
if t_half > 0 and t_quarter > t_half
  let fall_half_ns = 1e9 * t_half - 860.5
  let fall_quarter_ns = 1e9 * t_quarter - 860.5
  echo \"fall_half_ns = \$&fall_half_ns\"
  echo \"fall_quarter_ns = \$&fall_quarter_ns\"
end
let back_level = base_400 + 0.05
let t_back = -1
meas tran t_back when sq=\$&back_level fall=1 from=1050.5n to=1100n
if t_back > 0
  let recovery_ns = 1e9 * t_back - 1050.5
  echo \"recovery_ns = \$&recovery_ns\"
end

* RELEASE
* The comparator decides every cycle at code 37, as while listening. As in the squelch
* measurement, the release is the last fall of cmp within 45 ns of the burst's end.
* Each figure is printed only if the comparator fired at the end of its burst and is
* low at the window's end.
meas tran cmp_150 find v(xdut.cmp) at=859n
meas tran cmp_400 find v(xdut.cmp) at=1049n
meas tran cmp_150_after find v(xdut.cmp) at=905.5n
meas tran cmp_400_after find v(xdut.cmp) at=1095.5n
let t_off_150 = -1
let t_off_400 = -1
meas tran t_off_150 when v(xdut.cmp)=\$&half fall=LAST from=860.5n to=905.5n
meas tran t_off_400 when v(xdut.cmp)=\$&half fall=LAST from=1050.5n to=1095.5n
if cmp_150 > half and cmp_150_after < half and t_off_150 > 0
  let release_150_ns = 1e9 * t_off_150 - 860.5
  echo \"release_150_ns = \$&release_150_ns\"
end
if cmp_400 > half and cmp_400_after < half and t_off_400 > 0
  let release_400_ns = 1e9 * t_off_400 - 1050.5
  echo \"release_400_ns = \$&release_400_ns\"
end
.endc
.end
"
}

# COMPARATOR
# The inputs sit at the quiet sq behind the squarer's 15 kohm and 125 fF and the
# string's 6 kohm and 45 fF. The comparator takes two adjacent decisions every 32 ns,
# as in the search, while inp ramps 0.6 mV a step to find the offset. Then two decisions
# at -5 mV clear the latch, and a 5 mV step taken while the comparator is gated off gives
# the decision time at the next edge.
proc model::comp_enable {} {
    set text "ven cmp_en 0 pwl(0 0"
    for {set step 0} {$step < 20} {incr step} {
        set rise [expr {32 * $step + 18.45}]
        set fall [expr {$rise + 4}]
        append text [format "\n+ %.2fn 0 %.2fn {vdd} %.2fn {vdd} %.2fn 0" \
            $rise [expr {$rise + 0.1}] $fall [expr {$fall + 0.1}]]
    }
    append text "\n+ 658.45n 0 658.55n {vdd} 662.45n {vdd} 662.55n 0 690.45n 0 690.55n {vdd})"
    return $text
}

proc model::comp_deck {header netlist common} {
    return "wensquelch model characterisation of the comparator
.include $header
.include $netlist

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0.3n 50p 50p 950p 2n)
rclk clk_src clk 50
vcm cm 0 $common
vdelta delta 0 pwl(0 -6m 10n -6m 650n 6m 655n -5m 668n -5m 668.1n 5m)
bsource source 0 v = v(cm) + v(delta)
rsq source inp 15k
csq inp 0 125f
rstring cm inn 6k
cstring inn 0 45f
[model::comp_enable]
vclr clr 0 0
xcomp inp inn clk cmp_en clr q vdd 0 wsq_comp
cq q 0 8f

.control
set num_threads=1
save v(q) v(clk) v(delta) v(vdd)
tran 5p 700n 0 10p
let half = v(vdd)\[0\] / 2
let t_trip = -1
meas tran t_trip when v(q)=\$&half rise=1 from=10n to=655n
if t_trip > 0
  meas tran offset find v(delta) at=\$&t_trip
  echo \"comp_offset_v = \$&offset\"
end
let t_clock = -1
let t_q = -1
meas tran t_clock when v(clk)=\$&half rise=1 from=692n to=694.3n
meas tran t_q when v(q)=\$&half rise=1 from=692n to=694.3n
if t_clock > 0 and t_q > t_clock
  let delay_ns = 1e9 * (t_q - t_clock)
  echo \"comp_delay_ns = \$&delay_ns\"
end
.endc
.end
"
}

# TRANSISTOR RAMP
# The deck of the vth bench, with the blocks from signoff.
proc model::ramp_deck {root header netlist} {
    set ramp {}
    foreach line [split [deck::slurp [file join $root benches vth.sp]] \n] {
        if {![regexp -nocase {^\s*\.include} $line]} {
            lappend ramp $line
        }
    }
    set ramp [lrange $ramp 1 end]
    return "wensquelch threshold ramp on the transistors
.include $header
.include $netlist
[deck::top_level $root]
[deck::cosim $root]
.include [file join $root benches macro_fixture.sp]
[join $ramp \n]"
}

# PARAMETERS
# The step law GAIN ms / (1 + (GAIN ms / STEP_MAX)^KNEE)^(1/KNEE) makes step^-KNEE linear in
# ms^-KNEE, so for a given KNEE it is fitted by least squares on the 70, 100 and 150 mV
# bursts, where the threshold lies. KNEE = 1 is the plain saturating law.
proc model::law {gain step_max knee ms} {
    set ideal [expr {$gain * $ms}]
    return [expr {$ideal / pow(1.0 + pow($ideal / $step_max, $knee), 1.0 / $knee)}]
}

proc model::fit_law {amplitudes steps {knee 1.0}} {
    set count 0
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    foreach amplitude $amplitudes step $steps {
        if {$step <= 0} {
            error "step of [expr {$step * 1e3}] mV at $amplitude V is not positive"
        }
        set x [expr {pow(2.0 / ($amplitude * $amplitude), $knee)}]
        set y [expr {pow($step, -$knee)}]
        incr count
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $y}]
    }
    if {$count < 2} {
        error "the law needs two bursts"
    }
    set slope [expr {($count * $sum_xy - $sum_x * $sum_y) / ($count * $sum_xx - $sum_x * $sum_x)}]
    set intercept [expr {($sum_y - $slope * $sum_x) / $count}]
    if {$slope <= 0} {
        error "the fitted squarer gain is not positive"
    }
    set gain [expr {pow($slope, -1.0 / $knee)}]
    # An intercept at or below zero is a law with no saturation in the fitted range.
    set step_max [expr {$intercept > 1e-9 ? pow($intercept, -1.0 / $knee) : 1e3}]
    return [list $gain $step_max]
}

# KNEE is the one from 1 to 4, in steps of 0.01, whose law meets the 400 mV step best,
# because the booster compresses a large step harder than the plain law.
proc model::fit_knee {amplitudes steps large step_large} {
    set best ""
    for {set index 100} {$index <= 400} {incr index} {
        set knee [expr {$index / 100.0}]
        lassign [model::fit_law $amplitudes $steps $knee] gain step_max
        set miss [expr {abs([model::law $gain $step_max $knee [expr {$large * $large / 2.0}]] - $step_large)}]
        if {$best eq "" || $miss < $best} {
            set best $miss
            set result [list $gain $step_max $knee]
        }
    }
    return $result
}

# FALL
# After a burst the model's step follows the law (a list of GAIN, STEP_MAX and KNEE)
# through two lags, LAG_NS and then FALL_NS, with the mean square averaged over one
# carrier period. model::fall gives the times at which the step of a settled burst of
# the given peak falls to each fraction of itself, in ns.
proc model::fall {law lag fall amplitude fractions} {
    set dt 0.01
    set ms [expr {$amplitude * $amplitude / 2.0}]
    set start [model::law {*}$law $ms]
    set lagged $start
    set step $start
    set times {}
    set pending $fractions
    for {set time 0.0} {$time < 500.0} {set time [expr {$time + $dt}]} {
        while {[llength $pending] > 0 && $step <= [lindex $pending 0] * $start} {
            lappend times $time
            set pending [lrange $pending 1 end]
        }
        if {[llength $pending] == 0} {
            return $times
        }
        set ms [expr {$ms * (1.0 - $dt / 0.4)}]
        set target [model::law {*}$law $ms]
        set lagged [expr {$lagged + ($target - $lagged) * $dt / $lag}]
        set step [expr {$step + ($lagged - $step) * $dt / $fall}]
    }
    error "the model's step does not fall to [lindex $pending 0] of itself in 500 ns"
}

# LAG_NS and FALL_NS are found by bisection so that the model's 150 mV step falls to half
# and to a quarter of itself at the transistors' times. For each lag, FALL_NS meets the
# half time. A longer lag, with FALL_NS shortened to keep that time, reaches a quarter
# sooner. A tail slower than one lag allows gives the shortest lag.
proc model::fall_fit {law half quarter} {
    if {$half <= 0 || $quarter <= $half} {
        error "fall times $half and $quarter ns are not in order"
    }
    set low 0.02
    set high $half
    if {[lindex [model::fall $law $low 0.02 0.15 {0.5}] 0] >= $half} {
        error "the model cannot fall to half in $half ns"
    }
    for {set round 0} {$round < 24} {incr round} {
        set lag [expr {($low + $high) / 2.0}]
        set fall [model::fall_for_half $law $lag $half]
        if {$fall eq "" || [lindex [model::fall $law $lag $fall 0.15 {0.5 0.25}] 1] < $quarter} {
            set high $lag
        } else {
            set low $lag
        }
    }
    set fall [model::fall_for_half $law $low $half]
    if {$fall eq ""} {
        error "no FALL_NS meets $half ns to half"
    }
    return [list $low $fall]
}

# FALL_NS that meets the half time with this lag, or "" if the lag alone is too slow.
proc model::fall_for_half {law lag half} {
    set low 0.02
    set high 200.0
    if {[lindex [model::fall $law $lag $low 0.15 {0.5}] 0] >= $half} {
        return ""
    }
    for {set round 0} {$round < 24} {incr round} {
        set middle [expr {($low + $high) / 2.0}]
        if {[lindex [model::fall $law $lag $middle 0.15 {0.5}] 0] < $half} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc model::parameters {char comp} {
    foreach name {vth_low_v vth_high_v rep_v rest_search_v vth_search_v rest_listen_v vth_listen_v bias_ok_ns settle_ns
                  base_70_v base_100_v base_150_v base_400_v step_70_v step_100_v step_150_v step_400_v
                  rise_ns fall_half_ns fall_quarter_ns} {
        set value($name) [deck::figure $char $name]
    }
    foreach name {comp_offset_v comp_delay_ns} {
        set value($name) [deck::figure $comp $name]
    }
    model::at_rest [list $value(base_70_v) $value(base_100_v) $value(base_150_v) $value(base_400_v)] \
        $value(rest_listen_v)
    set law [model::fit_knee {0.07 0.1 0.15} \
        [list $value(step_70_v) $value(step_100_v) $value(step_150_v)] 0.4 $value(step_400_v)]
    lassign $law gain step_max knee
    if {$value(step_400_v) <= 0.05} {
        error "the 400 mV step is under 50 mV"
    }
    set lsb [expr {($value(vth_high_v) - $value(vth_low_v)) / 63.0}]
    if {$lsb <= 0} {
        error "the string is not monotonic from code 0 to 63"
    }
    lassign [model::fall_fit $law $value(fall_half_ns) $value(fall_quarter_ns)] lag fall
    return [dict create \
        GAIN $gain \
        STEP_MAX $step_max \
        KNEE $knee \
        RISE_NS [expr {max($value(rise_ns) - 0.4 - $lag, 0.1)}] \
        LAG_NS $lag \
        FALL_NS $fall \
        REP_V $value(rep_v) \
        REST_V [expr {$value(rest_search_v) - $value(rep_v)}] \
        KICK_V [expr {$value(rest_listen_v) - $value(vth_listen_v) - $value(rest_search_v) + $value(vth_search_v)}] \
        SETTLE_NS [expr {max($value(settle_ns), 1.0)}] \
        LSB_V $lsb \
        TAP_V [expr {$value(vth_search_v) - $value(rep_v) - 13 * $lsb}] \
        COMP_OFFSET_V $value(comp_offset_v) \
        COMP_DELAY_NS $value(comp_delay_ns) \
        BIAS_OK_NS $value(bias_ok_ns)]
}

# Every step is read from rest: its base within 2 mV of the quiet level while listening.
proc model::at_rest {bases rest} {
    foreach base $bases {
        if {abs($base - $rest) > 2e-3} {
            error [format "a burst starts %.1f mV off the quiet level" [expr {1e3 * ($base - $rest)}]]
        }
    }
}

proc model::parameter_file {parameters} {
    set lines {}
    dict for {name value} $parameters {
        lappend lines [format "    .%s(%.6g)" $name $value]
    }
    return "// Written by benches/model.tcl from the block runs at corner $::env(SIGNOFF_CORNER).\n[join $lines ,\n]\n"
}

# MODEL RUNS
proc model::run_model {root dir bench} {
    set binary [file join $dir $bench.vvp]
    exec iverilog -g2012 -I $dir -o $binary -s $bench \
        [file join $root model wensquelch_model.sv] [file join $root benches $bench.sv] \
        [file join $root rtl wsq_clkin.sv] [file join $root rtl wsq_clkgate.sv] \
        [file join $root rtl wsq_cal.sv]
    set output [exec vvp -n $binary]
    deck::spit [file join $dir $bench.log] $output
    return $output
}

# RELEASE
# Model against transistors after the 150 and 400 mV bursts, the larger difference.
proc model::release_error {transistors model} {
    set worst ""
    foreach amplitude {150 400} {
        set difference [expr {abs([deck::figure $model release_${amplitude}_model_ns]
                                  - [deck::figure $transistors release_${amplitude}_ns])}]
        if {$worst eq "" || $difference > $worst} {
            set worst $difference
        }
    }
    return $worst
}

proc model::main {} {
    set root [pwd]
    set header [deck::env SIGNOFF_HEADER]
    set netlist [deck::env SIGNOFF_NETLIST]
    set dir [deck::env SIGNOFF_DIR]
    deck::env SIGNOFF_CORNER

    set char_deck [file join $dir model_char.sp]
    deck::spit $char_deck [model::char_deck $root $header $netlist]
    set char [deck::run $char_deck]

    set comp_deck [file join $dir model_comp.sp]
    deck::spit $comp_deck [model::comp_deck $header $netlist [deck::figure $char rest_search_v]]
    set comp [deck::run $comp_deck]

    set parameters [model::parameters $char $comp]
    deck::spit [file join $dir model_params.svh] [model::parameter_file $parameters]
    set vth_text [deck::slurp [file join $root benches vth.sp]]
    deck::spit [file join $dir ramp_envelope.svh] \
        [model::envelope_include [model::extend_ramp [model::pwl_points $vth_text env] 0.4]]
    deck::spit [file join $dir release_envelope.svh] [model::envelope_include [model::char_envelope]]

    set output [model::run_model $root $dir model_ramp]
    set vth_model [deck::figure $output vth_model_mv]
    set code_model [deck::figure $output code_model]
    set release [model::run_model $root $dir model_release]

    set ramp_deck [file join $dir vth.sp]
    deck::spit $ramp_deck [model::ramp_deck $root $header $netlist]
    set ramp [deck::run $ramp_deck]
    set code_transistors [deck::figure $ramp code_trimmed]
    set vth [dict get [wsq::vth [file join $dir vth.dat]] vth_in_mv]

    dict for {name value} $parameters {
        puts [format "param_%s = %.6g" [string tolower $name] $value]
    }
    foreach amplitude {70 100 150 400} {
        puts [format "step_%d_mv = %.6g" $amplitude [expr {1e3 * [deck::figure $char step_${amplitude}_v]}]]
    }
    foreach amplitude {150 400} {
        puts [format "release_%d_ns = %.6g" $amplitude [deck::figure $char release_${amplitude}_ns]]
        puts [format "release_%d_model_ns = %.6g" $amplitude [deck::figure $release release_${amplitude}_model_ns]]
    }
    puts [format "release_err_ns = %.6g" [model::release_error $char $release]]
    puts [format "code_model = %d" [expr {round($code_model)}]]
    puts [format "code_transistors = %d" [expr {round($code_transistors)}]]
    puts [format "vth_model_mv = %.6g" $vth_model]
    puts [format "vth_in_mv = %.6g" $vth]
    puts [format "vth_err_mv = %.6g" [expr {abs($vth_model - $vth)}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
