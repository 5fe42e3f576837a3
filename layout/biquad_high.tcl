# drawing primitives

# frame of the section being drawn: x sign, x origin, y sign, y origin
set frame {1 0.0 1 0.0}

# via shapes: layer, width, height
set vias {
    mcon         {li 0.29 0.29 m1 0.29 0.29 mcon 0.17 0.17}
    via1         {m1 0.38 0.38 m2 0.38 0.38 via1 0.26 0.26}
    via2         {m2 0.4 0.4 m3 0.4 0.4 via2 0.28 0.28}
    via3         {m3 0.44 0.44 m4 0.44 0.44 via3 0.32 0.32}
    via1_small   {m1 0.32 0.32 m2 0.32 0.32 via1 0.26 0.26}
    via1_narrow  {m1 0.26 0.32 m2 0.26 0.32 via1 0.26 0.26}
    via2_small   {m2 0.38 0.38 m3 0.38 0.38 via2 0.28 0.28}
    via3_small   {m3 0.38 0.38 m4 0.38 0.38 via3 0.32 0.32}
    via3_landing {m3 0.5 0.5 m4 0.38 0.38 via3 0.32 0.32}
}

proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc frame_x {x} {
    lassign $::frame sign origin
    return [expr {$origin + $sign * $x}]
}

proc frame_y {y} {
    lassign $::frame - - sign origin
    return [expr {$origin + $sign * $y}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc rect {layer x1 y1 x2 y2} {
    paint_box $layer [frame_x $x1] [frame_y $y1] [frame_x $x2] [frame_y $y2]
}

# centre-line wires, both ends extended by half the width
proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# via stack on one point. The centre is snapped before and after the frame, because off-grid
# cuts are lost in the GDS and both op-amp halves must round alike.
proc via {x y args} {
    set x [on_grid [frame_x [on_grid $x]]]
    set y [on_grid [frame_y [on_grid $y]]]
    foreach kind $args {
        foreach {layer width height} [dict get $::vias $kind] {
            set half_x [expr {$width / 2.0}]
            set half_y [expr {$height / 2.0}]
            paint_box $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
        }
    }
}

# labelled metal; a point label writes no label shape to the GDS
proc pin {name layer x1 y1 x2 y2 {extent box}} {
    rect $layer $x1 $y1 $x2 $y2
    if {$extent eq "point"} {
        set x [on_grid [frame_x [expr {($x1 + $x2) / 2.0}]]]
        set y [on_grid [frame_y [expr {($y1 + $y2) / 2.0}]]]
        box values $x $y $x $y
    }
    label $name c $layer
}

# empty cell, identity frame
proc new_cell {name} {
    set ::frame {1 0.0 1 0.0}
    if {[cellname list exists $name] ne "0"} {
        cellname delete $name
    }
    cellname create $name
    load $name
}

# generated device with its origin at x y, returns its ring centre lines
proc device {name generator x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$generator $name {*}$args
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] x1 y1 x2 y2
    set dx [on_grid [expr {[frame_x $x] + $x1}]]
    set dy [on_grid [expr {[frame_y $y] + $y1}]]
    select cell $name
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# own cell by its lower left corner
proc place {cell x y {mirrored 0}} {
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    if {$mirrored} {
        getcell $cell h
    } else {
        getcell $cell
    }
}

# MOSFET finger pitch, 0.48 um below l = 0.19, and guard ring half width
proc finger_pitch {l nf} {
    return [expr {$l < 0.19 && $nf > 1 ? 0.48 : $l + 0.29}]
}

proc mos_half {l nf} {
    return [expr {$nf * [finger_pitch $l $nf] / 2.0 + 0.57}]
}

# unit cell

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
}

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

# mim unit by its plate's lower left corner
proc caps::mim {x y} {
    variable w
    device xc cap_mim_m3_1 [expr {$x + $w / 2.0 + 0.93}] [expr {$y + $w / 2.0 + 0.2}] w $w l $w
}

proc draw_capunit {} {
    set w $caps::w
    set x0 $caps::outer
    set width [caps::cell_width]
    set middle [expr {[caps::plate_height] / 2.0}]
    set half [expr {$caps::bridge / 2.0}]
    set contact_right [expr {$x0 + $w + 0.005}]
    set jumper_bottom [expr {[caps::plate_height] + $caps::jumper_gap}]
    set jumper_top [caps::jumper_top]
    set plate_right [expr {$x0 + [caps::plate_width]}]

    new_cell capunit
    caps::mim $x0 0

    # top plate, half bridge left, riser and half jumper right
    rect m4 0 [expr {$middle - $half}] [expr {$x0 + 0.5}] [expr {$middle + $half}]
    rect m4 [expr {$contact_right - 0.5}] [expr {$w + 0.005 - 0.1}] $contact_right $jumper_top
    rect m4 [expr {$contact_right - 0.5}] $jumper_bottom $width $jumper_top

    # bottom plate tab, joined by the row rail below
    rect m3 [expr {$plate_right - 0.3}] $caps::tab_bottom $plate_right 0.1

    pin top m4 0 [expr {$middle - $half}] 0.3 [expr {$middle + $half}]
    port make 1
    pin bottom m3 [expr {$plate_right - 0.3}] $caps::tab_bottom $plate_right [expr {$caps::tab_bottom + 0.4}]
    port make 2
}

# capacitor grid

namespace eval caps {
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
    variable ports {outn outp o2p o2n vg1p vg1n vg2p vg2n b0 b1 b2 b3 b4 b5 vss}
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

# side 2 mirrored about the grid's right edge
proc caps::mirror {side} {
    if {$side == 2} {
        set ::frame [list -1 [slot_x 32] 1 0.0]
    } else {
        set ::frame {1 0.0 1 0.0}
    }
}

# numbered port
proc caps::terminal {name layer x1 y1 x2 y2} {
    variable ports
    pin $name $layer $x1 $y1 $x2 $y2
    port make [expr {[lsearch $ports $name] + 1}]
}

# dummy unit, plates joined
proc caps::draw_dummy {} {
    variable w
    set middle [expr {[plate_height] / 2.0}]
    new_cell capdummy
    mim 0 0
    rect m4 [expr {$w - 0.1}] [expr {$middle - 0.3}] [expr {[plate_width] - 0.4}] [expr {$middle + 0.3}]
}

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

# unit contents from the switch side of a row; d is a dummy, v a fixed unit, a digit an array bit.
# each lower row is the point mirror of its upper row, except that the pair of bit 1 becomes
# a dummy and bit 0
proc caps::contents {kind half} {
    if {$kind eq "fixed"} {
        if {$half eq "upper"} {
            return [concat {d d} [lrepeat 30 v]]
        }
        return [concat [lrepeat 29 v] {d d d}]
    }
    if {$half eq "upper"} {
        return [concat [lrepeat 16 5] {1 1 2 2} [lrepeat 4 3] [lrepeat 8 4]]
    }
    return [concat [lrepeat 8 4] [lrepeat 4 3] {2 2 d 0} [lrepeat 16 5]]
}

# runs of equal contents, {label first last}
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

# slot, plate and tab x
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

# row extent around its plate bottom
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

proc caps::place_slot {i y cell} {
    variable tab_bottom
    set mirrored [expr {($i % 2) ^ ([lindex $::frame 0] < 0)}]
    if {$cell eq "capunit"} {
        set a [frame_x [slot_x $i]]
        set b [frame_x [slot_x [expr {$i + 1}]]]
        set y [expr {$y + $tab_bottom}]
    } else {
        set a [frame_x [plate_left $i]]
        set b [frame_x [plate_right $i]]
    }
    place $cell [expr {min($a, $b)}] $y $mirrored
}

# ring slots and their m1 lines
proc caps::ring_x {} {
    return [expr {[plate_left -1] + 0.95}]
}

proc caps::ring_right {} {
    return [expr {[slot_x 33] - ([ring_x] - [slot_x -1])}]
}

proc caps::ring_slot {i y} {
    place_slot $i $y capdummy
    set x [expr {$i < 0 ? [ring_x] : [ring_right]}]
    via $x [expr {$y + [plate_height] / 2.0}] via1 via2
}

proc caps::fill {i j y} {
    set middle [expr {$y + [plate_height] / 2.0}]
    rect m3 [plate_right $i] [expr {$middle - 0.5}] [plate_left $j] [expr {$middle + 0.5}]
}

# one row, returns its exits {net layer y}
proc caps::draw_row {y bank kind half} {
    variable jumper_gap
    variable rail_top
    variable tab_bottom
    variable track
    variable tracks
    variable stub
    variable w
    variable outer
    variable bridge
    set contents [contents $kind $half]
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
    set runs [runs $contents]
    set first [lindex $runs 0 1]
    set riser [expr {[slot_x $first] + $outer + $w + 0.005}]
    rect m4 [slot_x -1] $jumper_bottom $riser $jumper_top

    set exits [list [list [dict get [banks] $bank k] m4 [expr {($jumper_bottom + $jumper_top) / 2.0}]]]
    set lane 0
    foreach run $runs {
        lassign $run item first last
        set net [expr {$item eq "v" ? [dict get [banks] $bank vg] : "$bank.$item"}]
        set left [expr {$lane == 0 ? [slot_x -1] : [plate_left $first]}]
        rect m3 $left [expr {$y + $tab_bottom}] [plate_right $last] [expr {$y + $rail_top}]
        if {$lane == 0} {
            lappend exits [list $net m3 [expr {$y + ($tab_bottom + $rail_top) / 2.0}]]
        } else {
            set top [expr {$y + [track_y [expr {2 * $lane - 1}]]}]
            set x [tab_x $first]
            rect m3 [expr {$x - $stub / 2.0}] [expr {$y + $rail_top}] [expr {$x + $stub / 2.0}] [expr {$top - $track - 0.03}]
            rect m2 [slot_x -1] [expr {$top - $track}] [expr {$x + 0.2}] $top
            via $x [expr {$top - $track / 2.0}] via2
            lappend exits [list $net m2 [expr {$top - $track / 2.0}]]
        }
        incr lane
    }
    if {$kind ne "array"} {
        return $exits
    }

    # shields of the lanes, tied to the ring lines
    for {set k 0} {$k < $tracks} {incr k 2} {
        set top [expr {$y + [track_y $k]}]
        rect m2 [expr {[ring_x] - 0.2}] [expr {$top - $track}] [expr {[ring_right] + 0.2}] $top
        via [ring_x] [expr {$top - $track / 2.0}] via1
        via [ring_right] [expr {$top - $track / 2.0}] via1
    }
    set shield_top [expr {$y + [track_y 0]}]

    # ties for lone dummies
    for {set i 1} {$i < 31} {incr i} {
        if {[lindex $contents $i] ne "d"} {
            continue
        }
        set x [tab_x $i]
        rect m3 [expr {$x - 0.15}] [expr {$shield_top - $track / 2.0}] [expr {$x + 0.15}] [expr {$y + 0.1}]
        via $x [expr {$shield_top - $track / 2.0}] via2

        # top plates skip the dummy through the jumper row
        set edge [slot_x $i]
        rect m4 [expr {$edge - 0.45}] [expr {$middle - $bridge / 2.0}] [expr {$edge + 0.45}] $jumper_top
        rect m4 [expr {$edge - 0.45}] $jumper_bottom [expr {[slot_x [expr {$i + 1}]] + 0.1}] $jumper_top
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
        rect m3 [plate_right $i] $y [plate_left [expr {$i + 1}]] [expr {$y + [plate_height]}]
    }
}

# grid and ring above y0, returns the exits of both sides and the top
proc caps::grid {y0} {
    variable row_gap
    set height [plate_height]

    # the lowest row's rail keeps 1.34 um from the mim caps of the ring (capm.11)
    set y [expr {$y0 + $row_gap}]
    draw_ring_row $y
    set bottom $y
    set y [expr {$y + $height + 1.2}]

    set exits {1 {} 2 {}}
    foreach row [lreverse [rows]] {
        lassign $row bank kind half
        set side [dict get [banks] $bank side]
        mirror $side
        set plate [expr {$y + [row_below $kind]}]
        dict lappend exits $side {*}[draw_row $plate $bank $kind $half]
        set y [expr {$plate + [row_above]}]
    }
    mirror 1
    draw_ring_row [expr {$y + $row_gap}]
    set top [expr {$y + $row_gap + $height}]

    # ring lines
    foreach x [list [ring_x] [ring_right]] {
        rect m1 [expr {$x - 0.2}] [expr {$bottom + $height / 2.0 - 0.2}] [expr {$x + 0.2}] [expr {$top - $height / 2.0 + 0.2}]
    }
    return [list $exits $top]
}

# switch sizes: finger width and count of bit i, from the schematic's w = 2^(i+1)
proc caps::switch_size {bit} {
    if {$bit == 0} {
        return {2 1}
    }
    return [list 4 [expr {1 << ($bit - 1)}]]
}

# outer size of a switch, guard ring included
proc caps::switch_box {bit} {
    lassign [switch_size $bit] width fingers
    return [list [expr {2 * [mos_half 0.15 $fingers] + 0.53}] [expr {$width + 2.1}]]
}

# switch, returns drain strap, source strap, gate and body tap as {x1 x2 y}. The contacts
# cover only the middle fifth of each finger and each side is strapped at its own end, so
# source and drain metal face each other over 0.8 um, not the whole finger (0.6 fF a finger).
proc caps::transistor {name bit x y side} {
    lassign [switch_size $bit] width fingers
    lassign [switch_box $bit] size_x size_y
    device $name nfet_01v8 $x $y w $width l 0.15 nf $fingers diffcov 20 viasrc 10 viadrn 10

    set half [expr {$width / 2.0}]
    set first [expr {$x - $fingers * 0.24}]
    set last [expr {$x + $fingers * 0.24}]

    # sources on even strips below, drains on odd strips above
    set source_y [expr {$y - $half + 0.5}]
    set drain_y [expr {$y + $half - 0.5}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set strip [expr {$first + $k * 0.48}]
        set end [expr {$k % 2 ? $drain_y : $source_y}]
        rect m1 [expr {$strip - 0.115}] $y [expr {$strip + 0.115}] $end
        via $strip $end via1
    }
    set drains [expr {$fingers == 1 ? $last : $last - 0.48}]
    rect m2 [expr {$first - 0.19}] [expr {$source_y - 0.19}] [expr {$last + 0.19}] [expr {$source_y + 0.19}]
    rect m2 [expr {$first + 0.29}] [expr {$drain_y - 0.19}] [expr {$drains + 0.19}] [expr {$drain_y + 0.19}]

    # gates joined above and below the fingers, and down one side
    set top [expr {$y + $half + 0.16}]
    set bottom [expr {$y - $half - 0.16}]
    set outside [expr {$x + $side * ($size_x / 2.0 + 0.25)}]
    set edge [expr {$x + $side * ($size_x / 2.0 + 0.55)}]
    set inside [expr {$x - $side * ($fingers * 0.24 - 0.1)}]
    rect m1 $inside $top $edge [expr {$top + 0.23}]
    rect m1 $inside [expr {$bottom - 0.23}] $edge $bottom
    rect m1 $outside [expr {$bottom - 0.23}] $edge [expr {$top + 0.23}]

    # body tap on the guard ring
    set tap [expr {$y + $size_y / 2.0 - 0.265}]
    rect li [expr {$x - 0.4}] [expr {$tap - 0.085}] [expr {$x + 0.4}] [expr {$tap + 0.085}]
    via $x $tap mcon
    return [list [list [expr {$first + 0.29}] [expr {$drains + 0.19}] $drain_y] \
        [list [expr {$first - 0.19}] [expr {$last + 0.19}] $source_y] \
        [list $outside $edge $y] [list [expr {$x - 0.145}] [expr {$x + 0.145}] $tap]]
}

proc caps::span {values} {
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# join columns, shortest span nearest the grid; returns {net x low high}
proc caps::columns {rows x0 pitch {extra {}}} {
    set spans {}
    dict for {net ys} $rows {
        if {[dict exists $extra $net]} {
            lappend ys [dict get $extra $net]
        }
        lassign [span $ys] a b
        lappend spans [list $net $a $b [expr {$b - $a}]]
    }
    set result {}
    set k 0
    foreach item [lsort -real -index 3 $spans] {
        lassign $item net a b
        lappend result $net [expr {$x0 - $k * $pitch}] $a $b
        incr k
    }
    return $result
}

# one integrator's switches and routes, west of slot -1; returns the gate of each bit {x y}
# and the outer edge
proc caps::side {exits low high lines} {
    variable pitch
    variable line
    variable shield
    variable bit_order
    set edge [slot_x -1]
    set half_line [expr {$line / 2.0}]

    # what the rows bring out
    set plates {}
    set plate_ys {}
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
            dict lappend plate_ys $net $y
        }
    }
    lassign [span [concat {*}[dict values $plate_ys]]] plate_low plate_high

    # the inner bank's plates span less
    set banks {}
    dict for {net ys} $plate_ys {
        set bank [lindex [split $net .] 0]
        lassign [span $ys] a b
        if {![dict exists $banks $bank] || [dict get $banks $bank] < $b - $a} {
            dict set banks $bank [expr {$b - $a}]
        }
    }
    set order [lsort -real -stride 2 -index 1 $banks]
    set inner [lindex $order 0]
    set outer [lindex $order 2]

    # switches in one column, the two banks' switches of a bit one above the other. each is
    # lowered until its m3 routes clear the plate wires, the rails and the top plate exits, so
    # that no route runs along a wire of its own integrator
    set clear {}
    foreach value [concat {*}[dict values $plate_ys]] {
        lappend clear $value 0.55
    }
    foreach value [concat {*}[dict values $tops]] {
        lappend clear $value 1.2
    }
    foreach value [concat {*}[dict values $grounds]] {
        lappend clear $value 0.8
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
    set x0 [expr {$edge - 1.2}]
    set column {}
    set j 0
    foreach {net x a b} [columns $plate_ys [expr {$x0 - 0.5 * $pitch}] $pitch $drains] {
        dict set column $net $x
        rect m1 [expr {$x - $half_line}] [expr {$a - 0.2}] [expr {$x + $half_line}] [expr {$b + 0.2}]
        foreach terminal [dict get $plates $net] {
            lassign $terminal layer y
            if {$layer eq "m3"} {
                set bend [expr {$edge - 0.4}]
                rect m3 $bend [expr {$y - 0.2}] $edge [expr {$y + 0.2}]
                via $bend $y via2
                rect m2 $x [expr {$y - 0.14}] $bend [expr {$y + 0.14}]
            } else {
                rect m2 $x [expr {$y - 0.14}] $edge [expr {$y + 0.14}]
            }
            via $x $y via1
        }
        incr j
    }
    for {set m 0} {$m <= $j} {incr m} {
        set x_last [expr {$x0 - $m * $pitch}]
        rect m1 [expr {$x_last - $shield / 2.0}] $low [expr {$x_last + $shield / 2.0}] $lines
    }

    # switch column, b lines to its left, then the virtual grounds
    set widest [lindex [switch_box 5] 0]
    set x_switch [expr {$x_last - $shield / 2.0 - 1.5 - $widest / 2.0}]
    set channel [expr {$x_switch - $widest / 2.0 - 1.4}]
    set x_ground [expr {$channel - 5 * 0.8 - 1.2}]
    set sources {}
    set gates {}
    foreach place $places {
        lassign $place bank bit cy
        set b_x [expr {$channel - $bit * 0.8}]
        lassign [transistor x$bank$bit $bit $x_switch $cy -1] drain source gate body

        # drain straight to its join, source out to the left
        set net $bank.$bit
        set y [dict get $drains $net]
        set x [expr {[lindex $drain 1] - 0.2}]
        via $x [lindex $drain 2] via2
        rect m3 $x [expr {$y - 0.2}] [dict get $column $net] [expr {$y + 0.2}]
        via [dict get $column $net] $y via1 via2
        set x [expr {[lindex $source 0] + 0.2}]
        via $x [lindex $source 2] via2
        lappend sources [list [dict get [banks] $bank vg] $x [lindex $source 2]]

        # gate to its b line, body to the nest's last vss line
        rect m1 $b_x [expr {$cy - 0.15}] [lindex $gate 0] [expr {$cy + 0.15}]
        via $b_x $cy via1
        if {![dict exists $gates $bit] || $cy < [lindex [dict get $gates $bit] 1]} {
            dict set gates $bit [list $b_x $cy]
        }
        set tap [lindex $body 2]
        rect m1 [lindex $body 0] [expr {$tap - 0.15}] $x_last [expr {$tap + 0.15}]
    }

    # virtual grounds: fixed rails and switch sources; the outer one passes under the inner in m2
    set grounds_x {}
    set under [expr {$x_ground + 0.7}]
    set k 0
    foreach {net x a b} [columns $grounds $x_ground $pitch] {
        dict set grounds_x $net $x
        rect m3 [expr {$x - 0.2}] [expr {$a - 0.2}] [expr {$x + 0.2}] $high
        foreach y [dict get $grounds $net] {
            if {$k == 0 || $y < $inner_bottom} {
                rect m3 $x [expr {$y - 0.2}] $edge [expr {$y + 0.2}]
            } else {
                rect m3 $under [expr {$y - 0.2}] $edge [expr {$y + 0.2}]
                via $under $y via2
                rect m2 $x [expr {$y - 0.2}] $under [expr {$y + 0.2}]
                via $x $y via2
            }
        }
        if {$k == 0} {
            set inner_bottom [expr {$a - 0.2}]
        }
        terminal $net m3 [expr {$x - 0.2}] [expr {$high - 1.0}] [expr {$x + 0.2}] $high
        incr k
    }
    foreach source $sources {
        lassign $source net x y
        set target [dict get $grounds_x $net]
        if {$target == $x_ground} {
            rect m3 $target [expr {$y - 0.2}] $x [expr {$y + 0.2}]
        } else {
            rect m3 $under [expr {$y - 0.2}] $x [expr {$y + 0.2}]
            via $under $y via2
            rect m2 $target [expr {$y - 0.2}] $under [expr {$y + 0.2}]
            via $target $y via2
        }
    }

    # shield between virtual grounds and top plates
    set x [expr {$x_ground - $k * $pitch}]
    rect m3 [expr {$x - 0.2}] [expr {$low - 0.6}] [expr {$x + 0.2}] [expr {$high + 0.6}]
    via $x [expr {$low - 0.4}] via1 via2
    via $x [expr {$high + 0.4}] via1 via2
    set x_top [expr {$x - $pitch}]

    # top plates, rows to their join
    set tops_x {}
    set k 0
    foreach {net x a b} [columns $tops $x_top $pitch] {
        dict set tops_x $net $x
        rect m3 [expr {$x - 0.2}] [expr {$a - 0.2}] [expr {$x + 0.2}] [expr {$b + 0.2}]
        foreach y [dict get $tops $net] {
            rect m4 $x [expr {$y - 0.2}] $edge [expr {$y + 0.2}]
            via $x $y via3
        }
        incr k
    }
    set outer_edge [leads $tops_x [expr {$x_top - $k * $pitch}] $middle $low $high]
    return [list $gates $outer_edge]
}

# lead resistors and the outer vss line, returns the outer edge
proc caps::leads {tops left middle low high} {
    # outer width of res_high_po_2p85 with its guard ring
    set size_x 4.51
    set x [expr {$left - 0.6 - $size_x / 2.0}]
    set x_vss [expr {$x - $size_x / 2.0 - 1.0}]
    set outer [expr {$x_vss - 1.0}]
    set outputs {k1p outn k1n outp k2p o2p k2n o2n}
    set offset 5.0
    dict for {net x_top} $tops {
        set y [expr {$middle + $offset}]
        device r$net res_high_po_2p85 $x $y l 1.6

        # top terminal to the top plate join, bottom terminal out to the edge
        set pad [expr {$y + 1.8}]
        via $x $pad via1
        rect m2 $x [expr {$pad - 0.2}] $x_top [expr {$pad + 0.2}]
        via $x_top $pad via2
        set pad [expr {$y - 1.8}]
        via $x $pad via1 via2
        rect m3 $outer [expr {$pad - 0.2}] $x [expr {$pad + 0.2}]
        terminal [dict get $outputs $net] m3 $outer [expr {$pad - 0.2}] [expr {$outer + 0.4}] [expr {$pad + 0.2}]

        # guard ring to vss
        set ring [expr {$y - 3.445}]
        rect li [expr {$x - 1.2}] [expr {$ring - 0.085}] [expr {$x + 1.2}] [expr {$ring + 0.085}]
        via [expr {$x - 0.8}] $ring mcon
        rect m1 $x_vss [expr {$ring - 0.145}] [expr {$x - 0.8}] [expr {$ring + 0.145}]
        set offset [expr {-$offset}]
    }
    rect m1 [expr {$x_vss - 0.3}] $low [expr {$x_vss + 0.3}] $high
    return $outer
}

proc draw_caps {} {
    draw_capunit
    caps::draw_dummy
    new_cell bqh_caps

    # bottom vss rail, grid, then the b bus and the top vss rail
    set rail $caps::rail
    set grid_y [expr {$rail + 0.5}]
    lassign [caps::grid $grid_y] exits grid_top
    set lines [expr {$grid_top + 0.5}]
    set bus [expr {$grid_top + 1.2}]
    set top [expr {$bus + 6 * 0.8 + 0.6 + $rail}]

    set edges {}
    foreach side {1 2} {
        caps::mirror $side
        lassign [caps::side [dict get $exits $side] $rail [expr {$top - $rail}] $lines] gates($side) edge
        lappend edges [frame_x $edge]
    }
    caps::mirror 1
    lassign [lsort -real $edges] left right

    # ring lines down to the bottom rail
    set height [caps::plate_height]
    foreach x [list [caps::ring_x] [caps::ring_right]] {
        rect m1 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$grid_y + $caps::row_gap + $height / 2.0}]
    }

    # rails
    rect m1 $left 0 $right $rail
    rect m2 $left 0 $right $rail
    via [expr {$left + 0.5}] [expr {$rail / 2.0}] via1
    via [expr {$right - 0.5}] [expr {$rail / 2.0}] via1
    rect m1 $left [expr {$top - $rail}] $right $top
    caps::terminal vss m2 $left 0 [expr {$left + 1.0}] $rail

    # b bus: one m1 line a bit, m2 from each switch row up to it and on to the top edge
    set centre [expr {($left + $right) / 2.0}]
    foreach bit {0 1 2 3 4 5} {
        set y [expr {$bus + $bit * 0.8}]
        set xs {}
        foreach side {1 2} {
            caps::mirror $side
            lassign [dict get $gates($side) $bit] x cy
            rect m2 [expr {$x - 0.15}] [expr {$cy - 0.2}] [expr {$x + 0.15}] $y
            via $x $y via1
            lappend xs [frame_x $x]
        }
        caps::mirror 1
        lassign [lsort -real $xs] a b
        rect m1 [expr {$a - 0.2}] [expr {$y - 0.15}] [expr {$b + 0.2}] [expr {$y + 0.15}]
        set x [expr {$centre + ($bit - 2.5) * 2.0}]
        via $x $y via1
        rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $top
        caps::terminal b$bit m2 [expr {$x - 0.15}] [expr {$top - 1.0}] [expr {$x + 0.15}] $top
    }
}

# resistor paths, switches and drivers

namespace eval paths {
    variable lines {}
}

# vertical m3 and m4, kept for the spacing check
proc paths::line {layer net x y1 y2} {
    variable lines
    vwire $layer $x $y1 $y2 [expr {$layer eq "m3" ? 0.3 : 0.4}]
    lappend lines [list $layer $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

# MOSFET, even strips on the upper m2 bus (a), odd on the lower (b), gate via at the upper
# left and with low set also at the lower left
proc paths::mos {name device x y w l nf {low 0} {tap viagr}} {
    set alternate [expr {$l < 0.3 && $nf > 1}]
    set pitch [finger_pitch $l $nf]
    set ring [device $name $device $x $y w $w l $l nf $nf $tap 100]
    set offset [expr {$w < 0.9 ? 0.0 : $w / 4.0}]
    set ya [expr {$y + $offset}]
    set yb [expr {$y - $offset}]
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x0 + $k * $pitch}]
        via [lindex $strips end] [expr {$k % 2 ? $yb : $ya}] via1_narrow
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
    via $xg $ytop via1_small
    if {$low} {
        hwire m1 $ybot $xg $xj 0.23
        via $xg $ybot via1_small
    }
    return [dict create strips $strips ya $ya yb $yb gate [list $xg $ytop] \
        gatelow [list $xg $ybot] a [lindex $strips 0] b [lindex $strips 1] ring $ring]
}

# two inverters of cells/driver.spice, or with single the second alone; straps at x + 0.3
# (vdd) and x + 11.4 (vss)
proc paths::driver {name x y {single 0}} {
    set yvdd [expr {$y + 2.2}]
    set yvss [expr {$y - 2.1}]
    set ties {}

    # first stage
    if {!$single} {
        set p1 [mos ${name}p1 pfet_01v8 [expr {$x + 2.0}] $y 0.84 0.15 1 1]
        set n1 [mos ${name}n1 nfet_01v8 [expr {$x + 4.6}] $y 0.42 0.15 1 1]
        lassign [dict get $p1 gatelow] xa ya
        lassign [dict get $n1 gatelow] xb yb
        vwire m2 $xa $ya [expr {$y - 1.3}] 0.26
        vwire m2 $xb $yb [expr {$y - 1.3}] 0.26
        hwire m2 [expr {$y - 1.3}] $xa $xb 0.26
        via [expr {$x + 2.6}] [expr {$y - 1.3}] via2_small
        hwire m2 $y [dict get $p1 b] [dict get $n1 a] 0.26
        vwire m2 [dict get $p1 a] $y $yvdd 0.26
        vwire m2 [dict get $n1 b] $y $yvss 0.26
        set xmid [expr {$x + 3.3}]
        via $xmid $y via2_small
        vwire m3 $xmid $y [expr {$y + 1.0}] 0.3
        lappend ties $p1 1.0 $yvdd $n1 -1.0 $yvss
        set p2 [mos ${name}p2 pfet_01v8 [expr {$x + 7.2}] $y 2.4 0.15 1 1]
        set n2 [mos ${name}n2 nfet_01v8 [expr {$x + 9.8}] $y 0.8 0.15 1]
    } else {
        set xmid [expr {$x + 5.2}]
        set p2 [mos ${name}p2 pfet_01v8 [expr {$x + 7.2}] $y 2.0 0.15 1 1]
        set n2 [mos ${name}n2 nfet_01v8 [expr {$x + 9.8}] $y 1.0 0.15 1]
    }

    # second stage, gates from the middle node
    lassign [dict get $n2 gate] xa ya
    lassign [dict get $p2 gatelow] xb yb
    hwire m3 [expr {$y + 1.0}] $xmid $xa 0.3
    vwire m3 $xa [expr {$y + 1.0}] $ya 0.3
    via $xa $ya via2_small
    vwire m3 $xb [expr {$y + 1.0}] $yb 0.3
    via $xb $yb via2_small
    hwire m2 [dict get $p2 yb] [dict get $p2 b] [dict get $n2 a] 0.26
    vwire m2 [dict get $n2 a] [dict get $p2 yb] [dict get $n2 ya] 0.26
    vwire m2 [dict get $p2 a] [dict get $p2 ya] $yvdd 0.26
    vwire m2 [dict get $n2 b] [dict get $n2 yb] $yvss 0.26
    set xout [expr {$x + 8.3}]
    via $xout [dict get $p2 yb] via2_small
    vwire m3 $xout [dict get $p2 yb] [expr {$y - 2.3}] 0.3

    # body ties and supply tracks out to the straps
    foreach {device offset rail} [concat $ties [list $p2 1.6 $yvdd $n2 -1.0 $yvss]] {
        set xr [lindex [dict get $device ring] 2]
        via $xr [expr {$y + $offset}] via1_small
        vwire m2 $xr [expr {$y + $offset}] $rail 0.26
    }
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

# one path from its left ring line: both strings between two dummies, then the trims
proc paths::path {name x yc n trim} {
    set pitch 1.89
    set cols [expr {2 * $n + 2}]
    set width [expr {$cols * $pitch + 0.65}]
    device ${name}u res_high_po_1p41 [expr {$x + $width / 2.0}] $yc l 7.5 nx $cols viagt 100 viagb 100
    set xt [expr {$x + $width}]
    device ${name}t res_high_po_1p41 [expr {$xt + (4 * $pitch + 0.65) / 2.0}] $yc l $trim nx 4 viagt 100 viagb 100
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
                via $xa $y via1_small
                via $xb $y via1_small
                hwire m2 $y $xa $xb 0.32
            }
        }
    }

    # last units to the trims, the outer route at 5.45 over the inner at 4.45
    set side [expr {$n % 2 ? -1 : 1}]
    set last [owner [expr {2 * $n - 1}]]
    set other [expr {$last eq "p" ? "n" : "p"}]
    set xt1 [expr {$xt + 1.27 + $pitch}]
    set xt2 [expr {$xt + 1.27 + 2 * $pitch}]
    foreach s [list $last $other] xtrim [list $xt1 $xt2] level {4.45 5.45} {
        set xu [lindex [dict get $order $s] end]
        set y [expr {$yc + $side * $level}]
        set yt [expr {$yc + $side * $tpad}]
        via $xu $y via1_small
        hwire m2 $y $xu $xtrim 0.32
        vwire m2 $xtrim $y $yt 0.32
        via $xtrim $yt via1_small
    }

    set yend [expr {$yc - $side * $tpad}]
    set xp [lindex [dict get $order p] 0]
    set xn [lindex [dict get $order n] 0]
    return [dict create inp [list $xp [expr {$yc + $pad}]] inn [list $xn [expr {$yc + $pad}]] \
        ends [list $last $xt1 $other $xt2] yend $yend right [expr {$xt + 4 * $pitch + 0.65}]]
}

proc draw_paths {} {
    variable paths::lines
    set lines {}
    new_cell bqh_paths

    # units in a string, trim, inputs, mode, virtual grounds, switch width and fingers
    set spec {
        in_n {18 2.04 inp  inn  narrow vg1n vg1p 7.74  3}
        q_n  {35 5.66 outn outp narrow vg1n vg1p 3.97  1}
        f_n  { 7 7.45 o2n  o2p  narrow vg1n vg1p 17.78 7}
        g_n  { 7 7.45 outn outp narrow vg2n vg2p 17.78 7}
        in_w { 7 3.10 inp  inn  wide   vg1n vg1p 18.96 8}
        q_w  {15 3.09 outn outp wide   vg1n vg1p 9.17  7}
        f_w  { 6 3.65 o2n  o2p  wide   vg1n vg1p 21.67 11}
        g_w  { 6 3.65 outn outp wide   vg2n vg2p 21.67 11}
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
    foreach {y x row} [list $yrow1 [expr {$xrow + 10.0}] {in_n q_n} $yrow2 $xrow {in_w q_w g_n g_w f_w f_n}] {
        foreach path $row {
            set info [paths::path $path $x $y {*}[lrange [dict get $spec $path] 0 1]]
            dict set rows $path $info
            set x [dict get $info right]
        }
    }
    set right $x

    # ring metal joined between the rows, and down to the rail
    foreach xb [list [expr {$xrow + 12.0}] [expr {$xrow + 60.0}] [expr {$xrow + 120.0}] [expr {$xrow + 200.0}]] {
        rect m1 [expr {$xb - 0.25}] [expr {$yrow2 + 6.3}] [expr {$xb + 0.25}] [expr {$yrow1 - 6.3}]
    }
    vwire m1 $xspine $yvss [expr {$yrow2 - 6.395}] 0.6
    for {set yv 0.3} {$yv < 1.0} {set yv [expr {$yv + 0.5}]} {
        via $xspine $yv via1_small
    }

    # switches under the trims, the left one taking its string at its last strip and the right
    # one at its first, so both lines come straight down
    set used4 {}
    foreach path [dict keys $rows] {
        lassign [dict get $spec $path] n trim pin nin mode vgp vgn wsw nf
        set info [dict get $rows $path]
        set yend [dict get $info yend]
        set wf [expr {$wsw / $nf}]
        set half [mos_half 0.15 $nf]
        set pitch [finger_pitch 0.15 $nf]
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
                    hwire m2 $ydrop [lindex $strips 0] $xdrop 0.32
                }
            } else {
                set yland [dict get $d ya]
                set ydrop [dict get $d yb]
                set xdrop [lindex $strips [expr {$nf % 2 ? $nf : $nf - 1}]]
            }
            via $xline $yend via1_small via2_small
            paths::line m3 ${path}_$s $xline $yend $yland
            via $xline $yland via2_small
            via $xdrop $ydrop via2_small via3_landing
            paths::line m4 $vg $xdrop $ydrop [dict get $yvg $vg]
            via $xdrop [dict get $yvg $vg] via3_small
            dict lappend vgx $vg $xdrop
            lappend used4 $xdrop
            lassign [dict get $d gatelow] xg yg
            if {$mode eq "narrow"} {
                vwire m2 $xg $yg [dict get $ygate narrow] 0.26
            } else {
                via $xg $yg via2_small
                paths::line m3 wide_on $xg $yg [dict get $ygate wide]
                via $xg [dict get $ygate wide] via2_small
            }
            lappend swx [expr {$xsw + $half}]
        }
    }
    set swright [tcl::mathfunc::max {*}$swx]
    hwire m1 $yswitch $xspine $swright 0.3

    # sinks: whole l = 1 units, the fraction by length, the mode switch to vss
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
        set hk [mos_half 1 $m]
        set hf [mos_half $lf 1]
        set hs [mos_half 0.15 2]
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
        hwire m2 [dict get $k ya] $xa $xb 0.32
        hwire m2 [dict get $k yb] [lindex $kstrips 1] [dict get $f b] 0.32
        set xjog [expr {$xf + $hf + 0.3}]
        hwire m2 [dict get $k yb] [dict get $f b] $xjog 0.32
        vwire m2 $xjog [dict get $k yb] [dict get $w ya] 0.32
        hwire m2 [dict get $w ya] $xjog [dict get $w a] 0.32
        set ring [dict get $w ring]
        vwire m2 [dict get $w b] [dict get $w yb] $ysink 0.26
        via [dict get $w b] $ysink via1_small

        # drop clear of the switch drops
        set xdrop ""
        for {set xc [expr {$xa + 0.6}]} {$xc < $xb - 0.4} {set xc [expr {$xc + 0.1}]} {
            set free 1
            foreach xu $used4 { if {abs($xu - $xc) < 1.0} { set free 0 } }
            if {$free} { set xdrop $xc; break }
        }
        if {$xdrop eq ""} { error "no room for the virtual-ground drop of sink $sink" }
        via $xdrop [dict get $k ya] via2_small via3_landing
        paths::line m4 $vg $xdrop [dict get $k ya] [dict get $yvg $vg]
        via $xdrop [dict get $yvg $vg] via3_small
        dict lappend vgx $vg $xdrop
        lappend used4 $xdrop

        # bias below, mode gate above
        foreach dev [list $k $f] {
            lassign [dict get $dev gatelow] xg yg
            vwire m2 $xg $yg $ybias 0.26
        }
        lassign [dict get $w gate] xg yg
        if {$mode eq "wide"} {
            vwire m2 $xg $yg [dict get $ygate wide] 0.26
        } else {
            via $xg $yg via2_small
            paths::line m3 narrow_on $xg $yg [dict get $ygate narrow]
            via $xg [dict get $ygate narrow] via2_small
        }
        set sinkright [lindex $ring 2]
    }
    hwire m1 $ysink $xspine $sinkright 0.3
    hwire m2 $ybias $xbias $sinkright 0.3

    # gate buses
    set busright [expr {max($swright, $sinkright)}]
    hwire m2 [dict get $ygate wide] $xwide $busright 0.3
    hwire m2 [dict get $ygate narrow] $xnarrow $busright 0.3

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
            hwire m3 $yi $lane $xi 0.3
            via $lane $yi via3_small
            paths::line m4 $pin $lane $yi [expr {$top - 1.0}]
            via $lane [expr {$top - 1.0}] via3_small
            pin $pin m3 [expr {$lane - 0.2}] [expr {$top - 1.19}] [expr {$lane + 0.2}] $top point
        }
        if {$k >= 2} {
            set pin "b[expr {$k - 2}]"
            lassign [dict get $d out] xo yo
            hwire m3 $yo $lane $xo 0.3
            via $lane $yo via3_small
            paths::line m4 $pin $lane $yo 0.7
            via $lane 0.7 via3_small
            pin $pin m3 [expr {$lane - 0.2}] 0 [expr {$lane + 0.2}] 0.89 point
        }
    }

    # second-stage wells merged, being closer than the well spacing
    for {set k 0} {$k < 7} {incr k} {
        rect nwell [expr {$xtile + 7.2 - 1.055}] [expr {5.9 + 5.4 * $k + 1.9}] \
            [expr {$xtile + 7.2 + 1.055}] [expr {5.9 + 5.4 * ($k + 1) - 1.9}]
    }

    # wide_on to its bus and to the inverter, narrow_on to its bus
    lassign [dict get $tiles dw out] xo yo
    hwire m3 $yo $xo $xwide 0.3
    paths::line m3 wide_on $xwide $yo [dict get $ygate wide]
    via $xwide [dict get $ygate wide] via2_small
    lassign [dict get $tiles inv mid] xm ym
    paths::line m3 wide_on $xo $yo $ym
    lassign [dict get $tiles inv out] xo yo
    hwire m3 $yo $xo $xnarrow 0.3
    paths::line m3 narrow_on $xnarrow $yo [dict get $ygate narrow]
    via $xnarrow [dict get $ygate narrow] via2_small

    # supply straps of the driver column
    vwire m2 [expr {$xtile + 0.3}] [expr {5.9 + 2.2}] $yvdd 0.6
    vwire m2 [expr {$xtile + 11.4}] $yvss [expr {5.9 + 5.4 * 7 - 2.1}] 0.6

    # bias line from the top edge
    paths::line m3 vbsink $xbias $ybias [expr {$top - 0.15}]
    via $xbias $ybias via2_small
    pin vbsink m3 [expr {$xbias - 0.2}] [expr {$top - 0.6}] [expr {$xbias + 0.2}] $top point

    # top buses and string inputs
    set drops {}
    foreach path [dict keys $rows] {
        lassign [dict get $spec $path] n trim pin nin
        set info [dict get $rows $path]
        foreach net [list $pin $nin] end {inp inn} {
            lassign [dict get $info $end] xi yi
            via $xi $yi via1_small via2_small
            paths::line m3 $net $xi $yi [dict get $ybus $net]
            via $xi [dict get $ybus $net] via3_small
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
        hwire m4 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.4
        via $xpin $y via3_small
        paths::line m3 $net $xpin $y [expr {$top - 0.15}]
        pin $net m3 [expr {$xpin - 0.2}] [expr {$top - 0.6}] [expr {$xpin + 0.2}] $top point
    }

    # virtual-ground buses and pins. The buses run the width of the part, so they are spaced
    # wider than the rules ask to keep their coupling down.
    foreach {net xpin} [list vg1p [expr {$xrow + 114.0}] vg1n [expr {$xrow + 116.0}] \
            vg2p [expr {$xrow + 118.0}] vg2n [expr {$xrow + 120.0}]] {
        set y [dict get $yvg $net]
        set xs [concat [dict get $vgx $net] $xpin]
        hwire m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.3
        via $xpin $y via3_small
        paths::line m4 $net $xpin $y 0.7
        via $xpin 0.7 via3_small
        pin $net m3 [expr {$xpin - 0.2}] 0 [expr {$xpin + 0.2}] 0.89 point
    }

    # rails on the long edges
    set right [expr {max($right, $busright) + 1.0}]
    pin vss m2 0 0 $right 1.2 point
    pin vdd m2 0 [expr {$top - 1.2}] $right $top point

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
}

# op-amp

namespace eval opamp {
    variable axis 0.0
}

# d is the distance from the axis; side -1 is the lower (a) half, side 1 the upper (b) half
proc opamp::mirror {side} {
    variable axis
    set ::frame [list 1 0.0 $side $axis]
}

# generated device, upside down in the upper half so that its gates face the axis
proc opamp::place {name generator x d args} {
    device $name $generator $x $d {*}$args
    if {[lindex $::frame 2] > 0} {
        select cell $name
        upsidedown
        select clear
    }
}

# MOSFET with its ring's outer side at dring. Gate contacts alternate (even fingers outer)
# below l = 0.26 with nf > 1 and otherwise sit on the inner side only. cov below 100 keeps
# the source and drain contacts to the middle of each finger.
proc opamp::mos {name type x dring w l nf args} {
    set cov 100
    if {[dict exists $args cov]} {
        set cov [dict get $args cov]
        dict unset args cov
        lappend args diffcov $cov viasrc $cov viadrn $cov
    }
    set alt [expr {$l < 0.26 && $nf > 1}]
    set pitch [finger_pitch $l $nf]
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
    set hw [mos_half $l $nf]
    return [dict create strips $strips fingers $fingers alt $alt dc $dc din [expr {$dc - $w / 2.0}] \
        mdin [expr {$dc - ($cov < 100 ? ($w - 0.12) * $cov / 200.0 : $w / 2.0)}] \
        padin [expr {$dc - $w / 2.0 - $pad}] padout [expr {$dc + $w / 2.0 + $pad}] \
        x1 [expr {$x - $hw}] x2 [expr {$x + $hw}] rout $dring]
}

# strips to the ring's outer side
proc opamp::tie {dev index} {
    foreach k $index {
        set xs [lindex [dict get $dev strips] $k]
        rect m1 [expr {$xs - 0.115}] [dict get $dev mdin] [expr {$xs + 0.115}] [dict get $dev rout]
    }
}

# strips onto an m2 bus
proc opamp::bus {dev index d {extend {}}} {
    set xs $extend
    foreach k $index {
        set x [on_grid [lindex [dict get $dev strips] $k]]
        via $x $d via1_narrow
        lappend xs $x
    }
    if {[llength $xs] > 1} {
        hwire m2 $d [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.38
    }
}

# gate straps on both rows, joined west of the strips unless joiner is none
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

# gate via over the ring
proc opamp::gatevia {dev x} {
    set din [dict get $dev padin]
    set d [expr {$din - 0.5}]
    rect m1 [expr {$x - 0.13}] $d [expr {$x + 0.13}] $din
    via $x $d via1_narrow
    return $d
}

# gates strapped and risen to an m2 line, returns the gate x
proc opamp::gate_line {dev finger d} {
    gates $dev
    set x [lindex [dict get $dev fingers] $finger]
    riser $x $d [gatevia $dev $x]
    return $x
}

# res_high_po units side by side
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

# resistor pads joined
proc opamp::join {res k1 k2 row} {
    set d [dict get $res $row]
    set xa [lindex [dict get $res units] $k1]
    set xb [lindex [dict get $res units] $k2]
    rect m1 [expr {min($xa, $xb)}] [expr {$d - 0.6}] [expr {max($xa, $xb)}] [expr {$d + 0.6}]
}

# mim cap, bottom plate column east or with flip west; returns the plate boxes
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
    return [dict create \
        plate [list [expr {$x - $w / 2.0 - 0.93}] [expr {$d0 - $hl - 0.2}] [expr {$x + $w / 2.0 + 0.93}] [expr {$d0 + $hl + 0.2}]] \
        top [list [expr {min($t1, $t2)}] [expr {$d0 - $hl + 0.2}] [expr {max($t1, $t2)}] [expr {$d0 + $hl - 0.2}]]]
}

proc opamp::size {table name key} {
    set entry [dict get $table $name]
    if {[dict exists $entry $key]} { return [dict get $entry $key] }
    return [dict get {nf 1 n 1} $key]
}

# devices packed westward, rings 0.5 apart; returns the centres and the next east edge
proc opamp::pack {east halves} {
    set centres {}
    foreach half $halves {
        lappend centres [expr {$east - $half}]
        set east [expr {$east - 2.0 * $half - 0.5}]
    }
    return [list $centres $east]
}

# m3 riser
proc opamp::riser {x d1 d2} {
    via $x $d1 via2_small
    via $x $d2 via2_small
    vwire m3 $x $d1 $d2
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

# narrow device's ring down to the supply strap
proc opamp::fill {dev strap} {
    if {[dict get $dev rout] < $strap - 0.1} {
        rect m1 [expr {[dict get $dev x1] + 0.02}] [expr {[dict get $dev rout] - 0.1}] \
            [expr {[dict get $dev x2] - 0.02}] [expr {$strap + 0.15}]
    }
}

# pmos in a row beside the axis, ring 0.25 off it, sources to the vdd strap
proc opamp::axis_pmos {name x w l nf strap args} {
    set dev [mos $name p $x [expr {0.25 + $w + 1.31}] $w $l $nf viagb 100 {*}$args]
    tie $dev [even $nf]
    fill $dev $strap
    return $dev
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
        xsd  {w 2 l 0.5}
        xkd  {w 1 l 1}
        xkm  {w 1 l 1 nf 4}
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
        xrz2 {w 1.41 l 4.6}
        xcc  {w 10.9 l 10.9}
        xrs  {w 1.41 l 7.5 n 10}
        xcs  {w 4 l 4}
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
    set opamp::axis [on_grid $top]
    new_cell bqh_opamp
    opamp::mirror -1

    # rails and ports on the east edge
    pin vdd m2 0 -$top 1.2 $top point
    pin vss m2 [expr {$width - 1.2}] -$top $width $top point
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
    via $xring 0 via1_narrow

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
                rect m1 [expr {$xf - 0.13}] $rowout [expr {$xf + 0.13}] $d
                dict lappend ends ${net}_out $xf
            } else {
                set d [expr {$net eq "inn" ? -$near : -$far}]
                rect m1 [expr {$xf - 0.13}] $rowin [expr {$xf + 0.13}] $d
                dict lappend ends ${net}_in $xf
            }
            via $xf $d via1_narrow
        }
    }
    foreach net {inp inn} x [list $xinp $xinn] out [list $near $far] in [list -$far -$near] {
        hwire m2 $out [tcl::mathfunc::min {*}[dict get $ends ${net}_out]] $x
        hwire m2 $in [tcl::mathfunc::min {*}[dict get $ends ${net}_in]] $x
        via $x $out via2_small
        via $x $in via2_small
        vwire m3 $x $in $out
    }
    set s0 [lindex $strips 0]
    set sn [lindex $strips end]
    set mhalf [expr {[dict get $pair dc] - [dict get $pair mdin] - 0.1}]
    rect m1 [expr {$s0 - 0.115}] $mhalf [expr {$s0 + 0.115}] $rowout
    rect m1 [expr {$s0 - 0.115}] [expr {$rowout - 0.115}] [expr {$s0 + 0.2}] [expr {$rowout + 0.115}]
    rect m1 [expr {$sn - 0.115}] -$mhalf [expr {$sn + 0.115}] $rowin
    rect m1 [expr {$sn - 0.2}] [expr {$rowin - 0.115}] [expr {$sn + 0.115}] [expr {$rowin + 0.115}]

    # inputs leave east; inp crosses under the inn riser in metal2
    via $xinp 1.0 via2_small
    hwire m2 1.0 $xinp 57.6
    via 57.6 1.0 via2_small
    pin inp m3 57.4 0.8 $width 1.2 point
    pin inn m3 $xinn -1.2 $width -0.8 point
    vwire m2 $xring -$dtail $dtail

    # pmos rows on both sides of the axis, rings 0.25 off it: top sources
    # and tail halves, then the shared bias devices; every pb gate meets one
    # metal1 bar on the axis
    set ntail [expr {${nf.xpt} / 2}]
    lassign [opamp::pack 43.5 [list [mos_half ${l.xp4} ${nf.xp4}] [mos_half ${l.xpt} $ntail]]] centres west
    lassign $centres cxp4 cxpt
    lassign [opamp::pack $west [list [mos_half ${l.xp10} ${nf.xp10}] [mos_half ${l.xpo} 1] [mos_half ${l.xpv} 1]]] centres
    lassign $centres cxp10 cxpo cxpv
    lassign [opamp::pack $west [list [mos_half ${l.xpb} 1] [mos_half ${l.xpl} 1] [mos_half ${l.xpc} 1] \
        [mos_half ${l.xsd} 1]]] centres
    lassign $centres cxpb cxpl cxpc cxsd
    set strap [expr {0.25 + ${w.xp4} + 1.31}]
    foreach name {xpt xp10 xpb xpl xpo xsd} {
        if {[set w.$name] > ${w.xp4}} { error "$name is wider than the top sources' row" }
    }

    foreach s {-1 1} tag {a b} {
        opamp::mirror $s
        set p4 [opamp::axis_pmos xp4$tag $cxp4 ${w.xp4} ${l.xp4} ${nf.xp4} $strap cov 40]
        set dp4 [expr {[dict get $p4 dc] - 0.5}]
        opamp::bus $p4 [opamp::odd ${nf.xp4}] $dp4
        set xd1 [lindex [dict get $p4 strips] [expr {${nf.xp4} / 2}]]
        opamp::riser $xd1 $dp4 $ld1
        set pt [opamp::axis_pmos xpt$tag $cxpt ${w.xpt} ${l.xpt} $ntail $strap]
        opamp::bus $pt [opamp::odd $ntail] $dtail [list $xring]
        hwire m1 $strap $xvdd 43.5
        via $xvdd $strap via1_narrow
    }

    # a row west: cmfb load, po diode, no source
    opamp::mirror -1
    set p10 [opamp::axis_pmos xp10 $cxp10 ${w.xp10} ${l.xp10} ${nf.xp10} $strap]
    opamp::bus $p10 [opamp::odd ${nf.xp10}] 1.6
    opamp::riser [lindex [dict get $p10 strips] 1] 1.6 $lcmc
    set po [opamp::axis_pmos xpo $cxpo ${w.xpo} ${l.xpo} 1 $strap]
    set xg [lindex [dict get $po fingers] 0]
    via $xg [dict get $po padin] via1_narrow
    set xj [expr {[dict get $po x1] - 0.25}]
    hwire m2 [dict get $po padin] $xj $xg
    opamp::bus $po {1} 3.5 [list $xpo]
    vwire m2 $xj [dict get $po padin] 3.5
    via $xpo 3.5 via2_small via3_landing
    set pv [opamp::axis_pmos xpv $cxpv ${w.xpv} ${l.xpv} 1 $strap]
    set xg [lindex [dict get $pv fingers] 0]
    via $xg [dict get $pv padin] via1_narrow via2_small
    hwire m3 [dict get $pv padin] 0.3 $xg
    pin vbp m3 0 [expr {[dict get $pv padin] - 0.2}] 2.0 [expr {[dict get $pv padin] + 0.2}] point
    opamp::bus $pv {1} 2.0 [list $xno]
    via $xno 2.0 via2_small via3_landing

    # b row west: pb diode, nl and vcn sources, tail detector
    opamp::mirror 1
    set pb [opamp::axis_pmos xpb $cxpb ${w.xpb} ${l.xpb} 1 $strap]
    set xs [lindex [dict get $pb strips] 1]
    opamp::bus $pb {1} 1.6
    vwire m2 $xs 0.5 1.6
    via $xs 0.5 via1_narrow
    set pl [opamp::axis_pmos xpl $cxpl ${w.xpl} ${l.xpl} 1 $strap]
    set xnlb [expr {[lindex [dict get $pl strips] 1] - 0.5}]
    opamp::bus $pl {1} 1.6 [list $xnlb]
    set pc [opamp::axis_pmos xpc $cxpc ${w.xpc} ${l.xpc} 1 $strap]
    set xvcnb [lindex [dict get $pc strips] 1]
    opamp::bus $pc {1} 1.6
    opamp::riser $xvcnb 1.6 $lvcn

    # tail detector
    set sd [opamp::mos xsd p $cxsd [expr {0.25 + ${w.xsd} + 1.31}] ${w.xsd} ${l.xsd} 1 viagb 100]
    opamp::fill $sd $strap
    set dpad [dict get $sd padin]
    rect m1 [expr {[lindex [dict get $sd fingers] 0] - 0.145}] [expr {$dpad - 0.115}] \
        [lindex [dict get $pc fingers] 0] [expr {$dpad + 0.115}]
    lassign [dict get $sd strips] xkick xs
    set dkick [dict get $sd dc]
    via $xs $dkick via1_narrow
    vwire m2 $xs $dkick $dtail
    hwire m2 $dtail $xs $cxpt 0.38
    via $xkick $dkick via1_narrow

    opamp::mirror -1
    rect m1 [expr {[lindex [dict get $pc fingers] 0] - 0.23}] -0.88 43.5 0.88

    # band 1, nmos with rings aligned on their outer sides at d1
    lassign [opamp::pack 57.2 [list [mos_half ${l.xn5} ${nf.xn5}] [mos_half ${l.xn3} ${nf.xn3}] \
        [mos_half ${l.xn1} ${nf.xn1}] [mos_half ${l.xn2} ${nf.xn2}] [mos_half ${l.xsu} 1]]] centres west
    lassign $centres cxn5 cxn3 cxn1 cxn2 cxsu
    lassign [opamp::pack $west [list [mos_half ${l.xn7} 2] [mos_half ${l.xn9} ${nf.xn9}] \
        [mos_half ${l.xc10} ${nf.xc10}] [mos_half ${l.xn10} ${nf.xn10}]]] centres
    lassign $centres cxn78 cxn9 cxc10 cxn10
    lassign [opamp::pack $west [list [mos_half ${l.xnb} 1] [mos_half ${l.xnl} 1] \
        [mos_half ${l.xcl} 1] [mos_half ${l.xcb} 1] [mos_half ${l.xcy} 1] \
        [mos_half ${l.xkd} 1] [mos_half ${l.xkm} ${nf.xkm}]]] centres
    lassign $centres cxnb cxnl cxcl cxcb cxcy cxkd cxkm
    set cxnvw [expr {1.8 + [mos_half ${l.xnv} 2]}]
    set dfa [expr {$d1 - 1.0}]
    set dfold [expr {$d1 - 2.4}]

    foreach s {-1 1} tag {a b} {
        opamp::mirror $s
        set n5 [opamp::mos xn5$tag n $cxn5 $d1 ${w.xn5} ${l.xn5} ${nf.xn5} viagb 100 viasrc 30]
        set dout [expr {[dict get $n5 dc] - 1.0}]
        opamp::bus $n5 [opamp::even ${nf.xn5}] [expr {[dict get $n5 dc] + 1.0}] [list $xvss]
        opamp::bus $n5 [opamp::odd ${nf.xn5}] $dout [list $xout]
        via $xout $dout via2_small
        opamp::gates $n5 {} none
        set xj5 [expr {[lindex [dict get $n5 strips] 0] - 0.5}]
        via $xj5 [dict get $n5 padout] via1_narrow
        set xg [lindex [dict get $n5 fingers] 1]
        set dg [opamp::gatevia $n5 $xg]
        hwire m2 $ld1 $xd1 $xg
        vwire m2 $xg $ld1 $dg

        set n3 [opamp::mos xn3$tag n $cxn3 $d1 ${w.xn3} ${l.xn3} ${nf.xn3} viagb 100 cov 50]
        set dd1 [expr {[dict get $n3 dc] + 0.55}]
        set xcc [expr {[dict get $n3 x1] - 1.6}]
        opamp::bus $n3 [opamp::odd ${nf.xn3}] $dd1 [list $xcc $xj5]
        vwire m2 $xj5 $dd1 [dict get $n5 padout]
        opamp::riser [lindex [dict get $n3 strips] 1] $ld1 $dd1
        set gate_vcn [opamp::gate_line $n3 end $lvcn]

        set n1 [opamp::mos xn1$tag n $cxn1 $d1 ${w.xn1} ${l.xn1} ${nf.xn1} viagb 100 cov 60]
        opamp::tie $n1 [opamp::even ${nf.xn1}]
        set gate_nl [opamp::gate_line $n1 [expr {${nf.xn1} / 2}] $lnl]

        set n2 [opamp::mos xn2$tag n $cxn2 $d1 ${w.xn2} ${l.xn2} ${nf.xn2} viagb 100 cov 40]
        opamp::tie $n2 [opamp::even ${nf.xn2}]
        set gate_cmc [opamp::gate_line $n2 [expr {${nf.xn2} / 2}] $lcmc]

        # fold node: pair drains down to the sinks and cascode sources
        opamp::bus $n3 [opamp::even ${nf.xn3}] $dfold
        opamp::bus $n1 [opamp::odd ${nf.xn1}] $dfold
        opamp::bus $n2 [opamp::odd ${nf.xn2}] $dfold
        set xf [expr {[dict get $n1 x1] - 0.25}]
        hwire m2 $dfold [lindex [dict get $n2 strips] 1] [lindex [dict get $n3 strips] end] 0.38
        opamp::bus $pair [expr {$s < 0 ? $fa : $fb}] 0.6 [list $xf]
        opamp::riser $xf 0.6 $dfold

        set su [opamp::mos xsu$tag n $cxsu $d1 ${w.xsu} ${l.xsu} 1 viagb 100]
        opamp::tie $su {0}
        set xs [lindex [dict get $su strips] 1]
        opamp::bus $su {1} $dfa [list [expr {$xs + 0.6}]]
        opamp::riser [expr {$xs + 0.6}] $lcmc $dfa
        set xg [opamp::gate_line $su 0 $lin]
        set xin [lindex $pads [expr {$s < 0 ? [lindex $ga 1] : [lindex $gb 0]}]]
        hwire m2 $lin $xg $xin
        opamp::riser $xin $near $lin
        foreach {x d xg} [list $xcmc $lcmc $gate_cmc $xnl $lnl $gate_nl $xvcn $lvcn $gate_vcn] {
            hwire m2 $d $x $xg
            via $x $d via2_small via3_landing
        }

        hwire m1 $d1 [expr {$s < 0 ? 18.0 : 1.5}] $xvss
        via $xvss $d1 via1_narrow
    }

    # band 1 a west: cmfb pair (xn7 sense, xn8 vcm on one shared source),
    # its tail, the cascode and mirror of the cmc node
    opamp::mirror -1
    set n78 [opamp::mos xn78 n $cxn78 $d1 ${w.xn7} ${l.xn7} 2 viagb 100]
    lassign [dict get $n78 strips] s0 s1 s2
    lassign [dict get $n78 fingers] f0 f1
    opamp::gates $n78 {0}
    opamp::gates $n78 {1}
    opamp::riser $f0 $lsense [opamp::gatevia $n78 $f0]
    opamp::riser $f1 $lvcm [opamp::gatevia $n78 $f1]
    hwire m2 $lsense $xsense $f0
    via $xsense $lsense via2_small via3_landing
    hwire m2 $lvcm 2.0 $f1
    via 2.0 $lvcm via2_small
    pin vcm m3 0 [expr {$lvcm - 0.2}] 2.0 [expr {$lvcm + 0.2}] point
    set dmid [expr {[dict get $n78 din] + ${w.xn7} / 2.0}]
    opamp::bus $n78 {0} $dmid [list [expr {$s0 - 0.6}]]
    opamp::riser [expr {$s0 - 0.6}] $lcmc $dmid
    opamp::bus $n78 {2} $dmid [list [expr {$s2 + 0.6}]]
    opamp::riser [expr {$s2 + 0.6}] $strap $dmid
    via [expr {$s2 + 0.6}] $strap via1_narrow
    set n9 [opamp::mos xn9 n $cxn9 $d1 ${w.xn9} ${l.xn9} ${nf.xn9} viagb 100]
    opamp::tie $n9 [opamp::even ${nf.xn9}]
    opamp::gate_line $n9 end $lnl
    opamp::bus $n9 [opamp::odd ${nf.xn9}] $dfa [list $s1]
    opamp::bus $n78 {1} $dfa
    set c10 [opamp::mos xc10 n $cxc10 $d1 ${w.xc10} ${l.xc10} ${nf.xc10} viagb 100]
    opamp::gates $c10
    set xg [expr {[dict get $c10 x1] + 0.36}]
    rect m1 [expr {$xg - 0.13}] [expr {[dict get $c10 padin] - 0.115}] [lindex [dict get $c10 fingers] 0] [expr {[dict get $c10 padin] + 0.115}]
    opamp::riser $xg $lvcn [opamp::gatevia $c10 $xg]
    set xs [lindex [dict get $c10 strips] 1]
    set dmid [expr {[dict get $c10 din] + 1.0}]
    opamp::bus $c10 {1} $dmid
    opamp::riser $xs $lcmc $dmid
    set n10 [opamp::mos xn10 n $cxn10 $d1 ${w.xn10} ${l.xn10} ${nf.xn10} viagb 100]
    opamp::tie $n10 [opamp::even ${nf.xn10}]
    opamp::gate_line $n10 [expr {${nf.xn10} / 2}] $lcmc
    opamp::bus $n10 [opamp::odd ${nf.xn10}] $dfa [list [lindex [dict get $c10 strips] end]]
    opamp::bus $c10 [opamp::even ${nf.xc10}] $dfa
    hwire m2 $lcmc $xcmc $xs
    hwire m2 $lnl $xnl [dict get $n9 x2]

    # band 1 b west: pb source, nl and vcn generators, the no and po mirror,
    # the kick diode and its mirror
    opamp::mirror 1
    set nb [opamp::mos xnb n $cxnb $d1 ${w.xnb} ${l.xnb} 1 viagb 100]
    opamp::tie $nb {0}
    set xg [opamp::gate_line $nb 0 $lvbn]
    hwire m2 $lvbn 2.0 $xg
    via 2.0 $lvbn via2_small
    pin vbn m3 0 [expr {$lvbn - 0.2}] 2.0 [expr {$lvbn + 0.2}] point
    set xs [lindex [dict get $nb strips] 1]
    opamp::bus $nb {1} $dfa
    opamp::riser $xs 0.5 $dfa
    via $xs 0.5 via1_narrow
    set nl [opamp::mos xnl n $cxnl $d1 ${w.xnl} ${l.xnl} 1 viagb 100]
    opamp::tie $nl {1}
    opamp::gate_line $nl 0 $lnl
    set cl [opamp::mos xcl n $cxcl $d1 ${w.xcl} ${l.xcl} 1 viagb 100]
    opamp::gate_line $cl 0 $lvcn
    opamp::bus $cl {1} $dfa [list [lindex [dict get $nl strips] 0]]
    opamp::bus $nl {0} $dfa
    set dmid [expr {[dict get $cl din] + 1.0}]
    opamp::bus $cl {0} $dmid [list $xnlb]
    opamp::riser $xnlb 1.6 $dmid
    via $xnlb $lnl via2_small
    set cb [opamp::mos xcb n $cxcb $d1 ${w.xcb} ${l.xcb} 1 viagb 100]
    opamp::gates $cb
    set xg [lindex [dict get $cb fingers] 0]
    set dg [opamp::gatevia $cb $xg]
    opamp::riser $xg $lvcn $dg
    set xs [lindex [dict get $cb strips] 1]
    set dmid [expr {[dict get $cb din] + 0.6}]
    opamp::bus $cb {1} $dmid
    vwire m2 $xs $dg $dmid
    hwire m2 $dg $xg $xs
    set cy [opamp::mos xcy n $cxcy $d1 ${w.xcy} ${l.xcy} 1 viagb 100]
    opamp::tie $cy {0}
    opamp::gate_line $cy 0 $lvcn
    set dcy [expr {[dict get $cy din] + ${w.xcy} / 2.0}]
    opamp::bus $cy {1} $dcy [list [lindex [dict get $cb strips] 0]]
    opamp::bus $cb {0} $dcy

    # kick diode and its mirror onto cmc
    set kd [opamp::mos xkd n $cxkd $d1 ${w.xkd} ${l.xkd} 1 viagb 100]
    opamp::tie $kd {0}
    opamp::gates $kd
    set xg [lindex [dict get $kd fingers] 0]
    set dg [opamp::gatevia $kd $xg]
    set xs [lindex [dict get $kd strips] 1]
    set dmid [dict get $kd dc]
    opamp::bus $kd {1} $dmid
    vwire m2 $xs $dg $dmid
    hwire m2 $dg $xg $xs
    hwire m2 $dkick $xg $xkick 0.38
    opamp::riser $xg $dkick $dg
    set km [opamp::mos xkm n $cxkm $d1 ${w.xkm} ${l.xkm} ${nf.xkm} viagb 100]
    opamp::tie $km [opamp::even ${nf.xkm}]
    opamp::gates $km
    rect m1 [lindex [dict get $km fingers] end] [expr {[dict get $km padin] - 0.115}] \
        $xg [expr {[dict get $km padin] + 0.115}]
    set dmid [dict get $km dc]
    opamp::bus $km [opamp::odd ${nf.xkm}] $dmid
    opamp::riser [lindex [dict get $km strips] end-1] $lcmc $dmid
    hwire m2 $lnl $xnl [lindex [dict get $nl fingers] 0]
    hwire m2 $lvcn $xvcn [lindex [dict get $cl fingers] 0]

    set nvw [opamp::mos xnvw n $cxnvw $d1 ${w.xnv} ${l.xnv} 2 viagb 100]
    lassign [dict get $nvw strips] s0 s1 s2
    opamp::tie $nvw {1}
    opamp::gates $nvw
    set xg [lindex [dict get $nvw fingers] 0]
    set dg [opamp::gatevia $nvw $xg]
    set dmid [expr {[dict get $nvw din] + 4.0}]
    opamp::bus $nvw {0} $dmid
    vwire m2 $s0 $dg $dmid
    hwire m2 $dg $s0 $xg
    hwire m2 $lno $xg $xno
    vwire m2 $xg $lno $dg
    via $xno $lno via2_small via3_landing
    opamp::bus $nvw {2} $dmid [list $xpo]
    via $xpo $dmid via2_small via3_landing

    # band 2, miller network: zero resistor halves beside the outp riser,
    # capacitor bottom plate on d1a straight below the cascode, and the sense
    # capacitor level with its outer edge for a short lead to the output bus
    foreach s {-1 1} tag {a b} {
        opamp::mirror $s
        set r1 [opamp::res xrz1$tag [expr {57.27 - 1.27}] [expr {$d2 + ${l.xrz1} / 2.0 + 2.645}] ${w.xrz1} ${l.xrz1} 1 viagt 100]
        set r2 [opamp::res xrz2$tag [expr {57.27 - 4.31}] [expr {$d2 + ${l.xrz1} - ${l.xrz2} / 2.0 + 2.645}] ${w.xrz2} ${l.xrz2} 1 viagt 100]
        rect m1 [dict get $r1 x1] [expr {$d1 - 0.15}] [dict get $r1 x2] [expr {$d2 + 0.1}]
        rect m1 [dict get $r2 x1] [expr {$d1 - 0.15}] [dict get $r2 x2] [expr {[dict get $r2 rin] + 0.1}]
        set xr1 [lindex [dict get $r1 units] 0]
        set xr2 [lindex [dict get $r2 units] 0]
        via [expr {$xr1 + 0.3}] [dict get $r1 padin] via1_narrow
        hwire m2 [dict get $r1 padin] [expr {$xr1 + 0.3}] $xout
        via $xout [dict get $r1 padin] via2_small
        hwire m1 [dict get $r1 padout] $xr2 $xr1 0.6

        set cc [opamp::mim xcc$tag [expr {$xcc - ${w.xcc} / 2.0 - 0.93 + 0.23}] [expr {$d2 + ${l.xcc} / 2.0 + 0.2}] ${w.xcc} ${l.xcc} 1]
        lassign [dict get $cc plate] px1 pd1 px2 pd2
        via $xcc $dd1 via2_small
        vwire m3 $xcc $dd1 [expr {$pd1 + 0.5}]
        lassign [dict get $cc top] tx1 td1 tx2 td2
        via $xr2 [dict get $r2 padin] via1_narrow via2_small via3_landing
        hwire m4 [dict get $r2 padin] [expr {$tx2 - 0.5}] $xr2 0.4

        set cs [opamp::mim xcs$tag [expr {$px1 - 1.16 - ${w.xcs} / 2.0 - 0.93}] [expr {$d2 + max(${l.xcc}, ${l.xcs}) - ${l.xcs} / 2.0 + 0.2}] ${w.xcs} ${l.xcs}]
        lassign [dict get $cs plate] sx1 sd1 sx2 sd2
        set dsense [expr {($sd1 + $sd2) / 2.0}]
        hwire m3 $dsense $xsense $sx1 0.4
        via $xsense $dsense via3_landing
        lassign [dict get $cs top] cx1 cd1 cx2 cd2
        set xcsout [expr {($cx1 + $cx2) / 2.0}]
    }

    # band 3, output pmos with its drains on one bus, and the sense string
    # with a dummy at each end, rsa1 next to the output bus
    set np6 ${nf.xp6}
    set h6 [mos_half ${l.xp6} $np6]
    set nunits [expr {${n.xrs} + 2}]
    set hs [expr {$nunits * 0.945 + 0.325}]
    foreach s {-1 1} tag {a b} {
        opamp::mirror $s
        set p6 [opamp::mos xp6$tag p [expr {57.3 - $h6}] [expr {$d3 + ${w.xp6} + 1.31}] ${w.xp6} ${l.xp6} $np6 viagb 100 cov 20]
        opamp::tie $p6 [opamp::even $np6]
        opamp::gates $p6
        set xg [lindex [dict get $p6 fingers] 0]
        set dg [opamp::gatevia $p6 $xg]
        hwire m2 $dg $xpo $xg
        via $xpo $dg via2_small via3_landing
        set rs [opamp::res xrs$tag [expr {1.54 + $hs}] [expr {$d3 + ${l.xrs} / 2.0 + 2.645}] ${w.xrs} ${l.xrs} $nunits viagb 100]
        set units [dict get $rs units]
        set dbus [dict get $p6 dc]
        set xr1 [lindex $units end-1]
        opamp::bus $p6 [opamp::odd $np6] $dbus [list $xout $xr1 $xcsout]
        via $xout $dbus via2_small
        via $xr1 [expr {[dict get $rs padin] + 0.6}] via1_narrow
        vwire m2 $xr1 [expr {[dict get $rs padin] + 0.6}] $dbus
        via $xcsout $dbus via2_small via3_landing
        vwire m4 $xcsout [expr {$cd2 - 0.6}] $dbus 0.4
        vwire m3 $xout $dout $dbus
        pin [expr {$s < 0 ? "outp" : "outn"}] m3 $xout [expr {$dout - 0.2}] $width [expr {$dout + 0.2}] point

        # rsa1 .. rsa10 run westward, joined alternately on the outer and inner rows
        set last [expr {$nunits - 2}]
        for {set k $last} {$k > 1} {incr k -1} {
            opamp::join $rs $k [expr {$k - 1}] [expr {($last - $k) % 2 ? "padin" : "padout"}]
        }
        via $xsense [dict get $rs padin] via1_narrow via2_small via3_landing
        foreach k [list 0 [expr {$nunits - 1}]] {
            set xu [lindex $units $k]
            vwire m1 $xu [dict get $rs padin] [dict get $rs rout] 0.5
        }
        hwire m1 [dict get $rs rout] 1.5 $xvss
        via $xvss [dict get $rs rout] via1_narrow
        set dvdd [dict get $p6 rout]
        hwire m2 $dvdd $xvdd [dict get $p6 x2]
        via $xvdd $dvdd via1_narrow
        foreach k [opamp::even $np6] {
            if {$k % 4 == 0} { via [lindex [dict get $p6 strips] $k] $dvdd via1_narrow }
        }
    }

    # trunks across the axis
    opamp::mirror -1
    vwire m4 $xno -$lno 2.0 0.4
    foreach {x d} [list $xsense [expr {$d3 + 1.65}] $xvcn $lvcn $xnl $lnl $xcmc $lcmc $xpo [expr {$d3 + 0.6}]] {
        vwire m4 $x -$d $d 0.4
    }
}

# assembly

namespace eval biquad {}

proc biquad::size {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# label centres where the part is placed
proc biquad::labels {cell x y names {mirrored 0}} {
    load $cell
    select top cell
    lassign [box values] left bottom right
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
        set xc [expr {($x1 + $x2) / 2.0 - $left}]
        if {$mirrored} {
            set xc [expr {$right - $left - $xc}]
        }
        dict set result $name [list [expr {$x + $xc}] [expr {$y + ($y1 + $y2) / 2.0 - $bottom}]]
    }
    return $result
}

proc draw_biquad_high {} {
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

    new_cell biquad_high
    place bqh_caps $x_grid $y_grid
    place bqh_paths $x_paths $y_paths
    place bqh_opamp $x_amp1 $y_amp
    place bqh_opamp $x_amp2 $y_amp 1

    # b lines, nested so that none crosses another
    foreach bit {0 1 2 3 4 5} {
        set y [expr {$grid_top + 1.2 + 0.8 * $bit}]
        set from [lindex [dict get $paths b$bit] 0]
        set to [lindex [dict get $grid b$bit] 0]
        vwire m3 $from $y [expr {$y_paths + 0.3}] 0.4
        via $from $y via2
        hwire m2 $y $from $to
        vwire m2 $to [expr {$grid_top - 0.35}] $y
    }

    # vss between the b lines and the virtual grounds
    set shield [expr {$grid_top + 6.2}]
    set shield_left [expr {[lindex [dict get $grid vg1n] 0] - 3.0}]
    set shield_right [expr {[lindex [dict get $grid b5] 0] + 2.0}]
    rect m2 $shield_left [expr {$shield - 0.2}] $shield_right [expr {$shield + 0.2}]

    # virtual grounds: each op-amp input along its row, with drops to the grid and the paths
    set west [expr {$x_amp1 + $amp_width + 1.0}]
    set east [expr {$x_amp2 - 1.0}]
    foreach {net row amp pin end} [list vg1p $lower $amp1 inp $west vg1n $upper $amp1 inn $west \
            vg2p $lower $amp2 inp $east vg2n $upper $amp2 inn $east] {
        set from [lindex [dict get $paths $net] 0]
        set to [lindex [dict get $grid $net] 0]
        hwire m3 $row [lindex [dict get $amp $pin] 0] $end 0.4
        via $end $row via2
        hwire m2 $row $end $from
        vwire m3 $from $row [expr {$y_paths + 0.3}] 0.4
        via $from $row via2
        via $to $row via2
        vwire m3 $to [expr {$grid_top - 1.5}] $row 0.4
    }

    # vss straps from the grid's top rail to the paths' bottom rail
    foreach offset {30 100 180 240} {
        set x [expr {$x_grid + $offset}]
        rect m1 [expr {$x - 0.2}] [expr {$grid_top - 0.6}] [expr {$x + 0.2}] [expr {$y_paths - 0.4}]
        via $x [expr {$y_paths - 0.4}] via1
        vwire m2 $x [expr {$y_paths - 0.4}] [expr {$y_paths + 0.4}] 0.4
        if {$x > $shield_left && $x < $shield_right} {
            via $x $shield via1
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
        hwire m3 $y_grid_pin $x $riser 0.4
        via $riser $y_grid_pin via3
        lassign [dict get $amp $pin] x y
        hwire m3 $y $x $riser 0.4
        via $riser $y via3
        vwire m4 $riser [expr {min($y, $y_grid_pin)}] $track 0.4
        set x [lindex [dict get $paths $net] 0]
        hwire m4 $track $riser $x 0.4
        via $x $track via3
        vwire m3 $x [expr {$paths_top - 0.3}] $track 0.4
        dict set corners $net [list $riser $track]
    }

    # vdd along the top edge, strapped to the paths' rail clear of the output tracks
    rect m2 0 [expr {$top - 1.6}] $width $top
    foreach offset {100 150 200} {
        set x [expr {$x_paths + $offset}]
        rect m2 [expr {$x - 0.5}] [expr {$paths_top - 0.6}] [expr {$x + 0.5}] [expr {$top - 1.0}]
    }

    # vss along the bottom edge, strapped to the grid's rail
    rect m1 0 0 $width 1.6
    rect m2 0 0 $width 1.6
    for {set x 1.0} {$x < $width - 0.5} {set x [expr {$x + 20.0}]} {
        via $x 0.8 via1
    }
    foreach offset {20 150 277} {
        set x [expr {$x_grid + $offset}]
        rect m2 [expr {$x - 0.5}] 1.0 [expr {$x + 0.5}] [expr {$y_grid + 0.6}]
    }

    # op-amp rails up to vdd and down to vss
    foreach amp [list $amp1 $amp2] {
        set x [lindex [dict get $amp vdd] 0]
        rect m2 [expr {$x - 0.6}] [expr {$y_amp + $amp_height - 1.0}] [expr {$x + 0.6}] [expr {$top - 1.0}]
        set x [lindex [dict get $amp vss] 0]
        rect m2 [expr {$x - 0.6}] 1.0 [expr {$x + 0.6}] [expr {$y_amp + 1.0}]
    }

    # vcm, vbp and vbn down the outer edges and across under the grid, nested
    foreach {net offset row} {vbn 2.0 2.8 vbp 3.5 4.2 vcm 5.0 5.6} {
        foreach amp [list $amp1 $amp2] line [list $offset [expr {$width - $offset}]] {
            lassign [dict get $amp $net] x y
            hwire m3 $y $x $line 0.4
            via $line $y via3
            vwire m4 $line $row $y 0.4
            via $line $row via3
        }
        rect m3 0 [expr {$row - 0.2}] [expr {$width - $offset}] [expr {$row + 0.2}]
        pin $net m3 0 [expr {$row - 0.2}] 0.5 [expr {$row + 0.2}]
    }

    # ports
    foreach name {wide c0 c1 c2 c3 c4 c5 vbsink inp inn} {
        set x [lindex [dict get $paths $name] 0]
        rect m3 [expr {$x - 0.2}] [expr {$paths_top - 0.5}] [expr {$x + 0.2}] $top
        pin $name m3 [expr {$x - 0.2}] [expr {$top - 0.5}] [expr {$x + 0.2}] $top
    }
    foreach name {outn outp} {
        lassign [dict get $corners $name] x y
        via $x $y via3
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $top
        pin $name m3 [expr {$x - 0.2}] [expr {$top - 0.5}] [expr {$x + 0.2}] $top
    }
    pin vdd m2 0 [expr {$top - 1.6}] 1.0 $top
    pin vss m2 0 0 1.0 1.6

    puts [format "biquad_high %.3f x %.3f um" {*}[biquad::size biquad_high]]
}

# Magic exits with 0 after a script error, so every error ends here with exit 1
set output [file normalize [file join [file dirname [info script]] .. build layout]]
if {[catch {
    file mkdir $output
    foreach cell {capunit biquad_high} {
        file delete -force [file join $output $cell.gds]
    }
    units microns
    snap internal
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
