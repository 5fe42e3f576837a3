# tclsh model/records.tcl PARAMETERS BUILD DOC RUN, where PARAMETERS is the
# model_parameters.sv that the model bench wrote at tt and RUN names that run

namespace eval records {
    variable centre_hz 4.092e6
    variable bound_pct 5.0
    variable settle_limit 160
    variable sources {
        model/filter_response.sv model/replica_model.sv model/section_model.sv
        model/if_filter_model.sv rtl/tuning_ctrl.sv
    }

    # draws, fixed seed
    # RC is drawn evenly between the fastest and the slowest corner RC that
    # the array must bring back (-30.5% and +38.4%, if_filter architecture,
    # Capacitor array). The sigmas are the budgets of the
    # architecture (replica offset 1.5 mV at a weight of 2.2 on the step,
    # 0.6 mV for each comparator edge) and the replica's R and C mismatch
    # against a section, about 0.15% from the kit's matching coefficients.
    variable seed 1
    variable draws 1000
    variable rc_low 0.695
    variable rc_high 1.384
    variable offset_sigma 3.3e-3
    variable edge_sigma 0.6e-3
    variable mismatch_sigma 1.5e-3

    # settling sweep, past the array's reach on both sides
    variable sweep_low 0.60
    variable sweep_high 1.50
    variable sweep_step 0.005
}

# parameters from the defparam lines of a model bench run
proc records::parameters {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "records: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    foreach {line name value} [regexp -all -inline -line \
            {^\s*defparam\s+\S+\.(\w+)\s*=\s*(\S+)\s*;\s*$} $text] {
        if {![string is double -strict $value]} {
            error "records: $path: $name '$value' is not a number"
        }
        dict set result $name $value
    }
    set names {C_UNIT FIXED_UNITS REPLICA_V_REF REPLICA_R_REP REPLICA_EXTRA_UNITS
        REPLICA_OFFSET REPLICA_EDGE_LOW REPLICA_EDGE_HIGH}
    foreach section {LOW HIGH} {
        foreach mode {NARROW WIDE} {
            foreach item {R R_Q R_IN EXTRA_UNITS GBW Q_ENHANCE} {
                lappend names ${section}_${item}_$mode
            }
        }
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "records: $path holds no $name"
        }
    }
    return $result
}

# standard normal draw from Tcl's seeded generator
proc records::normal {} {
    set u [expr {1.0 - rand()}]
    expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1.0) * rand())}
}

# lines "draw INDEX CODE SETTLED CYCLES NARROW WIDE", one for each index
proc records::draws {text count} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^draw\s} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7} {
            error "records: garbled line '$line'"
        }
        lassign $fields - index code settled cycles narrow wide
        foreach value [list $index $code $settled $cycles $narrow $wide] {
            if {![string is double -strict $value]} {
                error "records: garbled line '$line'"
            }
        }
        if {[dict exists $result $index]} {
            error "records: draw $index reported twice"
        }
        dict set result $index [dict create code $code settled $settled cycles $cycles \
            narrow $narrow wide $wide]
    }
    for {set i 0} {$i < $count} {incr i} {
        if {![dict exists $result $i]} {
            error "records: draw $i did not report"
        }
    }
    if {[dict size $result] != $count} {
        error "records: expected $count draws, found [dict size $result]"
    }
    return $result
}

# centre error in % of 4.092 MHz, and why a draw misses, if it does
proc records::error_pct {hz} {
    variable centre_hz
    if {$hz <= 0} {
        return ""
    }
    expr {100.0 * ($hz / $centre_hz - 1.0)}
}

proc records::percent {value} {
    if {$value eq ""} {
        return none
    }
    format %+.2f $value
}

proc records::misses {draw} {
    variable bound_pct
    variable settle_limit
    set reasons {}
    if {![dict get $draw settled]} {
        lappend reasons "not settled"
    } elseif {[dict get $draw cycles] > $settle_limit} {
        lappend reasons "settled after [dict get $draw cycles] cycles"
    }
    foreach mode {narrow wide} {
        set error [error_pct [dict get $draw $mode]]
        if {$error eq ""} {
            lappend reasons "no $mode centre"
        } elseif {abs($error) > $bound_pct} {
            lappend reasons [format "%s centre %+.2f%%" $mode $error]
        }
    }
    return [join $reasons ", "]
}

# mean, sigma, least and greatest of a list
proc records::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "records: statistics of $count values"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    dict create mean $mean sigma [expr {sqrt($sum / ($count - 1))}] \
        least [tcl::mathfunc::min {*}$values] greatest [tcl::mathfunc::max {*}$values]
}

# compile and run a generated testbench of draws; each draw's parameters are
# the tt ones with its own overrides
proc records::simulate {build name base overrides} {
    variable sources
    set lines [list "`timescale 1ns/1fs" "" "module $name;"]
    foreach index [lsort -integer [dict keys $overrides]] {
        lappend lines "  model_draw #(.INDEX($index)) draw_$index ();"
    }
    lappend lines "  initial #(270.0 * 1.0e3 / 16.368) \$finish;" "endmodule" "" "module ${name}_parameters;"
    foreach index [lsort -integer [dict keys $overrides]] {
        set values [dict merge $base [dict get $overrides $index]]
        dict for {parameter value} $values {
            lappend lines [format "  defparam %s.draw_%d.dut.%s = %.10g;" $name $index $parameter $value]
        }
    }
    lappend lines "endmodule"
    set bench [file join $build $name.sv]
    set channel [open $bench w]
    puts $channel [join $lines \n]
    close $channel

    set files [lmap path [concat $sources model/model_draw.sv] {file normalize $path}]
    set program [file join $build $name.vvp]
    if {[catch {exec iverilog -g2012 -s $name -s ${name}_parameters -o $program \
            {*}$files $bench 2>@1} message]} {
        error "records: iverilog failed on $name: [lindex [split $message \n] 0]"
    }
    if {[catch {exec vvp -n $program} output]} {
        error "records: vvp failed on $name: [lindex [split $output \n] 0]"
    }
    draws $output [dict size $overrides]
}

proc records::write {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc records::heading {title} {
    list $title [string repeat = [string length $title]] ""
}

# made-by lines of every record
proc records::provenance {} {
    variable run
    list \
        "Generated by model/records.tcl from \`\`make model-records\`\`, which runs" \
        "\`\`signoff sim signoff/if_filter.toml model --corner tt --samples 0\`\` for the" \
        "parameters and then the real-number model in Icarus (runs of $run). Every" \
        "figure here comes from the model, with its parameters taken from the" \
        "schematic replica, window and biquad_low and the extracted biquad_high and" \
        "unit cell at tt." ""
}

proc records::montecarlo {build doc base} {
    variable seed
    variable draws
    variable rc_low
    variable rc_high
    variable offset_sigma
    variable edge_sigma
    variable mismatch_sigma
    variable bound_pct

    expr {srand($seed)}
    set reference [dict get $base REPLICA_V_REF]
    set overrides {}
    for {set i 0} {$i < $draws} {incr i} {
        dict set overrides $i [dict create \
            RC_SCALE [expr {$rc_low + ($rc_high - $rc_low) * rand()}] \
            REPLICA_MISMATCH [expr {$mismatch_sigma * [normal]}] \
            REPLICA_OFFSET [expr {[dict get $base REPLICA_OFFSET] + $offset_sigma * [normal]}] \
            REPLICA_EDGE_LOW [expr {[dict get $base REPLICA_EDGE_LOW] + $edge_sigma / $reference * [normal]}] \
            REPLICA_EDGE_HIGH [expr {[dict get $base REPLICA_EDGE_HIGH] + $edge_sigma / $reference * [normal]}]]
    }
    set results [simulate $build records_montecarlo $base $overrides]

    set narrow {}
    set wide {}
    set cycles {}
    set missed {}
    dict for {index draw} $results {
        foreach mode {narrow wide} {
            set error [error_pct [dict get $draw $mode]]
            if {$error ne ""} {
                lappend $mode $error
            }
        }
        lappend cycles [dict get $draw cycles]
        set reasons [misses $draw]
        if {$reasons ne ""} {
            lappend missed [list $index [dict get $overrides $index] $draw $reasons]
        }
    }

    set lines [heading "Tuned centre over draws of RC spread and offsets"]
    lappend lines {*}[provenance]
    lappend lines \
        "Each of $draws draws (seed $seed) tunes the model from reset for 256 reference" \
        "cycles. RC is drawn evenly from [format %.3f $rc_low] to [format %.3f $rc_high] of the typical RC. The replica" \
        "offset on the step is drawn with a sigma of [format %.1f [expr {$offset_sigma * 1e3}]] mV, each window edge with" \
        "[format %.1f [expr {$edge_sigma * 1e3}]] mV and the replica's RC against the sections' with [format %.2f [expr {$mismatch_sigma * 100}]]%." \
        "A draw misses when it does not settle, settles after more than 160 cycles or" \
        "leaves its centre outside [format %.0f $bound_pct]% of 4.092 MHz in either mode." ""
    set narrow_stats [statistics $narrow]
    set wide_stats [statistics $wide]
    set cycle_stats [statistics $cycles]
    lappend lines \
        "=================================  ========  ========  ========  ========" \
        "figure                             mean      sigma     least     greatest" \
        "=================================  ========  ========  ========  ========"
    foreach {label stats unit} [list "tuned centre, narrow mode (%)" $narrow_stats "" \
            "tuned centre, wide mode (%)" $wide_stats "" \
            "cycles to the last code change" $cycle_stats ""] {
        lappend lines [format "%-33s  %8.3f  %8.3f  %8.3f  %8.3f" $label \
            [dict get $stats mean] [dict get $stats sigma] [dict get $stats least] [dict get $stats greatest]]
    }
    lappend lines "=================================  ========  ========  ========  ========" ""
    lappend lines "[llength $missed] of $draws draws miss."
    if {[llength $missed] > 0} {
        lappend lines "" \
            "=====  ========  ========  ==========  ==========  ====  ==============================" \
            "draw   RC        offset    edge low    edge high   code  miss" \
            "=====  ========  ========  ==========  ==========  ====  =============================="
        foreach miss $missed {
            lassign $miss index values draw reasons
            lappend lines [format "%-5d  %8.4f  %8.2f  %10.6f  %10.6f  %4d  %s" $index \
                [dict get $values RC_SCALE] [expr {1e3 * [dict get $values REPLICA_OFFSET]}] \
                [dict get $values REPLICA_EDGE_LOW] [dict get $values REPLICA_EDGE_HIGH] \
                [dict get $draw code] $reasons]
        }
        lappend lines "=====  ========  ========  ==========  ==========  ====  =============================="
    }
    write [file join $doc model_montecarlo.rst] $lines
}

proc records::settling {build doc base} {
    variable sweep_low
    variable sweep_high
    variable sweep_step
    variable settle_limit

    set overrides {}
    set count [expr {round(($sweep_high - $sweep_low) / $sweep_step) + 1}]
    for {set i 0} {$i < $count} {incr i} {
        dict set overrides $i [dict create RC_SCALE [expr {$sweep_low + $i * $sweep_step}]]
    }
    set results [simulate $build records_settling $base $overrides]

    set reach {}
    set worst ""
    set rows {}
    dict for {index draw} $results {
        set rc [dict get $overrides $index RC_SCALE]
        set reasons [misses $draw]
        if {[dict get $draw settled]} {
            lappend reach $rc
            if {$worst eq "" || [dict get $draw cycles] > [lindex $worst 1]} {
                set worst [list $rc [dict get $draw cycles]]
            }
        }
        lappend rows [format "%6.3f  %4d  %-7s  %7.2f  %7s  %7s  %s" $rc [dict get $draw code] \
            [lindex {no yes} [dict get $draw settled]] [dict get $draw cycles] \
            [percent [error_pct [dict get $draw narrow]]] \
            [percent [error_pct [dict get $draw wide]]] $reasons]
    }

    set lines [heading "Settling over the array's range"]
    lappend lines {*}[provenance]
    lappend lines \
        "The model tunes from reset for 256 reference cycles at every RC from" \
        "[format %.3f $sweep_low] to [format %.3f $sweep_high] of the typical RC in steps of [format %.3f $sweep_step], with no offsets." \
        "Cycles count from the reset release to the last code change. A row misses" \
        "when the loop does not settle, settles after more than $settle_limit cycles, or leaves" \
        "its centre outside 5% of 4.092 MHz."
    if {[llength $reach] > 0} {
        lappend lines "" \
            "The loop settles from RC [format %.3f [tcl::mathfunc::min {*}$reach]] to [format %.3f [tcl::mathfunc::max {*}$reach]]," \
            "and the slowest settling there takes [format %.2f [lindex $worst 1]] cycles (RC [format %.3f [lindex $worst 0]])."
    } else {
        lappend lines "" "The loop settles at no RC of the sweep."
    }
    lappend lines "" \
        "======  ====  =======  =======  =======  =======  ==============================" \
        "RC      code  settled  cycles   narrow   wide     miss" \
        "                                %        %" \
        "======  ====  =======  =======  =======  =======  ==============================" \
        {*}$rows \
        "======  ====  =======  =======  =======  =======  =============================="
    write [file join $doc model_settling.rst] $lines
}

proc records::untuned {build doc base} {
    variable sources
    set lines [list "module model_untuned_parameters;"]
    dict for {parameter value} $base {
        lappend lines [format "  defparam model_untuned.dut.%s = %.10g;" $parameter $value]
    }
    lappend lines "endmodule"
    set bench [file join $build model_untuned_parameters.sv]
    write $bench $lines

    # force in model_untuned draws a warning from Icarus, so only its exit counts
    set files [lmap path [concat $sources model/model_untuned.sv] {file normalize $path}]
    set program [file join $build model_untuned.vvp]
    if {[catch {exec iverilog -g2012 -s model_untuned -s model_untuned_parameters -o $program \
            {*}$files $bench 2>@1} message]} {
        error "records: iverilog failed on model_untuned: [lindex [split $message \n] 0]"
    }
    if {[catch {exec vvp -n $program} output]} {
        error "records: vvp failed on model_untuned: [lindex [split $output \n] 0]"
    }

    set rows {}
    set codes {}
    foreach line [split $output \n] {
        if {![regexp {^code\s} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4 || ![string is integer -strict [lindex $fields 1]]
                || ![string is double -strict [lindex $fields 2]]
                || ![string is double -strict [lindex $fields 3]]} {
            error "records: garbled line '$line'"
        }
        lassign $fields - code narrow wide
        lappend codes $code
        lappend rows [format "%4d  %8s  %8s" $code [percent [error_pct $narrow]] \
            [percent [error_pct $wide]]]
    }
    for {set code 0} {$code < 64} {incr code} {
        if {[lsearch -exact $codes $code] < 0} {
            error "records: code $code did not report"
        }
    }

    set lines [heading "Untuned centre at every code"]
    lappend lines {*}[provenance]
    lappend lines \
        "The centre of the two sections in cascade, against 4.092 MHz, with each code" \
        "held on the sections at the typical RC. The error is reported and not bound." "" \
        "====  ========  ========" \
        "code  narrow    wide" \
        "      %         %" \
        "====  ========  ========" \
        {*}$rows \
        "====  ========  ========"
    write [file join $doc model_untuned.rst] $lines
}

if {[info exists ::records_library]} {
    return
}

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh model/records.tcl PARAMETERS BUILD DOC RUN"
    exit 1
}
lassign $argv parameters build doc records::run
if {[catch {
    set base [records::parameters $parameters]
    file mkdir $build
    records::untuned $build $doc $base
    records::settling $build $doc $base
    records::montecarlo $build $doc $base
} message]} {
    puts stderr $message
    exit 1
}
