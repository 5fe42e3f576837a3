package require tcltest 2
namespace import ::tcltest::test

set merge_library 1
source [file join [file dirname [file normalize [info script]]] .. layout merge.tcl]

# three fingers of one device, laid out drain source drain, and one other
set netlist {* block, extracted by Magic
.subckt block a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.3 ps=2.3 w=2 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.6 ps=4.6
+ w=2 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=4 l=0.15
X4 a b vss sky130_fd_pr__res_high_po_1p41 l=7.5
C0 a b 1e-15
.ends
}

proc device {lines name} {
    return [lsearch -inline $lines "$name *"]
}

test fingers-merged {equal fingers between the same nets become one device} -body {
    device [merge::netlist $netlist] X0
} -result {X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.06667 as=0.4 ps=3.06667 w=2 l=0.15 m=3}

test other-width-kept {a finger of another width stays its own device} -body {
    device [merge::netlist $netlist] X3
} -result {X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=4 l=0.15}

test junction-kept {the total junction area on each net is kept, in both orders} -body {
    set lines [merge::netlist [string map {{ad=0.6 pd=4.6 as=0.3} {ad=0.9 pd=4.6 as=0.3}} $netlist]]
    set words [device $lines X0]
    regexp {ad=(\S+)} $words -> ad
    regexp {as=(\S+)} $words -> as
    list [format %.4f [expr {3*$ad}]] [format %.4f [expr {3*$as}]]
} -result {1.5000 1.2000}

test others-pass {resistors and capacitors pass unchanged, nothing is lost} -body {
    set lines [merge::netlist $netlist]
    list [device $lines X4] [device $lines C0] [llength [lsearch -all $lines X*]]
} -result {{X4 a b vss sky130_fd_pr__res_high_po_1p41 l=7.5} {C0 a b 1e-15} 3}

test m-counted {a device that already has m counts m fingers} -body {
    set text ".subckt s a g b\nX0 a g b b sky130_fd_pr__pfet_01v8 w=1 l=1 m=4\nX1 b g a b sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends"
    device [merge::netlist $text] X0
} -result {X0 a g b b sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=0 ps=0 w=1 l=1 m=5}

test no-transistor {a netlist with no transistor fails} -body {
    merge::netlist ".subckt s a b\nC0 a b 1e-15\n.ends"
} -returnCodes error -match glob -result "*no transistor*"

test no-width {a transistor without w fails} -body {
    merge::netlist ".subckt s a g b\nX0 a g b b sky130_fd_pr__pfet_01v8 l=1\n.ends"
} -returnCodes error -match glob -result "*no w or l*"

test garbled-value {a value that is no number fails} -body {
    merge::netlist ".subckt s a g b\nX0 a g b b sky130_fd_pr__pfet_01v8 w=1u l=1\n.ends"
} -returnCodes error -match glob -result "*w is not a number*"

test unclosed {transistors after the last .ends fail} -body {
    merge::netlist ".subckt s a g b\nX0 a g b b sky130_fd_pr__pfet_01v8 w=1 l=1\n"
} -returnCodes error -match glob -result "*after the last .ends*"

set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
