package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]

# PWL POINTS
test model-pwl-known {a PWL over two lines, in ns and volts} -body {
    model::pwl_points "* ramp\nvenv env 0 pwl(0 0 539n 0 540n 50m\n+ 690n 0.14 691n 0)\n" env
} -result {0.0 0.0 539.0 0.0 540.0 0.05 690.0000000000001 0.14 691.0 0.0}

test model-pwl-other-node {a source on another node is not taken} -body {
    model::pwl_points "vclk clk 0 pwl(0 0 1n 1.8)" env
} -returnCodes error -result {no pwl source on env}

test model-pwl-garbled {a word that is no number fails} -body {
    model::pwl_points "venv env 0 pwl(0 0 5n {amp})" env
} -returnCodes error -result {'{amp}' is not a number}

test model-pwl-backwards {times that do not advance fail} -body {
    model::pwl_points "venv env 0 pwl(0 0 5n 0.1 4n 0)" env
} -returnCodes error -match glob -result {*does not advance*}

test model-pwl-odd {an odd count of words fails} -body {
    model::pwl_points "venv env 0 pwl(0 0 5n)" env
} -returnCodes error -match glob -result {*3 words}

# ENVELOPE FUNCTION
test model-envelope-start {start and end of the envelope} -body {
    set text [model::envelope_include {0 0 100 0 101 0.05 200 0.1 201 0}]
    list [regexp {RAMP_START_NS = 100.2;} $text] [regexp {RAMP_END_NS = 201;} $text]
} -result {1 1}

test model-envelope-zero {an envelope that never reaches 10 mV fails} -body {
    model::envelope_include {0 0 100 0 101 0.005 102 0}
} -returnCodes error -result {the envelope never reaches 10 mV}

test model-ramp-extend {the ramp goes on at its last slope to the top} -body {
    model::extend_ramp {0 0 524 0 525 0.02 540 0.05 690 0.14 691 0} 0.4
} -result {0 0 524 0 525 0.02 540 0.05 690 0.14 1123.3333333333333 0.4 1124.3333333333333 0.0}

test model-ramp-flat {a ramp that never rises fails} -body {
    model::extend_ramp {0 0 100 0} 0.4
} -returnCodes error -result {the ramp never rises}

# FALL
# Times from a known pair of lags are fitted back to the pair.
test model-fall-known {the fit recovers LAG_NS and FALL_NS} -body {
    set times [model::fall {18.0 0.49 1.0} 1.5 4.8 0.15 {0.5 0.25}]
    lassign [model::fall_fit {18.0 0.49 1.0} {*}$times] lag fall
    list [expr {abs($lag - 1.5) < 0.05}] [expr {abs($fall - 4.8) < 0.05}]
} -result {1 1}

test model-fall-half {a slower half time gives a slower fall} -body {
    lassign [model::fall_fit {18.0 0.49 1.0} 4.0 7.0] lag_fast fall_fast
    lassign [model::fall_fit {18.0 0.49 1.0} 8.0 14.0] lag_slow fall_slow
    expr {$fall_slow > 1.8 * $fall_fast}
} -result 1

test model-fall-swapped {a quarter time before the half time fails} -body {
    model::fall_fit {18.0 0.49 1.0} 8.0 4.0
} -returnCodes error -match glob -result {*not in order}

# LAW
# Steps made from a known law are fitted back to it.
test model-law-known {GAIN, STEP_MAX and KNEE from four steps} -body {
    set steps {}
    foreach amplitude {0.07 0.1 0.15 0.4} {
        lappend steps [model::law 18.0 0.3 1.4 [expr {$amplitude * $amplitude / 2.0}]]
    }
    lassign [model::fit_knee {0.07 0.1 0.15} [lrange $steps 0 2] 0.4 [lindex $steps 3]] gain step_max knee
    list [expr {abs($gain - 18.0) < 0.1}] [expr {abs($step_max - 0.3) < 0.005}] $knee
} -result {1 1 1.4}

test model-law-plain {KNEE 1 is the plain saturating law} -body {
    format %.4f [model::law 18.0 0.5 1.0 0.01]
} -result [format %.4f [expr {0.18 / (1.0 + 0.18 / 0.5)}]]

test model-law-negative {a step that is not positive fails} -body {
    model::fit_law {0.07 0.1 0.15} {0.04 -0.01 0.15}
} -returnCodes error -match glob -result {*not positive}

# REST
test model-rest-ok {bases within 2 mV of the quiet level} -body {
    model::at_rest {0.8951 0.8945 0.8960} 0.8950
} -result {}

test model-rest-tail {a base on a tail fails, above or below} -body {
    list [catch {model::at_rest {0.8950 0.9006} 0.8950}] [catch {model::at_rest {0.8920 0.8950} 0.8950}]
} -result {1 1}

# RELEASE
test model-release-worst {the larger difference, in either order} -body {
    set transistors "release_150_ns = 8.5\nrelease_400_ns = 12.5\n"
    list [model::release_error $transistors "release_150_model_ns = 6.5\nrelease_400_model_ns = 13.0\n"] \
         [model::release_error $transistors "release_150_model_ns = 9.0\nrelease_400_model_ns = 9.5\n"]
} -result {2.0 3.0}

test model-release-missing {a missing model release fails} -body {
    model::release_error "release_150_ns = 8.5\nrelease_400_ns = 12.5\n" "release_150_model_ns = 6.5\n"
} -returnCodes error -result {no figure release_400_model_ns}

# The RELEASE part of the characterisation deck, run by ngspice on a cmp made by a
# source: it falls 4.5 ns after the 150 mV burst, returns and falls for good at 14.5 ns,
# and after the 400 mV burst it falls at 9.5 ns, or stays high.
proc release_log {tail} {
    set text [model::char_deck $::root header.sp netlist.sp]
    if {![regexp {\* RELEASE\n.*?(?=\.endc)} $text section]} {
        error "no RELEASE part in the deck"
    }
    set path [makeFile "* release part of the characterisation deck
vcmp xdut.cmp 0 pwl(0 0 820n 0 820.1n 1.8 865n 1.8 865.1n 0 868n 0 868.1n 1.8 875n 1.8 875.1n 0
+ 1040n 0 1040.1n 1.8 $tail)
rcmp xdut.cmp 0 1k
.control
set num_threads=1
tran 0.1n 1100n
let half = 0.9
$section.endc
.end
" release.sp]
    return [exec ngspice -b $path 2>@1]
}

test model-release-last {the transistors' release counts from the last fall of cmp} -body {
    set output [release_log "1060n 1.8 1060.1n 0"]
    list [deck::figure $output release_150_ns] [deck::figure $output release_400_ns]
} -result {14.55 9.55}

test model-release-stuck {a cmp still high 45 ns after the burst gives no release} -body {
    set output [release_log "1099n 1.8"]
    list [deck::figure $output release_150_ns] [string match *release_400_ns* $output]
} -result {14.55 0}

# FIGURES FROM A LOG
test deck-figure-known {a figure is read by its name} -body {
    deck::figure "step_70_v = 0.0406\nstep_100_v = 0.0789\n" step_100_v
} -result 0.0789

test deck-figure-nan {a figure that is not a number fails} -body {
    deck::figure "release_150_ns = nan\n" release_150_ns
} -returnCodes error -result {no figure release_150_ns}

test deck-figure-missing {a missing figure fails} -body {
    deck::figure "step_70_v = 0.0406\n" step_100_v
} -returnCodes error -result {no figure step_100_v}

cleanupTests
