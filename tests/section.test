package require tcltest 2
namespace import ::tcltest::test

set section_library 1
source [file join [file dirname [file normalize [info script]]] .. benches section_post.tcl]

set scratch [file join [tcltest::temporaryDirectory] section_sweeps]
file delete -force $scratch
file mkdir $scratch

# second-order band-pass in dB, 200 points a decade from 1 to 20 MHz
proc sweep {code centre q {gain_db 6.0}} {
    global scratch
    set path [file join $scratch section_code_$code.dat]
    set channel [open $path w]
    for {set k 0} {$k <= 260} {incr k} {
        set f [expr {1e6 * pow(10, $k / 200.0)}]
        set x [expr {$q * ($f / $centre - $centre / $f)}]
        puts $channel [format "%.6e %.6f" $f [expr {$gain_db - 10.0 * log10(1 + $x * $x)}]]
    }
    close $channel
    return $path
}

test exact-q {a section with the design q has no bandwidth error} -body {
    set files [list [sweep 20 4.70e6 4.5] [sweep 21 4.93e6 4.5] [sweep 22 5.20e6 4.5]]
    set result [section::figures $files 0]
    list [dict get $result code] [format %.2f [dict get $result peak_mhz]] \
        [expr {abs([dict get $result bw_rel_pct]) < 0.2}] [format %.1f [dict get $result peak_db]]
} -result {21 4.93 1 6.0}

test half-q {half the q doubles the bandwidth} -body {
    set files [list [sweep 30 5.90e6 1.2] [sweep 31 6.40e6 1.2]]
    format %.0f [dict get [section::figures $files 1] bw_rel_pct]
} -result 100

test nearest-below {the nearest peak wins when it lies below the target} -body {
    set files [list [sweep 40 5.80e6 2.4] [sweep 41 6.10e6 2.4]]
    dict get [section::figures $files 1] code
} -result 40

test nearest-above {the nearest peak wins when it lies above the target} -body {
    set files [list [sweep 42 5.60e6 2.4] [sweep 43 6.00e6 2.4]]
    dict get [section::figures $files 1] code
} -result 43

test narrow-band {a narrower section reads negative} -body {
    set files [list [sweep 50 4.92e6 5.0] [sweep 51 4.50e6 5.0]]
    format %.1f [dict get [section::figures $files 0] bw_rel_pct]
} -result -10.0

test one-sweep {a single sweep is not a search} -body {
    section::figures [list [sweep 60 4.92e6 4.5]] 0
} -returnCodes error -match glob -result "*two codes*"

test bad-mode {a mode other than 0 or 1 fails} -body {
    section::figures [list [sweep 61 4.92e6 4.5] [sweep 62 4.8e6 4.5]] 2
} -returnCodes error -match glob -result "*neither 0 nor 1*"

test missing {a missing sweep file fails} -body {
    section::figures [list [file join $scratch section_code_70.dat] [sweep 71 4.9e6 4.5]] 0
} -returnCodes error -match glob -result "*cannot read*"

test garbled {a garbled sweep file fails} -body {
    set path [file join $scratch section_code_72.dat]
    set channel [open $path w]
    puts $channel "1e6 -20\n2e6 x\n3e6 -10"
    close $channel
    section::figures [list $path [sweep 73 4.9e6 4.5]] 0
} -returnCodes error -match glob -result "*not a number*"

test no-edge {a sweep that does not fall 3 dB on both sides fails} -body {
    section::figures [list [sweep 74 1.0e6 4.5] [sweep 75 4.9e6 4.5]] 0
} -returnCodes error -match glob -result "*3 dB below the peak*"

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
