namespace eval startup {
    variable hysteresis 0.005
    variable gap 2.5e-6
    variable periods 10
    variable late_share 0.95
}

proc startup::finite {text} {
    expr {[string is double -strict $text] && $text == $text && abs($text) < 1e300}
}

# named columns of an ngspice wrdata file (one scale, vector names on the first line)
proc startup::columns {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "startup: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set names {}
    set rows 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $names] == 0} {
            foreach field $fields {
                if {[string is double -strict $field]} {
                    error "startup: $path has no vector names on its first line"
                }
            }
            set names $fields
            foreach name $names {
                set column($name) {}
            }
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "startup: $path line $number: expected [llength $names] columns, got '$line'"
        }
        foreach name $names field $fields {
            if {![startup::finite $field]} {
                error "startup: $path line $number: not a number in '$line'"
            }
            lappend column($name) [expr {double($field)}]
        }
        incr rows
    }
    if {$rows < 3} {
        error "startup: $path holds $rows rows"
    }

    set times $column([lindex $names 0])
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time < $previous} {
            error "startup: $path: time goes back from $previous to $time"
        }
        set previous $time
    }

    set result {}
    foreach name $names {
        dict set result $name $column($name)
    }
    return $result
}

# time at which a current first reaches half its final value
proc startup::started {times current} {
    set final [lindex $current end]
    if {$final <= 0} {
        error "startup: the reference current ends at $final, so the bias never started"
    }
    foreach time $times value $current {
        if {$value >= 0.5 * $final} {
            return $time
        }
    }
    error "startup: the reference current never reaches half its final value"
}

# turning points after a start time, as time and value pairs
# A turn counts once the trace has come back from its extreme by more than
# the hysteresis, so solver noise makes none.
proc startup::turns {times values start} {
    variable hysteresis
    set result {}
    set direction 0
    set origin ""
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        if {$origin eq ""} {
            set origin $value
            continue
        }
        if {$direction == 0} {
            if {abs($value - $origin) > $hysteresis} {
                set direction [expr {$value > $origin ? 1 : -1}]
                set extreme $value
                set extreme_time $time
            }
            continue
        }
        if {($value - $extreme) * $direction > 0} {
            set extreme $value
            set extreme_time $time
        } elseif {($extreme - $value) * $direction > $hysteresis} {
            lappend result $extreme_time $extreme
            set direction [expr {-$direction}]
            set extreme $value
            set extreme_time $time
        }
    }
    return $result
}

# median swing of the largest oscillation that lasts
# Turns no more than a gap apart form one run, and only a run of ten periods
# or more counts, so the overshoot or short ring of an op-amp coming alive
# does not, while an oscillation that follows the supply does.
proc startup::swing {times values start} {
    variable gap
    variable periods
    set points [startup::turns $times $values $start]
    lappend points Inf 0
    set best 0.0
    set run {}
    foreach {time value} $points {
        if {[llength $run] > 0 && $time - [lindex $run end-1] > $gap} {
            if {[llength $run] >= 4 * $periods} {
                set swings {}
                foreach {a first} [lrange $run 0 end-2] {b second} [lrange $run 2 end] {
                    lappend swings [expr {abs($second - $first)}]
                }
                set swings [lsort -real $swings]
                set middle [expr {[llength $swings] / 2}]
                if {[llength $swings] % 2} {
                    set median [lindex $swings $middle]
                } else {
                    set median [expr {([lindex $swings [expr {$middle - 1}]] + [lindex $swings $middle]) / 2.0}]
                }
                set best [expr {max($best, $median)}]
            }
            set run {}
        }
        lappend run $time $value
    }
    return $best
}

# largest error once the supply is within a few percent of its final value
proc startup::late_error {supply values} {
    variable late_share
    set level [expr {$late_share * [lindex $supply end]}]
    set worst ""
    foreach volts $supply value $values {
        if {$volts >= $level} {
            if {$worst eq "" || abs($value) > $worst} {
                set worst [expr {abs($value)}]
            }
        }
    }
    if {$worst eq ""} {
        error "startup: the supply never reaches $level V"
    }
    return $worst
}

# every output common-mode column of a trace file
proc startup::figures {path} {
    set data [startup::columns $path]
    set names [dict keys $data]
    foreach needed {vdd reference} {
        if {$needed ni $names} {
            error "startup: $path has no column $needed"
        }
    }
    set times [dict get $data [lindex $names 0]]
    set supply [dict get $data vdd]
    set start [startup::started $times [dict get $data reference]]
    set start_volts ""
    foreach time $times volts $supply {
        if {$time >= $start} {
            set start_volts $volts
            break
        }
    }

    set swing 0.0
    set late 0.0
    set amps 0
    foreach name $names {
        if {![string match cm_* $name]} {
            continue
        }
        incr amps
        set values [dict get $data $name]
        set swing [expr {max($swing, [startup::swing $times $values $start])}]
        set late [expr {max($late, [startup::late_error $supply $values])}]
    }
    if {$amps == 0} {
        error "startup: $path has no output common-mode column"
    }
    return [dict create cm_swing_mv [expr {1000.0 * $swing}] \
        cm_late_mv [expr {1000.0 * $late}] bias_start_v $start_volts]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set figures [startup::figures [file join $env(SIGNOFF_DIR) startup_cm.txt]]
    puts [format "bias_start_v = %.4f" [dict get $figures bias_start_v]]
    puts [format "cm_swing_mv = %.3f" [dict get $figures cm_swing_mv]]
    puts [format "cm_late_mv = %.3f" [dict get $figures cm_late_mv]]
}
