package require tcltest 2
namespace import ::tcltest::test ::tcltest::makeFile ::tcltest::removeFile

source [file join [file dirname [file normalize [info script]]] .. benches startup_post.tcl]

set pi [expr {acos(-1)}]

# 1 ms ramp to 1.62 V, the bias reaching half its current at 0.75 ms (1.215 V)
proc supply {time} {
    expr {1.62 * min($time / 1e-3, 1.0)}
}
proc reference {time} {
    expr {13e-6 / (1.0 + exp(-($time - 0.75e-3) / 5e-6))}
}

# op-amp that comes alive at 0.76 ms with one overshoot, then follows slowly
proc clean {time} {
    if {$time < 0.76e-3} {
        return [expr {-0.6 * [supply $time] / 1.62}]
    }
    set age [expr {($time - 0.76e-3) / 2e-6}]
    expr {0.03 + 0.01 * $time / 1e-3 - 0.64 * exp(-$age) * cos(0.5 * $age)}
}

# oscillation of a peak-to-peak size and period between two times, on top of clean
proc ringing {time size period begin end} {
    global pi
    set base [clean $time]
    if {$time < $begin || $time > $end} {
        return $base
    }
    expr {$base + 0.5 * $size * sin(2 * $pi * ($time - $begin) / $period)}
}

# trace file as wrdata writes it, 50 ns steps to 1.05 ms
proc write_case {name columns} {
    set lines [list "time vdd reference [dict keys $columns]"]
    for {set step 0} {$step <= 21000} {incr step} {
        set time [expr {$step * 50e-9}]
        set row [list [format %.10e $time] [format %.10e [supply $time]] [format %.10e [reference $time]]]
        foreach script [dict values $columns] {
            lappend row [format %.10e [apply [list time $script] $time]]
        }
        lappend lines [join $row " "]
    }
    return [makeFile [join $lines \n] $name]
}

proc figure {path name} {
    format %.1f [dict get [startup::figures $path] $name]
}

# known answers
test clean {a clean start-up gives no swing} -setup {
    set file [write_case clean.txt {cm_a {clean $time} cm_b {clean $time}}]
} -body {
    figure $file cm_swing_mv
} -cleanup {
    removeFile clean.txt
} -result 0.0

test half-volt {a 1 us oscillation of 0.5 V peak to peak gives 500 mV} -setup {
    set file [write_case half.txt {cm_a {ringing $time 0.5 1e-6 0.77e-3 0.99e-3} cm_b {clean $time}}]
} -body {
    set value [dict get [startup::figures $file] cm_swing_mv]
    expr {$value > 490 && $value < 510}
} -cleanup {
    removeFile half.txt
} -result 1

test quarter-volt {half the size gives half the figure} -setup {
    set file [write_case quarter.txt {cm_a {clean $time} cm_b {ringing $time 0.25 1e-6 0.77e-3 0.99e-3}}]
} -body {
    set value [dict get [startup::figures $file] cm_swing_mv]
    expr {$value > 245 && $value < 255}
} -cleanup {
    removeFile quarter.txt
} -result 1

# the worst op-amp, in both orders
test worst-second {the larger oscillation in the second column wins} -setup {
    set file [write_case second.txt {
        cm_a {ringing $time 0.2 1e-6 0.77e-3 0.99e-3}
        cm_b {ringing $time 0.4 2e-6 0.80e-3 0.95e-3}
    }]
} -body {
    set value [dict get [startup::figures $file] cm_swing_mv]
    expr {$value > 392 && $value < 408}
} -cleanup {
    removeFile second.txt
} -result 1

test worst-first {the larger oscillation in the first column wins} -setup {
    set file [write_case first.txt {
        cm_a {ringing $time 0.4 2e-6 0.80e-3 0.95e-3}
        cm_b {ringing $time 0.2 1e-6 0.77e-3 0.99e-3}
    }]
} -body {
    set value [dict get [startup::figures $file] cm_swing_mv]
    expr {$value > 392 && $value < 408}
} -cleanup {
    removeFile first.txt
} -result 1

# what must not count
test before-bias {an oscillation that ends before the bias starts does not count} -setup {
    set file [write_case early.txt {cm_a {ringing $time 0.5 1e-6 0.3e-3 0.7e-3} cm_b {clean $time}}]
} -body {
    figure $file cm_swing_mv
} -cleanup {
    removeFile early.txt
} -result 0.0

test short-ring {a ring of eight periods does not count} -setup {
    set file [write_case ring.txt {cm_a {ringing $time 0.5 0.4e-6 0.80e-3 0.8032e-3} cm_b {clean $time}}]
} -body {
    figure $file cm_swing_mv
} -cleanup {
    removeFile ring.txt
} -result 0.0

test fast-ring {a small ring of twenty periods counts at its size} -setup {
    set file [write_case fast.txt {cm_a {clean $time} cm_b {ringing $time 0.05 0.2e-6 0.90e-3 0.904e-3}}]
} -body {
    set value [dict get [startup::figures $file] cm_swing_mv]
    expr {$value > 47 && $value < 53}
} -cleanup {
    removeFile fast.txt
} -result 1

test small-noise {wiggles under the hysteresis do not count} -setup {
    set file [write_case noise.txt {cm_a {ringing $time 0.004 1e-6 0.77e-3 0.99e-3} cm_b {clean $time}}]
} -body {
    figure $file cm_swing_mv
} -cleanup {
    removeFile noise.txt
} -result 0.0

# late error and bias start
test late-latch {outputs held high until late in the ramp give the late error} -setup {
    set file [write_case latch.txt {
        cm_a {expr {$time > 0.76e-3 && $time < 0.98e-3 ? 0.7 : [clean $time]}}
        cm_b {clean $time}
    }]
} -body {
    list [figure $file cm_late_mv] [figure $file cm_swing_mv]
} -cleanup {
    removeFile latch.txt
} -result {700.0 0.0}

test late-clean {a clean start-up gives the small late error} -setup {
    set file [write_case lateclean.txt {cm_a {clean $time} cm_b {expr {-[clean $time]}}}]
} -body {
    figure $file cm_late_mv
} -cleanup {
    removeFile lateclean.txt
} -result 40.5

test bias-start {the supply at which the bias reaches half its current} -setup {
    set file [write_case start.txt {cm_a {clean $time}}]
} -body {
    format %.3f [dict get [startup::figures $file] bias_start_v]
} -cleanup {
    removeFile start.txt
} -result 1.215

# inputs that must fail
test missing {a missing trace fails} -body {
    startup::figures [file join [tcltest::temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result "startup: cannot read *absent.txt"

test reversed {a trace whose time runs backwards fails} -setup {
    set rows {"time vdd reference cm_a"}
    foreach time {0 1e-6 3e-6 2e-6 4e-6} {
        lappend rows "$time 1.0 1e-5 0.0"
    }
    set file [makeFile [join $rows \n] reversed.txt]
} -body {
    startup::figures $file
} -cleanup {
    removeFile reversed.txt
} -returnCodes error -match glob -result "*time goes back*"

test garbled {a line that is not numbers fails} -setup {
    set file [makeFile "time vdd reference cm_a\n0 0 0 0\n1e-6 0.1 nan 0\n2e-6 0.2 1e-6 0\n" garbled.txt]
} -body {
    startup::figures $file
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result "*not a number*"

test short-line {a line with a column missing fails} -setup {
    set file [makeFile "time vdd reference cm_a\n0 0 0 0\n1e-6 0.1 1e-6\n2e-6 0.2 1e-6 0\n" short.txt]
} -body {
    startup::figures $file
} -cleanup {
    removeFile short.txt
} -returnCodes error -match glob -result "*expected 4 columns*"

test no-names {a trace without vector names fails} -setup {
    set file [makeFile "0 0 0 0\n1e-6 0.1 1e-6 0\n2e-6 0.2 1e-6 0\n" nonames.txt]
} -body {
    startup::figures $file
} -cleanup {
    removeFile nonames.txt
} -returnCodes error -match glob -result "*no vector names*"

test no-reference {a trace without the reference current fails} -setup {
    set file [makeFile "time vdd cm_a\n0 0 0\n1e-6 0.1 0\n2e-6 0.2 0\n" noref.txt]
} -body {
    startup::figures $file
} -cleanup {
    removeFile noref.txt
} -returnCodes error -match glob -result "*no column reference*"

test no-amps {a trace without an output common mode fails} -setup {
    set file [makeFile "time vdd reference\n0 0 0\n1e-6 0.1 1e-6\n2e-6 0.2 2e-6\n" noamps.txt]
} -body {
    startup::figures $file
} -cleanup {
    removeFile noamps.txt
} -returnCodes error -match glob -result "*no output common-mode column*"

test dead-bias {a reference that never flows fails} -setup {
    set file [makeFile "time vdd reference cm_a\n0 0 0 0\n1e-6 0.1 0 0\n2e-6 0.2 0 0\n" dead.txt]
} -body {
    startup::figures $file
} -cleanup {
    removeFile dead.txt
} -returnCodes error -match glob -result "*bias never started*"

test too-short {a trace of two rows fails} -setup {
    set file [makeFile "time vdd reference cm_a\n0 0 0 0\n1e-6 0.1 1e-6 0\n" two.txt]
} -body {
    startup::figures $file
} -cleanup {
    removeFile two.txt
} -returnCodes error -match glob -result "*holds 2 rows*"

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
