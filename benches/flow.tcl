namespace eval flow {}

proc flow::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "flow: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# sections of a report written by flow/sta.tcl, which must end with its
# closing line
proc flow::sections {text} {
    set sections [dict create]
    set name ""
    set closed 0
    foreach line [split $text \n] {
        if {[regexp {^== (\S+)$} $line -> heading]} {
            if {$heading eq "end"} {
                set closed 1
                break
            }
            if {[dict exists $sections $heading]} {
                error "flow: section '$heading' appears twice in the timing report"
            }
            set name $heading
            dict set sections $name {}
        } elseif {$name ne ""} {
            dict lappend sections $name $line
        }
    }
    if {!$closed} {
        error "flow: the timing report is cut short"
    }
    foreach heading {check_setup antennas paths} {
        if {![dict exists $sections $heading]} {
            error "flow: the timing report has no '$heading' section"
        }
    }
    return $sections
}

# constraint problems that check_setup lists fail the run, because the
# slack would leave those paths out
proc flow::check_setup {sections} {
    foreach line [dict get $sections check_setup] {
        if {[string trim $line] ne ""} {
            error "flow: check_setup reports '[string trim $line]'"
        }
    }
}

# worst slack over every path that report_checks printed, in ns
proc flow::worst_slack {sections} {
    set worst ""
    set count 0
    foreach line [dict get $sections paths] {
        if {![regexp {slack\s*\(} $line]} {
            continue
        }
        if {![regexp {^\s*(-?)([0-9]+\.[0-9]+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> sign magnitude verdict]} {
            error "flow: cannot read the slack line '[string trim $line]'"
        }
        set slack [expr {$sign eq "-" ? -$magnitude : $magnitude}]
        if {($verdict eq "VIOLATED") != ($sign eq "-")} {
            error "flow: slack $sign$magnitude is marked $verdict"
        }
        if {$verdict eq "VIOLATED" && $slack == 0} {
            set slack -1e-6
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
        incr count
    }
    if {$count == 0} {
        error "flow: the timing report holds no path"
    }
    return $worst
}

# nets that break the antenna rule, from check_antennas
proc flow::antenna_violations {sections} {
    set found [regexp -all -inline {Found (\d+) net violations} [join [dict get $sections antennas] \n]]
    if {[llength $found] != 2} {
        error "flow: the antenna check reports no count of net violations"
    }
    return [lindex $found 1]
}

# violations left by the detailed router, counted in its report (empty
# when clean) and checked against the last count in its metrics, which
# repeat a key when antenna repair routes again
proc flow::routing_violations {report metrics} {
    set count [regexp -all -line {^\s*violation type:} $report]
    set found [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*(\d+)\s*[,\}]} $metrics]
    if {[llength $found] == 0} {
        error "flow: the routing metrics hold no final count of DRC errors"
    }
    set metric [lindex $found end]
    if {$metric != $count} {
        error "flow: the routing report lists $count violations and its metrics $metric"
    }
    return $count
}

# items in a KLayout report database
proc flow::drc_violations {text} {
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>\s*$} $text]} {
        error "flow: the KLayout DRC report is not a complete report database"
    }
    if {![regexp {<items\s*/>|<items>} $text]} {
        error "flow: the KLayout DRC report has no item list"
    }
    return [regexp -all {<item>} $text]
}

if {[info exists ::flow_library]} {
    return
}

proc flow::run {log args} {
    if {[catch {exec {*}$args > $log 2>@1}]} {
        error "flow: [file tail [lindex $args 0]] failed, see $log"
    }
}

if {[catch {
    set root [pwd]
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)] || ![file isdirectory $env($name)]} {
            error "flow: $name does not name a folder"
        }
    }
    foreach tool {make yosys openroad klayout} {
        if {[auto_execok $tool] eq ""} {
            error "flow: $tool is not on PATH"
        }
    }
    set cores [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 1}]

    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work

    # DRC deck on one thread
    # The platform's deck asks KLayout for four threads, so a copy with one
    # is made at run time.
    set deck [flow::read_text [file join $env(FLOW_HOME) platforms sky130hd drc sky130hd.lydrc]]
    if {[regsub -all {threads\(\d+\)} $deck {threads(1)} deck] != 1} {
        error "flow: the platform's DRC deck does not set its threads once"
    }
    set deck_copy [file join $work sky130hd.lydrc]
    set channel [open $deck_copy w]
    puts -nonewline $channel $deck
    close $channel

    # stock flow to the routed layout and its DRC
    cd $work
    flow::run [file join $work flow.log] make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work FLOW_HOME=$env(FLOW_HOME) \
        NUM_CORES=$cores KLAYOUT_DRC_FILE=$deck_copy finish drc
    cd $root

    set results [file join $work results sky130hd tuning_ctrl base]
    set reports [file join $work reports sky130hd tuning_ctrl base]

    # slow corner for setup, fast corner for hold, one per session
    set liberty [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set env(FLOW_RESULTS) $results
    set env(FLOW_SDC) [file join $root flow tuning_ctrl.sdc]
    foreach {corner file delay} {
        slow sky130_fd_sc_hd__ss_100C_1v60.lib max
        fast sky130_fd_sc_hd__ff_n40C_1v95.lib min
    } {
        set env(FLOW_LIBERTY) [file join $liberty $file]
        set env(FLOW_DELAY) $delay
        set env(FLOW_REPORT) [file join $work sta_$corner.rpt]
        file delete $env(FLOW_REPORT)
        flow::run [file join $work sta_$corner.log] openroad -no_init -threads 1 -exit [file join $root flow sta.tcl]
        set sections($corner) [flow::sections [flow::read_text $env(FLOW_REPORT)]]
        flow::check_setup $sections($corner)
    }

    set logs [file join $work logs sky130hd tuning_ctrl base]
    set routing [flow::routing_violations [flow::read_text [file join $reports 5_route_drc.rpt]] \
        [flow::read_text [file join $logs 5_2_route.json]]]
    set antenna [flow::antenna_violations $sections(slow)]
    set drc [flow::drc_violations [flow::read_text [file join $reports 6_drc.lyrdb]]]
    puts "routing_violations = $routing"
    puts "antenna_violations = $antenna"
    puts "drc_violations = $drc"
    puts "violations = [expr {$routing + $antenna + $drc}]"
    puts "setup_slack_ns = [flow::worst_slack $sections(slow)]"
    puts "hold_slack_ns = [flow::worst_slack $sections(fast)]"
} message]} {
    puts stderr $message
    exit 1
}
