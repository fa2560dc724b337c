#!/usr/bin/env tclsh
# usage: tclsh benches/power.tcl, run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set
#
# The macro with the logic as kit cells runs for about an hour, so the listening power
# is taken in two runs at the same corner. The analog blocks are simulated with the
# logic in co-simulation, whose bridges draw nothing from vdd, and the logic is
# simulated alone as sky130_fd_sc_hd cells, driven into its listening state.

source [file join [file dirname [info script]] deck.tcl]

namespace eval power {}

# LISTENING WINDOW
# Mean supply power from the window's start (ns) to the end of the run, printed only
# when ready rose at least 10 ns before the window. step is the largest time step (ns).
# With free set, steps are free up to that time (ns) and bounded after it; ngspice
# reads nostepsizelimit again at resume.
proc power::listening {figure from to {step 0.05} {free ""}} {
    set ready_by [format %ge-9 [expr {$from - 10}]]
    if {$free eq ""} {
        set tran "tran ${step}n ${to}n 0 ${step}n"
    } else {
        set tran [join [list "set nostepsizelimit" "stop when time > ${free}n" "tran ${step}n ${to}n" \
            "unset nostepsizelimit" "delete all" "resume"] \n]
    }
    return [string map [list @FIGURE@ $figure @FROM@ ${from}n @TO@ ${to}n @READY@ $ready_by \
        @TRAN@ $tran] {.control
set num_threads=1
save i(vdd) v(vdd) v(ready)
@TRAN@
let ready_level = v(ready) - 0.5 * v(vdd)
meas tran t_ready when ready_level=0 rise=1
if t_ready < @READY@
  meas tran i_listen avg i(vdd) from=@FROM@ to=@TO@
  let p = -i_listen * v(vdd)[0] * 1e3
  echo "@FIGURE@ = $&p"
else
  echo "power: ready did not rise before the listening window"
end
.endc
.end}]
}

# ANALOG BLOCKS
proc power::analog_deck {root header netlist} {
    return "wensquelch listening power of the analog blocks
.include $header
.include $netlist
[deck::top_level $root]
[deck::cosim $root]
.include [file join $root benches macro_fixture.sp]

vdd vdd 0 {vdd}
vss vss 0 0
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_src en 100
venv env 0 0

* ngspice lowers trtol to 1 when XSPICE devices are present; 3 as in the squelch bench.
.options klu xtrtol=3

[power::listening p_analog_mw 540 620 0.05 520]
"
}

# LOGIC ALONE
# Each output is loaded as in the macro: the string decoder, the comparator's gates and
# one gate of the power manager on each status output. ready rises at about 397 ns.
# While listening only the clock's entry, the reset synchroniser, phase and the search
# gate switch, in a pattern that repeats every 4 ns, so the window is four of those
# periods. The clock's edges are breakpoints and set the step where the cells switch,
# so the largest step is 0.5 ns: at tt it gave the figure and ready within 0.3% and
# 0.1 ns of a run with 50 ps steps, in 6,700 steps instead of 11,200.
proc power::logic_deck {root header cells} {
    return "wensquelch listening power of the calibration logic as kit cells
.include $header
.include $cells

* KLU took 243 s against 425 s for the default solver at tt, with the same figure.
.options klu

vdd vdd 0 {vdd}
vss vss 0 0

vclk clk_src 0 pulse(0 {vdd} 0.3n 50p 50p 950p 2n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 2n 0 2.1n {vdd})
ren en_src en 100
vbias bias_ok_src 0 pwl(0 0 6n 0 6.1n {vdd})
rbias bias_ok_src bias_ok 1k
vcmp cmp 0 0
vm0 margin_0 0 {vdd}
vm1 margin_1 0 0
vm2 margin_2 0 {vdd}
vm3 margin_3 0 {vdd}
vm4 margin_4 0 0

xlogic clk en bias_ok margin_0 margin_1 margin_2 margin_3 margin_4 cmp
+ code_0 code_1 code_2 code_3 code_4 code_5 cmp_en cmp_clr detect ready cal_err vdd vss wsq_logic

c_code0 code_0 0 6f
c_code1 code_1 0 6f
c_code2 code_2 0 6f
c_code3 code_3 0 6f
c_code4 code_4 0 6f
c_code5 code_5 0 6f
c_cmp_en cmp_en 0 6f
c_cmp_clr cmp_clr 0 6f
c_detect detect 0 4f
c_ready ready 0 4f
c_cal_err cal_err 0 4f

[power::listening p_logic_mw 412 428 0.5]
"
}

proc power::main {} {
    set root [pwd]
    set header [deck::env SIGNOFF_HEADER]
    set netlist [deck::env SIGNOFF_NETLIST]
    set dir [deck::env SIGNOFF_DIR]
    set cells [file join $root build logic wsq_logic_cells.sp]
    if {![file readable $cells]} {
        error "$cells is missing (make cells)"
    }

    set analog [file join $dir power_analog.sp]
    set logic [file join $dir power_logic.sp]
    deck::spit $analog [power::analog_deck $root $header $netlist]
    deck::spit $logic [power::logic_deck $root $header $cells]

    set p_analog [deck::figure [deck::run $analog] p_analog_mw]
    set p_logic [deck::figure [deck::run $logic] p_logic_mw]
    foreach value [list $p_analog $p_logic] {
        if {$value <= 0} {
            error "power $value mW is not positive"
        }
    }
    puts [format "p_analog_mw = %.6g" $p_analog]
    puts [format "p_logic_mw = %.6g" $p_logic]
    puts [format "p_mw = %.6g" [expr {$p_analog + $p_logic}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {power::main} message]} {
        puts stderr "power: $message"
        exit 1
    }
}
