package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches response.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# second-order band-pass, 3.0 dB edges at f0 (sqrt(1 + x^2/4) -+ x/2), x = sqrt(10^0.3 - 1)/Q
proc bandpass_sweep {f0 q {scale 1.0}} {
    set freqs {}
    set gains {}
    for {set i 0} {$i <= 600} {incr i} {
        set f [expr {1e6 * pow(10.0, $i / 300.0)}]
        set x [expr {$f / $f0 - $f0 / $f}]
        lappend freqs $f
        lappend gains [expr {20.0 * log10($scale / sqrt(1.0 + $q * $q * $x * $x))}]
    }
    list $freqs $gains
}

test passband-known {edges and centre of a known band-pass} -body {
    lassign [bandpass_sweep 4.5e6 2.0] freqs gains
    set band [response::passband $freqs $gains]
    set x [expr {sqrt(pow(10.0, 0.3) - 1.0) / 2.0}]
    set root [expr {sqrt(1.0 + $x * $x / 4.0)}]
    list [near [dict get $band centre] 4.5e6 2e3] \
        [near [dict get $band bandwidth] [expr {4.5e6 * $x}] 2e3] \
        [near [dict get $band low] [expr {4.5e6 * ($root - $x / 2.0)}] 2e3] \
        [near [dict get $band high] [expr {4.5e6 * ($root + $x / 2.0)}] 2e3]
} -result {1 1 1 1}

test passband-gain {a gain offset moves no edge} -body {
    lassign [bandpass_sweep 4.5e6 2.0 3.0] freqs gains
    set band [response::passband $freqs $gains]
    list [near [dict get $band centre] 4.5e6 2e3] [near [dict get $band peak_db] 9.54 0.01]
} -result {1 1}

# two peaks of unequal height: the edges hang from the higher one, whichever comes first
proc two_peaks {first second} {
    set freqs {}
    set gains {}
    for {set i 0} {$i <= 800} {incr i} {
        set f [expr {1e6 + $i * 1e4}]
        set a [expr {$first * exp(-pow(($f - 3.5e6) / 0.6e6, 2))}]
        set b [expr {$second * exp(-pow(($f - 4.7e6) / 0.6e6, 2))}]
        lappend freqs $f
        lappend gains [expr {20.0 * log10($a + $b + 1e-3)}]
    }
    list $freqs $gains
}

test passband-worst-order {the higher peak sets the level in both orders} -body {
    lassign [two_peaks 1.0 0.8] freqs gains
    set one [response::passband $freqs $gains]
    lassign [two_peaks 0.8 1.0] freqs gains
    set two [response::passband $freqs $gains]
    list [near [dict get $one peak_db] 0.135 0.01] [near [dict get $two peak_db] 0.135 0.01] \
        [expr {[dict get $one low] < [dict get $one high]}] \
        [near [expr {[dict get $one low] + [dict get $two high]}] 8.2e6 0.02e6]
} -result {1 1 1 1}

test passband-shallow {a sweep that never falls 3 dB fails} -body {
    response::passband {1e6 2e6 3e6 4e6} {0.0 -1.0 -0.5 -2.0}
} -returnCodes error -match glob -result {*does not reach 3 dB*}

test passband-order {falling frequencies fail} -body {
    response::passband {3e6 2e6 1e6} {0.0 1.0 0.0}
} -returnCodes error -match glob -result {*do not rise*}

test gain-at {interpolation on log f, outside fails} -body {
    set inside [response::gain_at {1e6 4e6} {0.0 -12.0} 2e6]
    list [near $inside -6.0 1e-9] [catch {response::gain_at {1e6 4e6} {0 1} 5e6}]
} -result {1 1}

test sweep-file {figures from a file; stop band from the centre gain} -setup {
    set path [makeFile {} sweep.dat]
    lassign [bandpass_sweep 4.092e6 2.0] freqs gains
    set handle [open $path w]
    foreach f $freqs g $gains { puts $handle " $f $g" }
    close $handle
} -body {
    set band [response::sweep_figures $path 2.046e6]
    set x [expr {2.0 - 0.5}]
    set expected [expr {10.0 * log10(1.0 + 4.0 * $x * $x)}]
    set width [expr {100.0 * (4.092e6 * sqrt(pow(10.0, 0.3) - 1.0) / 2.0 / 2.046e6 - 1.0)}]
    list [near [dict get $band centre_pct] 0.0 0.05] [near [dict get $band bw_pct] $width 0.1] \
        [near [dict get $band atten_db] $expected 0.02]
} -cleanup {
    removeFile sweep.dat
} -result {1 1 1}

test sweep-missing {a missing file fails} -body {
    response::sweep_figures [file join [temporaryDirectory] absent.dat] 2.046e6
} -returnCodes error -match glob -result {*cannot read*}

test sweep-garbled {a garbled file fails} -setup {
    set path [makeFile "1e6 -3.0\n2e6 nan-ish\n3e6 -3.0\n" garbled.dat]
} -body {
    response::sweep_figures $path 2.046e6
} -cleanup {
    removeFile garbled.dat
} -returnCodes error -match glob -result {*not a number*}

# tone on an uneven time grid
proc tone_record {amplitude third} {
    set times {}
    set values {}
    set t 0.0
    set pi [expr {acos(-1.0)}]
    set i 0
    while {$t < 3e-6} {
        lappend times $t
        lappend values [expr {$amplitude * sin(2 * $pi * 4.092e6 * $t + 0.3) \
            + $third * sin(2 * $pi * 3 * 4.092e6 * $t - 1.0) + 0.9}]
        set t [expr {$t + (($i % 3) == 0 ? 0.4e-9 : 0.9e-9)}]
        incr i
    }
    list $times $values
}

test tone-known {fundamental and third harmonic of a known tone} -body {
    lassign [tone_record 0.2 0.002] times values
    set tone [response::tone $times $values 4.092e6 8]
    list [near [dict get $tone fundamental] 0.2 2e-4] [near [dict get $tone hd3_dbc] -40.0 0.1]
} -result {1 1}

test tone-short {a record shorter than the window fails} -body {
    lassign [tone_record 0.2 0.0] times values
    response::tone $times $values 4.092e6 100
} -returnCodes error -match glob -result {*shorter than*}

test tone-silent {no tone fails} -body {
    response::tone {0 1e-7 2e-7 3e-7} {0 0 0 0} 4.092e6 1
} -returnCodes error -match glob -result {*no tone*}

cleanupTests
if {$::tcltest::numTests(Failed) > 0} { exit 1 }
