package require tcltest 2
namespace import ::tcltest::test ::tcltest::makeFile

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root benches response.tcl]
source [file join $root benches model_fit.tcl]
set tuned_library 1
source [file join $root benches tuned.tcl]

proc near {value expected relative} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

set pi [expr {acos(-1.0)}]

# figures from a log

test values-known {figures among other lines} -body {
    set text "No. of Data Rows : 241\nstep_a = 1.1897026000e+00\nreference = 1.199324\n"
    model_fit::values $text {step_a reference} test.log
} -result {step_a 1.1897026 reference 1.199324}

test values-missing {a figure that is not printed fails} -body {
    model_fit::values "step_a = 1.0\n" {step_a step_b} test.log
} -returnCodes error -match glob -result "*expected one 'step_b', found 0"

test values-twice {a figure printed twice fails} -body {
    model_fit::values "step_a = 1.0\nstep_a = 1.1\n" {step_a} test.log
} -returnCodes error -match glob -result "*expected one 'step_a', found 2"

test values-garbled {a figure that is not a number fails} -body {
    model_fit::values "step_a = 1.0e+0x\n" {step_a} test.log
} -returnCodes error -match glob -result "*not a number"

test values-prefixed {a figure printed with its plot's name does not count} -body {
    model_fit::values "tran1.step_a = 1.0\n" {step_a} test.log
} -returnCodes error -match glob -result "*found 0"

# wrdata tables

test table-known {header skipped, complex columns kept} -body {
    set path [makeFile " frequency  x  x\n 1e6 0.5 -0.25\n 2e6 0.4 -0.5\n 3e6 0.3 -0.75\n" table.dat]
    model_fit::read_table $path 3
} -result {{1e6 0.5 -0.25} {2e6 0.4 -0.5} {3e6 0.3 -0.75}}

test table-short-line {a row with a column missing fails} -body {
    set path [makeFile " frequency  x  x\n 1e6 0.5 -0.25\n 2e6 0.4\n 3e6 0.3 -0.75\n" short.dat]
    model_fit::read_table $path 3
} -returnCodes error -match glob -result "*line 3: expected 3 columns, got 2"

test table-garbled {a field that is not a number fails} -body {
    set path [makeFile " frequency  x  x\n 1e6 0.5 -0.25\n 2e6 0.4 nan\n 3e6 0.3 -0.75\n" garbled.dat]
    model_fit::read_table $path 3
} -returnCodes error -match glob -result "*not a number 'nan'"

test table-missing {a missing file fails} -body {
    model_fit::read_table [file join [tcltest::temporaryDirectory] none.dat] 3
} -returnCodes error -match glob -result "model: cannot read*"

test table-empty {a file with a header only fails} -body {
    set path [makeFile " frequency  x  x\n" empty.dat]
    model_fit::read_table $path 3
} -returnCodes error -match glob -result "*holds 0 rows"

test columns-known {complex columns split from a table} -body {
    model_fit::complex_columns {{1e6 0.5 -0.25 1.0 2.0} {2e6 0.4 -0.5 3.0 4.0}}
} -result {{1e6 2e6} {{{0.5 -0.25} {0.4 -0.5}} {{1.0 2.0} {3.0 4.0}}}}

test columns-ragged {a row of another length fails} -body {
    model_fit::complex_columns {{1e6 0.5 -0.25 1.0 2.0} {2e6 0.4 -0.5}}
} -returnCodes error -match glob -result "*hold 3 fields, expected 5"

# replica: steps made from known values, R_rep 78 k, unit 24.9 fF, 3.5 units
# that do not scale, 0.5 mV offset, two periods of 16.368 MHz
proc replica_figures {first second {period 6.1094819159e-08}} {
    set reference 1.2
    set figures [dict create first_code $first second_code $second step_zero 0.5e-3 \
        reference $reference edge_low 0.784 edge_high 0.816 period $period]
    foreach code [list $first $second] name {step_a step_b} {
        dict set figures $name [expr {$reference * 2.0 * 6.1094819159e-08 \
            / (78e3 * 24.9e-15 * (59 + 3.5 + $code)) + 0.5e-3}]
    }
    return $figures
}

test replica-known {R_rep, extra units and offset from two steps} -body {
    set fit [model_fit::replica [replica_figures 8 56] 24.9e-15 59]
    list [near [dict get $fit r_rep] 78e3 1e-9] [near [dict get $fit extra_units] 3.5 1e-9] \
        [near [dict get $fit offset] 0.5e-3 1e-9] [dict get $fit edge_low] [dict get $fit edge_high]
} -result {1 1 1 0.784 0.816}

test replica-order {the codes in either order give the same fit} -body {
    set one [model_fit::replica [replica_figures 8 56] 24.9e-15 59]
    set two [model_fit::replica [replica_figures 56 8] 24.9e-15 59]
    list [near [dict get $two r_rep] [dict get $one r_rep] 1e-9] \
        [near [dict get $two extra_units] [dict get $one extra_units] 1e-9]
} -result {1 1}

test replica-two-periods {the integration lasts two periods} -body {
    # the same steps read with a period twice as long need twice the resistance
    set fit [model_fit::replica [replica_figures 8 56 1.22189638318e-07] 24.9e-15 59]
    near [dict get $fit r_rep] 156e3 1e-9
} -result 1

test replica-rising {a step that rises with the code fails} -body {
    set figures [replica_figures 8 56]
    set step [dict get $figures step_a]
    dict set figures step_a [dict get $figures step_b]
    dict set figures step_b $step
    model_fit::replica $figures 24.9e-15 59
} -returnCodes error -match glob -result "*does not fall as the code rises*"

test replica-offset {an offset above the steps fails} -body {
    set figures [replica_figures 8 56]
    dict set figures step_zero 2.0
    model_fit::replica $figures 24.9e-15 59
} -returnCodes error -match glob -result "*do not rise above the offset*"

test replica-edges {edges out of order fail} -body {
    set figures [replica_figures 8 56]
    dict set figures edge_low 0.816
    dict set figures edge_high 0.784
    model_fit::replica $figures 24.9e-15 59
} -returnCodes error -match glob -result "*not in order"

test replica-one-code {two steps at one code fail} -body {
    model_fit::replica [replica_figures 8 8] 24.9e-15 59
} -returnCodes error -match glob -result "*at one code only*"

test replica-missing {a missing figure fails} -body {
    model_fit::replica [dict remove [replica_figures 8 56] step_zero] 24.9e-15 59
} -returnCodes error -match glob -result "*step_zero is missing"

# unit capacitor: i = j w C under 1 V

proc unit_sweep {capacitance} {
    global pi
    set freqs {}
    set reals {}
    set imags {}
    foreach f {1e6 2e6 4e6 8e6 16e6} {
        lappend freqs $f
        lappend reals 0.0
        lappend imags [expr {-2.0 * $pi * $f * $capacitance}]
    }
    list $freqs $reals $imags
}

test unit-known {plate capacitance from the current} -body {
    lassign [unit_sweep 24.9e-15] freqs reals imags
    near [model_fit::unit_capacitance $freqs $reals $imags] 24.9e-15 1e-9
} -result 1

test unit-strays {a point 5% off fails} -body {
    lassign [unit_sweep 24.9e-15] freqs reals imags
    lset imags 2 [expr {1.05 * [lindex $imags 2]}]
    model_fit::unit_capacitance $freqs $reals $imags
} -returnCodes error -match glob -result "*strays from its mean*"

test unit-zero {no current fails} -body {
    lassign [unit_sweep 0.0] freqs reals imags
    model_fit::unit_capacitance $freqs $reals $imags
} -returnCodes error -match glob -result "*carries no current"

# section: an ideal band-pass at w0 with Q and peak gain, and a lossless
# integrator of known R C and lead ratio around it, its input read with the
# sign of its path (-1) or the other one
proc complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc section_sweep {f0 q gain rc {reported -1}} {
    global pi
    set w0 [expr {2.0 * $pi * $f0}]
    set freqs {}
    set out {}
    set in2 {}
    set vg2 {}
    set out2 {}
    for {set i 0} {$i <= 240} {incr i} {
        set f [expr {1e6 * pow(10.0, $i / 200.0)}]
        set w [expr {2.0 * $pi * $f}]
        # K (j w w0/Q) / (w0^2 - w^2 + j w w0/Q)
        set damping [expr {$w * $w0 / $q}]
        set den_re [expr {$w0 * $w0 - $w * $w}]
        set magnitude [expr {$den_re * $den_re + $damping * $damping}]
        set h [list [expr {$gain * $damping * $damping / $magnitude}] \
            [expr {$gain * $damping * $den_re / $magnitude}]]
        set input [list [expr {-[lindex $h 0]}] [expr {-[lindex $h 1]}]]
        set ground [complex_multiply $h {0.02 0.01}]
        set z [list 0.01 [expr {-1.0 / ($w * $rc)}]]
        set across [list [expr {[lindex $input 0] - [lindex $ground 0]}] \
            [expr {[lindex $input 1] - [lindex $ground 1]}]]
        set drop [complex_multiply $z $across]
        lappend freqs $f
        lappend out $h
        lappend in2 [list [expr {-$reported * [lindex $input 0]}] [expr {-$reported * [lindex $input 1]}]]
        lappend vg2 $ground
        lappend out2 [list [expr {[lindex $ground 0] - [lindex $drop 0]}] \
            [expr {[lindex $ground 1] - [lindex $drop 1]}]]
    }
    list $freqs $out $in2 $vg2 $out2
}

test section-known {centre, Q, gain and R C of a known section} -body {
    set rc [expr {1.0 / (2.0 * $pi * 4.7e6)}]
    set figures [model_fit::section {*}[section_sweep 4.5e6 3.0 2.0 $rc]]
    list [near [dict get $figures centre] 4.5e6 5e-4] [near [dict get $figures q] 3.0 5e-3] \
        [near [dict get $figures gain] 2.0 5e-3] [near [dict get $figures rc] $rc 1e-9]
} -result {1 1 1 1}

test section-sign {an integrator fed with the wrong sign fails} -body {
    set rc [expr {1.0 / (2.0 * $pi * 4.7e6)}]
    model_fit::section {*}[section_sweep 4.5e6 3.0 2.0 $rc 1]
} -returnCodes error -match glob -result "*does not integrate*"

# section parameters: figures at two codes made from R 20 k, unit 24.9 fF,
# 2 units that do not scale, GBW 300 MHz, Q 4 enhanced by 1.5 times the shift,
# R_in 40 k
proc section_figures {code} {
    global pi
    set rc [expr {20e3 * 24.9e-15 * (59 + 2.0 + $code)}]
    set shift [expr {1.0 / ($rc * 2.0 * $pi * 300e6)}]
    set q [expr {4.0 * (1.0 + 1.5 * $shift)}]
    dict create centre [expr {(1.0 - $shift) / ($rc * 2.0 * $pi)}] q $q \
        gain [expr {$q * 20e3 / 40e3}] rc $rc
}

proc check_section {fit} {
    list [near [dict get $fit r] 20e3 1e-9] [near [dict get $fit extra_units] 2.0 1e-9] \
        [near [dict get $fit gbw] 300e6 1e-9] [near [dict get $fit r_q] 80e3 1e-9] \
        [near [dict get $fit q_enhance] 1.5 1e-6] [near [dict get $fit r_in] 40e3 1e-9]
}

test section-parameters-known {parameters from figures at two codes} -body {
    check_section [model_fit::section_parameters 8 [section_figures 8] 56 [section_figures 56] 24.9e-15 59]
} -result {1 1 1 1 1 1}

test section-parameters-order {the codes in either order give the same parameters} -body {
    check_section [model_fit::section_parameters 56 [section_figures 56] 8 [section_figures 8] 24.9e-15 59]
} -result {1 1 1 1 1 1}

test section-parameters-one-code {figures at one code fail} -body {
    model_fit::section_parameters 8 [section_figures 8] 8 [section_figures 8] 24.9e-15 59
} -returnCodes error -match glob -result "*at one code only*"

test section-parameters-falling {an R C that falls with the code fails} -body {
    model_fit::section_parameters 8 [section_figures 56] 56 [section_figures 8] 24.9e-15 59
} -returnCodes error -match glob -result "*does not rise with the code*"

test section-parameters-above {peaks above 1/(2 pi R C) fail} -body {
    set a [section_figures 8]
    set b [section_figures 56]
    dict set a centre [expr {1.01 / ([dict get $a rc] * 2.0 * $pi)}]
    dict set b centre [expr {1.01 / ([dict get $b rc] * 2.0 * $pi)}]
    model_fit::section_parameters 8 $a 56 $b 24.9e-15 59
} -returnCodes error -match glob -result "*no finite-GBW shift*"

# parameters into the testbench

test defparams-known {one defparam a parameter} -body {
    model_fit::defparams tb.dut [dict create C_UNIT 2.49e-14 FIXED_UNITS 59]
} -result "module model_parameters;\n  defparam tb.dut.C_UNIT = 2.49e-14;\n  defparam tb.dut.FIXED_UNITS = 59;\nendmodule\n"

test defparams-garbled {a parameter that is not a number fails} -body {
    model_fit::defparams tb.dut [dict create C_UNIT nan]
} -returnCodes error -match glob -result "*not a number"

# composed decks carry the settings the bench gives them

set scratch [file join [tcltest::temporaryDirectory] model_compose]
file mkdir $scratch
set header [file join $scratch header.spice]
set netlist [file join $scratch cells.spice]
foreach path [list $header $netlist] {
    set channel [open $path w]
    puts $channel "* stand-in"
    close $channel
}

proc parameter_lines {deck} {
    set channel [open $deck r]
    set lines [regexp -all -inline -line {^\.param\s+(?:code_a|code_b|stop_settled)\s*=.*$} [read $channel]]
    close $channel
    return $lines
}

test compose-codes {the block decks take both codes} -body {
    set lines {}
    foreach deck {model_replica.sp model_sections.sp} {
        compose $deck [file join $scratch $deck] [dict create code_a 12 code_b 50]
        lappend lines {*}[parameter_lines [file join $scratch $deck]]
    }
    set lines
} -result {{.param code_a = 12} {.param code_b = 50} {.param code_a = 12} {.param code_b = 50}}

test compose-stop {the loop deck takes the stop once settled} -body {
    compose tuned_loop.sp [file join $scratch tuned_loop.sp] [dict create stop_settled 1]
    parameter_lines [file join $scratch tuned_loop.sp]
} -result {{.param stop_settled = 1}}

# the model's own response and replica, in Icarus

proc icarus {name text} {
    global root scratch
    set bench [file join $scratch $name.sv]
    set channel [open $bench w]
    puts $channel $text
    close $channel
    set sources [lmap file {filter_response.sv replica_model.sv} {file join $root model $file}]
    exec iverilog -g2012 -s $name -o [file join $scratch $name.vvp] {*}$sources $bench 2>@1
    exec vvp -n [file join $scratch $name.vvp]
}

# Two sections of equal Q placed geometrically about f0 make a response
# symmetric in log f, so the centre is f0 whatever their gains.
test centre-symmetric {centre of a symmetric stagger, both orders, and doubled} -body {
    icarus centre_symmetric {
        module centre_symmetric;
          real w1, w2;
          initial begin
            w1 = 2.0 * filter_response::PI * 3.40e6;
            w2 = 2.0 * filter_response::PI * 4.92e6;
            $display("%.6f", filter_response::cascade_centre(w1, 4.5, 1.95, w2, 4.5, 1.2) / 1e6);
            $display("%.6f", filter_response::cascade_centre(w2, 4.5, 1.2, w1, 4.5, 1.95) / 1e6);
            $display("%.6f", filter_response::cascade_centre(2.0 * w1, 4.5, 1.95, 2.0 * w2, 4.5, 1.2) / 1e6);
          end
        endmodule
    }
} -result [format "%.6f\n%.6f\n%.6f" [expr {sqrt(3.40 * 4.92)}] [expr {sqrt(3.40 * 4.92)}] \
    [expr {2.0 * sqrt(3.40 * 4.92)}]]

# an unequal pair against the tuned bench's own measurement on a dense sweep
test centre-unequal {centre of unequal sections against response::passband} -body {
    set output [icarus centre_unequal {
        module centre_unequal;
          initial $display("%.6f", filter_response::cascade_centre(2.0 * filter_response::PI * 2.83e6,
            2.4, 2.07, 2.0 * filter_response::PI * 5.91e6, 3.0, 2.07) / 1e6);
        endmodule
    }]
    set freqs {}
    set gains {}
    for {set i 0} {$i <= 12000} {incr i} {
        set f [expr {1e6 * pow(10.0, $i / 10000.0)}]
        set gain 0.0
        foreach {f0 q k} {2.83e6 2.4 2.07 5.91e6 3.0 2.07} {
            set x [expr {$f / $f0 - $f0 / $f}]
            set gain [expr {$gain + 20.0 * log10($k / sqrt(1.0 + $q * $q * $x * $x))}]
        }
        lappend freqs $f
        lappend gains $gain
    }
    set band [response::passband $freqs $gains]
    near [expr {$output * 1e6}] [dict get $band centre] 2e-5
} -result 1

test centre-outside {edges outside the scan give a centre of zero} -body {
    icarus centre_outside {
        module centre_outside;
          initial $display("%.1f", filter_response::cascade_centre(2.0 * filter_response::PI * 0.2e6,
            4.5, 1.0, 2.0 * filter_response::PI * 0.3e6, 4.5, 1.0));
        endmodule
    }
} -result 0.0

# replica step of V_REF T / (R C) over two periods against the window: 0.8 of
# the reference at RC_SCALE 1, twice that at 0.5, half at 2, and an offset of
# +30 mV, which lies above the upper edge and would lie below the lower one
# with its sign swapped
test replica-model {window decisions on known steps} -body {
    icarus replica_check {
        `timescale 1ns/1fs
        module replica_check;
          localparam real PERIOD = 1.0e3 / 16.368;
          localparam real R = 2.0 * PERIOD * 1.0e-9 / (0.8 * 24.9e-15 * 83.0);
          logic reset = 1'b1, run = 1'b0, strobe = 1'b0;
          logic [5:0] code = 6'd24;
          logic [4:0] above, below;
          `define KNOWN .V_REF(1.2), .R_REP(R), .C_UNIT(24.9e-15), .EXTRA_UNITS(0.0), .EDGE_LOW(0.784), .EDGE_HIGH(0.816)
          replica_model #(`KNOWN, .OFFSET(0.0))                  centred  (reset, run, strobe, code, above[0], below[0]);
          replica_model #(`KNOWN, .OFFSET(0.0), .RC_SCALE(0.5))  fast     (reset, run, strobe, code, above[1], below[1]);
          replica_model #(`KNOWN, .OFFSET(0.0), .RC_SCALE(2.0))  slow     (reset, run, strobe, code, above[2], below[2]);
          replica_model #(`KNOWN, .OFFSET(0.03))                 offset   (reset, run, strobe, code, above[3], below[3]);
          replica_model #(`KNOWN, .OFFSET(-0.03))                negative (reset, run, strobe, code, above[4], below[4]);
          initial begin
            repeat (2) begin
              #(PERIOD) reset = 1'b0; run = 1'b1;
              #(2.0 * PERIOD) run = 1'b0;
              #(0.5 * PERIOD) strobe = 1'b1;
              #(0.5 * PERIOD) strobe = 1'b0; reset = 1'b1;
            end
            $display("%b %b", above, below);
          end
        endmodule
    }
} -result {01010 10100}

# records: draws, misses and statistics

set records_library 1
source [file join $root model records.tcl]

# parameter file with one name left out, as an older model bench would write
proc parameter_file {leave_out} {
    set lines {"module model_parameters;"}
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
        if {$name ne $leave_out} {
            lappend lines "  defparam if_filter_model_tb.dut.$name = 1.5;"
        }
    }
    lappend lines "endmodule"
    return [makeFile [join $lines \n] model_parameters.sv]
}

test parameters-all {every parameter of the model is read} -body {
    dict size [records::parameters [parameter_file none]]
} -result 32

test parameters-one-missing {a parameter file without a section's GBW fails} -body {
    records::parameters [parameter_file HIGH_GBW_WIDE]
} -returnCodes error -match glob -result {*holds no HIGH_GBW_WIDE}

test draws-known {draw lines in any order} -body {
    set text "VCD info\ndraw 1 24 1 27.75 4.05e6 4.04e6\ndraw 0 63 0 123.75 4.6e6 4.6e6\n"
    set draws [records::draws $text 2]
    list [dict get $draws 0 code] [dict get $draws 0 settled] [dict get $draws 1 cycles]
} -result {63 0 27.75}

test draws-missing {a draw that does not report fails} -body {
    records::draws "draw 0 24 1 27.75 4.05e6 4.04e6\ndraw 2 24 1 27.75 4.05e6 4.04e6\n" 2
} -returnCodes error -match glob -result "*draw 1 did not report"

test draws-twice {a draw reported twice fails} -body {
    records::draws "draw 0 24 1 27.75 4.05e6 4.04e6\ndraw 0 24 1 27.75 4.05e6 4.04e6\n" 1
} -returnCodes error -match glob -result "*draw 0 reported twice"

test draws-garbled {a garbled draw line fails} -body {
    records::draws "draw 0 24 1 27.75 4.05e6\n" 1
} -returnCodes error -match glob -result "*garbled line*"

test misses-none {a settled draw inside 5% does not miss} -body {
    records::misses [dict create settled 1 cycles 100 narrow 4.2e6 wide 3.9e6]
} -result {}

test misses-both-signs {centres 5.5% high and low both miss} -body {
    records::misses [dict create settled 1 cycles 100 narrow [expr {1.055 * 4.092e6}] \
        wide [expr {0.945 * 4.092e6}]]
} -result {narrow centre +5.50%, wide centre -5.50%}

test misses-settle {late and missing settling both miss} -body {
    list [records::misses [dict create settled 1 cycles 164 narrow 4.092e6 wide 4.092e6]] \
        [records::misses [dict create settled 0 cycles 20 narrow 4.092e6 wide 0.0]]
} -result {{settled after 164 cycles} {not settled, no wide centre}}

test statistics-known {mean, sample sigma, least and greatest in either order} -body {
    list [records::statistics {1.0 2.0 3.0 6.0}] [records::statistics {6.0 3.0 2.0 1.0}]
} -result [lrepeat 2 [dict create mean 3.0 sigma [expr {sqrt(14.0 / 3.0)}] least 1.0 greatest 6.0]]

test statistics-short {statistics of one value fail} -body {
    records::statistics {1.0}
} -returnCodes error -match glob -result "*of 1 values"

test parameters-missing {a parameter file with C_UNIT alone fails} -body {
    set path [makeFile "module model_parameters;\n  defparam tb.dut.C_UNIT = 2.3e-14;\nendmodule" short.sv]
    records::parameters $path
} -returnCodes error -match glob -result "*holds no FIXED_UNITS"

test parameters-garbled {a parameter that is not a number fails} -body {
    set path [makeFile "  defparam tb.dut.C_UNIT = 2.3e-1x;" garbled.sv]
    records::parameters $path
} -returnCodes error -match glob -result "*not a number"

file delete -force $scratch

set failed $::tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
