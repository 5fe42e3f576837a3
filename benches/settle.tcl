namespace eval settle {}

proc settle::finite {text} {
    expr {[string is double -strict $text] && $text == $text && abs($text) < 1e300}
}

# Reference cycles from reset release to the last code change in a trace of
# time and code columns (ngspice wrdata, one scale, optional header line).
# Changes at or before the release are the reset value arriving, not tuning.
proc settle::cycles {trace release period} {
    if {![settle::finite $release] || ![settle::finite $period]} {
        error "settle: release time and period must be numbers, got '$release' and '$period'"
    }
    if {$period <= 0} {
        error "settle: clock period must be positive, got $period"
    }
    if {![file isfile $trace] || ![file readable $trace]} {
        error "settle: cannot read code trace $trace"
    }
    set channel [open $trace r]
    set text [read $channel]
    close $channel

    set samples 0
    set previous ""
    set last_change ""
    set last_time ""
    set number 0
    set first 1
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }

        # vector names on the first line
        if {$first} {
            set first 0
            if {![string is double -strict [lindex $fields 0]]} {
                continue
            }
        }

        if {[llength $fields] != 2} {
            error "settle: $trace line $number: expected time and code, got '$line'"
        }
        lassign $fields time value
        if {![settle::finite $time] || ![settle::finite $value]} {
            error "settle: $trace line $number: not a number in '$line'"
        }
        set code [expr {round($value)}]
        if {abs($value - $code) > 1e-3 || $code < 0 || $code > 63} {
            error "settle: $trace line $number: $value is not a 6-bit code"
        }
        if {$last_time ne "" && $time < $last_time} {
            error "settle: $trace line $number: time goes back from $last_time to $time"
        }

        if {$previous ne "" && $code != $previous && $time > $release} {
            set last_change $time
        }
        set previous $code
        set last_time $time
        incr samples
    }

    if {$samples == 0} {
        error "settle: no samples in $trace"
    }
    if {$last_time <= $release} {
        error "settle: $trace ends at $last_time, before the release at $release"
    }
    if {$last_change eq ""} {
        return 0.0
    }
    return [expr {($last_change - $release) / $period}]
}
