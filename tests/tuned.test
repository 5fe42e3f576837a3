package require tcltest 2
namespace import ::tcltest::test

set tuned_library 1
source [file join [file dirname [file normalize [info script]]] .. benches tuned.tcl]

# known answer, as ngspice prints it among other lines
test known-answer {code from the loop log} -body {
    final_code "No. of Data Rows : 15407\nfinal_code = 2.5000000000e+01\nNote: done\n"
} -result 25

test top-code {largest code} -body {
    final_code "final_code = 6.3000000000e+01"
} -result 63

test missing {no final code fails} -body {
    final_code "No. of Data Rows : 15407\n"
} -returnCodes error -match glob -result "*found 0"

test repeated {two final codes fail} -body {
    final_code "final_code = 25\nfinal_code = 26\n"
} -returnCodes error -match glob -result "*found 2"

test garbled {a final code that is not a number fails} -body {
    final_code "final_code = 2.5e+0x"
} -returnCodes error -match glob -result "*not a number"

test empty {an empty final code fails} -body {
    final_code "final_code = "
} -returnCodes error -match glob -result "*not a number"

test out-of-range {a code past 63 fails} -body {
    final_code "final_code = 64"
} -returnCodes error -match glob -result "*not a 6-bit code"

test between-codes {an interpolated code fails} -body {
    final_code "final_code = 24.5"
} -returnCodes error -match glob -result "*not a 6-bit code"

set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
