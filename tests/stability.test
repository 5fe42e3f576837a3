package require tcltest 2
namespace import ::tcltest::test

set stability_library 1
source [file join [file dirname [file normalize [info script]]] .. benches stability.tcl]

set scratch [file join [tcltest::temporaryDirectory] stability_sweeps]
file delete -force $scratch
file mkdir $scratch

# a flat netlist of one op-amp, as Magic writes it
set netlist {* block, extracted by Magic
.subckt block out vg1p vg1n vss vdd
X0 xa1_xcore_fa vg1p xa1_xcore_tail xa1_xcore_tail sky130_fd_pr__pfet_01v8 w=5 l=0.15
X1 xa1_xcore_tail vg1p xa1_xcore_fa xa1_xcore_tail sky130_fd_pr__pfet_01v8 w=5 l=0.15
X2 xa1_xcore_fb vg1n xa1_xcore_tail xa1_xcore_tail sky130_fd_pr__pfet_01v8
+ w=5 l=0.15
X3 xa1_xcore_tail xa1_xcore_tail xa1_xcore_tail xa1_xcore_tail sky130_fd_pr__pfet_01v8 w=5 l=0.15
X4 xa1_xcore_cmc vg1p vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X5 xa1_xcore_cmc vg1n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X6 xa1_xcore_cmc xa1_sense xa1_xcore_cs vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
X7 vg1p sw vg1n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X8 out xa1_sense sky130_fd_pr__cap_mim_m3_1 l=8 w=8
C0 vg1p xa1_xcore_fa 1e-16
.ends
.subckt other a b
.ends
}

test subckt-joins {continuation lines are joined} -body {
    lindex [stability::subckt $netlist block] 3
} -result {X2 xa1_xcore_fb vg1n xa1_xcore_tail xa1_xcore_tail sky130_fd_pr__pfet_01v8  w=5 l=0.15}

test subckt-missing {a missing subcircuit fails} -body {
    stability::subckt $netlist biquad_high
} -returnCodes error -match glob -result "*no complete subcircuit biquad_high*"

test open-gates {pair, start-up and cmfb gates move to probe nodes, nothing else} -body {
    lassign [stability::open_loops [stability::subckt $netlist block] block] lines extra groups
    set moved {}
    foreach line $lines {
        if {[string match *probe_* $line]} { lappend moved [lindex $line 0] }
    }
    list $moved $extra $groups
} -result {{.subckt X0 X1 X2 X4 X5 X6} {vg1n probe_vg1n vg1p probe_vg1p xa1_sense probe_xa1_sense} {{xa1 vg1n vg1p xa1_sense}}}

test open-keeps-switch {a switch at the virtual ground stays where it was} -body {
    lassign [stability::open_loops [stability::subckt $netlist block] block] lines
    lsearch -inline $lines {X7 *}
} -result {X7 vg1p sw vg1n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15}

test open-schematic {a netlist with no op-amp tail fails} -body {
    stability::open_loops [stability::subckt $netlist other] other
} -returnCodes error -match glob -result "*no op-amp tail net*"

test open-no-cmfb {an op-amp without its cmfb device fails} -body {
    set body [lsearch -all -inline -not [stability::subckt $netlist block] {X6 *}]
    stability::open_loops $body block
} -returnCodes error -match glob -result "*no CMFB device*"

test open-one-side {a pair on one virtual ground only fails} -body {
    set body [lsearch -all -inline -not [stability::subckt $netlist block] {X2 *}]
    set body [lsearch -all -inline -not $body {X5 *}]
    stability::open_loops $body block
} -returnCodes error -match glob -result "*two virtual grounds*"

# loop gain fc/(jf) / (1 + jf/fp), 20 points a decade from 1 MHz to 3 GHz
proc two_pole {fc fp} {
    set freqs {}
    set loop {}
    for {set k 0} {$k <= 70} {incr k} {
        set f [expr {1e6 * pow(10, $k / 20.0)}]
        set a [list 0 [expr {-$fc / $f}]]
        lappend freqs $f
        lappend loop [stability::cdiv $a [list 1 [expr {$f / $fp}]]]
    }
    return [list $freqs $loop]
}

test margin-60 {a loop with 60 degrees crossing at 100 MHz} -body {
    lassign [two_pole 115.47e6 173.2e6] freqs loop
    lassign [stability::margin $freqs $loop] fu pm
    list [format %.0f [expr {$fu / 1e6}]] [format %.0f $pm]
} -result {100 60}

test margin-45 {a loop with 45 degrees} -body {
    lassign [two_pole [expr {100e6 * sqrt(2)}] 100e6] freqs loop
    lassign [stability::margin $freqs $loop] fu pm
    list [format %.0f [expr {$fu / 1e6}]] [format %.0f $pm]
} -result {100 45}

test margin-none {a loop that stays above unity fails} -body {
    lassign [two_pole 1e12 1e13] freqs loop
    stability::margin $freqs $loop
} -returnCodes error -match glob -result "*never falls through 0 dB*"

test loop-gain-ideal {a very large current ratio leaves the voltage ratio} -body {
    set t [stability::loop_gain {3 -4} {1e9 0}]
    list [format %.4f [lindex $t 0]] [format %.4f [lindex $t 1]]
} -result {3.0000 -4.0000}

# sweep files of an ideal break: the probe side is driven and the loop
# returns -T times it; the injected current all flows back through the source
proc sweep_files {fc fp} {
    global scratch
    lassign [two_pole $fc $fp] freqs loop
    foreach run {vd id vs is} {
        set channel [open [file join $scratch $run.dat] w]
        puts $channel "frequency columns"
        foreach f $freqs t $loop {
            lassign $t tr ti
            set row [list $f]
            switch $run {
                vd { lappend row [expr {-$tr/2}] [expr {-$ti/2}] [expr {$tr/2}] [expr {$ti/2}] 0.5 0 -0.5 0 0 0 0 0 0 0 0 0 0 0 }
                id { lappend row 0 0 0 0 0 0 0 0 -0.999999 0 0.999999 0 0 0 0 0 0 0 }
                vs { lappend row 0 0 0 0 0 0 0 0 0 0 0 0 [expr {-$tr}] [expr {-$ti}] 1 0 0 0 }
                is { lappend row 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 -0.999999 0 }
            }
            puts $channel [join $row " "]
        }
        close $channel
    }
    return [lmap run {vd id vs is} {file join $scratch $run.dat}]
}

test files-60 {margins from the four runs of an ideal 60 degree loop} -body {
    lassign [stability::op_amp_margins {*}[sweep_files 115.47e6 173.2e6]] dm cm
    list [format %.0f [lindex $dm 1]] [format %.0f [lindex $cm 1]]
} -result {60 60}

test files-swapped {voltage and current runs swapped give no margin} -body {
    lassign [sweep_files 115.47e6 173.2e6] vd id vs is
    stability::op_amp_margins $id $vd $vs $is
} -returnCodes error -match glob -result "*division by zero*"

test files-missing {a missing run fails} -body {
    lassign [sweep_files 115.47e6 173.2e6] vd id vs is
    stability::op_amp_margins $vd [file join $scratch none.dat] $vs $is
} -returnCodes error -match glob -result "*cannot read*"

test files-garbled {a short row fails} -body {
    lassign [sweep_files 115.47e6 173.2e6] vd id vs is
    set channel [open $is a]
    puts $channel "1e9 1 2 3"
    close $channel
    stability::op_amp_margins $vd $id $vs $is
} -returnCodes error -match glob -result "*expected 19 columns*"

test worst-both-orders {the least margin is found in either order} -body {
    list [stability::worst {65.2 61.7 70.0}] [stability::worst {70.0 61.7 65.2}]
} -result {61.7 61.7}

test worst-empty {no margins fail} -body {
    stability::worst {}
} -returnCodes error -match glob -result "*no margin*"

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
