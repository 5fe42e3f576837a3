package require tcltest 2
namespace import ::tcltest::test ::tcltest::makeFile ::tcltest::removeFile

source [file join [file dirname [file normalize [info script]]] .. benches settle.tcl]

# trace file from time and code pairs, with the header that wrdata writes
proc write_trace {name pairs} {
    set lines [list [format "%-18s%-18s" time code]]
    foreach {time code} $pairs {
        lappend lines [format "%.10e %.10e" $time $code]
    }
    makeFile [join $lines \n] $name
}

# release at 1 us, 100 ns clock
set release 1.0e-6
set period 100e-9

# known answer
# The code leaves 0 for the reset value before the release, which must not
# count, then moves twice. The answer is 10.505 cycles against 20.505 from
# time zero, 2.505 for the first change and 21.01 or 5.2525 for a period off
# by a factor of two.
test known-answer {last change after release, in cycles} -setup {
    set file [write_trace known.txt {
        0 0  1e-9 0  2e-9 32  0.9e-6 32  1.0e-6 32
        1.25e-6 32  1.2505e-6 33  1.7e-6 33  2.0e-6 33  2.0505e-6 34  3.0e-6 34
    }]
} -body {
    format %.4f [settle::cycles $file $release $period]
} -cleanup {
    removeFile known.txt
} -result 10.5050

test no-change {a code that never moves after release gives zero} -setup {
    set file [write_trace flat.txt {0 0  2e-9 32  1.0e-6 32  2.0e-6 32  3.0e-6 32}]
} -body {
    settle::cycles $file $release $period
} -cleanup {
    removeFile flat.txt
} -result 0.0

# up and down, both orders
# Each run ends away from 32 after unequal numbers of steps each way, so a
# search that follows one direction or compares with the reset value misses.
test up-then-down {two steps up then one down} -setup {
    set file [write_trace updown.txt {
        0 32  1.0e-6 32  1.4e-6 32  1.4005e-6 33  1.8e-6 33  1.8005e-6 34
        2.2e-6 34  2.2005e-6 33  3.0e-6 33
    }]
} -body {
    format %.3f [settle::cycles $file $release $period]
} -cleanup {
    removeFile updown.txt
} -result 12.005

test down-then-up {two steps down then one up} -setup {
    set file [write_trace downup.txt {
        0 32  1.0e-6 32  1.4e-6 32  1.4005e-6 31  1.8e-6 31  1.8005e-6 30
        2.2e-6 30  2.2005e-6 31  3.0e-6 31
    }]
} -body {
    format %.3f [settle::cycles $file $release $period]
} -cleanup {
    removeFile downup.txt
} -result 12.005

test late-down {one step up, then a late step down back to mid-scale} -setup {
    set file [write_trace late.txt {
        0 32  1.0e-6 32  1.2005e-6 33  2.6e-6 33  2.6005e-6 32  3.0e-6 32
    }]
} -body {
    format %.3f [settle::cycles $file $release $period]
} -cleanup {
    removeFile late.txt
} -result 16.005

# inputs that must fail
test missing {a missing trace fails} -body {
    settle::cycles [file join [tcltest::temporaryDirectory] absent.txt] $release $period
} -returnCodes error -match glob -result "settle: cannot read*"

test empty {an empty trace fails} -setup {
    set file [makeFile "" empty.txt]
} -body {
    settle::cycles $file $release $period
} -cleanup {
    removeFile empty.txt
} -returnCodes error -match glob -result "settle: no samples*"

test header-only {a trace with names and no samples fails} -setup {
    set file [makeFile " time              code" header.txt]
} -body {
    settle::cycles $file $release $period
} -cleanup {
    removeFile header.txt
} -returnCodes error -match glob -result "settle: no samples*"

test garbled-value {a word in place of a code fails} -setup {
    set file [makeFile "time code\n0 32\n1.5e-6 abc\n3e-6 33" garbled.txt]
} -body {
    settle::cycles $file $release $period
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result "settle: *line 3: not a number*"

test garbled-columns {a truncated line fails} -setup {
    set file [makeFile "time code\n0 32\n1.5e-6\n3e-6 33" short.txt]
} -body {
    settle::cycles $file $release $period
} -cleanup {
    removeFile short.txt
} -returnCodes error -match glob -result "settle: *line 3: expected time and code*"

test analog-code {a code between integers fails} -setup {
    set file [write_trace analog.txt {0 32  1.5e-6 32.4  3e-6 33}]
} -body {
    settle::cycles $file $release $period
} -cleanup {
    removeFile analog.txt
} -returnCodes error -match glob -result "*is not a 6-bit code"

test short-run {a trace that stops before the release fails} -setup {
    set file [write_trace early.txt {0 32  0.5e-6 32}]
} -body {
    settle::cycles $file $release $period
} -cleanup {
    removeFile early.txt
} -returnCodes error -match glob -result "*before the release*"

test bad-period {a zero period fails} -setup {
    set file [write_trace period.txt {0 32  3e-6 33}]
} -body {
    settle::cycles $file $release 0
} -cleanup {
    removeFile period.txt
} -returnCodes error -match glob -result "settle: clock period must be positive*"

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
