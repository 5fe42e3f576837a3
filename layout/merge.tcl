# merges the fingers of each transistor in an extracted netlist
# usage: tclsh layout/merge.tcl EXTRACTED.spice MERGED.spice
# Magic writes every finger as its own device. Fingers with the same gate,
# bulk, model, width and length between the same two nets become one device
# with m set to their count, and junction areas and perimeters averaged over
# the fingers for each of the two nets, so the total junction capacitance is
# kept. Every other line passes unchanged.

namespace eval merge {}

# value of key=value in a device's words, or the default
proc merge::parameter {words key default} {
    foreach word $words {
        if {[regexp "^${key}=(\\S+)\$" $word -> value]} {
            if {![string is double -strict $value]} {
                error "merge: $key is not a number in '[join $words { }]'"
            }
            return $value
        }
    }
    return $default
}

proc merge::number {value} {
    set text [format %.6g $value]
    if {[string first . $text] >= 0 && [string first e $text] < 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

# the merged lines of a netlist given as text
proc merge::netlist {text} {
    set lines {}
    foreach raw [split $text \n] {
        if {[string match +* $raw] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $raw 1 end]"
        } else {
            lappend lines $raw
        }
    }

    set out {}
    set groups [dict create]
    set order {}
    set count 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set model [lindex $words 5]
        if {![string match -nocase x* [lindex $words 0]] || ![regexp {fet_01v8$} $model]} {
            if {[string tolower [lindex $words 0]] eq ".ends"} {
                lappend out {*}[merge::flush $groups $order]
                set groups [dict create]
                set order {}
            }
            lappend out $line
            continue
        }
        incr count
        lassign [lrange $words 1 4] drain gate source bulk
        set params [lrange $words 6 end]
        set w [merge::parameter $params w ""]
        set l [merge::parameter $params l ""]
        if {$w eq "" || $l eq ""} {
            error "merge: no w or l in '$line'"
        }
        set m [merge::parameter $params m 1]
        set ends [lsort [list $drain $source]]
        set key [list {*}$ends $gate $bulk $model $w $l]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create name [lindex $words 0] m 0 \
                area [dict create] perimeter [dict create]]
        }
        set group [dict get $groups $key]
        dict incr group m $m
        foreach {net area perimeter} [list $drain ad pd $source as ps] {
            set a [expr {$m * [merge::parameter $params $area 0]}]
            set p [expr {$m * [merge::parameter $params $perimeter 0]}]
            set areas [dict get $group area]
            set perimeters [dict get $group perimeter]
            dict set areas $net [expr {([dict exists $areas $net] ? [dict get $areas $net] : 0) + $a}]
            dict set perimeters $net [expr {([dict exists $perimeters $net] ? [dict get $perimeters $net] : 0) + $p}]
            dict set group area $areas
            dict set group perimeter $perimeters
        }
        dict set groups $key $group
    }
    if {$count == 0} {
        error "merge: no transistor in the netlist"
    }
    if {[llength $order] > 0} {
        error "merge: transistors after the last .ends"
    }
    return $out
}

# one device for each group of fingers
proc merge::flush {groups order} {
    set out {}
    foreach key $order {
        lassign $key first second gate bulk model w l
        set group [dict get $groups $key]
        set m [dict get $group m]
        set areas [dict get $group area]
        set perimeters [dict get $group perimeter]
        if {$first eq $second} {
            set share [expr {[dict get $areas $first] / (2.0 * $m)}]
            set edge [expr {[dict get $perimeters $first] / (2.0 * $m)}]
            set ad $share
            set as $share
            set pd $edge
            set ps $edge
        } else {
            set ad [expr {[dict get $areas $first] / $m}]
            set as [expr {[dict get $areas $second] / $m}]
            set pd [expr {[dict get $perimeters $first] / $m}]
            set ps [expr {[dict get $perimeters $second] / $m}]
        }
        set line "[dict get $group name] $first $gate $second $bulk $model"
        append line " ad=[merge::number $ad] pd=[merge::number $pd] as=[merge::number $as] ps=[merge::number $ps]"
        append line " w=[merge::number $w] l=[merge::number $l]"
        if {$m != 1} {
            append line " m=[merge::number $m]"
        }
        lappend out $line
    }
    return $out
}

if {[info exists ::merge_library]} {
    return
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh layout/merge.tcl EXTRACTED.spice MERGED.spice"
    exit 2
}
lassign $argv source target
if {![file readable $source]} {
    puts stderr "merge: cannot read $source"
    exit 1
}
set channel [open $source r]
set text [read $channel]
close $channel
if {[catch {merge::netlist $text} lines]} {
    puts stderr $lines
    exit 1
}
set channel [open $target w]
puts -nonewline $channel [join $lines \n]
close $channel
