namespace eval response {
    variable centre_hz 4.092e6
}

# columns of an ngspice wrdata file
proc response::read_columns {path count} {
    if {![file readable $path]} {
        error "response: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < $count} {
            error "response: $path: short line '$line'"
        }
        set row {}
        foreach field [lrange $fields 0 [expr {$count - 1}]] {
            if {![string is double -strict $field]} {
                error "response: $path: not a number '$field'"
            }
            lappend row [expr {double($field)}]
        }
        lappend rows $row
    }
    if {[llength $rows] < 3} {
        error "response: $path holds [llength $rows] rows"
    }
    return $rows
}

proc response::interpolate_log {f1 g1 f2 g2 level} {
    set share [expr {($level - $g1) / ($g2 - $g1)}]
    return [expr {exp(log($f1) + $share * (log($f2) - log($f1)))}]
}

# gain in dB at a frequency, interpolated on log f
proc response::gain_at {freqs gains frequency} {
    set last [expr {[llength $freqs] - 1}]
    if {$frequency < [lindex $freqs 0] || $frequency > [lindex $freqs $last]} {
        error "response: $frequency Hz lies outside the sweep"
    }
    for {set i 0} {$i < $last} {incr i} {
        set f1 [lindex $freqs $i]
        set f2 [lindex $freqs [expr {$i + 1}]]
        if {$frequency >= $f1 && $frequency <= $f2} {
            set g1 [lindex $gains $i]
            set g2 [lindex $gains [expr {$i + 1}]]
            if {$f2 == $f1} { return $g1 }
            set share [expr {log($frequency / $f1) / log($f2 / $f1)}]
            return [expr {$g1 + $share * ($g2 - $g1)}]
        }
    }
    error "response: no interval holds $frequency Hz"
}

# -3 dB edges around the peak of a band-pass sweep (freqs rising, gains in dB)
proc response::passband {freqs gains} {
    set count [llength $freqs]
    if {$count != [llength $gains] || $count < 3} {
        error "response: sweep needs matching frequency and gain lists"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $freqs $i] <= [lindex $freqs [expr {$i - 1}]]} {
            error "response: frequencies do not rise at point $i"
        }
    }

    set peak 0
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $gains $i] > [lindex $gains $peak]} { set peak $i }
    }
    set level [expr {[lindex $gains $peak] - 3.0}]

    set low ""
    for {set i $peak} {$i > 0} {incr i -1} {
        set inner [lindex $gains $i]
        set outer [lindex $gains [expr {$i - 1}]]
        if {$outer <= $level && $inner > $level} {
            set low [interpolate_log [lindex $freqs [expr {$i - 1}]] $outer \
                [lindex $freqs $i] $inner $level]
            break
        }
    }
    set high ""
    for {set i $peak} {$i < $count - 1} {incr i} {
        set inner [lindex $gains $i]
        set outer [lindex $gains [expr {$i + 1}]]
        if {$outer <= $level && $inner > $level} {
            set high [interpolate_log [lindex $freqs $i] $inner \
                [lindex $freqs [expr {$i + 1}]] $outer $level]
            break
        }
    }
    if {$low eq "" || $high eq ""} {
        error "response: the sweep does not reach 3 dB below the peak on both sides"
    }

    set centre [expr {sqrt($low * $high)}]
    return [dict create low $low high $high centre $centre \
        bandwidth [expr {$high - $low}] peak_db [lindex $gains $peak] \
        centre_db [gain_at $freqs $gains $centre]]
}

# band-pass figures from a wrdata file of frequency and gain in dB
proc response::sweep_figures {path bandwidth_hz} {
    variable centre_hz
    set freqs {}
    set gains {}
    foreach row [read_columns $path 2] {
        lappend freqs [lindex $row 0]
        lappend gains [lindex $row 1]
    }
    set band [passband $freqs $gains]
    dict set band centre_pct [expr {100.0 * ([dict get $band centre] / $centre_hz - 1.0)}]
    dict set band bw_pct [expr {100.0 * ([dict get $band bandwidth] / $bandwidth_hz - 1.0)}]
    dict set band atten_db [expr {[dict get $band centre_db] \
        - [gain_at $freqs $gains [expr {2.0 * $centre_hz}]]}]
    return $band
}

# amplitude of harmonics 1 and 3 over whole periods ending at the last sample
proc response::tone {times values frequency periods} {
    set count [llength $times]
    if {$count != [llength $values] || $count < 3} {
        error "response: tone needs matching time and value lists"
    }
    set stop [lindex $times end]
    set start [expr {$stop - $periods / $frequency}]
    if {$start < [lindex $times 0]} {
        error "response: the record is shorter than $periods periods"
    }

    set pi [expr {acos(-1.0)}]
    foreach harmonic {1 3} {
        set cosine 0.0
        set sine 0.0
        set previous ""
        for {set i 0} {$i < $count} {incr i} {
            set t [lindex $times $i]
            set v [lindex $values $i]
            if {$previous ne ""} {
                lassign $previous t0 v0
                if {$t < $t0} { error "response: times do not rise at sample $i" }
                if {$t > $start} {
                    # clip the first interval to the window start
                    if {$t0 < $start} {
                        set v0 [expr {$v0 + ($v - $v0) * ($start - $t0) / ($t - $t0)}]
                        set t0 $start
                    }
                    set w [expr {2.0 * $pi * $harmonic * $frequency}]
                    set step [expr {$t - $t0}]
                    set cosine [expr {$cosine + 0.5 * $step * ($v0 * cos($w * $t0) + $v * cos($w * $t))}]
                    set sine [expr {$sine + 0.5 * $step * ($v0 * sin($w * $t0) + $v * sin($w * $t))}]
                }
            }
            set previous [list $t $v]
        }
        set span [expr {$stop - $start}]
        set amplitude($harmonic) [expr {2.0 / $span * hypot($cosine, $sine)}]
    }
    if {$amplitude(1) <= 0.0} {
        error "response: no tone at $frequency Hz"
    }
    return [dict create fundamental $amplitude(1) third $amplitude(3) \
        hd3_dbc [expr {20.0 * log10(max($amplitude(3), 1e-300) / $amplitude(1))}]]
}
