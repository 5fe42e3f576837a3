package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set ::variant_library 1
source [file join $root doc variant.tcl]

set deck {title line
vdd vdd 0 1.8
.control
tran 1n 10n 0 2n
print x
.endc
.end}

test variant-replace {a replaced line, the note under the title} -body {
    variant::edit [split $deck \n] deck.sp "fine steps" {{tran 1n 10n 0 2n} {tran 1n 10n 0 0.5n}} {}
} -result [list {title line, fine steps} {* generated from deck.sp by doc/variant.tcl, not to be edited} \
    {vdd vdd 0 1.8} .control {tran 1n 10n 0 0.5n} {print x} .endc .end]

test variant-after {lines inserted after their anchor, in order} -body {
    lrange [variant::edit [split $deck \n] deck.sp steps {} {{print x} "echo a\necho b"}] 5 7
} -result {{print x} {echo a} {echo b}}

test variant-missing {a line that is not in the deck fails} -body {
    variant::edit [split $deck \n] deck.sp x {{tran 1n 10n 0 3n} {tran 1n 10n}} {}
} -returnCodes error -result {deck.sp holds the line 'tran 1n 10n 0 3n' 0 times, not once}

test variant-twice {a line that is in the deck twice fails} -body {
    variant::edit [concat [split $deck \n] [list {print x}]] deck.sp x {} {{print x} {echo a}}
} -returnCodes error -result {deck.sp holds the line 'print x' 2 times, not once}

test variant-partial {only whole lines match} -body {
    variant::edit [split $deck \n] deck.sp x {{tran 1n 10n} {tran 1n 20n}} {}
} -returnCodes error -match glob -result {*0 times, not once}

test variant-unknown {an unknown variant fails} -body {
    variant::write nokit [file join [temporaryDirectory] nokit.sp]
} -returnCodes error -match glob -result {no variant 'nokit'*}

test variant-whole-fine {the whole bench takes the 0.5 ns step and keeps everything else} -setup {
    cd $root
    set output [file join [temporaryDirectory] whole_fine.sp]
} -body {
    variant::write whole_fine $output
    set source [variant::read_lines benches/whole.sp]
    set lines [variant::read_lines $output]
    list [expr {[llength $lines] - [llength $source]}] \
        [llength [lsearch -all -exact $lines {tran 0.5n $&tstop 0 0.5n}]] \
        [llength [lsearch -all -exact $lines {tran 0.5n $&tstop 0 4n}]] \
        [string match {* largest time step 0.5 ns} [lindex $lines 0]]
} -cleanup {
    file delete $output
} -result {1 1 0 1}

test variant-array-steps {the array bench writes its steps inside the branch that prints} -setup {
    cd $root
    set output [file join [temporaryDirectory] array_steps.sp]
} -body {
    variant::write array_steps $output
    set lines [variant::read_lines $output]
    set print [lsearch -exact $lines {  print step_max_pct cover_slow_pct cover_fast_pct residue_mv}]
    list [lindex $lines [expr {$print + 1}]] [lindex $lines [expr {$print + 4}]] \
        [lindex $lines [expr {$print + 7}]]
} -cleanup {
    file delete $output
} -result {{  let code = 0} {    echo "$&code $&error" >> array_steps.txt} end}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
