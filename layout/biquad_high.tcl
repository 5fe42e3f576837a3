namespace eval caps {
    # unit capacitor, w = l
    variable w 3.17

    # pair frame: plates 0.4 apart inside a mirrored pair, 1.2 apart across a pair boundary, so
    # every m3 that is not a plate keeps 1.34 um from a mim cap (capm.11)
    variable inner 0.2
    variable outer 0.6
    variable bridge 0.8
    variable jumper_gap 0.24
    variable jumper 0.4
    variable tab_bottom -1.6
    variable row_gap 0.3

    # bottom plate routing under the array rows
    variable rail_top -1.2
    variable track 0.28
    variable track_space 0.8
    variable track_top -1.9
    variable tracks 9
    variable stub 0.3

    # periphery
    variable shield 0.2
    variable line 0.3
    variable pitch 1.4
    variable rail 1.2
    variable bit_order {1 5 4 3 2 0}

    # x of everything drawn through caps::r, mirrored about flip_axis when flip is set, then shifted
    variable flip 0
    variable flip_axis 0.0
    variable shift 0.0
    variable geometry {}
    variable home bqh_caps
}

# geometry

proc caps::plate_width {} {
    variable w
    return [expr {$w + 1.86}]
}

proc caps::plate_height {} {
    variable w
    return [expr {$w + 0.4}]
}

proc caps::cell_width {} {
    variable inner
    variable outer
    return [expr {$outer + [plate_width] + $inner}]
}

proc caps::jumper_top {} {
    variable jumper_gap
    variable jumper
    return [expr {[plate_height] + $jumper_gap + $jumper}]
}

proc caps::channel_bottom {} {
    variable track_top
    variable track
    variable track_space
    variable tracks
    return [expr {$track_top - $tracks * $track - ($tracks - 1) * $track_space}]
}

# top edge of track k below a plate bottom, k = 0 is the top shield
proc caps::track_y {k} {
    variable track_top
    variable track
    variable track_space
    return [expr {$track_top - $k * ($track + $track_space)}]
}

# drawing primitives

proc caps::fx {x} {
    variable flip
    variable flip_axis
    variable shift
    if {$flip} {
        return [expr {$flip_axis - $x + $shift}]
    }
    return [expr {$x + $shift}]
}

proc caps::r {layer x1 y1 x2 y2} {
    set a [fx $x1]
    set b [fx $x2]
    if {$a > $b} {
        set t $a
        set a $b
        set b $t
    }
    if {$y1 > $y2} {
        set t $y1
        set y1 $y2
        set y2 $t
    }
    box values $a $y1 $b $y2
    paint $layer
}

# square contact centred on x y, with both metals 0.06 um larger all round
proc caps::via {kind x y} {
    switch $kind {
        mcon {set size 0.17; set low li; set high m1}
        via1 {set size 0.26; set low m1; set high m2}
        via2 {set size 0.28; set low m2; set high m3}
        via3 {set size 0.32; set low m3; set high m4}
    }
    set h [expr {$size / 2.0}]
    set g [expr {$h + 0.06}]
    r $low [expr {$x - $g}] [expr {$y - $g}] [expr {$x + $g}] [expr {$y + $g}]
    r $high [expr {$x - $g}] [expr {$y - $g}] [expr {$x + $g}] [expr {$y + $g}]
    r $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# stacked vias between two metals
proc caps::stack {x y {from m1} {to m3}} {
    set order {m1 m2 m3 m4}
    set kinds {via1 via2 via3}
    set i [lsearch $order $from]
    set j [lsearch $order $to]
    for {set k $i} {$k < $j} {incr k} {
        via [lindex $kinds $k] $x $y
    }
}

proc caps::pin {name layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    magic::label $name c $layer
}

proc caps::mim {x y} {
    variable w
    box values $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc w $w l $w
}

# open a cell and empty it, paint and instances
proc caps::clean {cell} {
    load $cell
    select top cell
    erase
    foreach instance [cellname list childinst $cell] {
        select cell $instance
        delete
    }
}

# place a cell with its bounding box corner at x y, flipped about a vertical axis if asked
proc caps::place {cell x y mirrored} {
    box values $x $y $x $y
    if {$mirrored} {
        getcell $cell h
    } else {
        getcell $cell
    }
}

# cells

proc draw_capunit {} {
    units microns
    set w $caps::w
    set x0 $caps::outer
    set width [caps::cell_width]
    set height [caps::plate_height]
    set middle [expr {$height / 2.0}]
    set contact_right [expr {$x0 + $w + 0.005}]
    set contact_top [expr {$w + 0.005}]
    set jumper_bottom [expr {$height + $caps::jumper_gap}]
    set jumper_top [caps::jumper_top]
    set half [expr {$caps::bridge / 2.0}]
    set plate_right [expr {$x0 + [caps::plate_width]}]

    caps::clean capunit
    caps::mim $x0 0

    # top plate, half bridge left, riser and half jumper right
    caps::r m4 0 [expr {$middle - $half}] [expr {$x0 + 0.5}] [expr {$middle + $half}]
    caps::r m4 [expr {$contact_right - 0.5}] [expr {$contact_top - 0.1}] $contact_right $jumper_top
    caps::r m4 [expr {$contact_right - 0.5}] $jumper_bottom $width $jumper_top

    # bottom plate tab, joined by the row rail below
    caps::r m3 [expr {$plate_right - 0.3}] $caps::tab_bottom $plate_right 0.1

    set ports [list top m4 0 [expr {$middle - $half}] 0.3 [expr {$middle + $half}] \
        bottom m3 [expr {$plate_right - 0.3}] $caps::tab_bottom $plate_right [expr {$caps::tab_bottom + 0.4}]]
    set index 1
    foreach {name layer x1 y1 x2 y2} $ports {
        caps::pin $name $layer $x1 $y1 $x2 $y2
        port make $index
        incr index
        puts [format "port %-6s %s %.3f %.3f %.3f %.3f" $name $layer $x1 $y1 $x2 $y2]
    }
}

# a unit with both plates joined, for the ring and the spare slots
proc caps::draw_dummy {} {
    variable w
    set width [plate_width]
    set middle [expr {[plate_height] / 2.0}]
    clean capdummy
    mim 0 0
    r m4 [expr {$w - 0.1}] [expr {$middle - 0.3}] [expr {$width - 0.4}] [expr {$middle + 0.3}]
}

# grid plan

# banks: top plate net, fixed bottom plate net, integrator
proc caps::banks {} {
    return {
        1p {k k1p vg vg1n side 1}
        1n {k k1n vg vg1p side 1}
        2p {k k2p vg vg2n side 2}
        2n {k k2n vg vg2p side 2}
    }
}

# rows from the top: bank, fixed or array, upper or lower half
proc caps::rows {} {
    return {
        {2p fixed upper} {1p fixed upper} {2n fixed upper} {1n fixed upper}
        {2p array upper} {2n array upper} {1n array upper} {1p array upper}
        {1p array lower} {1n array lower} {2n array lower} {2p array lower}
        {1n fixed lower} {2n fixed lower} {1p fixed lower} {2p fixed lower}
    }
}

proc caps::repeat {item count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result $item
    }
    return $result
}

# unit contents from the switch side of a row; d is a dummy, v a fixed unit, a digit an array bit.
# each lower row is the point mirror of its upper row, except that the pair of bit 1 becomes
# a dummy and bit 0
proc caps::contents {kind half} {
    if {$kind eq "fixed"} {
        if {$half eq "upper"} {
            return [concat {d d} [repeat v 30]]
        }
        return [concat [repeat v 29] {d d d}]
    }
    if {$half eq "upper"} {
        return [concat [repeat 5 16] {1 1 2 2} [repeat 3 4] [repeat 4 8]]
    }
    return [concat [repeat 4 8] [repeat 3 4] {2 2 d 0} [repeat 5 16]]
}

# runs of equal contents, from the switch side: {label first last}
proc caps::runs {contents} {
    set runs {}
    set start -1
    set previous ""
    set i 0
    foreach item [concat $contents end] {
        if {$item ne $previous} {
            if {$start >= 0 && $previous ne "d"} {
                lappend runs [list $previous $start [expr {$i - 1}]]
            }
            set start $i
            set previous $item
        }
        incr i
    }
    return $runs
}

# frame x of a unit slot, left edge of its plate, and its tab
proc caps::slot_x {i} {
    return [expr {$i * [cell_width]}]
}

proc caps::plate_left {i} {
    variable inner
    variable outer
    if {$i % 2} {
        return [expr {[slot_x $i] + $inner}]
    }
    return [expr {[slot_x $i] + $outer}]
}

proc caps::plate_right {i} {
    return [expr {[plate_left $i] + [plate_width]}]
}

proc caps::tab_x {i} {
    if {$i % 2} {
        return [expr {[plate_left $i] + 0.15}]
    }
    return [expr {[plate_right $i] - 0.15}]
}

# vertical extent of a row below and above its plate bottom
proc caps::row_below {kind} {
    variable row_gap
    variable tab_bottom
    if {$kind eq "array"} {
        return [expr {$row_gap - [channel_bottom]}]
    }
    return [expr {$row_gap - $tab_bottom}]
}

proc caps::row_above {} {
    variable row_gap
    return [expr {[jumper_top] + $row_gap}]
}

# grid drawing, in the frame of the row's switch side

proc caps::place_slot {i y cell} {
    variable flip
    variable tab_bottom
    set mirrored [expr {($i % 2) ^ $flip}]
    if {$cell eq "capunit"} {
        set a [fx [slot_x $i]]
        set b [fx [slot_x [expr {$i + 1}]]]
        place capunit [expr {min($a, $b)}] [expr {$y + $tab_bottom}] $mirrored
    } else {
        set a [fx [plate_left $i]]
        set b [fx [plate_right $i]]
        place capdummy [expr {min($a, $b)}] $y $mirrored
    }
}

# ring line in m1, through the vias of the ring slots
proc caps::ring_x {} {
    return [expr {[plate_left -1] + 0.95}]
}

proc caps::ring_slot {i y} {
    place_slot $i $y capdummy
    set x [expr {$i < 0 ? [ring_x] : [slot_x 33] - ([ring_x] - [slot_x -1])}]
    set middle [expr {$y + [plate_height] / 2.0}]
    stack $x $middle m1 m3
}

proc caps::fill {i j y} {
    set middle [expr {$y + [plate_height] / 2.0}]
    r m3 [plate_right $i] [expr {$middle - 0.5}] [plate_left $j] [expr {$middle + 0.5}]
}

# one row; returns what leaves it at the switch side, {net layer y} at the centre of each wire
proc caps::draw_row {y bank kind half} {
    variable jumper_gap
    variable rail_top
    variable tab_bottom
    variable track
    variable stub
    variable w
    variable outer
    set contents [contents $kind $half]
    set info [dict get [banks] $bank]
    set height [plate_height]
    set middle [expr {$y + $height / 2.0}]
    set jumper_bottom [expr {$y + $height + $jumper_gap}]
    set jumper_top [expr {$y + [jumper_top]}]

    # units, dummies and the ring slots
    ring_slot -1 $y
    ring_slot 32 $y
    set i 0
    foreach item $contents {
        place_slot $i $y [expr {$item eq "d" ? "capdummy" : "capunit"}]
        incr i
    }
    set slots [concat d $contents d]
    for {set i -1} {$i < 32} {incr i} {
        if {[lindex $slots [expr {$i + 1}]] eq "d" && [lindex $slots [expr {$i + 2}]] eq "d"} {
            fill $i [expr {$i + 1}] $y
        }
    }

    # top plates leave at the first unit
    set first [lindex [lindex [runs $contents] 0] 1]
    set riser [expr {[slot_x $first] + $outer + $w + 0.005}]
    r m4 [slot_x -1] $jumper_bottom $riser $jumper_top

    set exits [list [list [dict get $info k] m4 [expr {($jumper_bottom + $jumper_top) / 2.0}]]]
    set runs [runs $contents]
    set lane 0
    foreach run $runs {
        lassign $run item first last
        set net [expr {$item eq "v" ? [dict get $info vg] : "$bank.$item"}]
        set left [plate_left $first]
        if {$lane == 0} {
            set left [slot_x -1]
        }
        r m3 $left [expr {$y + $tab_bottom}] [plate_right $last] [expr {$y + $rail_top}]
        if {$lane == 0} {
            lappend exits [list $net m3 [expr {$y + ($tab_bottom + $rail_top) / 2.0}]]
        } else {
            set k [expr {2 * $lane - 1}]
            set top [expr {$y + [track_y $k]}]
            set x [tab_x $first]
            set half_stub [expr {$stub / 2.0}]
            r m3 [expr {$x - $half_stub}] [expr {$y + $rail_top}] [expr {$x + $half_stub}] [expr {$top - $track - 0.03}]
            r m2 [slot_x -1] [expr {$top - $track}] [expr {$x + 0.2}] $top
            via via2 $x [expr {$top - $track / 2.0}]
            lappend exits [list $net m2 [expr {$top - $track / 2.0}]]
        }
        incr lane
    }
    if {$kind ne "array"} {
        return $exits
    }

    # shields of the lanes, tied to the ring lines
    set right_ring [expr {[slot_x 33] - ([ring_x] - [slot_x -1])}]
    for {set k 0} {$k < $caps::tracks} {incr k 2} {
        set top [expr {$y + [track_y $k]}]
        r m2 [expr {[ring_x] - 0.2}] [expr {$top - $track}] [expr {$right_ring + 0.2}] $top
        via via1 [ring_x] [expr {$top - $track / 2.0}]
        via via1 $right_ring [expr {$top - $track / 2.0}]
    }
    set shield_top [expr {$y + [track_y 0]}]

    # ties for lone dummies
    for {set i 1} {$i < 31} {incr i} {
        if {[lindex $contents $i] ne "d"} {
            continue
        }
        set x [tab_x $i]
        r m3 [expr {$x - 0.15}] [expr {$shield_top - $track / 2.0}] [expr {$x + 0.15}] [expr {$y + 0.1}]
        via via2 $x [expr {$shield_top - $track / 2.0}]

        # top plates skip the dummy through the jumper row
        set edge [slot_x $i]
        r m4 [expr {$edge - 0.45}] [expr {$middle - $caps::bridge / 2.0}] [expr {$edge + 0.45}] $jumper_top
        r m4 [expr {$edge - 0.45}] $jumper_bottom [expr {[slot_x [expr {$i + 1}]] + 0.1}] $jumper_top
    }
    return $exits
}

proc caps::draw_ring_row {y} {
    ring_slot -1 $y
    ring_slot 32 $y
    for {set i 0} {$i < 32} {incr i} {
        place_slot $i $y capdummy
    }
    for {set i -1} {$i < 32} {incr i} {
        r m3 [plate_right $i] $y [plate_left [expr {$i + 1}]] [expr {$y + [plate_height]}]
    }
}

# the whole grid with its ring; y0 is the bottom of the lower ring; returns the exits of both sides
proc caps::grid {y0} {
    variable flip
    variable flip_axis
    variable row_gap
    variable geometry
    set flip_axis [slot_x 32]
    set flip 0
    set height [plate_height]

    # the lowest row's rail keeps 1.34 um from the mim caps of the ring (capm.11)
    set y [expr {$y0 + $row_gap}]
    draw_ring_row $y
    set bottom $y
    set y [expr {$y + $height + 1.2}]

    set rows [lreverse [rows]]
    set index 15
    set exits {1 {} 2 {}}
    foreach row $rows {
        lassign $row bank kind half
        set side [dict get [dict get [banks] $bank] side]
        set flip [expr {$side == 2}]
        set plate [expr {$y + [row_below $kind]}]
        dict set geometry row$index $plate
        set found [draw_row $plate $bank $kind $half]
        dict lappend exits $side {*}$found
        set y [expr {$plate + [row_above]}]
        incr index -1
    }
    set flip 0
    draw_ring_row [expr {$y + $row_gap}]
    set top [expr {$y + $row_gap + $height}]

    # ring lines
    foreach x [list [ring_x] [expr {[slot_x 33] - ([ring_x] - [slot_x -1])}]] {
        r m1 [expr {$x - 0.2}] [expr {$bottom + $height / 2.0 - 0.2}] [expr {$x + 0.2}] [expr {$top - $height / 2.0 + 0.2}]
    }
    dict set geometry grid_bottom $bottom
    dict set geometry grid_top $top
    return $exits
}

# periphery of one side, in the frame where the grid lies to the right

# switch sizes: finger width and count of bit i, from the schematic's w = 2^(i+1)
proc caps::switch_size {bit} {
    if {$bit == 0} {
        return {2 1}
    }
    return [list 4 [expr {1 << ($bit - 1)}]]
}

# size of a generated device and the offset of its centre from where it was placed,
# measured once in a scratch cell
proc caps::measure {key device args} {
    variable geometry
    if {[dict exists $geometry $key]} {
        return [dict get $geometry $key]
    }
    load caps_probe
    box values 0 0 0 0
    magic::gencell sky130::$device probe_$key {*}$args
    select cell probe_$key
    lassign [box values] x1 y1 x2 y2
    load $::caps::home
    set result [list [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    dict set geometry $key $result
    return $result
}

# contacts cover only the middle fifth of each finger, so source and drain metal face each
# other over 0.8 um instead of the whole finger, which Magic extracts as 0.6 fF a finger;
# each side is then carried to its strap in m1 at opposite ends
proc caps::switch_args {bit} {
    lassign [switch_size $bit] width fingers
    return [list w $width l 0.15 nf $fingers diffcov 20 viasrc 10 viadrn 10]
}

proc caps::switch_box {bit} {
    return [measure switch$bit sky130_fd_pr__nfet_01v8 {*}[switch_args $bit]]
}

# place a generated device centred on frame x y
proc caps::device {name key device x y args} {
    lassign [measure $key $device {*}$args] size_x size_y offset_x offset_y
    box values [expr {[fx $x] - $offset_x}] [expr {$y - $offset_y}] [expr {[fx $x] - $offset_x}] [expr {$y - $offset_y}]
    magic::gencell sky130::$device $name {*}$args
}

# a switch centred on frame x y, gates brought out on the left (-1) or right (1) side;
# returns the drain strap, the source strap, the gate and the body tap as {x1 x2 y}
proc caps::transistor {name bit x y side} {
    lassign [switch_size $bit] width fingers
    lassign [switch_box $bit] size_x size_y
    device $name switch$bit sky130_fd_pr__nfet_01v8 $x $y {*}[switch_args $bit]

    set half [expr {$width / 2.0}]
    set first [expr {$x - $fingers * 0.24}]
    set last [expr {$x + $fingers * 0.24}]

    # sources on even strips below, drains on odd strips above
    set source_y [expr {$y - $half + 0.5}]
    set drain_y [expr {$y + $half - 0.5}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set strip [expr {$first + $k * 0.48}]
        set end [expr {$k % 2 ? $drain_y : $source_y}]
        r m1 [expr {$strip - 0.115}] $y [expr {$strip + 0.115}] $end
        via via1 $strip $end
    }
    set drains [expr {$fingers == 1 ? $last : $last - 0.48}]
    r m2 [expr {$first - 0.19}] [expr {$source_y - 0.19}] [expr {$last + 0.19}] [expr {$source_y + 0.19}]
    r m2 [expr {$first + 0.29}] [expr {$drain_y - 0.19}] [expr {$drains + 0.19}] [expr {$drain_y + 0.19}]

    # gates joined above and below the fingers, and down one side
    set top [expr {$y + $half + 0.16}]
    set bottom [expr {$y - $half - 0.16}]
    set outside [expr {$x + $side * ($size_x / 2.0 + 0.25)}]
    set edge [expr {$x + $side * ($size_x / 2.0 + 0.55)}]
    set inside [expr {$x - $side * ($fingers * 0.24 - 0.1)}]
    r m1 $inside $top $edge [expr {$top + 0.23}]
    r m1 $inside [expr {$bottom - 0.23}] $edge $bottom
    r m1 $outside [expr {$bottom - 0.23}] $edge [expr {$top + 0.23}]

    # body tap on the guard ring
    set tap [expr {$y + $size_y / 2.0 - 0.265}]
    r li [expr {$x - 0.4}] [expr {$tap - 0.085}] [expr {$x + 0.4}] [expr {$tap + 0.085}]
    via mcon $x $tap
    return [list [list [expr {$first + 0.29}] [expr {$drains + 0.19}] $drain_y] \
        [list [expr {$first - 0.19}] [expr {$last + 0.19}] $source_y] \
        [list $outside $edge $y] [list [expr {$x - 0.145}] [expr {$x + 0.145}] $tap]]
}

# a port box in the cell's own coordinates
proc caps::physical {name layer x1 y1 x2 y2} {
    set a [fx $x1]
    set b [fx $x2]
    return [list $name $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2]
}

proc caps::span {values} {
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# route and switch one integrator's banks; the grid's ring column starts at slot -1 to the right
# exits: {net layer y} from the rows; low and high: the vss rails; lines: top of the m1 vss lines,
# below the b bus; returns the ports {name layer x1 y1 x2 y2}
proc caps::side {exits low high lines} {
    variable pitch
    variable line
    variable shield
    variable bit_order
    variable geometry
    set edge [slot_x -1]
    set half_line [expr {$line / 2.0}]

    # what the rows bring out
    set plates {}
    set tops {}
    set grounds {}
    foreach exit $exits {
        lassign $exit net layer y
        if {$layer eq "m4"} {
            dict lappend tops $net $y
        } elseif {[string match vg* $net]} {
            dict lappend grounds $net $y
        } else {
            dict lappend plates $net [list $layer $y]
        }
    }
    set all {}
    dict for {net list} $plates {
        foreach terminal $list {
            lappend all [lindex $terminal 1]
        }
    }
    lassign [span $all] plate_low plate_high

    # the inner bank's plates span less
    set banks {}
    foreach net [dict keys $plates] {
        set bank [lindex [split $net .] 0]
        set ys {}
        foreach terminal [dict get $plates $net] {
            lappend ys [lindex $terminal 1]
        }
        lassign [span $ys] a b
        if {![dict exists $banks $bank] || [dict get $banks $bank] < $b - $a} {
            dict set banks $bank [expr {$b - $a}]
        }
    }
    set order [lsort -real -stride 2 -index 1 $banks]
    set inner [lindex $order 0]
    set outer [lindex $order 2]
    set vg_of [dict create]
    dict for {bank info} [banks] {
        dict set vg_of $bank [dict get $info vg]
    }

    # switches in one column, the two banks' switches of a bit one above the other. each is
    # lowered until its m3 routes clear the plate wires, the rails and the top plate exits, so
    # that no route runs along a wire of its own integrator
    set clear {}
    foreach value $all {
        lappend clear $value 0.55
    }
    dict for {net ys} $tops {
        foreach value $ys {
            lappend clear $value 1.2
        }
    }
    dict for {net ys} $grounds {
        foreach value $ys {
            lappend clear $value 0.8
        }
    }
    set middle [expr {($plate_low + $plate_high) / 2.0}]
    set height 0.0
    foreach bit $bit_order {
        set height [expr {$height + 2 * ([lindex [switch_box $bit] 1] + 0.9)}]
    }
    set drains {}
    set places {}
    set cy [expr {$middle + $height / 2.0}]
    set previous 0.0
    foreach bit $bit_order {
        set size_y [lindex [switch_box $bit] 1]
        set reach [expr {[lindex [switch_size $bit] 0] / 2.0 - 0.5}]
        foreach bank [list $inner $outer] {
            set cy [expr {$cy - $previous / 2.0 - $size_y / 2.0 - 0.9}]
            for {set step 0} {$step < 400} {incr step} {
                set ok 1
                foreach y [list [expr {$cy + $reach}] [expr {$cy - $reach}]] {
                    foreach {value margin} $clear {
                        if {abs($value - $y) < $margin} {
                            set ok 0
                        }
                    }
                }
                if {$ok} {
                    break
                }
                set cy [expr {$cy - 0.05}]
            }
            if {!$ok} {
                error "no place for the switch of $bank.$bit clears the routes"
            }
            lappend places [list $bank $bit $cy]
            dict set drains $bank.$bit [expr {$cy + $reach}]
            set previous $size_y
        }
    }

    # plate joins, innermost span first, with vss lines between them
    set spans {}
    dict for {net list} $plates {
        set ys [list [dict get $drains $net]]
        foreach terminal $list {
            lappend ys [lindex $terminal 1]
        }
        lassign [span $ys] a b
        lappend spans [list $net $a $b [expr {$b - $a}]]
    }
    set spans [lsort -real -index 3 $spans]
    set x0 [expr {$edge - 1.2}]
    set column {}
    set j 0
    foreach item $spans {
        lassign $item net a b
        set x [expr {$x0 - ($j + 0.5) * $pitch}]
        dict set column $net $x
        r m1 [expr {$x - $half_line}] [expr {$a - 0.2}] [expr {$x + $half_line}] [expr {$b + 0.2}]
        foreach terminal [dict get $plates $net] {
            lassign $terminal layer y
            if {$layer eq "m3"} {
                set bend [expr {$edge - 0.4}]
                r m3 $bend [expr {$y - 0.2}] $edge [expr {$y + 0.2}]
                via via2 $bend $y
                r m2 $x [expr {$y - 0.14}] $bend [expr {$y + 0.14}]
            } else {
                r m2 $x [expr {$y - 0.14}] $edge [expr {$y + 0.14}]
            }
            via via1 $x $y
        }
        incr j
    }
    set x_shields {}
    for {set m 0} {$m <= $j} {incr m} {
        set x [expr {$x0 - $m * $pitch}]
        lappend x_shields $x
        r m1 [expr {$x - $shield / 2.0}] $low [expr {$x + $shield / 2.0}] $lines
    }
    set nest_edge [expr {$x0 - $j * $pitch - $shield / 2.0}]

    # switch column, b lines to its left, then the virtual grounds
    set widest [lindex [switch_box 5] 0]
    set x_switch [expr {$nest_edge - 1.5 - $widest / 2.0}]
    set channel [expr {$x_switch - $widest / 2.0 - 1.4}]
    set x_ground [expr {$channel - 5 * 0.8 - 1.2}]
    set ground_inner $x_ground
    set sources {}
    set gate_rows {}
    foreach place $places {
        lassign $place bank bit cy
        set b_x [expr {$channel - $bit * 0.8}]
        lassign [transistor x$bank$bit $bit $x_switch $cy -1] drain source gate body

        # drain straight to its join, source out to the left
        set net $bank.$bit
        set y [dict get $drains $net]
        set x [expr {[lindex $drain 1] - 0.2}]
        via via2 $x [lindex $drain 2]
        r m3 $x [expr {$y - 0.2}] [dict get $column $net] [expr {$y + 0.2}]
        stack [dict get $column $net] $y m1 m3
        set x [expr {[lindex $source 0] + 0.2}]
        via via2 $x [lindex $source 2]
        lappend sources [list [dict get $vg_of $bank] $x [lindex $source 2]]

        # gate to its b line, body to the nest's last vss line
        r m1 $b_x [expr {$cy - 0.15}] [lindex $gate 0] [expr {$cy + 0.15}]
        via via1 $b_x $cy
        dict lappend gate_rows $bit $b_x $cy
        set tap [lindex $body 2]
        r m1 [lindex $body 0] [expr {$tap - 0.15}] [lindex $x_shields end] [expr {$tap + 0.15}]
    }
    dict for {bit list} $gate_rows {
        lassign $list b_x a b_x b
        dict set gate_rows $bit [list $b_x [expr {min($a, $b)}]]
    }
    dict set geometry gates[expr {$caps::flip + 1}] $gate_rows

    # virtual grounds: fixed rails and switch sources
    set grounds_x {}
    set spans {}
    dict for {net ys} $grounds {
        lassign [span $ys] a b
        lappend spans [list $net $a $b [expr {$b - $a}]]
    }
    set spans [lsort -real -index 3 $spans]
    set ports {}
    set bottom_of {}
    set k 0
    foreach item $spans {
        lassign $item net a b
        set x [expr {$x_ground - $k * $pitch}]
        dict set grounds_x $net $x
        r m3 [expr {$x - 0.2}] [expr {$a - 0.2}] [expr {$x + 0.2}] $high
        foreach y [dict get $grounds $net] {
            if {$k == 0 || $y < [dict get $bottom_of $ground_inner]} {
                r m3 $x [expr {$y - 0.2}] $edge [expr {$y + 0.2}]
            } else {
                # under the inner virtual ground, which runs up to its port
                set under [expr {$ground_inner + 0.7}]
                r m3 $under [expr {$y - 0.2}] $edge [expr {$y + 0.2}]
                via via2 $under $y
                r m2 $x [expr {$y - 0.2}] $under [expr {$y + 0.2}]
                via via2 $x $y
            }
        }
        dict set bottom_of $x [expr {$a - 0.2}]
        lappend ports [physical $net m3 [expr {$x - 0.2}] [expr {$high - 1.0}] [expr {$x + 0.2}] $high]
        incr k
    }
    foreach source $sources {
        lassign $source net x y
        set target [dict get $grounds_x $net]
        if {$target == $ground_inner} {
            r m3 $target [expr {$y - 0.2}] $x [expr {$y + 0.2}]
        } else {
            set under [expr {$ground_inner + 0.7}]
            r m3 $under [expr {$y - 0.2}] $x [expr {$y + 0.2}]
            via via2 $under $y
            r m2 $target [expr {$y - 0.2}] $under [expr {$y + 0.2}]
            via via2 $target $y
        }
    }

    # shield between virtual grounds and top plates
    set x [expr {$x_ground - $k * $pitch}]
    r m3 [expr {$x - 0.2}] [expr {$low - 0.6}] [expr {$x + 0.2}] [expr {$high + 0.6}]
    stack $x [expr {$low - 0.4}] m1 m3
    stack $x [expr {$high + 0.4}] m1 m3
    set x_top [expr {$x - $pitch}]

    # top plates, rows to their join
    set spans {}
    dict for {net ys} $tops {
        lassign [span $ys] a b
        lappend spans [list $net $a $b [expr {$b - $a}]]
    }
    set spans [lsort -real -index 3 $spans]
    set k 0
    set tops_x {}
    foreach item $spans {
        lassign $item net a b
        set x [expr {$x_top - $k * $pitch}]
        dict set tops_x $net $x
        r m3 [expr {$x - 0.2}] [expr {$a - 0.2}] [expr {$x + 0.2}] [expr {$b + 0.2}]
        foreach y [dict get $tops $net] {
            r m4 $x [expr {$y - 0.2}] $edge [expr {$y + 0.2}]
            via via3 $x $y
        }
        incr k
    }
    dict set geometry tops[expr {$caps::flip + 1}] $tops_x
    dict set geometry left[expr {$caps::flip + 1}] [expr {$x_top - $k * $pitch}]
    dict set geometry middle $middle
    return $ports
}

# lead resistors left of the top plate joins, and the vss line at the outer edge;
# returns the output ports and the frame x of the block's outer edge
proc caps::leads {low high} {
    variable geometry
    variable pitch
    set side [expr {$caps::flip + 1}]
    set tops [dict get $geometry tops$side]
    set left [dict get $geometry left$side]
    set middle [dict get $geometry middle]
    lassign [measure lead sky130_fd_pr__res_high_po_2p85 l 1.6] size_x size_y
    set x [expr {$left - 0.6 - $size_x / 2.0}]
    set x_vss [expr {$x - $size_x / 2.0 - 1.0}]
    set outer [expr {$x_vss - 1.0}]
    set outputs {k1p outn k1n outp k2p o2p k2n o2n}
    set ports {}
    set offset 5.0
    dict for {net x_top} $tops {
        set y [expr {$middle + $offset}]
        device r$net lead sky130_fd_pr__res_high_po_2p85 $x $y l 1.6

        # top terminal to the top plate join, bottom terminal out to the edge
        set pad [expr {$y + 1.8}]
        stack $x $pad m1 m2
        r m2 $x [expr {$pad - 0.2}] $x_top [expr {$pad + 0.2}]
        via via2 $x_top $pad
        set pad [expr {$y - 1.8}]
        stack $x $pad m1 m3
        r m3 $outer [expr {$pad - 0.2}] $x [expr {$pad + 0.2}]
        lappend ports [physical [dict get $outputs $net] m3 $outer [expr {$pad - 0.2}] [expr {$outer + 0.4}] [expr {$pad + 0.2}]]

        # guard ring to vss
        set ring [expr {$y - 3.445}]
        r li [expr {$x - 1.2}] [expr {$ring - 0.085}] [expr {$x + 1.2}] [expr {$ring + 0.085}]
        via mcon [expr {$x - 0.8}] $ring
        r m1 $x_vss [expr {$ring - 0.145}] [expr {$x - 0.8}] [expr {$ring + 0.145}]
        set offset [expr {-$offset}]
    }
    r m1 [expr {$x_vss - 0.3}] $low [expr {$x_vss + 0.3}] $high
    return [list $ports $outer]
}

# the cell is drawn once to find its left edge, then again moved to the origin
proc draw_caps {} {
    units microns
    draw_capunit
    caps::draw_dummy
    set caps::shift 0.0
    caps::draw_block
    select top cell
    set caps::shift [expr {-[lindex [box values] 0]}]
    caps::draw_block 1
    cellname delete caps_probe
    load bqh_caps
}

proc caps::draw_block {{report 0}} {
    set ::caps::geometry {}
    set ::caps::flip 0
    caps::clean bqh_caps

    # bottom vss rail, grid, then the b bus and the top vss rail
    set rail $::caps::rail
    set grid_y [expr {$rail + 0.5}]
    set exits [caps::grid $grid_y]
    set grid_top [dict get $::caps::geometry grid_top]
    set lines [expr {$grid_top + 0.5}]
    set bus [expr {$grid_top + 1.2}]
    set top [expr {$bus + 6 * 0.8 + 0.6 + $rail}]

    set ports {}
    set edges {}
    foreach side {1 2} {
        set ::caps::flip [expr {$side == 2}]
        lappend ports {*}[caps::side [dict get $exits $side] $rail [expr {$top - $rail}] $lines]
        lassign [caps::leads $rail [expr {$top - $rail}]] found edge
        lappend ports {*}$found
        lappend edges [caps::fx $edge]
    }
    set ::caps::flip 0
    lassign [lsort -real $edges] left right
    set left [expr {$left - $::caps::shift}]
    set right [expr {$right - $::caps::shift}]

    # ring lines down to the bottom rail
    set height [caps::plate_height]
    foreach x [list [caps::ring_x] [expr {[caps::slot_x 33] - ([caps::ring_x] - [caps::slot_x -1])}]] {
        caps::r m1 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$grid_y + $::caps::row_gap + $height / 2.0}]
    }

    # rails
    caps::r m1 $left 0 $right $rail
    caps::r m2 $left 0 $right $rail
    foreach x [list [expr {$left + 0.5}] [expr {$right - 0.5}]] {
        caps::via via1 $x [expr {$rail / 2.0}]
    }
    caps::r m1 $left [expr {$top - $rail}] $right $top
    lappend ports [caps::physical vss m2 $left 0 [expr {$left + 1.0}] $rail]

    # b bus: one m1 line a bit, m2 from each switch row up to it and on to the top edge
    set centre [expr {($left + $right) / 2.0}]
    foreach bit {0 1 2 3 4 5} {
        set y [expr {$bus + $bit * 0.8}]
        set xs {}
        foreach side {1 2} {
            set ::caps::flip [expr {$side == 2}]
            lassign [dict get [dict get $::caps::geometry gates$side] $bit] x cy
            caps::r m2 [expr {$x - 0.15}] [expr {$cy - 0.2}] [expr {$x + 0.15}] $y
            caps::via via1 $x $y
            lappend xs [expr {[caps::fx $x] - $::caps::shift}]
        }
        set ::caps::flip 0
        lassign [lsort -real $xs] a b
        caps::r m1 [expr {$a - 0.2}] [expr {$y - 0.15}] [expr {$b + 0.2}] [expr {$y + 0.15}]
        set x [expr {$centre + ($bit - 2.5) * 2.0}]
        caps::via via1 $x $y
        caps::r m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $top
        lappend ports [caps::physical b$bit m2 [expr {$x - 0.15}] [expr {$top - 1.0}] [expr {$x + 0.15}] $top]
    }

    # labels, and the port list when asked
    set order {outn outp o2p o2n vg1p vg1n vg2p vg2n b0 b1 b2 b3 b4 b5 vss}
    foreach name $order {
        foreach port $ports {
            lassign $port net layer a b c d
            if {$net ne $name} {
                continue
            }
            box values $a $b $c $d
            label $name c $layer
            port make [expr {[lsearch $order $name] + 1}]
            if {$report} {
                puts [format "port %-6s %s %.3f %.3f %.3f %.3f" $name $layer $a $b $c $d]
            }
        }
    }
    select top cell
    if {$report} {
        puts [format "bqh_caps %.3f %.3f %.3f %.3f" {*}[box values]]
    }
}

namespace eval paths {
    variable ports {}
    variable lines {}
}

# geometry helpers in microns on the 5 nm grid

proc paths::grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc paths::rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc paths::hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc paths::vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc paths::square {layer x y size} {
    set x [grid $x]
    set y [grid $y]
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc paths::via1 {x y} { square m1 $x $y 0.32; square m2 $x $y 0.32; square via1 $x $y 0.26 }
proc paths::via2 {x y} { square m2 $x $y 0.38; square m3 $x $y 0.38; square via2 $x $y 0.28 }
proc paths::via3 {x y} { square m3 $x $y 0.38; square m4 $x $y 0.38; square via3 $x $y 0.32 }
proc paths::stack {x y} { via1 $x $y; via2 $x $y }
proc paths::via23 {x y} { via2 $x $y; via3 $x $y; square m3 $x $y 0.5 }

# via1 narrowed for source and drain strips 0.44 um apart
proc paths::via1v {x y} {
    set x [grid $x]
    set y [grid $y]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

# vertical metal3 and metal4, kept for the spacing check at the end
proc paths::line3 {net x y1 y2} {
    variable lines
    vwire m3 $x $y1 $y2 0.3
    lappend lines [list m3 $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

proc paths::line4 {net x y1 y2} {
    variable lines
    vwire m4 $x $y1 $y2 0.4
    lappend lines [list m4 $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

proc paths::port {name layer x1 y1 x2 y2} {
    variable ports
    rect $layer $x1 $y1 $x2 $y2
    box values [grid [expr {($x1 + $x2) / 2.0}]] [grid [expr {($y1 + $y2) / 2.0}]] \
        [grid [expr {($x1 + $x2) / 2.0}]] [grid [expr {($y1 + $y2) / 2.0}]]
    label $name c $layer
    lappend ports [list $name $layer [grid $x1] [grid $y1] [grid $x2] [grid $y2]]
}

# generated device centred at x y, returns its ring centre lines
proc paths::place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    set dx [grid [expr {$x + [lindex $fixed 0]}]]
    set dy [grid [expr {$y + [lindex $fixed 1]}]]
    select cell $name
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
    lassign $fixed x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# guard ring half width
proc paths::mos_half {l nf} {
    set pitch [expr {($l < 0.3 && $nf > 1) ? 0.48 : $l + 0.29}]
    return [expr {$nf * $pitch / 2.0 + 0.57}]
}

# generated MOSFET with even strips on the upper metal2 bus (a), odd strips
# on the lower one (b) and the gate on a via at the upper left, also at the
# lower left with low set
proc paths::mos {name device x y w l nf {low 0} {tap viagr}} {
    set alternate [expr {$l < 0.3 && $nf > 1}]
    set pitch [expr {$alternate ? 0.48 : $l + 0.29}]
    set ring [place $name $device $x $y w $w l $l nf $nf $tap 100]
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} { lappend strips [expr {$x0 + $k * $pitch}] }
    if {$w < 0.9} {
        set ya $y
        set yb $y
    } else {
        set ya [expr {$y + $w / 4.0}]
        set yb [expr {$y - $w / 4.0}]
    }
    set k 0
    foreach xs $strips {
        if {$k % 2 == 0} { via1v $xs $ya } else { via1v $xs $yb }
        incr k
    }
    set lasteven [expr {$nf % 2 ? $nf - 1 : $nf}]
    set lastodd [expr {$nf % 2 ? $nf : $nf - 1}]
    if {$nf > 1} {
        hwire m2 $ya [lindex $strips 0] [lindex $strips $lasteven] 0.32
        hwire m2 $yb [lindex $strips 1] [lindex $strips $lastodd] 0.32
    }

    # gate straps above and below, joined on the left
    set ytop [expr {$y + $w / 2.0 + 0.275}]
    set ybot [expr {$y - $w / 2.0 - 0.275}]
    set xg [expr {$x0 - 0.435}]
    set xj [expr {$x0 - 0.36}]
    if {$alternate} {
        set lasttop [expr {$nf % 2 ? $nf - 2 : $nf - 1}]
        set lastbot [expr {$nf % 2 ? $nf - 1 : $nf - 2}]
    } else {
        set lasttop [expr {$nf - 1}]
        set lastbot [expr {$nf - 1}]
    }
    hwire m1 $ytop $xg [expr {$x0 + ($lasttop + 0.5) * $pitch}] 0.23
    hwire m1 $ybot $xj [expr {$x0 + ($lastbot + 0.5) * $pitch}] 0.23
    vwire m1 $xj $ybot $ytop 0.17
    via1 $xg $ytop
    if {$low} {
        hwire m1 $ybot $xg $xj 0.23
        via1 $xg $ybot
    }
    return [dict create strips $strips ya $ya yb $yb gate [list $xg $ytop] \
        gatelow [list $xg $ybot] a [lindex $strips 0] b [lindex $strips 1] ring $ring]
}

# two inverters as in cells/driver.spice, p1 n1 p2 n2 from the left, with
# the supply straps at x + 0.3 (vdd) and x + 11.4 (vss)
# single draws the second inverter alone
proc paths::driver {name x y {single 0}} {
    if {!$single} {
        set p1 [mos ${name}p1 pfet_01v8 [expr {$x + 2.0}] $y 0.84 0.15 1 1]
        set n1 [mos ${name}n1 nfet_01v8 [expr {$x + 4.6}] $y 0.42 0.15 1 1]
        set p2 [mos ${name}p2 pfet_01v8 [expr {$x + 7.2}] $y 2.4 0.15 1 1]
        set n2 [mos ${name}n2 nfet_01v8 [expr {$x + 9.8}] $y 0.8 0.15 1]
    } else {
        set p2 [mos ${name}p2 pfet_01v8 [expr {$x + 7.2}] $y 2.0 0.15 1 1]
        set n2 [mos ${name}n2 nfet_01v8 [expr {$x + 9.8}] $y 1.0 0.15 1]
    }
    set yvdd [expr {$y + 2.2}]
    set yvss [expr {$y - 2.1}]

    # first stage
    if {!$single} {
        lassign [dict get $p1 gatelow] xa ya
        lassign [dict get $n1 gatelow] xb yb
        vwire m2 $xa $ya [expr {$y - 1.3}] 0.26
        vwire m2 $xb $yb [expr {$y - 1.3}] 0.26
        hwire m2 [expr {$y - 1.3}] $xa $xb 0.26
        via2 [expr {$x + 2.6}] [expr {$y - 1.3}]
        hwire m2 $y [dict get $p1 b] [dict get $n1 a] 0.26
        vwire m2 [dict get $p1 a] $y $yvdd 0.26
        vwire m2 [dict get $n1 b] $y $yvss 0.26
        set ring [dict get $p1 ring]
        via1 [lindex $ring 2] [expr {$y + 1.0}]
        vwire m2 [lindex $ring 2] [expr {$y + 1.0}] $yvdd 0.26
        set ring [dict get $n1 ring]
        via1 [lindex $ring 2] [expr {$y - 1.0}]
        vwire m2 [lindex $ring 2] [expr {$y - 1.0}] $yvss 0.26
        set xmid [expr {$x + 3.3}]
        via2 $xmid $y
        vwire m3 $xmid $y [expr {$y + 1.0}] 0.3
    } else {
        set xmid [expr {$x + 5.2}]
    }

    # second stage, gates from the middle node
    lassign [dict get $n2 gate] xa ya
    lassign [dict get $p2 gatelow] xb yb
    hwire m3 [expr {$y + 1.0}] $xmid $xa 0.3
    vwire m3 $xa [expr {$y + 1.0}] $ya 0.3
    via2 $xa $ya
    vwire m3 $xb [expr {$y + 1.0}] $yb 0.3
    via2 $xb $yb
    hwire m2 [dict get $p2 yb] [dict get $p2 b] [dict get $n2 a] 0.26
    vwire m2 [dict get $n2 a] [dict get $p2 yb] [dict get $n2 ya] 0.26
    vwire m2 [dict get $p2 a] [dict get $p2 ya] $yvdd 0.26
    vwire m2 [dict get $n2 b] [dict get $n2 yb] $yvss 0.26
    set ring [dict get $p2 ring]
    via1 [lindex $ring 2] [expr {$y + 1.6}]
    vwire m2 [lindex $ring 2] [expr {$y + 1.6}] $yvdd 0.26
    set ring [dict get $n2 ring]
    via1 [lindex $ring 2] [expr {$y - 1.0}]
    vwire m2 [lindex $ring 2] [expr {$y - 1.0}] $yvss 0.26
    set xout [expr {$x + 8.3}]
    via2 $xout [dict get $p2 yb]
    vwire m3 $xout [dict get $p2 yb] [expr {$y - 2.3}] 0.3

    # supply tracks out to the straps
    hwire m2 $yvdd [expr {$x + 0.3}] [lindex [dict get $p2 ring] 2] 0.4
    hwire m2 $yvss [expr {$single ? [dict get $n2 b] : [dict get $n1 b]}] [expr {$x + 11.4}] 0.4
    return [dict create in [list [expr {$x + 2.6}] [expr {$y - 1.3}]] \
        mid [list $xout [expr {$y + 1.0}]] out [list $xout [expr {$y - 2.3}]]]
}

# string owning interior column i, in the order p n n p p n n p p
proc paths::owner {i} {
    if {$i == 0} { return p }
    return [expr {(($i - 1) / 2) % 2 ? "p" : "n"}]
}

# one path, the 2n units of both strings between two dummies, then the trim
# array (dummy, trim, trim, dummy) on the same ring line
# x is the left ring line and yc the row centre
proc paths::path {name x yc n trim} {
    set pitch 1.89
    set cols [expr {2 * $n + 2}]
    set width [expr {$cols * $pitch + 0.65}]
    place ${name}u res_high_po_1p41 [expr {$x + $width / 2.0}] $yc l 7.5 nx $cols viagt 100 viagb 100
    set xt [expr {$x + $width}]
    place ${name}t res_high_po_1p41 [expr {$xt + (4 * $pitch + 0.65) / 2.0}] $yc l $trim nx 4 viagt 100 viagb 100
    set ring [expr {7.5 / 2.0 + 2.645}]
    set tring [expr {$trim / 2.0 + 2.645}]
    set pad 4.75
    set tpad [expr {$trim / 2.0 + 1.0}]

    # dummies tied to the ring metal
    foreach xd [list [expr {$x + 1.27}] [expr {$x + 1.27 + ($cols - 1) * $pitch}]] {
        rect m1 [expr {$xd - 0.3}] [expr {$yc + 3.7}] [expr {$xd + 0.3}] [expr {$yc + $ring}]
        rect m1 [expr {$xd - 0.3}] [expr {$yc - 3.7}] [expr {$xd + 0.3}] [expr {$yc - $ring}]
    }
    foreach xd [list [expr {$xt + 1.27}] [expr {$xt + 1.27 + 3 * $pitch}]] {
        rect m1 [expr {$xd - 0.3}] [expr {$yc + $trim / 2.0 - 0.05}] [expr {$xd + 0.3}] [expr {$yc + $tring}]
        rect m1 [expr {$xd - 0.3}] [expr {$yc - $trim / 2.0 + 0.05}] [expr {$xd + 0.3}] [expr {$yc - $tring}]
    }

    # ring metal of the two arrays bridged where their heights nearly agree
    if {abs($ring - $tring) < 0.5} {
        foreach xj [list $xt [expr {$xt + 4 * $pitch + 0.65}]] {
            foreach sign {1 -1} {
                rect m1 [expr {$xj - 0.3}] [expr {$yc + $sign * ($tring - 0.115)}] \
                    [expr {$xj + 0.3}] [expr {$yc + $sign * ($ring + 0.115)}]
            }
        }
    }

    # each string in column order, entering at the top of its first unit
    set order [dict create p {} n {}]
    for {set i 0} {$i < 2 * $n} {incr i} {
        dict lappend order [owner $i] [expr {$x + 1.27 + ($i + 1) * $pitch}]
    }
    foreach s {p n} {
        set xs [dict get $order $s]
        for {set j 0} {$j < $n - 1} {incr j} {
            set xa [lindex $xs $j]
            set xb [lindex $xs [expr {$j + 1}]]
            set y [expr {$j % 2 ? $yc + $pad : $yc - $pad}]
            if {abs($xb - $xa) < 2.0} {
                rect m1 $xa [expr {$y - 0.45}] $xb [expr {$y + 0.45}]
            } else {
                via1 $xa $y
                via1 $xb $y
                hwire m2 $y $xa $xb 0.32
            }
        }
    }

    # last units to the trims, the outer route at 5.45 over the inner at 4.45
    set side [expr {$n % 2 ? -1 : 1}]
    set last [expr {[owner [expr {2 * $n - 1}]] eq "p" ? "p" : "n"}]
    set other [expr {$last eq "p" ? "n" : "p"}]
    set xt1 [expr {$xt + 1.27 + $pitch}]
    set xt2 [expr {$xt + 1.27 + 2 * $pitch}]
    foreach s [list $last $other] xtrim [list $xt1 $xt2] level {4.45 5.45} {
        set xu [lindex [dict get $order $s] end]
        set y [expr {$yc + $side * $level}]
        set yt [expr {$yc + $side * $tpad}]
        via1 $xu $y
        hwire m2 $y $xu $xtrim 0.32
        vwire m2 $xtrim $y $yt 0.32
        via1 $xtrim $yt
    }

    set yend [expr {$yc - $side * $tpad}]
    set xp [lindex [dict get $order p] 0]
    set xn [lindex [dict get $order n] 0]
    return [dict create inp [list $xp [expr {$yc + $pad}]] inn [list $xn [expr {$yc + $pad}]] \
        ends [list $last $xt1 $other $xt2] yend $yend right [expr {$xt + 4 * $pitch + 0.65}]]
}

proc draw_paths {{cell bqh_paths}} {
    variable paths::ports
    variable paths::lines
    set paths::ports {}
    set paths::lines {}
    units microns
    snap internal
    if {[cellname list exists $cell] ne "0"} { cellname delete $cell }
    cellname create $cell
    load $cell
    box values 0 0 0 0

    # path, units in a string, trim, inputs, mode, virtual grounds, switch
    # width and fingers
    set table {
        in_n 18 2.04 inp  inn  narrow vg1n vg1p 7.74  3
        q_n  35 5.66 outn outp narrow vg1n vg1p 3.97  1
        f_n   7 7.45 o2n  o2p  narrow vg1n vg1p 17.78 7
        g_n   7 7.45 outn outp narrow vg2n vg2p 17.78 7
        in_w  7 3.10 inp  inn  wide   vg1n vg1p 18.96 8
        q_w  15 3.09 outn outp wide   vg1n vg1p 9.17  7
        f_w   6 3.65 o2n  o2p  wide   vg1n vg1p 21.67 11
        g_w   6 3.65 outn outp wide   vg2n vg2p 21.67 11
    }
    foreach {path n trim pin nin mode vgp vgn wsw nf} $table {
        dict set spec $path [list $n $trim $pin $nin $mode $vgp $vgn $wsw $nf]
    }

    # floor plan
    set yvss 0.6
    set yvg [dict create vg2n 2.0 vg2p 3.2 vg1n 4.4 vg1p 5.6]
    set ybias 6.5
    set ysink 7.1
    set ygate [dict create wide 11.4 narrow 12.1]
    set yswitch 12.9
    set yrow2 26.1
    set yrow1 [expr {$yrow2 + 13.79}]
    set ybus [dict create inp 47.2 o2n 47.2 outn 48.0 inn 48.8 o2p 48.8 outp 49.6]
    set yvdd 51.0
    set top 51.6
    set xrow 22.0
    set xspine 22.0
    set xtile 6.4
    set xwide 19.3
    set xnarrow 20.1
    set xbias 20.9

    # resistor rows
    set x [expr {$xrow + 10.0}]
    foreach path {in_n q_n} {
        set info [paths::path $path $x $yrow1 [lindex [dict get $spec $path] 0] [lindex [dict get $spec $path] 1]]
        dict set rows $path $info
        set x [dict get $info right]
    }
    set row1end $x
    set x $xrow
    foreach path {in_w q_w g_n g_w f_w f_n} {
        set info [paths::path $path $x $yrow2 [lindex [dict get $spec $path] 0] [lindex [dict get $spec $path] 1]]
        dict set rows $path $info
        set x [dict get $info right]
    }
    set right $x

    # ring metal joined between the rows, and down to the rail
    foreach xb [list [expr {$xrow + 12.0}] [expr {$xrow + 60.0}] [expr {$xrow + 120.0}] [expr {$xrow + 200.0}]] {
        paths::rect m1 [expr {$xb - 0.25}] [expr {$yrow2 + 6.3}] [expr {$xb + 0.25}] [expr {$yrow1 - 6.3}]
    }
    paths::vwire m1 $xspine $yvss [expr {$yrow2 - 6.395}] 0.6
    for {set yv 0.3} {$yv < 1.0} {set yv [expr {$yv + 0.5}]} {
        paths::via1 $xspine $yv
    }

    # switches under the trims
    # The left switch takes its string at its last strip and the right one at
    # its first, so both lines come straight down from the trim.
    set used4 {}
    foreach path [dict keys $rows] {
        lassign [dict get $spec $path] n trim pin nin mode vgp vgn wsw nf
        set info [dict get $rows $path]
        set yend [dict get $info yend]
        set wf [expr {$wsw / $nf}]
        set half [paths::mos_half 0.15 $nf]
        set pitch [expr {$nf > 1 ? 0.48 : 0.44}]
        set ysw [expr {$yswitch + $wf / 2.0 + 0.785}]
        foreach {s xline} [dict get $info ends] where {left right} {
            set vg [expr {$s eq "p" ? $vgp : $vgn}]
            if {$where eq "left"} {
                set xsw [expr {$xline - $nf * $pitch / 2.0}]
            } else {
                set xsw [expr {$xline + $nf * $pitch / 2.0}]
            }
            set d [paths::mos ${path}s$s nfet_01v8 $xsw $ysw $wf 0.15 $nf 1 viagb]
            set strips [dict get $d strips]
            if {$where eq "left"} {
                set yland [expr {$nf % 2 ? [dict get $d yb] : [dict get $d ya]}]
                set ydrop [expr {$nf % 2 ? [dict get $d ya] : [dict get $d yb]}]
                set xdrop [lindex $strips [expr {$nf % 2 ? 0 : 1}]]
                if {$nf == 1} {
                    # one finger, so the drop moves left of the landing line
                    set xdrop [expr {$xdrop - 0.7}]
                    paths::hwire m2 $ydrop [lindex $strips 0] $xdrop 0.32
                }
            } else {
                set yland [dict get $d ya]
                set ydrop [dict get $d yb]
                set xdrop [lindex $strips [expr {$nf % 2 ? $nf : $nf - 1}]]
            }
            paths::stack $xline $yend
            paths::line3 ${path}_$s $xline $yend $yland
            paths::via2 $xline $yland
            paths::via23 $xdrop $ydrop
            paths::line4 $vg $xdrop $ydrop [dict get $yvg $vg]
            paths::via3 $xdrop [dict get $yvg $vg]
            dict lappend vgx $vg $xdrop
            lappend used4 $xdrop
            lassign [dict get $d gatelow] xg yg
            if {$mode eq "narrow"} {
                paths::vwire m2 $xg $yg [dict get $ygate narrow] 0.26
            } else {
                paths::via2 $xg $yg
                paths::line3 wide_on $xg $yg [dict get $ygate wide]
                paths::via2 $xg [dict get $ygate wide]
            }
            lappend swx [expr {$xsw + $half}]
        }
    }
    set swright [tcl::mathfunc::max {*}$swx]
    paths::hwire m1 $yswitch $xspine $swright 0.3

    # sinks, whole units of l = 1 beside the fraction by length, then the mode
    # switch to vss
    set sinks {
        1np vg1p 2 7.41 narrow
        1nn vg1n 2 7.41 narrow
        2np vg2p 1 3.78 narrow
        2nn vg2n 1 3.78 narrow
        1wp vg1p 3 1.71 wide
        1wn vg1n 3 1.71 wide
        2wp vg2p 1 1.89 wide
        2wn vg2n 1 1.89 wide
    }
    set x [expr {$xspine + 1.0}]
    set yk [expr {$ysink + 1.285}]
    set ys [expr {$ysink + 1.785}]
    foreach {sink vg m lf mode} $sinks {
        set hk [paths::mos_half 1 $m]
        set hf [paths::mos_half $lf 1]
        set hs [paths::mos_half 0.15 2]
        set xk [expr {$x + $hk}]
        set xf [expr {$xk + $hk + 0.6 + $hf}]
        set xs [expr {$xf + $hf + 0.6 + $hs}]
        set x [expr {$xs + $hs + 1.0}]
        set k [paths::mos k$sink nfet_01v8 $xk $yk 1 1 $m 1 viagb]
        set f [paths::mos k${sink}f nfet_01v8 $xf $yk 1 $lf 1 1 viagb]
        set w [paths::mos ks$sink nfet_01v8 $xs $ys 2 0.15 2 0 viagb]

        # virtual ground on the upper buses, the source node on the lower
        set kstrips [dict get $k strips]
        set xa [lindex $kstrips 0]
        set xb [dict get $f a]
        paths::hwire m2 [dict get $k ya] $xa $xb 0.32
        paths::hwire m2 [dict get $k yb] [lindex $kstrips 1] [dict get $f b] 0.32
        set xjog [expr {$xf + $hf + 0.3}]
        paths::hwire m2 [dict get $k yb] [dict get $f b] $xjog 0.32
        paths::vwire m2 $xjog [dict get $k yb] [dict get $w ya] 0.32
        paths::hwire m2 [dict get $w ya] $xjog [dict get $w a] 0.32
        set ring [dict get $w ring]
        paths::vwire m2 [dict get $w b] [dict get $w yb] $ysink 0.26
        paths::via1 [dict get $w b] $ysink

        # drop clear of the switch drops
        set xdrop ""
        for {set xc [expr {$xa + 0.6}]} {$xc < $xb - 0.4} {set xc [expr {$xc + 0.1}]} {
            set free 1
            foreach xu $used4 { if {abs($xu - $xc) < 1.0} { set free 0 } }
            if {$free} { set xdrop $xc; break }
        }
        if {$xdrop eq ""} { error "no room for the virtual-ground drop of sink $sink" }
        paths::via23 $xdrop [dict get $k ya]
        paths::line4 $vg $xdrop [dict get $k ya] [dict get $yvg $vg]
        paths::via3 $xdrop [dict get $yvg $vg]
        dict lappend vgx $vg $xdrop
        lappend used4 $xdrop

        # bias below, mode gate above
        foreach dev [list $k $f] {
            lassign [dict get $dev gatelow] xg yg
            paths::vwire m2 $xg $yg $ybias 0.26
        }
        lassign [dict get $w gate] xg yg
        if {$mode eq "wide"} {
            paths::vwire m2 $xg $yg [dict get $ygate wide] 0.26
        } else {
            paths::via2 $xg $yg
            paths::line3 narrow_on $xg $yg [dict get $ygate narrow]
            paths::via2 $xg [dict get $ygate narrow]
        }
        set sinkright [lindex $ring 2]
    }
    paths::hwire m1 $ysink $xspine $sinkright 0.3
    paths::hwire m2 $ybias $xbias $sinkright 0.3

    # gate buses
    set busright [expr {max($swright, $sinkright)}]
    paths::hwire m2 [dict get $ygate wide] $xwide $busright 0.3
    paths::hwire m2 [dict get $ygate narrow] $xnarrow $busright 0.3

    # drivers, from the bottom the narrow_on inverter, the mode driver, c0 to c5
    set lanes {}
    for {set k 0} {$k < 8} {incr k} { lappend lanes [expr {0.8 + 0.75 * $k}] }
    set names {inv dw d0 d1 d2 d3 d4 d5}
    for {set k 0} {$k < 8} {incr k} {
        set yt [expr {5.9 + 5.4 * $k}]
        set tile [lindex $names $k]
        set d [paths::driver x$tile $xtile $yt [expr {$tile eq "inv"}]]
        dict set tiles $tile $d
        set lane [lindex $lanes $k]
        if {$k >= 1} {
            set pin [expr {$k == 1 ? "wide" : "c[expr {$k - 2}]"}]
            lassign [dict get $d in] xi yi
            paths::hwire m3 $yi $lane $xi 0.3
            paths::via3 $lane $yi
            paths::line4 $pin $lane $yi [expr {$top - 1.0}]
            paths::via3 $lane [expr {$top - 1.0}]
            paths::port $pin m3 [expr {$lane - 0.2}] [expr {$top - 1.19}] [expr {$lane + 0.2}] $top
        }
        if {$k >= 2} {
            set pin "b[expr {$k - 2}]"
            lassign [dict get $d out] xo yo
            paths::hwire m3 $yo $lane $xo 0.3
            paths::via3 $lane $yo
            paths::line4 $pin $lane $yo 0.7
            paths::via3 $lane 0.7
            paths::port $pin m3 [expr {$lane - 0.2}] 0 [expr {$lane + 0.2}] 0.89
        }
    }

    # second-stage wells merged, being closer than the well spacing
    for {set k 0} {$k < 7} {incr k} {
        paths::rect nwell [expr {$xtile + 7.2 - 1.055}] [expr {5.9 + 5.4 * $k + 1.9}] \
            [expr {$xtile + 7.2 + 1.055}] [expr {5.9 + 5.4 * ($k + 1) - 1.9}]
    }

    # wide_on to its bus and to the inverter, narrow_on to its bus
    lassign [dict get $tiles dw out] xo yo
    paths::hwire m3 $yo $xo $xwide 0.3
    paths::line3 wide_on $xwide $yo [dict get $ygate wide]
    paths::via2 $xwide [dict get $ygate wide]
    lassign [dict get $tiles inv mid] xm ym
    paths::line3 wide_on $xo $yo $ym
    lassign [dict get $tiles inv out] xo yo
    paths::hwire m3 $yo $xo $xnarrow 0.3
    paths::line3 narrow_on $xnarrow $yo [dict get $ygate narrow]
    paths::via2 $xnarrow [dict get $ygate narrow]

    # supply straps of the driver column
    paths::vwire m2 [expr {$xtile + 0.3}] [expr {5.9 + 2.2}] $yvdd 0.6
    paths::vwire m2 [expr {$xtile + 11.4}] $yvss [expr {5.9 + 5.4 * 7 - 2.1}] 0.6

    # bias line from the top edge
    paths::line3 vbsink $xbias $ybias [expr {$top - 0.15}]
    paths::via2 $xbias $ybias
    paths::port vbsink m3 [expr {$xbias - 0.2}] [expr {$top - 0.6}] [expr {$xbias + 0.2}] $top

    # top buses and string inputs
    set drops {}
    foreach path [dict keys $rows] {
        lassign [dict get $spec $path] n trim pin nin
        set info [dict get $rows $path]
        foreach net [list $pin $nin] end {inp inn} {
            lassign [dict get $info $end] xi yi
            paths::stack $xi $yi
            paths::line3 $net $xi $yi [dict get $ybus $net]
            paths::via3 $xi [dict get $ybus $net]
            dict lappend drops $net $xi
        }
    }
    # output pins at the bus ends nearest the op-amps
    foreach {net xpin} [list inp [expr {$xrow + 9.0}] inn [expr {$xrow + 9.7}] \
            outn [tcl::mathfunc::min {*}[dict get $drops outn]] \
            outp [tcl::mathfunc::min {*}[dict get $drops outp]] \
            o2n [tcl::mathfunc::max {*}[dict get $drops o2n]] \
            o2p [tcl::mathfunc::max {*}[dict get $drops o2p]]] {
        set xs [concat [dict get $drops $net] $xpin]
        set y [dict get $ybus $net]
        paths::hwire m4 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.4
        paths::via3 $xpin $y
        paths::line3 $net $xpin $y [expr {$top - 0.15}]
        paths::port $net m3 [expr {$xpin - 0.2}] [expr {$top - 0.6}] [expr {$xpin + 0.2}] $top
    }

    # virtual-ground buses and pins
    # The buses run the width of the part, so they are spaced wider than the
    # rules ask to keep the coupling between them down.
    foreach {net xpin} [list vg1p [expr {$xrow + 114.0}] vg1n [expr {$xrow + 116.0}] \
            vg2p [expr {$xrow + 118.0}] vg2n [expr {$xrow + 120.0}]] {
        set y [dict get $yvg $net]
        set xs [concat [dict get $vgx $net] $xpin]
        paths::hwire m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.3
        paths::via3 $xpin $y
        paths::line4 $net $xpin $y 0.7
        paths::via3 $xpin 0.7
        paths::port $net m3 [expr {$xpin - 0.2}] 0 [expr {$xpin + 0.2}] 0.89
    }

    # rails on the long edges
    set right [expr {max($right, $busright) + 1.0}]
    paths::port vss m2 0 0 $right 1.2
    paths::port vdd m2 0 [expr {$top - 1.2}] $right $top

    # spacing check
    foreach a $lines {
        foreach b $lines {
            lassign $a la na xa ya1 ya2
            lassign $b lb nb xb yb1 yb2
            if {$la ne $lb || $na eq $nb || $xa >= $xb} continue
            if {$xb - $xa < 0.69 && $ya1 < $yb2 + 0.4 && $yb1 < $ya2 + 0.4} {
                error "$la lines of $na and $nb too close at x = $xa and $xb"
            }
        }
    }

    box values 0 0 [paths::grid $right] $top
    foreach p $ports {
        lassign $p name layer x1 y1 x2 y2
        puts "port $name $layer $x1 $y1 $x2 $y2"
    }
    return $cell
}

namespace eval opamp {
    variable ports {}
    variable axis 0.0
    variable side -1
}

# coordinates are x and d, the distance from the axis of symmetry; side -1
# draws the lower copy (a devices) and side 1 its mirror image (b devices)

proc opamp::grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc opamp::y {d} {
    variable axis
    variable side
    return [expr {$axis + $side * $d}]
}

proc opamp::rect {layer x1 d1 x2 d2} {
    set y1 [y $d1]
    set y2 [y $d2]
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc opamp::hwire {layer d x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$d - $h}] [expr {max($x1, $x2) + $h}] [expr {$d + $h}]
}

proc opamp::vwire {layer x d1 d2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($d1, $d2) - $h}] [expr {$x + $h}] [expr {max($d1, $d2) + $h}]
}

# centres are snapped before the half sizes are added, or vias fall off
# the grid and are lost in the GDS
proc opamp::block {layer x d wx wd} {
    set x [grid $x]
    set d [grid $d]
    rect $layer [expr {$x - $wx / 2.0}] [expr {$d - $wd / 2.0}] [expr {$x + $wx / 2.0}] [expr {$d + $wd / 2.0}]
}

proc opamp::via1 {x d} { block m1 $x $d 0.26 0.32; block m2 $x $d 0.26 0.32; block via1 $x $d 0.26 0.26 }
proc opamp::via2 {x d} { block m2 $x $d 0.38 0.38; block m3 $x $d 0.38 0.38; block via2 $x $d 0.28 0.28 }
proc opamp::via3 {x d} { block m3 $x $d 0.5 0.5; block m4 $x $d 0.38 0.38; block via3 $x $d 0.32 0.32 }
proc opamp::via12 {x d} { via1 $x $d; via2 $x $d }
proc opamp::via23 {x d} { via2 $x $d; via3 $x $d }
proc opamp::via123 {x d} { via1 $x $d; via2 $x $d; via3 $x $d }

proc opamp::port {name layer x1 d1 x2 d2} {
    variable ports
    rect $layer $x1 $d1 $x2 $d2
    set xm [grid [expr {($x1 + $x2) / 2.0}]]
    set ym [grid [y [expr {($d1 + $d2) / 2.0}]]]
    box values $xm $ym $xm $ym
    label $name c $layer
    set y1 [y $d1]
    set y2 [y $d2]
    lappend ports [list $name $layer [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]]
}

# generated device with its origin at x and d, turned upside down on the
# upper side so that its gate contacts face the axis on both sides
proc opamp::place {name device x d args} {
    variable side
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    select cell $name
    if {$side > 0} { upsidedown }
    set dx [grid [expr {$x + [lindex $fixed 0]}]]
    set dy [grid [expr {[y $d] + [lindex $fixed 1]}]]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
}

# MOSFET with its ring's outer side at dring; returns strips, fingers,
# diffusion edges (din toward the axis), pad rows and ring box. Gate
# contacts alternate (even fingers outer) below l = 0.26 with nf > 1;
# otherwise they sit on the inner side only. cov below 100 shortens the
# source and drain contacts to the middle of each finger.
proc opamp::mos {name type x dring w l nf args} {
    set cov 100
    if {[dict exists $args cov]} {
        set cov [dict get $args cov]
        dict unset args cov
        lappend args diffcov $cov viasrc $cov viadrn $cov
    }
    set alt [expr {$l < 0.26 && $nf > 1}]
    set pitch [expr {$alt && $l < 0.19 ? 0.48 : $l + 0.29}]
    set n [expr {$type eq "n"}]
    if {$alt} {
        set half [expr {$w / 2.0 + ($n ? 0.785 : 0.83)}]
        set shift 0.0
    } else {
        set half [expr {$w / 2.0 + ($n ? 0.63 : 0.655)}]
        set shift [expr {$n ? 0.155 : 0.18}]
    }
    set pad [expr {$n ? 0.275 : 0.32}]
    set d0 [expr {$dring - $half}]
    set dc [expr {$d0 + $shift}]
    place $name ${type}fet_01v8 $x $d0 w $w l $l nf $nf topc 1 botc $alt {*}$args
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} { lappend strips [expr {$x0 + $k * $pitch}] }
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} { lappend fingers [expr {$x0 + ($k + 0.5) * $pitch}] }
    set hw [expr {$nf * $pitch / 2.0 + 0.57}]
    return [dict create strips $strips fingers $fingers alt $alt w $w l $l dc $dc \
        din [expr {$dc - $w / 2.0}] dout [expr {$dc + $w / 2.0}] \
        mdin [expr {$dc - ($cov < 100 ? ($w - 0.12) * $cov / 200.0 : $w / 2.0)}] \
        padin [expr {$dc - $w / 2.0 - $pad}] padout [expr {$dc + $w / 2.0 + $pad}] \
        x1 [expr {$x - $hw}] x2 [expr {$x + $hw}] \
        rin [expr {$dring - 2.0 * $half}] rout $dring]
}

# source strips down to the ring's outer side (viagb metal)
proc opamp::tie {dev index} {
    foreach k $index {
        set xs [lindex [dict get $dev strips] $k]
        rect m1 [expr {$xs - 0.115}] [dict get $dev mdin] [expr {$xs + 0.115}] [dict get $dev rout]
    }
}

# strips onto a metal2 bus at depth d
proc opamp::bus {dev index d {extend {}}} {
    set xs {}
    foreach k $index {
        set x [lindex [dict get $dev strips] $k]
        set x [grid $x]
        rect m1 [expr {$x - 0.13}] [expr {$d - 0.16}] [expr {$x + 0.13}] [expr {$d + 0.16}]
        rect m2 [expr {$x - 0.13}] [expr {$d - 0.16}] [expr {$x + 0.13}] [expr {$d + 0.16}]
        block via1 $x $d 0.26 0.26
        lappend xs $x
    }
    foreach x $extend { lappend xs $x }
    if {[llength $xs] > 1} {
        hwire m2 $d [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.38
    }
}

# gate pads strapped in metal1 on both rows, joined west of the strips;
# with joiner none the rows stay apart, each reaching a via spot west of
# the strips; returns the inner strap depth
proc opamp::gates {dev {fingers {}} {joiner m1}} {
    set all [dict get $dev fingers]
    if {$fingers eq {}} {
        for {set k 0} {$k < [llength $all]} {incr k} { lappend fingers $k }
    }
    set inner {}
    set outer {}
    foreach k $fingers {
        if {[dict get $dev alt] && $k % 2 == 0} { lappend outer [lindex $all $k] } else { lappend inner [lindex $all $k] }
    }
    set din [dict get $dev padin]
    set dout [dict get $dev padout]
    set xj [expr {[lindex [dict get $dev strips] 0] - ($joiner eq "none" ? 0.5 : 0.36)}]
    set xa [expr {$joiner eq "none" ? $xj - 0.13 : $xj}]
    if {$inner ne {}} {
        set x1 [expr {[llength $outer] ? $xa : [tcl::mathfunc::min {*}$inner] - 0.145}]
        rect m1 $x1 [expr {$din - 0.115}] [expr {[tcl::mathfunc::max {*}$inner] + 0.145}] [expr {$din + 0.115}]
    }
    if {$outer ne {}} {
        set x1 [expr {[llength $inner] ? $xa : [tcl::mathfunc::min {*}$outer] - 0.145}]
        rect m1 $x1 [expr {$dout - 0.115}] [expr {[tcl::mathfunc::max {*}$outer] + 0.145}] [expr {$dout + 0.115}]
    }
    if {$inner ne {} && $outer ne {} && $joiner ne "none"} {
        rect m1 [expr {$xj - 0.085}] [expr {$din - 0.115}] [expr {$xj + 0.085}] [expr {$dout + 0.115}]
    }
    return $din
}

# gate via over the ring, inward of the inner strap at x
proc opamp::gatevia {dev x} {
    set din [dict get $dev padin]
    set d [expr {$din - 0.5}]
    rect m1 [expr {$x - 0.13}] $d [expr {$x + 0.13}] $din
    via1 $x $d
    return $d
}

# res_high_po units side by side, centred at x and d0
proc opamp::res {name x d0 w l nx args} {
    set tag [string map {. p} [format %.2f $w]]
    place $name res_high_po_$tag $x $d0 l $l nx $nx {*}$args
    set units {}
    for {set k 0} {$k < $nx} {incr k} { lappend units [expr {$x + ($k - ($nx - 1) / 2.0) * 1.89}] }
    set off [expr {$l / 2.0 + 0.9975}]
    set hh [expr {$l / 2.0 + 2.645}]
    return [dict create units $units padin [expr {$d0 - $off}] padout [expr {$d0 + $off}] \
        rin [expr {$d0 - $hh}] rout [expr {$d0 + $hh}] \
        x1 [expr {$x - $nx * 0.945 - 0.325}] x2 [expr {$x + $nx * 0.945 + 0.325}]]
}

# metal1 joining two neighbouring resistor pads on one row
proc opamp::join {res k1 k2 row} {
    set d [dict get $res $row]
    set xa [lindex [dict get $res units] $k1]
    set xb [lindex [dict get $res units] $k2]
    rect m1 [expr {min($xa, $xb)}] [expr {$d - 0.6}] [expr {max($xa, $xb)}] [expr {$d + 0.6}]
}

# cap_mim_m3_1 centred at x and d0; returns the plates' boxes
# cap_mim_m3_1 centred at x and d0, with its bottom-plate column on the
# east side, or on the west side with flip; returns the plates' boxes
proc opamp::mim {name x d0 w l {flip 0}} {
    place $name cap_mim_m3_1 $x $d0 w $w l $l
    set hl [expr {$l / 2.0}]
    set s [expr {$flip ? -1 : 1}]
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
    set t1 [expr {$x - $s * ($w / 2.0 + 0.535)}]
    set t2 [expr {$x + $s * ($w / 2.0 - 0.925)}]
    set c1 [expr {$x + $s * ($w / 2.0 + 0.43)}]
    set c2 [expr {$x + $s * ($w / 2.0 + 0.91)}]
    return [dict create \
        plate [list [expr {$x - $w / 2.0 - 0.93}] [expr {$d0 - $hl - 0.2}] [expr {$x + $w / 2.0 + 0.93}] [expr {$d0 + $hl + 0.2}]] \
        top [list [expr {min($t1, $t2)}] [expr {$d0 - $hl + 0.2}] [expr {max($t1, $t2)}] [expr {$d0 + $hl - 0.2}]] \
        strip [list [expr {min($c1, $c2)}] [expr {$d0 - $hl - 0.14}] [expr {max($c1, $c2)}] [expr {$d0 + $hl + 0.14}]]]
}

proc opamp::size {table name key} {
    set entry [dict get $table $name]
    if {[dict exists $entry $key]} { return [dict get $entry $key] }
    return [dict get {nf 1 n 1} $key]
}

# a row of devices packed westward from x east, rings 0.5 apart;
# returns the centres and the next free east edge
proc opamp::pack {east halves} {
    set centres {}
    foreach half $halves {
        lappend centres [expr {$east - $half}]
        set east [expr {$east - 2.0 * $half - 0.5}]
    }
    return [list $centres $east]
}

# metal3 riser between metal2 at both ends
proc opamp::riser {x d1 d2} {
    via2 $x $d1
    via2 $x $d2
    vwire m3 $x $d1 $d2
}

proc opamp::half {w l nf} {
    set alt [expr {$l < 0.26 && $nf > 1}]
    set pitch [expr {$alt && $l < 0.19 ? 0.48 : $l + 0.29}]
    return [expr {$nf * $pitch / 2.0 + 0.57}]
}


proc draw_opamp {} {
    # sizes from cells/opamp.spice in um, per side where a device has an a
    # and a b copy; nf counts the m copies or separate instances drawn as
    # fingers, n the units of a resistor string
    set size {
        xp1  {w 40 l 0.15 nf 8}
        xpt  {w 4 l 0.5 nf 8}
        xn1  {w 8 l 0.5 nf 3}
        xn2  {w 4 l 1 nf 5}
        xn3  {w 3 l 0.2 nf 4}
        xp4  {w 4 l 0.5 nf 4}
        xn5  {w 13 l 0.2 nf 3}
        xp6  {w 4 l 0.5 nf 38}
        xsu  {w 1 l 1}
        xn7  {w 8 l 0.5}
        xn8  {w 8 l 0.5}
        xn9  {w 8 l 0.5 nf 2}
        xp10 {w 4 l 0.5 nf 5}
        xc10 {w 4 l 0.3 nf 2}
        xn10 {w 3.3 l 1 nf 5}
        xnb  {w 1 l 1}
        xpb  {w 4 l 0.5}
        xpl  {w 4 l 0.5}
        xcl  {w 4 l 0.3}
        xnl  {w 8 l 0.5}
        xpc  {w 2 l 0.5}
        xcb  {w 2 l 0.3}
        xcy  {w 0.5 l 1}
        xpv  {w 2 l 1}
        xnv  {w 16 l 2}
        xnw  {w 16 l 2}
        xpo  {w 4 l 0.5}
        xrz1 {w 1.41 l 7.5}
        xrz2 {w 1.41 l 3.4}
        xcc  {w 10.6 l 10.6}
        xrs  {w 1.41 l 7.5 n 10}
        xcs  {w 8 l 8}
    }
    foreach name [dict keys $size] {
        foreach key {w l nf n} { set $key.$name [opamp::size $size $name $key] }
    }
    foreach {one two} {xn7 xn8 xnv xnw} {
        if {[set w.$one] != [set w.$two] || [set l.$one] != [set l.$two]} {
            error "$one and $two share one diffusion and need equal sizes"
        }
    }
    if {${nf.xp1} % 4 || ${nf.xpt} % 2} {
        error "the pair needs a multiple of 4 fingers a side and the tail an even count"
    }

    # floor plan: x from west to east, d outward from the axis; band 1
    # holds the nmos (ring outer sides at d1), band 2 the miller network,
    # band 3 the output pmos and the sense string
    set width 60.0
    set d1 24.5
    set d2 [expr {$d1 + 1.0}]
    set d3 [expr {$d2 + ${l.xrz1} + 5.29 + 1.0}]
    set outer [expr {$d3 + ${l.xrs} + 5.29}]
    set top [expr {$outer + 0.4}]
    set opamp::axis [opamp::grid $top]
    set opamp::ports {}

    cellname create bqh_opamp
    load bqh_opamp
    units microns
    snap internal
    set opamp::side -1

    # rails and ports on the east edge
    opamp::port vdd m2 0 -$top 1.2 $top
    opamp::port vss m2 [expr {$width - 1.2}] -$top $width $top
    set xvdd 0.6
    set xvss [expr {$width - 0.6}]
    set xout 57.8
    set xinp 55.9
    set xinn 56.9

    # west trunks in metal4 between the two sides
    set xsense 4.695
    set xno 10.0
    set xvcn 12.0
    set xnl 14.0
    set xcmc 16.0
    set xpo 25.9

    # channel lines in metal2 between the axis rows and band 1
    set dtail 3.6
    set lvcm 6.2
    set lvbn 6.2
    set lin 6.8
    set lsense 7.4
    set lno 7.4
    set lvcn 8.0
    set lnl 8.6
    set lcmc 9.2
    set ld1 9.8

    # input pair, common centroid with a dummy at each end; unit k holds
    # fingers 2k+1 and 2k+2 around drain strip 2k+2
    set wp [expr {${w.xp1} / ${nf.xp1}}]
    set nfp [expr {2 * ${nf.xp1} + 2}]
    set pair [opamp::mos xp1 p 50.5 [expr {$wp / 2.0 + 0.83}] $wp ${l.xp1} $nfp viagl 100 cov 40]
    set fa {}
    set fb {}
    set ga {}
    set gb {}
    set tail [list 0 [expr {$nfp - 1}] $nfp]
    for {set k 0} {$k < ${nf.xp1}} {incr k} {
        lappend tail [expr {2 * $k + 1}]
        if {[lindex {a b b a b a a b} [expr {$k % 8}]] eq "a"} {
            lappend fa [expr {2 * $k + 2}]
            lappend ga [expr {2 * $k + 1}] [expr {2 * $k + 2}]
        } else {
            lappend fb [expr {2 * $k + 2}]
            lappend gb [expr {2 * $k + 1}] [expr {2 * $k + 2}]
        }
    }
    set xring [dict get $pair x1]
    set strips [dict get $pair strips]
    opamp::bus $pair $tail 0 [list $xring]
    opamp::via1 $xring 0

    # pair gates: pads of even fingers on the outer row, odd on the inner
    set pads [dict get $pair fingers]
    set rowin [dict get $pair padin]
    set rowout [dict get $pair padout]
    set near [expr {$rowout + 0.93}]
    set far [expr {$rowout + 1.83}]
    set ends [dict create inp_out {} inn_out {} inp_in {} inn_in {}]
    foreach net {inp inn} fingers [list $ga $gb] {
        foreach k $fingers {
            set xf [lindex $pads $k]
            if {$k % 2 == 0} {
                set d [expr {$net eq "inp" ? $near : $far}]
                opamp::rect m1 [expr {$xf - 0.13}] $rowout [expr {$xf + 0.13}] $d
                dict lappend ends ${net}_out $xf
            } else {
                set d [expr {$net eq "inn" ? -$near : -$far}]
                opamp::rect m1 [expr {$xf - 0.13}] $rowin [expr {$xf + 0.13}] $d
                dict lappend ends ${net}_in $xf
            }
            opamp::via1 $xf $d
        }
    }
    opamp::hwire m2 $near [tcl::mathfunc::min {*}[dict get $ends inp_out]] $xinp
    opamp::hwire m2 -$far [tcl::mathfunc::min {*}[dict get $ends inp_in]] $xinp
    opamp::hwire m2 $far [tcl::mathfunc::min {*}[dict get $ends inn_out]] $xinn
    opamp::hwire m2 -$near [tcl::mathfunc::min {*}[dict get $ends inn_in]] $xinn
    opamp::via2 $xinp $near
    opamp::via2 $xinp -$far
    opamp::via2 $xinn $far
    opamp::via2 $xinn -$near
    opamp::vwire m3 $xinp -$far $near
    opamp::vwire m3 $xinn -$near $far
    set s0 [lindex $strips 0]
    set sn [lindex $strips end]
    set mhalf [expr {[dict get $pair dc] - [dict get $pair mdin] - 0.1}]
    opamp::rect m1 [expr {$s0 - 0.115}] $mhalf [expr {$s0 + 0.115}] $rowout
    opamp::rect m1 [expr {$s0 - 0.115}] [expr {$rowout - 0.115}] [expr {$s0 + 0.2}] [expr {$rowout + 0.115}]
    opamp::rect m1 [expr {$sn - 0.115}] -$mhalf [expr {$sn + 0.115}] $rowin
    opamp::rect m1 [expr {$sn - 0.2}] [expr {$rowin - 0.115}] [expr {$sn + 0.115}] [expr {$rowin + 0.115}]

    # inputs leave east; inp crosses under the inn riser in metal2
    opamp::via2 $xinp 1.0
    opamp::hwire m2 1.0 $xinp 57.6
    opamp::via2 57.6 1.0
    opamp::port inp m3 57.4 0.8 $width 1.2
    opamp::port inn m3 $xinn -1.2 $width -0.8
    opamp::vwire m2 $xring -$dtail $dtail

    # pmos rows on both sides of the axis, rings 0.25 off it: top sources
    # and tail halves, then the shared bias devices; every pb gate meets one
    # metal1 bar on the axis
    set ntail [expr {${nf.xpt} / 2}]
    lassign [opamp::pack 43.5 [list [opamp::half ${w.xp4} ${l.xp4} ${nf.xp4}] [opamp::half ${w.xpt} ${l.xpt} $ntail]]] centres west
    lassign $centres cxp4 cxpt
    lassign [opamp::pack $west [list [opamp::half ${w.xp10} ${l.xp10} ${nf.xp10}] [opamp::half ${w.xpo} ${l.xpo} 1] [opamp::half ${w.xpv} ${l.xpv} 1]]] centres
    lassign $centres cxp10 cxpo cxpv
    lassign [opamp::pack $west [list [opamp::half ${w.xpb} ${l.xpb} 1] [opamp::half ${w.xpl} ${l.xpl} 1] [opamp::half ${w.xpc} ${l.xpc} 1]]] centres
    lassign $centres cxpb cxpl cxpc
    set strap [expr {0.25 + ${w.xp4} + 1.31}]
    foreach name {xpt xp10 xpb xpl xpo} {
        if {[set w.$name] > ${w.xp4}} { error "$name is wider than the top sources' row" }
    }

    foreach s {-1 1} tag {a b} {
        set opamp::side $s
        set p4 [opamp::mos xp4$tag p $cxp4 [expr {0.25 + ${w.xp4} + 1.31}] ${w.xp4} ${l.xp4} ${nf.xp4} viagb 100 cov 40]
        opamp::tie $p4 [opamp::even ${nf.xp4}]
        set dp4 [expr {[dict get $p4 dc] - 0.5}]
        opamp::bus $p4 [opamp::odd ${nf.xp4}] $dp4
        set xd1 [lindex [dict get $p4 strips] [expr {${nf.xp4} / 2}]]
        opamp::riser $xd1 $dp4 $ld1
        set pt [opamp::mos xpt$tag p $cxpt [expr {0.25 + ${w.xpt} + 1.31}] ${w.xpt} ${l.xpt} $ntail viagb 100]
        opamp::tie $pt [opamp::even $ntail]
        opamp::bus $pt [opamp::odd $ntail] $dtail [list $xring]
        opamp::hwire m1 $strap $xvdd 43.5
        opamp::via1 $xvdd $strap
    }

    # a row west: cmfb load, po diode, no source
    set opamp::side -1
    set p10 [opamp::mos xp10 p $cxp10 [expr {0.25 + ${w.xp10} + 1.31}] ${w.xp10} ${l.xp10} ${nf.xp10} viagb 100]
    opamp::tie $p10 [opamp::even ${nf.xp10}]
    opamp::bus $p10 [opamp::odd ${nf.xp10}] 1.6
    opamp::riser [lindex [dict get $p10 strips] 1] 1.6 $lcmc
    set po [opamp::mos xpo p $cxpo [expr {0.25 + ${w.xpo} + 1.31}] ${w.xpo} ${l.xpo} 1 viagb 100]
    opamp::tie $po {0}
    opamp::fill $po $strap
    set xg [lindex [dict get $po fingers] 0]
    opamp::via1 $xg [dict get $po padin]
    set xj [expr {[dict get $po x1] - 0.25}]
    opamp::hwire m2 [dict get $po padin] $xj $xg
    opamp::bus $po {1} 3.5 [list $xpo]
    opamp::vwire m2 $xj [dict get $po padin] 3.5
    opamp::via23 $xpo 3.5
    set pv [opamp::mos xpv p $cxpv [expr {0.25 + ${w.xpv} + 1.31}] ${w.xpv} ${l.xpv} 1 viagb 100]
    opamp::tie $pv {0}
    opamp::fill $pv $strap
    set xg [lindex [dict get $pv fingers] 0]
    opamp::via12 $xg [dict get $pv padin]
    opamp::hwire m3 [dict get $pv padin] 0.3 $xg
    opamp::port vbp m3 0 [expr {[dict get $pv padin] - 0.2}] 2.0 [expr {[dict get $pv padin] + 0.2}]
    opamp::bus $pv {1} 2.0 [list $xno]
    opamp::via23 $xno 2.0

    # b row west: pb diode, nl and vcn sources
    set opamp::side 1
    set pb [opamp::mos xpb p $cxpb [expr {0.25 + ${w.xpb} + 1.31}] ${w.xpb} ${l.xpb} 1 viagb 100]
    opamp::tie $pb {0}
    opamp::fill $pb $strap
    set xs [lindex [dict get $pb strips] 1]
    opamp::bus $pb {1} 1.6
    opamp::vwire m2 $xs 0.5 1.6
    opamp::via1 $xs 0.5
    set pl [opamp::mos xpl p $cxpl [expr {0.25 + ${w.xpl} + 1.31}] ${w.xpl} ${l.xpl} 1 viagb 100]
    opamp::tie $pl {0}
    opamp::fill $pl $strap
    set xnlb [expr {[lindex [dict get $pl strips] 1] - 0.5}]
    opamp::bus $pl {1} 1.6 [list $xnlb]
    set pc [opamp::mos xpc p $cxpc [expr {0.25 + ${w.xpc} + 1.31}] ${w.xpc} ${l.xpc} 1 viagb 100]
    opamp::tie $pc {0}
    opamp::fill $pc $strap
    set xvcnb [lindex [dict get $pc strips] 1]
    opamp::bus $pc {1} 1.6
    opamp::riser $xvcnb 1.6 $lvcn

    set opamp::side -1
    opamp::rect m1 [expr {[lindex [dict get $pc fingers] 0] - 0.23}] -0.88 43.5 0.88

    # band 1, nmos with rings aligned on their outer sides at d1
    lassign [opamp::pack 57.2 [list [opamp::half ${w.xn5} ${l.xn5} ${nf.xn5}] [opamp::half ${w.xn3} ${l.xn3} ${nf.xn3}] \
        [opamp::half ${w.xn1} ${l.xn1} ${nf.xn1}] [opamp::half ${w.xn2} ${l.xn2} ${nf.xn2}] [opamp::half ${w.xsu} ${l.xsu} 1]]] centres west
    lassign $centres cxn5 cxn3 cxn1 cxn2 cxsu
    lassign [opamp::pack $west [list [opamp::half ${w.xn7} ${l.xn7} 2] [opamp::half ${w.xn9} ${l.xn9} ${nf.xn9}] \
        [opamp::half ${w.xc10} ${l.xc10} ${nf.xc10}] [opamp::half ${w.xn10} ${l.xn10} ${nf.xn10}]]] centres
    lassign $centres cxn78 cxn9 cxc10 cxn10
    lassign [opamp::pack $west [list [opamp::half ${w.xnb} ${l.xnb} 1] [opamp::half ${w.xnl} ${l.xnl} 1] \
        [opamp::half ${w.xcl} ${l.xcl} 1] [opamp::half ${w.xcb} ${l.xcb} 1] [opamp::half ${w.xcy} ${l.xcy} 1]]] centres
    lassign $centres cxnb cxnl cxcl cxcb cxcy
    set cxnvw [expr {1.8 + [opamp::half ${w.xnv} ${l.xnv} 2]}]
    set dfa [expr {$d1 - 1.0}]
    set dfold [expr {$d1 - 2.4}]

    foreach s {-1 1} tag {a b} {
        set opamp::side $s
        set n5 [opamp::mos xn5$tag n $cxn5 $d1 ${w.xn5} ${l.xn5} ${nf.xn5} viagb 100 viasrc 30]
        set dout [expr {[dict get $n5 dc] - 1.0}]
        opamp::bus $n5 [opamp::even ${nf.xn5}] [expr {[dict get $n5 dc] + 1.0}] [list $xvss]
        opamp::bus $n5 [opamp::odd ${nf.xn5}] $dout [list $xout]
        opamp::via2 $xout $dout
        opamp::gates $n5 {} none
        set xj5 [expr {[lindex [dict get $n5 strips] 0] - 0.5}]
        opamp::via1 $xj5 [dict get $n5 padout]
        set xg [lindex [dict get $n5 fingers] 1]
        set dg [opamp::gatevia $n5 $xg]
        opamp::hwire m2 $ld1 $xd1 $xg
        opamp::vwire m2 $xg $ld1 $dg

        set n3 [opamp::mos xn3$tag n $cxn3 $d1 ${w.xn3} ${l.xn3} ${nf.xn3} viagb 100 cov 50]
        set dd1 [expr {[dict get $n3 dc] + 0.55}]
        set xcc [expr {[dict get $n3 x1] - 1.6}]
        opamp::bus $n3 [opamp::odd ${nf.xn3}] $dd1 [list $xcc $xj5]
        opamp::vwire m2 $xj5 $dd1 [dict get $n5 padout]
        opamp::riser [lindex [dict get $n3 strips] 1] $ld1 $dd1
        opamp::gates $n3
        set xg [lindex [dict get $n3 fingers] end]
        opamp::riser $xg $lvcn [opamp::gatevia $n3 $xg]

        set n1 [opamp::mos xn1$tag n $cxn1 $d1 ${w.xn1} ${l.xn1} ${nf.xn1} viagb 100 cov 60]
        opamp::tie $n1 [opamp::even ${nf.xn1}]
        opamp::gates $n1
        set xg [lindex [dict get $n1 fingers] [expr {${nf.xn1} / 2}]]
        opamp::riser $xg $lnl [opamp::gatevia $n1 $xg]

        set n2 [opamp::mos xn2$tag n $cxn2 $d1 ${w.xn2} ${l.xn2} ${nf.xn2} viagb 100 cov 40]
        opamp::tie $n2 [opamp::even ${nf.xn2}]
        opamp::gates $n2
        set xg [lindex [dict get $n2 fingers] [expr {${nf.xn2} / 2}]]
        opamp::riser $xg $lcmc [opamp::gatevia $n2 $xg]

        # fold node: pair drains down to the sinks and cascode sources
        opamp::bus $n3 [opamp::even ${nf.xn3}] $dfold
        opamp::bus $n1 [opamp::odd ${nf.xn1}] $dfold
        opamp::bus $n2 [opamp::odd ${nf.xn2}] $dfold
        set xf [expr {[dict get $n1 x1] - 0.25}]
        opamp::hwire m2 $dfold [lindex [dict get $n2 strips] 1] [lindex [dict get $n3 strips] end] 0.38
        opamp::bus $pair [expr {$s < 0 ? $fa : $fb}] 0.6 [list $xf]
        opamp::riser $xf 0.6 $dfold

        set su [opamp::mos xsu$tag n $cxsu $d1 ${w.xsu} ${l.xsu} 1 viagb 100]
        opamp::tie $su {0}
        set xs [lindex [dict get $su strips] 1]
        opamp::bus $su {1} $dfa [list [expr {$xs + 0.6}]]
        opamp::riser [expr {$xs + 0.6}] $lcmc $dfa
        opamp::gates $su
        set xg [lindex [dict get $su fingers] 0]
        opamp::riser $xg $lin [opamp::gatevia $su $xg]
        set xin [lindex $pads [expr {$s < 0 ? [lindex $ga 1] : [lindex $gb 0]}]]
        opamp::hwire m2 $lin $xg $xin
        opamp::riser $xin $near $lin
        opamp::hwire m2 $lcmc $xcmc [lindex [dict get $n2 fingers] [expr {${nf.xn2} / 2}]]
        opamp::hwire m2 $lnl $xnl [lindex [dict get $n1 fingers] [expr {${nf.xn1} / 2}]]
        opamp::hwire m2 $lvcn $xvcn [lindex [dict get $n3 fingers] end]
        opamp::via23 $xcmc $lcmc
        opamp::via23 $xnl $lnl
        opamp::via23 $xvcn $lvcn

        opamp::hwire m1 $d1 [expr {$s < 0 ? 18.0 : 1.5}] $xvss
        opamp::via1 $xvss $d1
    }

    # band 1 a west: cmfb pair (xn7 sense, xn8 vcm on one shared source),
    # its tail, the cascode and mirror of the cmc node
    set opamp::side -1
    set n78 [opamp::mos xn78 n $cxn78 $d1 ${w.xn7} ${l.xn7} 2 viagb 100]
    lassign [dict get $n78 strips] s0 s1 s2
    lassign [dict get $n78 fingers] f0 f1
    opamp::gates $n78 {0}
    opamp::gates $n78 {1}
    opamp::riser $f0 $lsense [opamp::gatevia $n78 $f0]
    opamp::riser $f1 $lvcm [opamp::gatevia $n78 $f1]
    opamp::hwire m2 $lsense $xsense $f0
    opamp::via23 $xsense $lsense
    opamp::hwire m2 $lvcm 2.0 $f1
    opamp::via2 2.0 $lvcm
    opamp::port vcm m3 0 [expr {$lvcm - 0.2}] 2.0 [expr {$lvcm + 0.2}]
    set dmid [expr {[dict get $n78 din] + ${w.xn7} / 2.0}]
    opamp::bus $n78 {0} $dmid [list [expr {$s0 - 0.6}]]
    opamp::riser [expr {$s0 - 0.6}] $lcmc $dmid
    opamp::bus $n78 {2} $dmid [list [expr {$s2 + 0.6}]]
    opamp::riser [expr {$s2 + 0.6}] $strap $dmid
    opamp::via1 [expr {$s2 + 0.6}] $strap
    set n9 [opamp::mos xn9 n $cxn9 $d1 ${w.xn9} ${l.xn9} ${nf.xn9} viagb 100]
    opamp::tie $n9 [opamp::even ${nf.xn9}]
    opamp::gates $n9
    set xg [lindex [dict get $n9 fingers] end]
    opamp::riser $xg $lnl [opamp::gatevia $n9 $xg]
    opamp::bus $n9 [opamp::odd ${nf.xn9}] $dfa [list $s1]
    opamp::bus $n78 {1} $dfa
    set c10 [opamp::mos xc10 n $cxc10 $d1 ${w.xc10} ${l.xc10} ${nf.xc10} viagb 100]
    opamp::gates $c10
    set xg [expr {[dict get $c10 x1] + 0.36}]
    opamp::rect m1 [expr {$xg - 0.13}] [expr {[dict get $c10 padin] - 0.115}] [lindex [dict get $c10 fingers] 0] [expr {[dict get $c10 padin] + 0.115}]
    opamp::riser $xg $lvcn [opamp::gatevia $c10 $xg]
    set xs [lindex [dict get $c10 strips] 1]
    set dmid [expr {[dict get $c10 din] + 1.0}]
    opamp::bus $c10 {1} $dmid
    opamp::riser $xs $lcmc $dmid
    set n10 [opamp::mos xn10 n $cxn10 $d1 ${w.xn10} ${l.xn10} ${nf.xn10} viagb 100]
    opamp::tie $n10 [opamp::even ${nf.xn10}]
    opamp::gates $n10
    set xg [lindex [dict get $n10 fingers] [expr {${nf.xn10} / 2}]]
    opamp::riser $xg $lcmc [opamp::gatevia $n10 $xg]
    opamp::bus $n10 [opamp::odd ${nf.xn10}] $dfa [list [lindex [dict get $c10 strips] end]]
    opamp::bus $c10 [opamp::even ${nf.xc10}] $dfa
    opamp::hwire m2 $lcmc $xcmc $xs
    opamp::hwire m2 $lnl $xnl [dict get $n9 x2]

    # band 1 b west: pb source, nl and vcn generators, the no and po mirror
    set opamp::side 1
    set nb [opamp::mos xnb n $cxnb $d1 ${w.xnb} ${l.xnb} 1 viagb 100]
    opamp::tie $nb {0}
    opamp::gates $nb
    set xg [lindex [dict get $nb fingers] 0]
    opamp::riser $xg $lvbn [opamp::gatevia $nb $xg]
    opamp::hwire m2 $lvbn 2.0 $xg
    opamp::via2 2.0 $lvbn
    opamp::port vbn m3 0 [expr {$lvbn - 0.2}] 2.0 [expr {$lvbn + 0.2}]
    set xs [lindex [dict get $nb strips] 1]
    opamp::bus $nb {1} $dfa
    opamp::riser $xs 0.5 $dfa
    opamp::via1 $xs 0.5
    set nl [opamp::mos xnl n $cxnl $d1 ${w.xnl} ${l.xnl} 1 viagb 100]
    opamp::tie $nl {1}
    opamp::gates $nl
    set xg [lindex [dict get $nl fingers] 0]
    opamp::riser $xg $lnl [opamp::gatevia $nl $xg]
    set cl [opamp::mos xcl n $cxcl $d1 ${w.xcl} ${l.xcl} 1 viagb 100]
    opamp::gates $cl
    set xg [lindex [dict get $cl fingers] 0]
    opamp::riser $xg $lvcn [opamp::gatevia $cl $xg]
    opamp::bus $cl {1} $dfa [list [lindex [dict get $nl strips] 0]]
    opamp::bus $nl {0} $dfa
    set dmid [expr {[dict get $cl din] + 1.0}]
    opamp::bus $cl {0} $dmid [list $xnlb]
    opamp::riser $xnlb 1.6 $dmid
    opamp::via2 $xnlb $lnl
    set cb [opamp::mos xcb n $cxcb $d1 ${w.xcb} ${l.xcb} 1 viagb 100]
    opamp::gates $cb
    set xg [lindex [dict get $cb fingers] 0]
    set dg [opamp::gatevia $cb $xg]
    opamp::riser $xg $lvcn $dg
    set xs [lindex [dict get $cb strips] 1]
    set dmid [expr {[dict get $cb din] + 0.6}]
    opamp::bus $cb {1} $dmid
    opamp::vwire m2 $xs $dg $dmid
    opamp::hwire m2 $dg $xg $xs
    set cy [opamp::mos xcy n $cxcy $d1 ${w.xcy} ${l.xcy} 1 viagb 100]
    opamp::tie $cy {0}
    opamp::gates $cy
    set xg [lindex [dict get $cy fingers] 0]
    opamp::riser $xg $lvcn [opamp::gatevia $cy $xg]
    set dcy [expr {[dict get $cy din] + ${w.xcy} / 2.0}]
    opamp::bus $cy {1} $dcy [list [lindex [dict get $cb strips] 0]]
    opamp::bus $cb {0} $dcy
    opamp::hwire m2 $lnl $xnl [lindex [dict get $nl fingers] 0]
    opamp::hwire m2 $lvcn $xvcn [lindex [dict get $cl fingers] 0]

    set nvw [opamp::mos xnvw n $cxnvw $d1 ${w.xnv} ${l.xnv} 2 viagb 100]
    lassign [dict get $nvw strips] s0 s1 s2
    opamp::tie $nvw {1}
    opamp::gates $nvw
    set xg [lindex [dict get $nvw fingers] 0]
    set dg [opamp::gatevia $nvw $xg]
    set dmid [expr {[dict get $nvw din] + 4.0}]
    opamp::bus $nvw {0} $dmid
    opamp::vwire m2 $s0 $dg $dmid
    opamp::hwire m2 $dg $s0 $xg
    opamp::hwire m2 $lno $xg $xno
    opamp::vwire m2 $xg $lno $dg
    opamp::via23 $xno $lno
    opamp::bus $nvw {2} $dmid [list $xpo]
    opamp::via23 $xpo $dmid

    # band 2, miller network: zero resistor halves beside the outp riser,
    # capacitor bottom plate on d1a straight below the cascode
    foreach s {-1 1} tag {a b} {
        set opamp::side $s
        set r1 [opamp::res xrz1$tag [expr {57.27 - 1.27}] [expr {$d2 + ${l.xrz1} / 2.0 + 2.645}] ${w.xrz1} ${l.xrz1} 1 viagt 100]
        set r2 [opamp::res xrz2$tag [expr {57.27 - 4.31}] [expr {$d2 + ${l.xrz1} - ${l.xrz2} / 2.0 + 2.645}] ${w.xrz2} ${l.xrz2} 1 viagt 100]
        opamp::rect m1 [dict get $r1 x1] [expr {$d1 - 0.15}] [dict get $r1 x2] [expr {$d2 + 0.1}]
        opamp::rect m1 [dict get $r2 x1] [expr {$d1 - 0.15}] [dict get $r2 x2] [expr {[dict get $r2 rin] + 0.1}]
        set xr1 [lindex [dict get $r1 units] 0]
        set xr2 [lindex [dict get $r2 units] 0]
        opamp::via1 [expr {$xr1 + 0.3}] [dict get $r1 padin]
        opamp::hwire m2 [dict get $r1 padin] [expr {$xr1 + 0.3}] $xout
        opamp::via2 $xout [dict get $r1 padin]
        opamp::hwire m1 [dict get $r1 padout] $xr2 $xr1 0.6

        set cc [opamp::mim xcc$tag [expr {$xcc - ${w.xcc} / 2.0 - 0.93 + 0.23}] [expr {$d2 + ${l.xcc} / 2.0 + 0.2}] ${w.xcc} ${l.xcc} 1]
        lassign [dict get $cc plate] px1 pd1 px2 pd2
        opamp::via2 $xcc $dd1
        opamp::vwire m3 $xcc $dd1 [expr {$pd1 + 0.5}]
        lassign [dict get $cc top] tx1 td1 tx2 td2
        opamp::via123 $xr2 [dict get $r2 padin]
        opamp::hwire m4 [dict get $r2 padin] [expr {$tx2 - 0.5}] $xr2 0.4

        set cs [opamp::mim xcs$tag [expr {$px1 - 1.16 - ${w.xcs} / 2.0 - 0.93}] [expr {$d2 + ${l.xcs} / 2.0 + 0.2}] ${w.xcs} ${l.xcs}]
        lassign [dict get $cs plate] sx1 sd1 sx2 sd2
        set dsense [expr {($sd1 + $sd2) / 2.0}]
        opamp::hwire m3 $dsense $xsense $sx1 0.4
        opamp::via3 $xsense $dsense
        lassign [dict get $cs top] cx1 cd1 cx2 cd2
        set xcsout [expr {($cx1 + $cx2) / 2.0}]
    }

    # band 3, output pmos with its drains on one bus, and the sense string
    # with a dummy at each end, rsa1 next to the output bus
    set np6 ${nf.xp6}
    set h6 [opamp::half ${w.xp6} ${l.xp6} $np6]
    set nunits [expr {${n.xrs} + 2}]
    set hs [expr {$nunits * 0.945 + 0.325}]
    foreach s {-1 1} tag {a b} {
        set opamp::side $s
        set p6 [opamp::mos xp6$tag p [expr {57.3 - $h6}] [expr {$d3 + ${w.xp6} + 1.31}] ${w.xp6} ${l.xp6} $np6 viagb 100 cov 20]
        opamp::tie $p6 [opamp::even $np6]
        opamp::gates $p6
        set xg [lindex [dict get $p6 fingers] 0]
        set dg [opamp::gatevia $p6 $xg]
        opamp::hwire m2 $dg $xpo $xg
        opamp::via23 $xpo $dg
        set rs [opamp::res xrs$tag [expr {1.54 + $hs}] [expr {$d3 + ${l.xrs} / 2.0 + 2.645}] ${w.xrs} ${l.xrs} $nunits viagb 100]
        set units [dict get $rs units]
        set dbus [dict get $p6 dc]
        set xr1 [lindex $units end-1]
        opamp::bus $p6 [opamp::odd $np6] $dbus [list $xout $xr1 $xcsout]
        opamp::via2 $xout $dbus
        opamp::via1 $xr1 [expr {[dict get $rs padin] + 0.6}]
        opamp::vwire m2 $xr1 [expr {[dict get $rs padin] + 0.6}] $dbus
        opamp::via23 $xcsout $dbus
        opamp::vwire m4 $xcsout [expr {$cd2 - 0.6}] $dbus 0.4
        opamp::vwire m3 $xout $dout $dbus
        opamp::port [expr {$s < 0 ? "outp" : "outn"}] m3 $xout [expr {$dout - 0.2}] $width [expr {$dout + 0.2}]

        # rsa1 .. rsa10 run westward, joined alternately on the outer and
        # inner rows
        set last [expr {$nunits - 2}]
        for {set k $last} {$k > 1} {incr k -1} {
            opamp::join $rs $k [expr {$k - 1}] [expr {($last - $k) % 2 ? "padin" : "padout"}]
        }
        opamp::via123 $xsense [dict get $rs padin]
        foreach k [list 0 [expr {$nunits - 1}]] {
            set xu [lindex $units $k]
            opamp::vwire m1 $xu [dict get $rs padin] [dict get $rs rout] 0.5
        }
        opamp::hwire m1 [dict get $rs rout] 1.5 $xvss
        opamp::via1 $xvss [dict get $rs rout]
        set dvdd [dict get $p6 rout]
        opamp::hwire m2 $dvdd $xvdd [dict get $p6 x2]
        opamp::via1 $xvdd $dvdd
        foreach k [opamp::even $np6] {
            if {$k % 4 == 0} { opamp::via1 [lindex [dict get $p6 strips] $k] $dvdd }
        }
    }

    # trunks across the axis
    set opamp::side -1
    opamp::vwire m4 $xsense -[expr {$d3 + 1.65}] [expr {$d3 + 1.65}] 0.4
    opamp::vwire m4 $xno -$lno 2.0 0.4
    opamp::vwire m4 $xvcn -$lvcn $lvcn 0.4
    opamp::vwire m4 $xnl -$lnl $lnl 0.4
    opamp::vwire m4 $xcmc -$lcmc $lcmc 0.4
    opamp::vwire m4 $xpo -[expr {$d3 + 0.6}] [expr {$d3 + 0.6}] 0.4
    return
}

proc opamp::even {nf} {
    set list {}
    for {set k 0} {$k <= $nf} {incr k 2} { lappend list $k }
    return $list
}

proc opamp::odd {nf} {
    set list {}
    for {set k 1} {$k <= $nf} {incr k 2} { lappend list $k }
    return $list
}

# metal1 from a narrow device's ring down to the row's supply strap
proc opamp::fill {dev strap} {
    if {[dict get $dev rout] < $strap - 0.1} {
        rect m1 [expr {[dict get $dev x1] + 0.02}] [expr {[dict get $dev rout] - 0.1}] \
            [expr {[dict get $dev x2] - 0.02}] [expr {$strap + 0.15}]
    }
}

# assembly

namespace eval biquad {}

proc biquad::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc biquad::rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc biquad::hline {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc biquad::vline {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# contact centred on x y, both metals 0.06 um larger all round
proc biquad::via {kind x y} {
    switch $kind {
        via1 {set size 0.26; set low m1; set high m2}
        via2 {set size 0.28; set low m2; set high m3}
        via3 {set size 0.32; set low m3; set high m4}
    }
    set x [snap $x]
    set y [snap $y]
    set half [expr {$size / 2.0}]
    set pad [expr {$half + 0.06}]
    rect $low [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $high [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc biquad::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

proc biquad::size {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# centres of a part's labels, moved to where the part is placed
proc biquad::labels {cell x y names {mirrored 0}} {
    lassign [size $cell] width
    load $cell
    set result {}
    foreach name $names {
        box values -1 -1 -1 -1
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        if {$x1 == -1 && $y1 == -1} {
            error "no label $name in $cell"
        }

        # a point label comes back as a box one grid step wide
        if {$x2 - $x1 < 0.01} {
            set x2 $x1
            set y2 $y1
        }
        set xc [expr {($x1 + $x2) / 2.0}]
        if {$mirrored} {
            set xc [expr {$width - $xc}]
        }
        dict set result $name [list [expr {$x + $xc}] [expr {$y + ($y1 + $y2) / 2.0}]]
    }
    return $result
}

# a part by its lower left corner, mirrored east to west if asked
proc biquad::place {cell x y {mirrored 0}} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    if {$mirrored} {
        getcell $cell h
    } else {
        getcell $cell
    }
}

proc draw_biquad_high {} {
    units microns
    snap internal
    lassign [biquad::size bqh_caps] grid_width grid_height
    set paths_height [lindex [biquad::size bqh_paths] 1]
    lassign [biquad::size bqh_opamp] amp_width amp_height

    # floor plan: op-amps on both sides of the grid, the paths above it
    set margin 8.0
    set gap 12.0
    set channel 11.0
    set x_amp1 $margin
    set x_grid [expr {$x_amp1 + $amp_width + $gap}]
    set y_grid 7.0
    set grid_top [expr {$y_grid + $grid_height}]
    set grid_right [expr {$x_grid + $grid_width}]
    set x_amp2 [expr {$grid_right + $gap}]
    set width [expr {$x_amp2 + $amp_width + $margin}]
    set x_paths $x_grid
    set y_paths [expr {$grid_top + $channel}]
    set paths_top [expr {$y_paths + $paths_height}]
    set top [expr {$paths_top + 7.2}]

    # the op-amps sit with their inputs level with the virtual-ground rows
    set names {inp inn outp outn vcm vbp vbn vdd vss}
    set lower [expr {$grid_top + 7.0}]
    set pins [biquad::labels bqh_opamp 0 0 $names]
    set y_amp [expr {$lower - [lindex [dict get $pins inp] 1]}]
    set upper [expr {$y_amp + [lindex [dict get $pins inn] 1]}]
    if {$upper - $lower < 1.0 || $upper > $y_paths - 1.5 || $y_amp + $amp_height > $top - 2.0} {
        error "the op-amp inputs do not meet the virtual-ground rows"
    }

    set grid [biquad::labels bqh_caps $x_grid $y_grid \
        {outn outp o2p o2n vg1p vg1n vg2p vg2n b0 b1 b2 b3 b4 b5}]
    set paths [biquad::labels bqh_paths $x_paths $y_paths \
        {outn outp o2p o2n vg1p vg1n vg2p vg2n b0 b1 b2 b3 b4 b5 wide c0 c1 c2 c3 c4 c5 vbsink inp inn}]
    set amp1 [biquad::labels bqh_opamp $x_amp1 $y_amp $names]
    set amp2 [biquad::labels bqh_opamp $x_amp2 $y_amp $names 1]

    if {[cellname list exists biquad_high] ne "0"} {
        cellname delete biquad_high
    }
    cellname create biquad_high
    load biquad_high
    biquad::place bqh_caps $x_grid $y_grid
    biquad::place bqh_paths $x_paths $y_paths
    biquad::place bqh_opamp $x_amp1 $y_amp
    biquad::place bqh_opamp $x_amp2 $y_amp 1

    # b lines, nested so that none crosses another
    foreach bit {0 1 2 3 4 5} {
        set y [expr {$grid_top + 1.2 + 0.8 * $bit}]
        set from [lindex [dict get $paths b$bit] 0]
        set to [lindex [dict get $grid b$bit] 0]
        biquad::vline m3 $from [expr {$y - 0.2}] [expr {$y_paths + 0.5}]
        biquad::via via2 $from $y
        biquad::hline m2 $y $from $to 0.3
        biquad::vline m2 $to [expr {$grid_top - 0.5}] [expr {$y + 0.15}] 0.3
    }

    # vss between the b lines and the virtual grounds
    set shield [expr {$grid_top + 6.2}]
    set shield_left [expr {[lindex [dict get $grid vg1n] 0] - 3.0}]
    set shield_right [expr {[lindex [dict get $grid b5] 0] + 2.0}]
    biquad::hline m2 $shield $shield_left $shield_right

    # virtual grounds: each op-amp input along its row, with drops to the grid and the paths
    set west [expr {$x_amp1 + $amp_width + 1.0}]
    set east [expr {$x_amp2 - 1.0}]
    foreach {net row amp pin end} [list vg1p $lower $amp1 inp $west vg1n $upper $amp1 inn $west \
            vg2p $lower $amp2 inp $east vg2n $upper $amp2 inn $east] {
        set from [lindex [dict get $paths $net] 0]
        set to [lindex [dict get $grid $net] 0]
        lassign [dict get $amp $pin] x y
        biquad::hline m3 $row $x $end
        biquad::via via2 $end $row
        biquad::hline m2 $row $end $from 0.3
        biquad::vline m3 $from [expr {$row - 0.2}] [expr {$y_paths + 0.5}]
        biquad::via via2 $from $row
        biquad::via via2 $to $row
        biquad::vline m3 $to [expr {$grid_top - 1.7}] [expr {$row + 0.2}]
    }

    # vss straps from the grid's top rail to the paths' bottom rail
    foreach offset {30 100 180 240} {
        set x [expr {$x_grid + $offset}]
        biquad::vline m1 $x [expr {$grid_top - 0.6}] [expr {$y_paths - 0.4}]
        biquad::via via1 $x [expr {$y_paths - 0.4}]
        biquad::vline m2 $x [expr {$y_paths - 0.6}] [expr {$y_paths + 0.6}]
        if {$x > $shield_left && $x < $shield_right} {
            biquad::via via1 $x $shield
        }
    }

    # outputs: op-amp and grid to a riser in the side channel, then over the paths to their
    # pins; the inner riser takes the lower track
    set low [expr {$paths_top + 1.2}]
    set high [expr {$paths_top + 4.4}]
    foreach {net amp pin riser track} [list \
            outn $amp1 outp [expr {$x_grid - 3.0}] $low outp $amp1 outn [expr {$x_grid - 9.0}] $high \
            o2p $amp2 outp [expr {$grid_right + 3.0}] $low o2n $amp2 outn [expr {$grid_right + 9.0}] $high] {
        lassign [dict get $grid $net] x y_grid_pin
        biquad::hline m3 $y_grid_pin $x $riser
        biquad::via via3 $riser $y_grid_pin
        lassign [dict get $amp $pin] x y
        biquad::hline m3 $y $x $riser
        biquad::via via3 $riser $y
        biquad::vline m4 $riser [expr {min($y, $y_grid_pin) - 0.2}] [expr {$track + 0.2}]
        set x [lindex [dict get $paths $net] 0]
        biquad::hline m4 $track $riser $x
        biquad::via via3 $x $track
        biquad::vline m3 $x [expr {$paths_top - 0.5}] [expr {$track + 0.2}]
        dict set corners $net [list $riser $track]
    }

    # vdd along the top edge, strapped to the paths' rail clear of the output tracks
    biquad::rect m2 0 [expr {$top - 1.6}] $width $top
    foreach offset {100 150 200} {
        biquad::vline m2 [expr {$x_paths + $offset}] [expr {$paths_top - 0.6}] [expr {$top - 1.0}] 1.0
    }

    # vss along the bottom edge, strapped to the grid's rail
    biquad::rect m1 0 0 $width 1.6
    biquad::rect m2 0 0 $width 1.6
    for {set x 1.0} {$x < $width - 0.5} {set x [expr {$x + 20.0}]} {
        biquad::via via1 $x 0.8
    }
    foreach offset {20 150 277} {
        biquad::vline m2 [expr {$x_grid + $offset}] 1.0 [expr {$y_grid + 0.6}] 1.0
    }

    # op-amp rails up to vdd and down to vss
    foreach amp [list $amp1 $amp2] {
        biquad::vline m2 [lindex [dict get $amp vdd] 0] [expr {$y_amp + $amp_height - 1.0}] [expr {$top - 1.0}] 1.2
        biquad::vline m2 [lindex [dict get $amp vss] 0] 1.0 [expr {$y_amp + 1.0}] 1.2
    }

    # vcm, vbp and vbn down the outer edges and across under the grid, nested
    foreach {net offset row} {vbn 2.0 2.8 vbp 3.5 4.2 vcm 5.0 5.6} {
        foreach amp [list $amp1 $amp2] line [list $offset [expr {$width - $offset}]] {
            lassign [dict get $amp $net] x y
            biquad::hline m3 $y $x $line
            biquad::via via3 $line $y
            biquad::vline m4 $line [expr {$row - 0.2}] [expr {$y + 0.2}]
            biquad::via via3 $line $row
        }
        biquad::hline m3 $row 0 [expr {$width - $offset}]
        biquad::pin $net m3 0 [expr {$row - 0.2}] 0.5 [expr {$row + 0.2}]
    }

    # ports
    foreach name {wide c0 c1 c2 c3 c4 c5 vbsink inp inn} {
        set x [lindex [dict get $paths $name] 0]
        biquad::vline m3 $x [expr {$paths_top - 0.5}] $top
        biquad::pin $name m3 [expr {$x - 0.2}] [expr {$top - 0.5}] [expr {$x + 0.2}] $top
    }
    foreach name {outn outp} {
        lassign [dict get $corners $name] x y
        biquad::via via3 $x $y
        biquad::vline m3 $x [expr {$y - 0.2}] $top
        biquad::pin $name m3 [expr {$x - 0.2}] [expr {$top - 0.5}] [expr {$x + 0.2}] $top
    }
    biquad::pin vdd m2 0 [expr {$top - 1.6}] 1.0 $top
    biquad::pin vss m2 0 0 1.0 1.6

    puts [format "biquad_high %.3f x %.3f um" {*}[biquad::size biquad_high]]
}

# Magic exits with 0 after a script error, so every error ends here with exit 1
set output [file normalize [file join [file dirname [info script]] .. build layout]]
if {[catch {
    file mkdir $output
    foreach cell {capunit biquad_high} {
        file delete -force [file join $output $cell.gds]
    }
    draw_caps
    draw_paths
    draw_opamp
    draw_biquad_high
    foreach cell {capunit biquad_high} {
        load $cell
        gds write [file join $output $cell.gds]
        if {![file exists [file join $output $cell.gds]]} {
            error "no $cell.gds written"
        }
    }
} message]} {
    puts stderr "biquad_high.tcl: $::errorInfo"
    exit 1
}
quit -noprompt
