package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches logic.tcl]

# BENCH RESULT
test logic-result-1 {the failure count is read from the result line} -body {
    logic::failures "FAIL quiet offset 2.55 mV margin 0: code 26\nRESULT failures=3 checks=40\n"
} -result 3

test logic-result-2 {a clean run reads as zero} -body {
    logic::failures "note: 150 mV burst detected\nRESULT failures=0 checks=445\n"
} -result 0

test logic-result-3 {a missing result line fails} -body {
    logic::failures "FAIL listening 0: ready never rose\n"
} -returnCodes error -result {no RESULT line}

test logic-result-4 {two result lines fail} -body {
    logic::failures "RESULT failures=0 checks=40\nRESULT failures=2 checks=40\n"
} -returnCodes error -result {2 RESULT lines}

test logic-result-5 {a garbled count fails} -body {
    logic::failures "RESULT failures=x checks=40\n"
} -returnCodes error -match glob -result {failures=x *is not a count}

test logic-result-6 {a negative count fails} -body {
    logic::failures "RESULT failures=-3 checks=40\n"
} -returnCodes error -match glob -result {failures=-3 *is not a count}

test logic-result-7 {a line with a field missing or added fails} -body {
    list [catch {logic::failures "RESULT failures=0\n"}] \
        [catch {logic::failures "RESULT failures=0 checks=40 timeout\n"}] \
        [catch {logic::failures "RESULT checks=40 failures=0\n"}]
} -result {1 1 1}

test logic-result-8 {a bench with no checks fails} -body {
    logic::failures "RESULT failures=0 checks=0\n"
} -returnCodes error -result {the bench made no check}

test logic-result-9 {more failures than checks fail} -body {
    logic::failures "RESULT failures=41 checks=40\n"
} -returnCodes error -result {41 failures in 40 checks}

# RESET RESULT
test logic-reset-1 {the unknown count is read from the reset test} -body {
    logic::unknowns "unknown in reset at 7.325 ns: code xxxxxx\nRESULT unknowns=2\n"
} -result 2

test logic-reset-2 {a reset result that is missing, garbled or negative fails} -body {
    list [catch {logic::unknowns "reset test: ready rose 1 times in two calibrations\n"}] \
        [catch {logic::unknowns "RESULT unknowns=1x\n"}] \
        [catch {logic::unknowns "RESULT unknowns=-1\n"}] \
        [catch {logic::unknowns "RESULT failures=0 checks=40\n"}]
} -result {1 1 1 1}

# RTL START VALUES
test logic-start-1 {an initial block in the logic is refused} -body {
    logic::check_start_values [makeFile "module m;\n    logic q;\n    initial q = 1'b0;\nendmodule" start_initial.sv]
} -returnCodes error -result {start_initial.sv has an initial block}

test logic-start-2 {an initialised register in the logic is refused} -body {
    logic::check_start_values [makeFile "module m;\n    logic \[1:0\] q = 2'b00;\nendmodule" start_declared.sv]
} -returnCodes error -match glob -result {start_declared.sv gives a start value*}

test logic-start-3 {the calibration logic gives no start value} -body {
    logic::check_start_values [file join $root rtl wsq_cal.sv]
    logic::check_start_values [file join $root rtl wsq_clkgate.sv]
    logic::check_start_values [file join $root rtl wsq_clkin.sv]
} -result {}

# BOTH BENCHES ON THE REAL LOGIC
test logic-run {the bench and the reset test pass on the calibration logic} -setup {
    set ::env(SIGNOFF_DIR) [makeDirectory logic_run]
} -body {
    set output [exec tclsh [file join $root benches logic.tcl] 2>@stderr]
    regexp -all -inline -line {^(?:failures|reset_unknowns) = .*$} $output
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -result {{failures = 0} {reset_unknowns = 0}}

cleanupTests
