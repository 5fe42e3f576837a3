package require tcltest 2
namespace import ::tcltest::test ::tcltest::makeFile ::tcltest::removeFile

set loop_run_library 1
source [file join [file dirname [file dirname [file normalize [info script]]]] benches loop_run.tcl]

# log of a probed group as ngspice writes it, one configuration
proc group_log {args} {
    set figures [dict merge {
        vg_min_v 4.2930543158e-01
        vg_max_v 4.3861242413e-01
        dm_pm_deg 6.7995800000e+01
        cm_pm_deg 6.6095100000e+01
        gbw_mhz 2.7952800000e+02
    } $args]
    set lines {
        "Note: Starting dynamic gmin stepping"
        "No. of Data Rows : 1"
        "vg_narrow_low_xa1_p_v = 4.2944899078e-01"
        "vg_narrow_low_xa1_n_v = 4.2944899078e-01"
    }
    foreach name {vg_min_v vg_max_v} {
        if {[dict get $figures $name] ne ""} {
            lappend lines "$name = [dict get $figures $name]"
        }
    }
    lappend lines \
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" \
        "No. of Data Rows : 35" \
        "fu                  =  3.192704e+08" \
        "pu                  =  -9.498544e+01" \
        "dm narrow_low_xa1_0 3.1927E+08 85.0146" \
        "fu                  =  6.412272e+07" \
        "pu                  =  -1.091862e+02" \
        "cm narrow_low_xa1_0 6.41227E+07 70.8138"
    foreach name {dm_pm_deg cm_pm_deg gbw_mhz} {
        if {[dict get $figures $name] ne ""} {
            lappend lines "$name = [dict get $figures $name]"
        }
    }
    lappend lines "Note: Simulation executed from .control section"
    return [join $lines \n]
}

# figures of one group
test figures {summary figures are taken, the rest passed on} -body {
    loop_run::figures narrow [group_log] 1
} -result [list \
    {vg_min_v 4.2930543158e-01 vg_max_v 4.3861242413e-01 dm_pm_deg 6.7995800000e+01 cm_pm_deg 6.6095100000e+01 gbw_mhz 2.7952800000e+02} \
    [list "vg_narrow_low_xa1_p_v = 4.2944899078e-01" "vg_narrow_low_xa1_n_v = 4.2944899078e-01" \
        "fu = 3.192704e+08" "pu = -9.498544e+01" "dm narrow_low_xa1_0 3.1927E+08 85.0146" \
        "fu = 6.412272e+07" "pu = -1.091862e+02" "cm narrow_low_xa1_0 6.41227E+07 70.8138"]]

test gain-group {the gain group gives gain and current, and no margins} -body {
    lindex [loop_run::figures gain "gain_db = 6.5336207343e+01\nopamp_ua = 9.9044482586e+02\n" 0] 0
} -result {gain_db 6.5336207343e+01 opamp_ua 9.9044482586e+02}

test reset-group {the reset phase gives no bandwidth} -body {
    lindex [loop_run::figures replica_reset [group_log gbw_mhz ""] 1] 0
} -result {vg_min_v 4.2930543158e-01 vg_max_v 4.3861242413e-01 dm_pm_deg 6.7995800000e+01 cm_pm_deg 6.6095100000e+01}

test reset-bandwidth {a bandwidth from the reset phase fails} -body {
    loop_run::figures replica_reset [group_log] 1
} -returnCodes error -result "loop: replica_reset printed gbw_mhz, which it must not"

test missing-figure {a group that prints no margin fails} -body {
    loop_run::figures narrow [group_log dm_pm_deg ""] 1
} -returnCodes error -result "loop: narrow printed dm_pm_deg 0 times, expected once"

test repeated-figure {a figure printed twice fails} -body {
    loop_run::figures wide "[group_log]\ncm_pm_deg = 70.1" 1
} -returnCodes error -result "loop: wide printed cm_pm_deg 2 times, expected once"

test empty-log {an empty log fails} -body {
    loop_run::figures replica_run "" 1
} -returnCodes error -result "loop: replica_run printed vg_min_v 0 times, expected once"

test garbled-figure {a figure that is not a number fails} -body {
    loop_run::figures narrow [group_log vg_max_v 4.38e-0x] 1
} -returnCodes error -result "loop: narrow: vg_max_v is not a number: 'vg_max_v = 4.38e-0x'"

test garbled-margin {a margin line without its numbers fails} -body {
    loop_run::figures narrow [string map {"85.0146" ""} [group_log]] 1
} -returnCodes error -result "loop: narrow: garbled margin line 'dm narrow_low_xa1_0 3.1927E+08'"

test short-log {a log with fewer margin lines than configurations fails} -body {
    loop_run::figures narrow [group_log] 8
} -returnCodes error -result "loop: narrow printed 1 dm margins, expected 8"

test unknown-group {a group the generator does not know fails} -body {
    loop_run::figures nogroup [group_log] 1
} -returnCodes error -result "loop: unknown group 'nogroup'"

# the bench's figures from the groups'
set gain {gain_db 65.3 opamp_ua 990.4}

test combine {least margins, bandwidth and level, greatest level, gain as given} -body {
    loop_run::combine [list \
        narrow {vg_min_v 0.429 vg_max_v 0.438 dm_pm_deg 67.9 cm_pm_deg 66.1 gbw_mhz 279.5} \
        replica_run {vg_min_v 0.421 vg_max_v 0.421 dm_pm_deg 88.5 cm_pm_deg 67.9 gbw_mhz 426.4} \
        replica_reset {vg_min_v 0.450 vg_max_v 0.451 dm_pm_deg 87.0 cm_pm_deg 61.5} \
        gain $gain]
} -result {vg_min_v 0.421 vg_max_v 0.451 gain_db 65.3 opamp_ua 990.4 dm_pm_deg 67.9 cm_pm_deg 61.5 gbw_mhz 279.5}

test combine-reversed {the same groups in the other order give the same figures} -body {
    loop_run::combine [list \
        gain $gain \
        replica_reset {vg_min_v 0.450 vg_max_v 0.451 dm_pm_deg 87.0 cm_pm_deg 61.5} \
        replica_run {vg_min_v 0.421 vg_max_v 0.421 dm_pm_deg 88.5 cm_pm_deg 67.9 gbw_mhz 426.4} \
        narrow {vg_min_v 0.429 vg_max_v 0.438 dm_pm_deg 67.9 cm_pm_deg 66.1 gbw_mhz 279.5}]
} -result {vg_min_v 0.421 vg_max_v 0.451 gain_db 65.3 opamp_ua 990.4 dm_pm_deg 67.9 cm_pm_deg 61.5 gbw_mhz 279.5}

test combine-numeric {values compare as numbers, not as text, and keep their form} -body {
    loop_run::combine [list \
        narrow {vg_min_v 4.5e-01 vg_max_v 4.5e-01 dm_pm_deg 1.2e+02 cm_pm_deg 9.0e+01 gbw_mhz 1.0e+03} \
        wide {vg_min_v 0.5 vg_max_v 0.5 dm_pm_deg 99 cm_pm_deg -5 gbw_mhz 2e2} \
        gain $gain]
} -result {vg_min_v 4.5e-01 vg_max_v 0.5 gain_db 65.3 opamp_ua 990.4 dm_pm_deg 99 cm_pm_deg -5 gbw_mhz 2e2}

test combine-none {a figure that no group printed fails} -body {
    loop_run::combine [list narrow {vg_min_v 0.429 vg_max_v 0.438 dm_pm_deg 67.9 cm_pm_deg 66.1 gbw_mhz 279.5}]
} -returnCodes error -result "loop: no group printed gain_db"

test combine-two-gains {a gain from two groups fails} -body {
    loop_run::combine [list \
        narrow {vg_min_v 0.429 vg_max_v 0.438 dm_pm_deg 67.9 cm_pm_deg 66.1 gbw_mhz 279.5} \
        gain $gain wide [dict merge $gain {gain_db 60.0}]]
} -returnCodes error -result "loop: 2 groups printed gain_db, expected one"

# logs
test clean-log {a log without errors passes} -body {
    loop_run::check_log loop_narrow.sp [group_log]
} -result {}

test failed-measure {a failed measure fails} -body {
    loop_run::check_log loop_wide.sp "Error: measure  fu  when(WHEN) : out of interval\n meas ac fu when gain=0 failed!"
} -returnCodes error -result "loop: loop_wide.sp: Error: measure  fu  when(WHEN) : out of interval"

test failed-measure-alone {the closing line of a failed measure fails on its own} -body {
    loop_run::check_log loop_wide.sp " meas ac pu find phase at=fu failed!"
} -returnCodes error -result "loop: loop_wide.sp: meas ac pu find phase at=fu failed!"

test aborted {an aborted simulation fails} -body {
    loop_run::check_log loop_gain.sp "doAnalyses: TRAN:  Timestep too small"
} -returnCodes error -match glob -result "*Timestep too small*"

test missing-vector {a missing vector fails} -body {
    loop_run::check_log loop_gain.sp "pu: no such vector."
} -returnCodes error -match glob -result "*no such vector*"

test ngspice-fails {a deck that ngspice cannot run fails} -body {
    set deck [file join [tcltest::temporaryDirectory] absent.sp]
    loop_run::simulate $deck [file join [tcltest::temporaryDirectory] absent.log]
} -cleanup {
    file delete [file join [tcltest::temporaryDirectory] absent.log]
} -returnCodes error -match glob -result "loop: ngspice failed on absent.sp, see *absent.log"

test missing-template {a missing group deck fails} -body {
    set directory [tcltest::temporaryDirectory]
    loop_run::compose $directory [file join $directory absent.sp] [file join $directory out.sp] header netlist
} -returnCodes error -match glob -result "loop: cannot read *absent.sp"

test compose {the header and netlist follow the title, cells come from the root} -setup {
    set template [makeFile "title line\n* generated\n.include cells/window.spice\nv1 a 0 1\n.end" template.sp]
    set deck [file join [tcltest::temporaryDirectory] composed.sp]
} -body {
    loop_run::compose /project $template $deck /run/header.spice /run/cells.spice
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    set text
} -cleanup {
    removeFile template.sp
    file delete $deck
} -result "title line\n.include /run/header.spice\n.include /run/cells.spice\n* generated\n.include /project/cells/window.spice\nv1 a 0 1\n.end\n"

test probes {the probes of a deck are counted from their labels} -setup {
    set deck [makeFile "title\n* probe narrow_low_xa1\nx\n* probe narrow_low_xa2\n* probes and more\n" probes.sp]
} -body {
    loop_run::probes $deck
} -cleanup {
    removeFile probes.sp
} -result 2

test environment {a run without the sign-off environment fails} -setup {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
} -body {
    loop_run::main
} -cleanup {
    array set env $saved
} -returnCodes error -result "loop: SIGNOFF_DIR is not set"

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
