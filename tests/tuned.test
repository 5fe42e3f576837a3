package require tcltest 2
namespace import ::tcltest::test

set tuned_library 1
source [file join [file dirname [file normalize [info script]]] .. benches tuned.tcl]

# known answer, as ngspice prints it among other lines
test clean-log {a log without errors passes} -body {
    check_log tuned_loop.sp "final_code = 26\nngspice-45 done"
} -result {}

test controller-missing {a controller that does not load fails} -body {
    check_log tuned_loop.sp "Instance: actrl   Message: d_cosim failed to load simulation binary tuning_ctrl_cosim.so.\nfinal_code = 0"
} -returnCodes error -match glob -result {*failed to load*}

test aborted {an aborted simulation fails} -body {
    check_log tuned_sweep.sp "doAnalyses: TRAN:  Timestep too small"
} -returnCodes error -match glob -result {*Timestep too small*}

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

# composed sweep deck: biquad_high comes once, from the netlist signoff hands over
proc definitions {deck name} {
    set count 0
    set channel [open $deck r]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> path]} {
            incr count [definitions $path $name]
        } elseif {[regexp -nocase "^\\s*\\.subckt\\s+$name\\s" $line]} {
            incr count
        }
    }
    return $count
}

set scratch [file join [tcltest::temporaryDirectory] tuned_compose]
file mkdir $scratch
set header [file join $scratch header.spice]
set netlist [file join $scratch cells.spice]
set channel [open $header w]
puts $channel "* corner header"
close $channel
set channel [open $netlist w]
puts $channel ".subckt biquad_high inp inn outp outn wide c0 c1 c2 c3 c4 c5 vcm vbp vbn vbsink vdd vss\n.ends biquad_high"
close $channel

test sweep-biquad-high-once {the sweep deck defines biquad_high once} -body {
    compose tuned_sweep.sp [file join $scratch sweep.sp] [dict create tuned_code 24]
    definitions [file join $scratch sweep.sp] biquad_high
} -result 1

test sweep-code {the sweep deck carries the settled code} -body {
    compose tuned_sweep.sp [file join $scratch sweep.sp] [dict create tuned_code 24]
    set channel [open [file join $scratch sweep.sp] r]
    set text [read $channel]
    close $channel
    regexp -line {^\.param tuned_code = 24$} $text
} -result 1

test count-catches-copy {a deck that includes the schematic too counts two} -body {
    set saved $root
    set root [file join $scratch project]
    file mkdir [file join $root benches]
    file copy [file join $saved cells] $root
    set channel [open [file join $saved benches tuned_sweep.sp] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $root benches tuned_sweep.sp] w]
    puts -nonewline $channel [regsub {\n} $text "\n.include cells/biquad_high.spice\n"]
    close $channel
    try {
        compose tuned_sweep.sp [file join $scratch copy.sp] {}
    } finally {
        set root $saved
    }
    definitions [file join $scratch copy.sp] biquad_high
} -result 2

file delete -force $scratch

set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
