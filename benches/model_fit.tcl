namespace eval model_fit {
    variable pi [expr {acos(-1.0)}]
}

proc model_fit::finite {text} {
    expr {[string is double -strict $text] && $text == $text && abs($text) < 1e300}
}

# figures printed as "name = number", each wanted name exactly once
proc model_fit::values {text names source} {
    set result {}
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S*)\\s*\$" $text]
        set count [expr {[llength $found] / 2}]
        if {$count != 1} {
            error "model: $source: expected one '$name', found $count"
        }
        set value [lindex $found 1]
        if {![finite $value]} {
            error "model: $source: $name '$value' is not a number"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# columns of an ngspice wrdata file with one scale and a header line of names;
# a complex vector takes two columns
proc model_fit::read_table {path columns} {
    if {![file isfile $path] || ![file readable $path]} {
        error "model: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set first 1
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {$first} {
            set first 0
            if {![string is double -strict [lindex $fields 0]]} continue
        }
        if {[llength $fields] != $columns} {
            error "model: $path line $number: expected $columns columns, got [llength $fields]"
        }
        foreach field $fields {
            if {![finite $field]} {
                error "model: $path line $number: not a number '$field'"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 3} {
        error "model: $path holds [llength $rows] rows"
    }
    return $rows
}

# frequencies and complex columns (pairs of real and imaginary parts) of a
# table from read_table
proc model_fit::complex_columns {rows} {
    set count [expr {([llength [lindex $rows 0]] - 1) / 2}]
    set freqs {}
    set columns [lrepeat $count {}]
    foreach row $rows {
        if {[llength $row] != 2 * $count + 1} {
            error "model: table rows hold [llength $row] fields, expected [expr {2 * $count + 1}]"
        }
        lappend freqs [lindex $row 0]
        for {set i 0} {$i < $count} {incr i} {
            lset columns $i end+1 [lrange $row [expr {1 + 2 * $i}] [expr {2 + 2 * $i}]]
        }
    }
    list $freqs $columns
}

# R_rep and the capacitance that does not scale, from the step at two codes.
# The step is V_ref T / (R_rep C_unit (fixed + extra + code)) over two periods,
# with the step at no reference taken off both as the replica's own offset.
proc model_fit::replica {figures c_unit fixed} {
    foreach name {first_code second_code step_a step_b step_zero reference edge_low edge_high period} {
        if {![dict exists $figures $name]} {
            error "model: replica figure $name is missing"
        }
        set $name [dict get $figures $name]
    }
    set code_a $first_code
    set code_b $second_code
    if {$code_a == $code_b} {
        error "model: replica steps at one code only ($code_a)"
    }
    set net_a [expr {$step_a - $step_zero}]
    set net_b [expr {$step_b - $step_zero}]
    if {$net_a <= 0 || $net_b <= 0} {
        error "model: replica steps $step_a and $step_b V do not rise above the offset $step_zero V"
    }
    if {($net_a - $net_b) * ($code_b - $code_a) <= 0} {
        error "model: replica step does not fall as the code rises ($code_a: $step_a V, $code_b: $step_b V)"
    }
    if {$reference <= 0 || $period <= 0 || $c_unit <= 0} {
        error "model: reference $reference V, period $period s and unit $c_unit F must be positive"
    }
    if {$edge_low >= $edge_high} {
        error "model: window edges $edge_low and $edge_high are not in order"
    }

    # 1/step is linear in the code
    set slope [expr {($code_b - $code_a) / (1.0 / $net_b - 1.0 / $net_a)}]
    set units [expr {$slope / $net_a - $code_a}]
    if {$units <= 0} {
        error "model: replica fit gives $units units at code 0"
    }
    set time [expr {2.0 * $period}]
    return [dict create \
        v_ref $reference \
        r_rep [expr {$reference * $time / ($slope * $c_unit)}] \
        extra_units [expr {$units - $fixed}] \
        offset $step_zero \
        edge_low $edge_low \
        edge_high $edge_high]
}

# plate capacitance of the unit cell from the current through its top plate
# under 1 V ac on its bottom plate
proc model_fit::unit_capacitance {freqs reals imags} {
    variable pi
    set values {}
    foreach f $freqs re $reals im $imags {
        if {$f <= 0} {
            error "model: unit capacitor sweep at $f Hz"
        }
        lappend values [expr {abs($im) / (2.0 * $pi * $f)}]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    if {$mean <= 0} {
        error "model: unit capacitor carries no current"
    }
    foreach value $values {
        if {abs($value / $mean - 1.0) > 0.01} {
            error "model: unit capacitance $value F strays from its mean $mean F"
        }
    }
    return $mean
}

# one section from its ac sweep: columns of frequency and the complex band-pass
# output, lossless integrator input, its virtual ground and its output
proc model_fit::section {freqs out in2 vg2 out2} {
    variable pi
    set gains {}
    foreach value $out {
        lassign $value re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude <= 0} {
            error "model: section output is zero"
        }
        lappend gains [expr {20.0 * log10($magnitude)}]
    }
    set band [response::passband $freqs $gains]
    set low [dict get $band low]
    set high [dict get $band high]

    # R C of the lossless integrator from the currents into its virtual ground:
    # (in - vg)/R = -(out - vg) jwC, with the lead resistor in the real part
    set values {}
    foreach f $freqs a $in2 g $vg2 b $out2 {
        if {$f < $low || $f > $high} continue
        lassign $a a_re a_im
        lassign $g g_re g_im
        lassign $b b_re b_im
        set num_re [expr {-($b_re - $g_re)}]
        set num_im [expr {-($b_im - $g_im)}]
        set den_re [expr {$a_re - $g_re}]
        set den_im [expr {$a_im - $g_im}]
        set den [expr {$den_re * $den_re + $den_im * $den_im}]
        if {$den == 0} {
            error "model: integrator input equals its virtual ground at $f Hz"
        }
        set z_im [expr {($num_im * $den_re - $num_re * $den_im) / $den}]
        if {$z_im >= 0} {
            error "model: integrator at $f Hz does not integrate (imaginary part $z_im)"
        }
        lappend values [expr {-1.0 / (2.0 * $pi * $f * $z_im)}]
    }
    if {[llength $values] < 2} {
        error "model: fewer than two sweep points inside the pass band"
    }
    set rc [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]

    set centre [dict get $band centre]
    return [dict create centre $centre q [expr {$centre / [dict get $band bandwidth]}] \
        gain [expr {pow(10.0, [dict get $band peak_db] / 20.0)}] rc $rc]
}

# section parameters from its figures at two codes: R and the capacitance that
# does not scale from R C, the finite-GBW shift from the peak against 1/(R C),
# and Q with its enhancement
proc model_fit::section_parameters {code_a figures_a code_b figures_b c_unit fixed} {
    variable pi
    if {$code_a == $code_b} {
        error "model: section sweeps at one code only ($code_a)"
    }
    foreach name {centre q gain rc} {
        foreach side {a b} {
            set figures [set figures_$side]
            if {![dict exists $figures $name]} {
                error "model: section figure $name is missing"
            }
            set ${name}_$side [dict get $figures $name]
            if {[set ${name}_$side] <= 0} {
                error "model: section $name [set ${name}_$side] is not positive"
            }
        }
    }
    if {($rc_b - $rc_a) * ($code_b - $code_a) <= 0} {
        error "model: section R C does not rise with the code ($code_a: $rc_a s, $code_b: $rc_b s)"
    }

    set tau [expr {($rc_b - $rc_a) / ($code_b - $code_a)}]
    set units [expr {$rc_a / $tau - $code_a}]
    set r [expr {$tau / $c_unit}]

    # shift = w0i / GBW, least squares over both codes
    set sum_shift 0.0
    set sum_square 0.0
    foreach side {a b} {
        set ideal [expr {1.0 / [set rc_$side]}]
        set shift_$side [expr {1.0 - 2.0 * $pi * [set centre_$side] / $ideal}]
        set sum_shift [expr {$sum_shift + [set shift_$side] * $ideal}]
        set sum_square [expr {$sum_square + $ideal * $ideal}]
    }
    if {$sum_shift <= 0} {
        error "model: section peaks lie above 1/(2 pi R C), no finite-GBW shift to fit"
    }
    set gbw [expr {$sum_square / $sum_shift}]
    set model_a [expr {1.0 / ($rc_a * $gbw)}]
    set model_b [expr {1.0 / ($rc_b * $gbw)}]

    # Q = (R_Q / R)(1 + enhance shift)
    set enhance [expr {($q_b - $q_a) / ($q_a * $model_b - $q_b * $model_a)}]
    set q0 [expr {$q_a / (1.0 + $enhance * $model_a)}]
    set r_in [expr {0.5 * $r * ($q_a / $gain_a + $q_b / $gain_b)}]

    return [dict create r $r r_q [expr {$q0 * $r}] r_in $r_in \
        extra_units [expr {$units - $fixed}] gbw [expr {$gbw / (2.0 * $pi)}] \
        q_enhance $enhance shift_a $shift_a shift_b $shift_b]
}

# the model's parameters as defparam lines for the bench's testbench
proc model_fit::defparams {instance parameters} {
    set lines {}
    dict for {name value} $parameters {
        if {![finite $value]} {
            error "model: parameter $name '$value' is not a number"
        }
        lappend lines [format "  defparam %s.%s = %.10g;" $instance $name $value]
    }
    return "module model_parameters;\n[join $lines \n]\nendmodule\n"
}
