package require tcltest
namespace import ::tcltest::*

set script [file normalize [file join [file dirname [info script]] .. doc preflight.tcl]]
set root [file normalize [file join [file dirname [info script]] ..]]

# preflight as make runs it: exit code, line count and what it wrote to stderr
proc preflight {environment args} {
    global script
    set saved [dict create]
    foreach {name value} $environment {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set errors [makeFile {} preflight.err]
    set code 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2> $errors} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error $message
        }
        set code [lindex $status 2]
    }
    foreach {name value} $environment {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset ::env($name)
        }
    }
    set channel [open $errors r]
    set output [string trim [read $channel]]
    close $channel
    return [list $code [llength [split $output \n]] $output]
}

set kit [makeDirectory kit]
file mkdir [file join $kit sky130A]
set nokit [makeDirectory nokit]
set empty [makeDirectory empty]

test preflight-pass {kit, tool and corner present} -setup {cd $root} -body {
    preflight [list PDK_ROOT $kit] noise kit tool tclsh corner slow_hot
} -result {0 0 {}}

test preflight-corner {the made-up corner nokit stops with one line} -setup {cd $root} -body {
    lassign [preflight [list PDK_ROOT $kit] noise kit corner nokit] code lines output
    list $code $lines [string match "noise: no corner 'nokit' in *tt, slow_cold*" $output]
} -result {1 1 1}

test preflight-kit {PDK_ROOT without sky130A stops with one line} -setup {cd $root} -body {
    lassign [preflight [list PDK_ROOT $nokit] plots kit tool tclsh] code lines output
    list $code $lines [string match "plots: no sky130A kit under PDK_ROOT*" $output]
} -result {1 1 1}

test preflight-no-root {an unset PDK_ROOT stops with one line} -setup {cd $root} -body {
    lassign [preflight [list PDK_ROOT ""] plots kit] code lines output
    list $code $lines $output
} -result {1 1 {plots: PDK_ROOT is not set}}

foreach tool {ngspice gnuplot klayout} {
    test preflight-tool-$tool "a missing $tool stops with one line" -setup {cd $root} -body {
        lassign [preflight [list PDK_ROOT $kit PATH $empty] datasheet kit tool $tool] code lines output
        list $code $lines $output
    } -result [list 1 1 "datasheet: $tool is not on PATH"]
}

test preflight-order {the first failed check is the one reported} -setup {cd $root} -body {
    lindex [preflight [list PDK_ROOT $nokit] noise corner nokit kit] 2
} -match glob -result {noise: no corner 'nokit'*}

test preflight-garbled {an unknown check or a check without its name fails} -setup {cd $root} -body {
    list [lindex [preflight {} noise kitt] 2] [lindex [preflight {} noise corner] 2]
} -result {{noise: unknown check 'kitt'} {noise: corner needs a name}}

test preflight-make {make noise stops on the corner before it builds anything} -setup {cd $root} -body {
    set code [catch {exec make --no-print-directory noise CORNER=nokit 2>@1} output]
    list $code [lindex [split $output \n] 0]
} -result [list 1 "datasheet: no corner 'nokit' in signoff/if_filter.limits.toml\
    (corners: tt, slow_cold, slow_hot, fast_cold, fast_hot)"]

test preflight-limits {a limits file without corners fails} -body {
    set ::preflight_library 1
    source $script
    set path [makeFile "kind = \"models\"\n" nocorners.toml]
    catch {preflight::corners $path} message
    set message
} -match glob -result {*names no corner}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
