# model parameters from block runs at the corner, then the model against the
# transistors' own tuned loop

set root [pwd]
set directory $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)

set tuned_library 1
source [file join $root benches tuned.tcl]
source [file join $root benches response.tcl]
source [file join $root benches settle.tcl]
source [file join $root benches model_fit.tcl]

set centre_hz 4.092e6
set fixed_units 59
set codes {8 56}
set sources {
    model/filter_response.sv model/replica_model.sv model/section_model.sv model/if_filter_model.sv
    model/if_filter_model_tb.sv rtl/tuning_ctrl.sv
}

# every failure ends the run with one line
if {[catch {
    cd $directory

    # the same ngspice settings as signoff's own decks, one thread
    set init [open .spiceinit w]
    puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $init
    set env(OMP_NUM_THREADS) 1

    # replica and window
    lassign $codes code_a code_b
    compose model_replica.sp model_replica.sp [dict create code_a $code_a code_b $code_b]
    set replica [model_fit::values [simulate model_replica.sp model_replica.log] \
        {first_code second_code step_a step_b step_zero reference edge_low edge_high period} model_replica.log]

    # both sections at two codes in both modes, and the unit capacitor
    compose model_sections.sp model_sections.sp [dict create code_a $code_a code_b $code_b]
    simulate model_sections.sp model_sections.log

    set units {}
    set figures {}
    foreach setting {0 1} code $codes {
        foreach wide {0 1} {
            lassign [model_fit::complex_columns [model_fit::read_table \
                model_section_${setting}_${wide}.dat 19]] freqs columns
            lassign $columns low_out low_in2 low_vg2 low_out2 high_out high_in2 high_vg2 high_out2 unit
            lappend units [model_fit::unit_capacitance $freqs \
                [lmap value $unit {lindex $value 0}] [lmap value $unit {lindex $value 1}]]
            dict set figures low $wide $code [model_fit::section $freqs $low_out $low_in2 $low_vg2 $low_out2]
            dict set figures high $wide $code [model_fit::section $freqs $high_out $high_in2 $high_vg2 $high_out2]
        }
    }
    set c_unit [expr {[tcl::mathop::+ {*}$units] / [llength $units]}]

    # model parameters
    set replica_fit [model_fit::replica $replica $c_unit $fixed_units]
    set parameters [dict create \
        C_UNIT $c_unit \
        FIXED_UNITS $fixed_units \
        REPLICA_V_REF [dict get $replica_fit v_ref] \
        REPLICA_R_REP [dict get $replica_fit r_rep] \
        REPLICA_EXTRA_UNITS [dict get $replica_fit extra_units] \
        REPLICA_OFFSET [dict get $replica_fit offset] \
        REPLICA_EDGE_LOW [dict get $replica_fit edge_low] \
        REPLICA_EDGE_HIGH [dict get $replica_fit edge_high]]
    foreach section {low high} {
        foreach wide {0 1} mode {NARROW WIDE} {
            set fit [model_fit::section_parameters \
                $code_a [dict get $figures $section $wide $code_a] \
                $code_b [dict get $figures $section $wide $code_b] $c_unit $fixed_units]
            set prefix [string toupper $section]
            dict set parameters ${prefix}_R_$mode [dict get $fit r]
            dict set parameters ${prefix}_R_Q_$mode [dict get $fit r_q]
            dict set parameters ${prefix}_R_IN_$mode [dict get $fit r_in]
            dict set parameters ${prefix}_EXTRA_UNITS_$mode [dict get $fit extra_units]
            dict set parameters ${prefix}_GBW_$mode [dict get $fit gbw]
            dict set parameters ${prefix}_Q_ENHANCE_$mode [dict get $fit q_enhance]
        }
    }
    set channel [open model_parameters.sv w]
    puts -nonewline $channel [model_fit::defparams if_filter_model_tb.dut $parameters]
    close $channel

    # the model with the controller RTL, in Icarus
    set files [lmap path $sources {file join $root $path}]
    if {[catch {exec iverilog -g2012 -s if_filter_model_tb -s model_parameters \
            -o model.vvp {*}$files model_parameters.sv 2>@1} message]} {
        error "model: iverilog failed: [lindex [split $message \n] 0]"
    }
    if {[catch {exec vvp -n model.vvp} output]} {
        error "model: vvp failed: [lindex [split $output \n] 0]"
    }
    set channel [open model.log w]
    puts $channel $output
    close $channel
    set model [model_fit::values $output {model_code model_settled model_settle_cycles
        model_centre_narrow_hz model_centre_wide_hz} model.log]
    if {[dict get $model model_settled] != 1} {
        error "model: the model did not settle within the run"
    }
    foreach mode {narrow wide} {
        if {[dict get $model model_centre_${mode}_hz] <= 0} {
            error "model: the model's cascade has no -3 dB edges in $mode mode"
        }
    }

    # transistors: the tuned bench's own decks, the loop stopped once settled
    compose tuned_loop.sp tuned_loop.sp [dict create stop_settled 1]
    set loop_log [simulate tuned_loop.sp tuned_loop.log]
    set code [final_code $loop_log]
    if {[dict get [model_fit::values $loop_log final_settled tuned_loop.log] final_settled] != 1} {
        error "model: the transistors' loop did not settle within the run"
    }
    set channel [open tuned_timing.txt r]
    lassign [string trim [read $channel]] release period
    close $channel
    set transistor_settle [settle::cycles tuned_code.txt $release $period]

    compose tuned_sweep.sp tuned_sweep.sp [dict create tuned_code $code]
    simulate tuned_sweep.sp tuned_sweep.log
    set narrow [response::sweep_figures ac_narrow_tuned.dat 2.046e6]
    set wide [response::sweep_figures ac_wide_tuned.dat 4.092e6]

    # figures
    set model_narrow [dict get $model model_centre_narrow_hz]
    set model_wide [dict get $model model_centre_wide_hz]
    set transistor_narrow [dict get $narrow centre]
    set transistor_wide [dict get $wide centre]
    puts [format "centre_err_pct = %.3f" [expr {100.0 * ($model_narrow / $transistor_narrow - 1.0)}]]
    puts [format "centre_err_pct = %.3f" [expr {100.0 * ($model_wide / $transistor_wide - 1.0)}]]
    puts [format "model_centre_narrow_pct = %.3f" [expr {100.0 * ($model_narrow / $centre_hz - 1.0)}]]
    puts [format "model_centre_wide_pct = %.3f" [expr {100.0 * ($model_wide / $centre_hz - 1.0)}]]
    puts [format "transistor_centre_narrow_pct = %.3f" [dict get $narrow centre_pct]]
    puts [format "transistor_centre_wide_pct = %.3f" [dict get $wide centre_pct]]
    puts [format "model_code = %d" [expr {round([dict get $model model_code])}]]
    puts [format "transistor_code = %d" $code]
    puts [format "model_settle_cycles = %.2f" [dict get $model model_settle_cycles]]
    puts [format "transistor_settle_cycles = %.2f" $transistor_settle]

    # parameters, by the block run that set them
    puts [format "replica_r_rep_kohm = %.4f" [expr {[dict get $parameters REPLICA_R_REP] / 1e3}]]
    puts [format "replica_extra_units = %.3f" [dict get $parameters REPLICA_EXTRA_UNITS]]
    puts [format "replica_offset_mv = %.3f" [expr {[dict get $parameters REPLICA_OFFSET] * 1e3}]]
    puts [format "window_edge_low = %.5f" [dict get $parameters REPLICA_EDGE_LOW]]
    puts [format "window_edge_high = %.5f" [dict get $parameters REPLICA_EDGE_HIGH]]
    puts [format "capunit_ff = %.4f" [expr {$c_unit * 1e15}]]
    foreach section {low high} {
        set prefix [string toupper $section]
        foreach mode {NARROW WIDE} {
            set name biquad_${section}_[string tolower $mode]
            puts [format "%s_r_kohm = %.4f" $name [expr {[dict get $parameters ${prefix}_R_$mode] / 1e3}]]
            puts [format "%s_r_q_kohm = %.4f" $name [expr {[dict get $parameters ${prefix}_R_Q_$mode] / 1e3}]]
            puts [format "%s_r_in_kohm = %.4f" $name [expr {[dict get $parameters ${prefix}_R_IN_$mode] / 1e3}]]
            puts [format "%s_extra_units = %.3f" $name [dict get $parameters ${prefix}_EXTRA_UNITS_$mode]]
            puts [format "%s_gbw_mhz = %.2f" $name [expr {[dict get $parameters ${prefix}_GBW_$mode] / 1e6}]]
            puts [format "%s_q_enhance = %.4f" $name [dict get $parameters ${prefix}_Q_ENHANCE_$mode]]
        }
    }
} message]} {
    puts stderr $message
    exit 1
}
