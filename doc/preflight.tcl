# stops a make target with one line when its kit, a tool or its corner is missing
# usage: tclsh doc/preflight.tcl TARGET [kit] [tool NAME]... [corner NAME]

namespace eval preflight {
    variable limits signoff/if_filter.limits.toml
}

# corner names of a limits file, in order
proc preflight::corners {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set names {}
    foreach block [lrange [split [string map {{[[corner]]} \x01} $text] \x01] 1 end] {
        if {[regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} {
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        error "$path names no corner"
    }
    return $names
}

proc preflight::kit {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    if {![file isdirectory [file join $env(PDK_ROOT) sky130A]]} {
        error "no sky130A kit under PDK_ROOT ('$env(PDK_ROOT)')"
    }
}

proc preflight::tool {name} {
    if {[auto_execok $name] eq ""} {
        error "$name is not on PATH"
    }
}

proc preflight::corner {name} {
    variable limits
    set names [corners $limits]
    if {$name ni $names} {
        error "no corner '$name' in $limits (corners: [join $names {, }])"
    }
}

# checks in the order given, the first failure ends the run
proc preflight::check {words} {
    while {[llength $words] > 0} {
        set words [lassign $words word]
        switch -- $word {
            kit {
                kit
            }
            tool - corner {
                if {[llength $words] == 0} {
                    error "$word needs a name"
                }
                set words [lassign $words name]
                $word $name
            }
            default {
                error "unknown check '$word'"
            }
        }
    }
}

if {[info exists ::preflight_library]} {
    return
}

if {[llength $argv] < 1} {
    puts stderr "usage: tclsh doc/preflight.tcl TARGET \[kit\] \[tool NAME\]... \[corner NAME\]"
    exit 2
}
set target [lindex $argv 0]
if {[catch {preflight::check [lrange $argv 1 end]} message]} {
    puts stderr "$target: $message"
    exit 1
}
