package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set vvp [file join $root build rtl tb_wsq_cal.vvp]

proc run_bench {args} {
    set output [exec vvp -n $::vvp {*}$args]
    if {![regexp {RESULT seed=\d+ failures=(\d+) unknowns=(\d+)([^\n]*)} $output -> failures unknowns rest]} {
        return "no result line"
    }
    if {$failures != 0 || $unknowns != 0 || [string trim $rest] ne ""} {
        return [lsearch -all -inline [split $output \n] FAIL*]
    }
    return ok
}

test rtl-build {the logic and its bench compile} -body {
    file mkdir [file dirname $vvp]
    exec iverilog -g2012 -o $vvp \
        [file join $root rtl wsq_clkin.sv] [file join $root rtl wsq_clkgate.sv] \
        [file join $root rtl wsq_cal.sv] \
        [file join $here rtl tb_wsq_cal.sv] -s tb_wsq_cal
    file exists $vvp
} -result 1

# en held high through power-up, bias_ok late, registers at random
foreach seed {1 2 3 4 5 6 7 8 9 10} {
    test rtl-random-$seed "power-up from random register states, seed $seed" -body {
        run_bench +seed=$seed
    } -result ok
}

# The last search decision fires for an even quiet code. It must not reach detect,
# neither through a fresh decision at the final code nor through one that never resolves.
foreach {name plusargs} {
    last-fires {+quiet=20}
    last-quiet {+quiet=21}
    last-fires-unresolved {+quiet=20 +unresolved}
} {
    test rtl-$name "stale search decision at ready, $plusargs" -body {
        run_bench +seed=12 {*}$plusargs
    } -result ok
}

test rtl-unknown {power-up from unknown register states} -body {
    run_bench +seed=11 +xstart
} -result ok

cleanupTests
