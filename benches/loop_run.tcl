# runs the deck of each loop group in turn and prints the loop bench's figures

source [file join [file dirname [file normalize [info script]]] loop.tcl]

namespace eval loop_run {
    # how the figures of the groups combine, in the order they are printed
    variable rules {
        vg_min_v least
        vg_max_v greatest
        gain_db single
        opamp_ua single
        dm_pm_deg least
        cm_pm_deg least
        gbw_mhz least
    }
}

# deck with the corner's header and the cells in front of the group's bench
proc loop_run::compose {root template deck header netlist} {
    if {![file readable $template]} {
        error "loop: cannot read $template"
    }
    set channel [open $template r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    set out [open $deck w]
    puts $out [lindex $lines 0]
    puts $out ".include $header"
    puts $out ".include $netlist"
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(cells/\S+)$} $line -> path]} {
            set line ".include [file join $root $path]"
        }
        puts $out $line
    }
    close $out
}

# ngspice in batch mode, failing on any error it reports
proc loop_run::simulate {deck log} {
    if {[catch {exec ngspice -b $deck > $log 2>@1}]} {
        error "loop: ngspice failed on [file tail $deck], see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    loop_run::check_log [file tail $deck] $text
    return $text
}

# a failed meas prints an error and keeps the old value, so errors fail the run
proc loop_run::check_log {deck text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted|timestep too small|no such vector|failed!} $line]} {
            error "loop: $deck: [string trim $line]"
        }
    }
}

# figures of one group's log, and the lines that are passed on as they are
# configurations is the number of margin lines of each kind (dm, cm) that the
# deck must print.
proc loop_run::figures {group text configurations} {
    variable rules
    set figures {}
    set passed {}
    set counts [dict create dm 0 cm 0]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "loop: $group: $name is not a number: '[string trim $line]'"
            }
            if {[dict exists $rules $name]} {
                dict lappend figures $name $value
            } else {
                lappend passed "$name = $value"
            }
            continue
        }
        if {[regexp {^\s*(dm|cm)\s} $line -> kind]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 4 || ![string is double -strict [lindex $fields 2]]
                    || ![string is double -strict [lindex $fields 3]]} {
                error "loop: $group: garbled margin line '[string trim $line]'"
            }
            dict incr counts $kind
            lappend passed [join $fields]
        }
    }

    set wanted [loop::figures $group]
    set found {}
    dict for {name -} $rules {
        set values {}
        if {[dict exists $figures $name]} {
            set values [dict get $figures $name]
        }
        if {$name in $wanted} {
            if {[llength $values] != 1} {
                error "loop: $group printed $name [llength $values] times, expected once"
            }
            dict set found $name [lindex $values 0]
        } elseif {[llength $values] > 0} {
            error "loop: $group printed $name, which it must not"
        }
    }
    foreach kind {dm cm} {
        if {[dict get $counts $kind] != $configurations} {
            error "loop: $group printed [dict get $counts $kind] $kind margins, expected $configurations"
        }
    }
    return [list $found $passed]
}

# figures of the whole bench from those of the groups, a list of group and
# figure dictionary pairs; each value is kept as the group printed it
proc loop_run::combine {results} {
    variable rules
    set combined {}
    dict for {name rule} $rules {
        set chosen {}
        set count 0
        foreach {group figures} $results {
            if {![dict exists $figures $name]} {
                continue
            }
            incr count
            set value [dict get $figures $name]
            if {$chosen eq ""
                    || ($rule eq "least" && $value < $chosen)
                    || ($rule eq "greatest" && $value > $chosen)} {
                set chosen $value
            }
        }
        if {$count == 0} {
            error "loop: no group printed $name"
        }
        if {$rule eq "single" && $count != 1} {
            error "loop: $count groups printed $name, expected one"
        }
        lappend combined $name $chosen
    }
    return $combined
}

# number of probes in a deck, each giving one dm and one cm margin per code
proc loop_run::probes {deck} {
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    return [regexp -all -line {^\* probe } $text]
}

proc loop_run::main {} {
    global env
    set root [pwd]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "loop: $name is not set"
        }
    }
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    cd $env(SIGNOFF_DIR)

    set init [open .spiceinit w]
    puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $init
    set env(OMP_NUM_THREADS) 1

    set results {}
    foreach group [loop::groups] {
        set deck loop_$group.sp
        compose $root [loop::file_of [file join $root benches] $group] $deck $header $netlist
        set text [simulate $deck loop_$group.log]
        lassign [figures $group $text [expr {2 * [probes $deck]}]] found passed
        foreach line $passed {
            puts $line
        }
        lappend results $group $found
    }
    foreach {name value} [combine $results] {
        puts "$name = $value"
    }
}

if {[info exists ::loop_run_library]} {
    return
}

if {[catch {loop_run::main} message]} {
    puts stderr $message
    exit 1
}
