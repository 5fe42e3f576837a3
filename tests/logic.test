package require tcltest 2
namespace import ::tcltest::test

set reset_library 1
set logic_library 1
source [file join [file dirname [file normalize [info script]]] .. benches reset.tcl]
source [file join [file dirname [file normalize [info script]]] .. benches logic.tcl]

# output of the logic bench as vvp prints it, with a given tail
proc logic_output {tail} {
    return "FAIL at 459.2 ns: cycle 4, half 1: CODE 31 RESET 1 RUN 0 STROBE 0 SETTLED 0, expected 33 1 0 0 0
settle_typical_cycles = 32
settle_slowest_cycles = 124
settle_fastest_cycles = -1
code_typical = 25
code_slowest = 2
code_fastest = 59
$tail
benches/logic_tb.sv:293: \$finish called at 91889384 (1ps)
"
}

# reset test
test reset-clean {no unknown output} -body {
    reset::unknown_outputs "samples = 38\nunknown_outputs = 0\nreset_tb.sv:74: \$finish called at 1284016 (1ps)\n"
} -result 0

test reset-known {six unknown outputs} -body {
    reset::unknown_outputs "samples = 38\nunknown_outputs = 6\n"
} -result 6

test reset-order {the count is read by name, whichever line comes first} -body {
    reset::unknown_outputs "unknown_outputs = 2\nsamples = 38\n"
} -result 2

test reset-missing {no count line fails} -body {
    reset::unknown_outputs "samples = 38\n"
} -returnCodes error -match glob -result "reset: expected one 'unknown_outputs' line*found 0"

test reset-repeated {two count lines fail} -body {
    reset::unknown_outputs "samples = 38\nunknown_outputs = 0\nunknown_outputs = 1\n"
} -returnCodes error -match glob -result "*found 2"

test reset-garbled {a count that is not a number fails} -body {
    reset::unknown_outputs "samples = 38\nunknown_outputs = x\n"
} -returnCodes error -match glob -result "*'x', not a count"

test reset-negative {a negative count fails} -body {
    reset::unknown_outputs "samples = 38\nunknown_outputs = -1\n"
} -returnCodes error -match glob -result "*'-1', not a count"

test reset-no-samples {a bench that sampled nothing fails} -body {
    reset::unknown_outputs "samples = 0\nunknown_outputs = 0\n"
} -returnCodes error -match glob -result "reset: the bench sampled no outputs"

test reset-fatal {a fatal stop fails with its message} -body {
    reset::unknown_outputs "FATAL: reset_tb.sv:40: clock stopped\nsamples = 38\nunknown_outputs = 0\n"
} -returnCodes error -match glob -result "reset: FATAL: reset_tb.sv:40: clock stopped"

test reset-empty {an empty output fails} -body {
    reset::unknown_outputs ""
} -returnCodes error -match glob -result "*found 0"

# logic bench
test logic-known {failures and checks are not swapped} -body {
    set figures [logic::figures [logic_output "checks = 3177\nfailures = 3"]]
    list [dict get $figures failures] [dict get $figures checks]
} -result {3 3177}

test logic-settle {settle cycles by corner, an unsettled run read as negative} -body {
    set figures [logic::figures [logic_output "checks = 3177\nfailures = 0"]]
    list [dict get $figures settle_slowest_cycles] [dict get $figures settle_fastest_cycles] \
        [dict get $figures code_slowest] [dict get $figures code_fastest]
} -result {124 -1 2 59}

test logic-missing-failures {no failure count fails} -body {
    logic::figures [logic_output "checks = 3177"]
} -returnCodes error -match glob -result "logic: expected one 'failures' line*found 0"

test logic-missing-checks {no check count fails} -body {
    logic::figures [logic_output "failures = 0"]
} -returnCodes error -match glob -result "logic: expected one 'checks' line*found 0"

test logic-no-checks {a run that made no checks fails} -body {
    logic::figures [logic_output "checks = 0\nfailures = 0"]
} -returnCodes error -match glob -result "logic: the bench made no checks"

test logic-garbled {a failure count with a unit fails} -body {
    logic::figures [logic_output "checks = 3177\nfailures = 0 checks"]
} -returnCodes error -match glob -result "*'0 checks', not a count"

test logic-cut {output cut before the codes fails} -body {
    logic::figures "settle_typical_cycles = 32\nsettle_slowest_cycles = 124\n"
} -returnCodes error -match glob -result "logic: expected one 'settle_fastest_cycles' line*found 0"

test logic-vvp-error {a runtime error fails with its message} -body {
    logic::figures "VVP error: replica_model.sv:12: real division by zero\n[logic_output {checks = 10
failures = 0}]"
} -returnCodes error -match glob -result "logic: VVP error:*"

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
