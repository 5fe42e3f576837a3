# writes the results tables of a signoff run into README.md and the datasheet
# usage: tclsh doc/results.tcl "name of the run"
# The tables come from build/signoff/NAME/spec/table.md of both configurations;
# a column is added that says which netlists the row's bench simulates.

namespace eval results {
    variable configurations {
        if_filter {signoff/if_filter.toml signoff/order/long_first.toml signoff/if_filter.limits.toml}
        biquad_high {signoff/biquad_high.toml signoff/biquad_high.limits.toml}
    }
    variable netlists {
        tuned "extracted biquad_high and unit cell, other blocks schematic"
        whole "extracted biquad_high and unit cell, other blocks schematic"
        powerup "extracted biquad_high and unit cell, other blocks schematic"
        startup "extracted biquad_high and unit cell, other blocks schematic"
        startup_slow "extracted biquad_high and unit cell, other blocks schematic"
        array "extracted unit cell, replica and window schematic"
        window "schematic"
        loop "schematic op-amps and sections with the extracted unit cell"
        section "extracted biquad_high and unit cell"
        stability "extracted biquad_high and unit cell"
        model "real-number model against the transistors (extracted biquad_high and unit cell, other blocks schematic)"
        logic "controller RTL and the model"
        reset "controller RTL"
        flow "routed controller"
    }
}

# rows of a signoff table.md, header first
proc results::table {path} {
    if {![file isfile $path]} {
        error "results: no table at $path; run signoff first"
    }
    set channel [open $path r]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {![string match |* $line]} {
            continue
        }
        set cells {}
        foreach cell [lrange [split $line |] 1 end-1] {
            lappend cells [string trim $cell]
        }
        lappend rows $cells
    }
    close $channel
    if {[llength $rows] < 3 || [lindex $rows 0 0] ne "Row"} {
        error "results: $path is not a signoff row table"
    }
    return [concat [list [lindex $rows 0]] [lrange $rows 2 end]]
}

# bench of each row, by its about text, from the configuration's [[spec]] blocks
proc results::benches {files} {
    set map [dict create]
    foreach path $files {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        foreach block [lrange [split [string map {{[[} \x01} $text] \x01] 1 end] {
            if {![string match {spec]]*} $block]} {
                continue
            }
            if {[regexp -line {^figure = "(\w+)\.} $block -> bench] \
                    && [regexp -line {^about = "(.*)"$} $block -> about]} {
                dict set map $about $bench
            }
        }
    }
    return $map
}

# the table with the netlist column after the status
proc results::annotate {rows map} {
    variable netlists
    set out [list [concat [lindex $rows 0] Netlist]]
    foreach cells [lrange $rows 1 end] {
        set about [lindex $cells 0]
        if {![dict exists $map $about]} {
            error "results: no \[\[spec\]\] row reads '$about'"
        }
        set bench [dict get $map $about]
        if {![dict exists $netlists $bench]} {
            error "results: no netlist is named for bench $bench"
        }
        lappend out [concat $cells [list [dict get $netlists $bench]]]
    }
    return $out
}

proc results::markdown {rows} {
    set lines [list "| [join [lindex $rows 0] { | }] |" "|[string repeat ---| [llength [lindex $rows 0]]]"]
    foreach cells [lrange $rows 1 end] {
        lappend lines "| [join $cells { | }] |"
    }
    return $lines
}

proc results::list_table {rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach cells $rows {
        set first 1
        foreach cell $cells {
            lappend lines [string trimright "   [expr {$first ? "*" : " "}] - $cell"]
            set first 0
        }
    }
    return $lines
}

proc results::splice {path start end lines} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set from [string first $start $text]
    set to [string first $end $text]
    if {$from < 0 || $to < $from} {
        error "results: $path has no generated results block"
    }
    set from [expr {$from + [string length $start]}]
    set text [string replace $text $from [expr {$to - 1}] "\n\n[join $lines \n]\n\n"]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists ::results_library]} {
    return
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/results.tcl RUN_NAME"
    exit 2
}
set run [lindex $argv 0]

if {[catch {
    set markdown [list "Made by \`signoff run\` ($run)."]
    set rst [list "Made by \`\`signoff run\`\` ($run)."]
    dict for {name files} $results::configurations {
        set rows [results::annotate [results::table build/signoff/$name/spec/table.md] \
            [results::benches $files]]
        lappend markdown "" "Configuration $name:" "" {*}[results::markdown $rows]
        lappend rst "" "Configuration $name:" "" {*}[results::list_table $rows]
    }
    results::splice README.md "<!-- results: generated by doc/results.tcl (make results) -->" \
        "<!-- end of results -->" $markdown
    results::splice doc/datasheet.rst ".. results: generated by doc/results.tcl (make results)" \
        ".. end of results" $rst
} message]} {
    puts stderr $message
    exit 1
}
