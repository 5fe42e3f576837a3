package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set ::sheet_library 1
source [file join $root doc datasheet.tcl]
set sheet::limits [file join $root signoff if_filter.limits.toml]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# one run folder with name = value lines in the given log
proc fake_run {out bench figures {log run.log}} {
    set folder [file join $out spec $bench tt_run]
    file mkdir $folder
    set channel [open [file join $folder $log] a]
    foreach {name value} $figures {
        puts $channel "$name = $value"
    }
    close $channel
    return $folder
}

proc fake_steps {folder {count 64} {error_of {code {expr {0.5 * $code - 12.0}}}}} {
    set channel [open [file join $folder array_steps.txt] w]
    for {set code 0} {$code < $count} {incr code} {
        puts $channel "$code [apply [list code [lindex $error_of 1]] $code]"
    }
    close $channel
}

proc tree {} {
    set base [file join [temporaryDirectory] sheet_runs]
    file delete -force $base
    file mkdir $base
    return $base
}

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# figures

test figures-logs {figures from the run log and the post log} -body {
    set base [tree]
    set folder [fake_run $base whole {power_mw 9.7019e+00 final_code 2.6e+01}]
    fake_run $base whole {gain_db 0.0132 hd3_dbc -123.4} post.log
    set figures [sheet::run_figures $base whole]
    list [sheet::figure $figures power_mw] [sheet::figure $figures hd3_dbc] [sheet::code $figures]
} -result {9.7019 -123.4 26}

test figures-missing {a missing figure fails} -body {
    set base [tree]
    fake_run $base whole {power_mw 9.7}
    sheet::figure [sheet::run_figures $base whole] hd3_dbc
} -returnCodes error -match glob -result {no figure hd3_dbc in *}

test figures-garbled {a figure that is not a number fails} -body {
    set base [tree]
    fake_run $base whole {power_mw 9.7mW}
    sheet::figure [sheet::run_figures $base whole] power_mw
} -returnCodes error -match glob -result {figure power_mw in * is not a number: '9.7mW'}

test figures-twice {a figure printed twice with two values fails} -body {
    set base [tree]
    fake_run $base whole {power_mw 9.7 power_mw 9.8}
    sheet::figure [sheet::run_figures $base whole] power_mw
} -returnCodes error -match glob -result {*has 2 values}

test figures-no-log {a run folder without logs fails} -body {
    set base [tree]
    file mkdir [file join $base spec whole tt_run]
    sheet::run_figures $base whole
} -returnCodes error -match glob -result {no log in *}

test run-folder-count {no run or two runs under one output folder fail} -body {
    set base [tree]
    set none [catch {sheet::run_folder $base whole} first]
    file mkdir [file join $base spec whole a] [file join $base spec whole b]
    set two [catch {sheet::run_folder $base whole} second]
    list $none [string match {*holds 0 runs*} $first] $two [string match {*holds 2 runs*} $second]
} -result {1 1 1 1}

test code-range {the final code must be a whole 6-bit code} -body {
    set base [tree]
    fake_run $base tuned {final_code 26.5}
    set half [catch {sheet::code [sheet::run_figures $base tuned]}]
    set base [tree]
    fake_run $base tuned {final_code 64}
    set over [catch {sheet::code [sheet::run_figures $base tuned]}]
    list $half $over
} -result {1 1}

# array steps

test steps-read {the step of every code} -body {
    set base [tree]
    set folder [fake_run $base array_steps {step_max_pct 1.68}]
    fake_steps $folder
    set steps [sheet::array_steps $folder]
    list [dict size $steps] [dict get $steps 0] [dict get $steps 24] [dict get $steps 63]
} -result {64 -12.0 0.0 19.5}

test steps-short {a file without all 64 codes fails} -body {
    set base [tree]
    set folder [fake_run $base array_steps {}]
    fake_steps $folder 63
    sheet::array_steps $folder
} -returnCodes error -match glob -result {*has no step for code 63}

test steps-twice {a code written twice fails, as a rerun into an old folder would} -body {
    set base [tree]
    set folder [fake_run $base array_steps {}]
    fake_steps $folder
    set channel [open [file join $folder array_steps.txt] a]
    puts $channel "5 0.3"
    close $channel
    sheet::array_steps $folder
} -returnCodes error -match glob -result {*holds code 5 twice}

test steps-garbled {a garbled line fails} -body {
    set base [tree]
    set folder [fake_run $base array_steps {}]
    fake_steps $folder
    set channel [open [file join $folder array_steps.txt] a]
    puts $channel "12 x"
    close $channel
    sheet::array_steps $folder
} -returnCodes error -match glob -result {*garbled line '12 x'}

test wrap-width {text wrapped at the width, words kept whole} -body {
    set text [sheet::wrap "one two three four five six seven" 10]
    list $text [sheet::wrap "" 10] [sheet::wrap "unbreakable-long-word x" 5]
} -result [list "one two\nthree four\nfive six\nseven" {} "unbreakable-long-word\nx"]

# arithmetic

test remainder-known {the replica's ratio is divided out} -body {
    list [near [sheet::remainder 2.0 1.0] 0.990099 1e-6] \
        [near [sheet::remainder -1.979 -1.0] -0.988889 1e-6] \
        [near [sheet::remainder 1.0 1.0] 0.0 1e-12] \
        [near [sheet::remainder 1.0 -1.0] 2.020202 1e-6]
} -result {1 1 1 1}

test agreement-both-orders {3 dB is the bound, whichever run is lower} -body {
    lassign [sheet::agreement -60.0 -62.9] first first_agree
    lassign [sheet::agreement -62.9 -60.0] second second_agree
    list [near $first 2.9 1e-9] $first_agree [near $second 2.9 1e-9] $second_agree \
        [lindex [sheet::agreement -60.0 -63.1] 1] [lindex [sheet::agreement -63.1 -60.0] 1]
} -result {1 yes 1 yes no no}

test largest-both-orders {the largest power, wherever it stands} -body {
    list [sheet::largest {tt 9.7 fast_cold 13.1 slow_cold 5.7}] \
        [sheet::largest {slow_cold 5.7 fast_cold 13.1 tt 9.7}] \
        [sheet::largest {fast_cold 13.1 tt 9.7}] [catch {sheet::largest {}}]
} -result {{fast_cold 13.1} {fast_cold 13.1} {fast_cold 13.1} 1}

test corners-limits {corner settings from the locked limits} -body {
    set settings [sheet::corner_settings $sheet::limits]
    list [dict keys $settings] [dict get $settings tt process] [dict get $settings tt res] \
        [dict get $settings slow_hot vdd] [dict get $settings slow_hot temp] \
        [dict get $settings fast_cold cap]
} -result {{tt slow_cold slow_hot fast_cold fast_hot} tt typical 1.62 85 low}

# tables from a made-up set of runs

proc fake_sheet {} {
    set base [tree]
    set sheet::runs $base
    set sheet::tables [file join $base tables]
    set code 20
    foreach corner $sheet::corners {
        incr code 2
        fake_run [file join $base tuned $corner] tuned [list final_code $code settle_cycles 23.27 \
            centre_narrow_pct -1.979 centre_wide_pct -2.112 bw_narrow_pct -1.314 bw_wide_pct -2.362 \
            atten_8184_db 21.805 untuned_narrow_pct -8.357 untuned_wide_pct -8.464] command.log
        set folder [fake_run [file join $base array $corner] array_steps {step_max_pct 1.6}]
        fake_steps $folder
        fake_run [file join $base whole $corner] whole_datasheet [list power_mw [expr {$code / 2.0}] final_code $code]
        fake_run [file join $base whole $corner] whole_datasheet {gain_db 0.01 hd3_dbc -120.0 output_mvpp 400.5} post.log
    }
    foreach amplitude {0.4 0.6} hd3 {-80.0 -60.0} {
        fake_run [file join $base hd3 coarse_$amplitude] whole_datasheet [list power_mw 9.7]
        fake_run [file join $base hd3 coarse_$amplitude] whole_datasheet [list gain_db -0.1 hd3_dbc $hd3 \
            output_mvpp [expr {2000 * $amplitude}]] post.log
    }
    foreach amplitude {0.2 0.4 0.6} hd3 {-110.0 -79.0 -60.5} {
        fake_run [file join $base hd3 fine_$amplitude] whole_fine [list power_mw 9.7]
        fake_run [file join $base hd3 fine_$amplitude] whole_fine [list gain_db -0.1 hd3_dbc $hd3 \
            output_mvpp 400] post.log
    }
    foreach wide {0 1} {
        fake_run [file join $base noise tt_wide_$wide] noise [list resistor_noise_ratio 1.0 \
            in_density_nv 521.5 out_density_nv 522.1 out_noise_uv 833.4 range_db 44.6]
    }
    return $base
}

test table-budget {the budget pairs each corner's code with its replica step} -setup {
    set base [fake_sheet]
} -body {
    set text [contents [sheet::budget_table "test run"]]
    # tt settles at code 22, whose made-up step is -1.00%
    list [string match ".. generated by doc/datasheet.tcl (make budget)*" $text] \
        [string match "*runs of test run.*" [string map {\n " "} $text]] \
        [regexp {\* - tt\n     - 22\n     - -1.00\n     - -1.98\n     - -2.11\n     - -0.99\n     - -1.12\n} $text]
} -result {1 1 1}

test table-hd3 {the bench's run at 0.2 and the variants, with the 3 dB verdict} -setup {
    set base [fake_sheet]
} -body {
    set text [contents [sheet::hd3_table "test run"]]
    list [regexp {\* - 400\n     - 400\n     - 0.01\n     - -120.0\n     - -110.0\n     - 10.0\n     - no} $text] \
        [regexp {\* - 800\n     - 800\n     - -0.10\n     - -80.0\n     - -79.0\n     - 1.0\n     - yes} $text]
} -result {1 1}

test table-power {power at every corner and the highest} -setup {
    set base [fake_sheet]
} -body {
    set text [contents [sheet::power_table "test run"]]
    list [string match "*The highest is 15.00 mW at fast_hot.*" [string map {\n " "} $text]] \
        [regexp {\* - slow_hot\n     - ss\n     - 1.62 V\n     - 85 C\n     - high / high\n     - 13.00\n     - 26} $text]
} -result {1 1}

test table-corners {tuned figures at every corner} -setup {
    set base [fake_sheet]
} -body {
    set text [contents [sheet::corners_table "test run"]]
    list [llength [regexp -all -inline {\n   \* - } $text]] \
        [regexp {\* - fast_hot\n     - 30\n     - 23.3\n     - -1.98} $text]
} -result {6 1}

test table-noise {both modes, band edges from the nominal bandwidth} -setup {
    set base [fake_sheet]
} -body {
    set text [contents [sheet::noise_table "test run" tt]]
    list [regexp {\* - narrow\n     - 522\n     - 522\n     - 3.195 to 5.241\n     - 833\n     - 44.6} $text] \
        [string match "*2.529 to 6.621*" $text]
} -result {1 1}

test table-noise-silent {silent poly resistors stop the noise table} -setup {
    set base [fake_sheet]
    set channel [open [file join $base noise tt_wide_1 spec noise tt_run run.log] w]
    puts $channel "resistor_noise_ratio = 0.0"
    close $channel
} -body {
    sheet::noise_table "test run" tt
} -returnCodes error -match glob -result {res_high_po noise is 0.0 of 4kTR*}

test table-missing-run {a missing corner names its folder} -setup {
    set base [fake_sheet]
    file delete -force [file join $base whole slow_cold]
} -body {
    sheet::power_table "test run"
} -returnCodes error -match glob -result {*whole/slow_cold/spec/whole_datasheet holds 0 runs, not one}

file delete -force [file join [temporaryDirectory] sheet_runs]
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
