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

# BLOCKS
# Quiet from en at 20 ns to 380 ns, then bursts of 70, 100 and 150 mV for 60 ns each,
# and 400 mV for 40 ns for the recovery.
proc model::char_deck {root header netlist} {
    return "wensquelch model characterisation of the analog blocks
.include $header
.include $netlist
[deck::top_level $root]
[model::char_logic]
.include [file join $root benches macro_fixture.sp]

vdd vdd 0 {vdd}
vss vss 0 0
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_src en 100
venv env 0 pwl(0 0 380n 0 381n 0.07 440n 0.07 441n 0 480n 0 481n 0.1 540n 0.1 541n 0
+ 580n 0 581n 0.15 640n 0.15 641n 0 680n 0 681n 0.4 720n 0.4 721n 0)

.control
set num_threads=1
save v(xdut.sq) v(xdut.rep) v(xdut.vth) v(xdut.bias_ok) v(vdd)
tran 50p 770n 0 50p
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
meas tran base_70 avg sq from=370n to=380n
meas tran top_70 avg sq from=420n to=440n
meas tran base_100 avg sq from=470n to=480n
meas tran top_100 avg sq from=520n to=540n
meas tran base_150 avg sq from=570n to=580n
meas tran top_150 avg sq from=620n to=640n
meas tran base_400 avg sq from=670n to=680n
meas tran top_400 avg sq from=700n to=720n
let step_70 = top_70 - base_70
let step_100 = top_100 - base_100
let step_150 = top_150 - base_150
let step_400 = top_400 - base_400
echo \"step_70_v = \$&step_70\"
echo \"step_100_v = \$&step_100\"
echo \"step_150_v = \$&step_150\"
echo \"step_400_v = \$&step_400\"

* RISE AND RECOVERY
let rise_level = base_150 + 0.632 * step_150
let t_rise = -1
meas tran t_rise when sq=\$&rise_level rise=1 from=580.5n to=640n
if t_rise > 0
  let rise_ns = 1e9 * t_rise - 580.5
  echo \"rise_ns = \$&rise_ns\"
end
let back_level = base_400 + 0.05
let t_back = -1
meas tran t_back when sq=\$&back_level fall=1 from=720.5n to=770n
if t_back > 0
  let recovery_ns = 1e9 * t_back - 720.5
  echo \"recovery_ns = \$&recovery_ns\"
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
# The step law GAIN ms / (1 + GAIN ms / STEP_MAX) is linear in 1/ms and 1/step, so it is
# fitted by least squares on the 70, 100 and 150 mV bursts, where the threshold lies.
proc model::fit_law {amplitudes steps} {
    set count 0
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    foreach amplitude $amplitudes step $steps {
        if {$step <= 0} {
            error "step of [expr {$step * 1e3}] mV at $amplitude V is not positive"
        }
        set x [expr {2.0 / ($amplitude * $amplitude)}]
        set y [expr {1.0 / $step}]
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
    set gain [expr {1.0 / $slope}]
    # An intercept at or below zero is a law with no saturation in the fitted range.
    set step_max [expr {$intercept > 1e-3 ? 1.0 / $intercept : 1e3}]
    return [list $gain $step_max]
}

# RECOVERY
# Time for the model's step to fall under 50 mV after a long burst of the given peak,
# with the mean square averaged over one carrier period as in the model.
proc model::recovery {gain step_max fall amplitude} {
    set dt 0.01
    set ms [expr {$amplitude * $amplitude / 2.0}]
    set step [expr {$gain * $ms / (1.0 + $gain * $ms / $step_max)}]
    for {set time 0.0} {$time < 500.0} {set time [expr {$time + $dt}]} {
        if {$step < 0.05} {
            return $time
        }
        set ms [expr {$ms * (1.0 - $dt / 0.4)}]
        set target [expr {$gain * $ms / (1.0 + $gain * $ms / $step_max)}]
        set step [expr {$step + ($target - $step) * $dt / $fall}]
    }
    error "the model's step does not fall under 50 mV in 500 ns"
}

# FALL_NS is found by bisection so that the model recovers from the 400 mV burst in
# the transistors' time.
proc model::fall_time {gain step_max recovery} {
    set low 0.01
    set high 200.0
    if {[model::recovery $gain $step_max $low 0.4] >= $recovery} {
        error "the model cannot recover in $recovery ns"
    }
    for {set round 0} {$round < 30} {incr round} {
        set middle [expr {($low + $high) / 2.0}]
        if {[model::recovery $gain $step_max $middle 0.4] < $recovery} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc model::parameters {char comp} {
    foreach name {vth_low_v vth_high_v rep_v rest_search_v vth_search_v rest_listen_v vth_listen_v bias_ok_ns settle_ns
                  step_70_v step_100_v step_150_v step_400_v rise_ns recovery_ns} {
        set value($name) [deck::figure $char $name]
    }
    foreach name {comp_offset_v comp_delay_ns} {
        set value($name) [deck::figure $comp $name]
    }
    lassign [model::fit_law {0.07 0.1 0.15} \
        [list $value(step_70_v) $value(step_100_v) $value(step_150_v)]] gain step_max
    if {$value(step_400_v) <= 0.05} {
        error "the 400 mV step is under 50 mV"
    }
    set lsb [expr {($value(vth_high_v) - $value(vth_low_v)) / 63.0}]
    if {$lsb <= 0} {
        error "the string is not monotonic from code 0 to 63"
    }
    return [dict create \
        GAIN $gain \
        STEP_MAX $step_max \
        RISE_NS [expr {max($value(rise_ns) - 0.4, 0.1)}] \
        FALL_NS [model::fall_time $gain $step_max $value(recovery_ns)] \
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

proc model::parameter_file {parameters} {
    set lines {}
    dict for {name value} $parameters {
        lappend lines [format "    .%s(%.6g)" $name $value]
    }
    return "// Written by benches/model.tcl from the block runs at corner $::env(SIGNOFF_CORNER).\n[join $lines ,\n]\n"
}

# MODEL RUN
proc model::run_model {root dir} {
    set binary [file join $dir model_ramp.vvp]
    exec iverilog -g2012 -I $dir -o $binary -s model_ramp \
        [file join $root model wensquelch_model.sv] [file join $root benches model_ramp.sv] \
        [file join $root rtl wsq_clkin.sv] [file join $root rtl wsq_clkgate.sv] \
        [file join $root rtl wsq_cal.sv]
    set output [exec vvp -n $binary]
    deck::spit [file join $dir model_ramp.log] $output
    return $output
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
    set output [model::run_model $root $dir]
    set vth_model [deck::figure $output vth_model_mv]
    set code_model [deck::figure $output code_model]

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
