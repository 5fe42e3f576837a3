# datasheet tables from the runs in build/datasheet, written to doc/tables
# usage: tclsh doc/datasheet.tcl corners|budget|hd3|power RUN_NAME
#        tclsh doc/datasheet.tcl noise RUN_NAME CORNER
#        tclsh doc/datasheet.tcl code CORNER

namespace eval sheet {
    variable runs build/datasheet
    variable tables doc/tables
    variable limits signoff/if_filter.limits.toml
    variable corners {tt slow_cold slow_hot fast_cold fast_hot}
    variable amplitudes {0.2 0.4 0.6}
    variable agreement_db 3.0
}

# corner settings of a limits file, name -> dict of its keys
proc sheet::corner_settings {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set settings [dict create]
    foreach block [lrange [split [string map {{[[corner]]} \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {{[[} \x02} $block] \x02] 0]
        set entry [dict create res typical cap typical]
        foreach line [split $block \n] {
            if {[regexp {^(\w+)\s*=\s*"?([^"]*?)"?\s*$} $line -> key value]} {
                dict set entry $key $value
            }
        }
        if {![dict exists $entry name]} {
            error "$path has a corner without a name"
        }
        dict set settings [dict get $entry name] $entry
    }
    return $settings
}

# the one run of BENCH under a signoff sim output folder
proc sheet::run_folder {out bench} {
    set folders [glob -nocomplain -types d [file join $out spec $bench *]]
    if {[llength $folders] != 1} {
        error "[file join $out spec $bench] holds [llength $folders] runs, not one"
    }
    return [lindex $folders 0]
}

# name = value lines of a run's logs
proc sheet::figures {folder} {
    set figures [dict create]
    set read 0
    foreach log {run.log post.log command.log} {
        set path [file join $folder $log]
        if {![file readable $path]} {
            continue
        }
        incr read
        set channel [open $path r]
        foreach line [split [read $channel] \n] {
            if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
                dict lappend figures $name $value
            }
        }
        close $channel
    }
    if {$read == 0} {
        error "no log in $folder"
    }
    return [dict create folder $folder values $figures]
}

# one figure, which must be a single number
proc sheet::figure {figures name} {
    set folder [dict get $figures folder]
    if {![dict exists $figures values $name]} {
        error "no figure $name in $folder"
    }
    set values [lsort -unique [dict get $figures values $name]]
    if {[llength $values] != 1} {
        error "figure $name in $folder has [llength $values] values"
    }
    set value [lindex $values 0]
    if {![string is double -strict $value]} {
        error "figure $name in $folder is not a number: '$value'"
    }
    return [expr {double($value)}]
}

proc sheet::run_figures {out bench} {
    return [figures [run_folder $out $bench]]
}

proc sheet::code {figures} {
    set value [figure $figures final_code]
    set code [expr {round($value)}]
    if {abs($value - $code) > 1e-6 || $code < 0 || $code > 63} {
        error "final code $value in [dict get $figures folder] is not a 6-bit code"
    }
    return $code
}

# replica step error of every code, from the array_steps run
proc sheet::array_steps {folder} {
    set path [file join $folder array_steps.txt]
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set steps [dict create]
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]] \
                || ![string is double -strict [lindex $fields 1]]} {
            error "$path: garbled line '$line'"
        }
        set code [expr {round([lindex $fields 0])}]
        if {[dict exists $steps $code]} {
            error "$path holds code $code twice"
        }
        dict set steps $code [expr {double([lindex $fields 1])}]
    }
    for {set code 0} {$code < 64} {incr code} {
        if {![dict exists $steps $code]} {
            error "$path has no step for code $code"
        }
    }
    if {[dict size $steps] != 64} {
        error "$path holds [dict size $steps] codes, not 64"
    }
    return $steps
}

# filter centre error left once the replica's own error is taken out, in %
proc sheet::remainder {centre_pct step_pct} {
    return [expr {100.0 * ((1.0 + $centre_pct / 100.0) / (1.0 + $step_pct / 100.0) - 1.0)}]
}

# difference of the two HD3 figures and whether they agree
proc sheet::agreement {first second} {
    variable agreement_db
    set difference [expr {abs($first - $second)}]
    return [list $difference [expr {$difference <= $agreement_db ? "yes" : "no"}]]
}

# the largest value of a name -> value dict, with its name
proc sheet::largest {values} {
    set best ""
    dict for {name value} $values {
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    if {$best eq ""} {
        error "no values to compare"
    }
    return $best
}

proc sheet::number {value digits} {
    return [format "%.${digits}f" $value]
}

proc sheet::signed {value digits} {
    return [format "%+.${digits}f" $value]
}

proc sheet::list_table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach cells [concat [list $header] $rows] {
        set first 1
        foreach cell $cells {
            lappend lines [string trimright "   [expr {$first ? "*" : " "}] - $cell"]
            set first 0
        }
    }
    return $lines
}

proc sheet::wrap {text width} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    if {$line ne ""} {
        lappend lines $line
    }
    return [join $lines \n]
}

proc sheet::write {name command text lines} {
    variable tables
    file mkdir $tables
    set path [file join $tables $name.rst]
    set channel [open $path w]
    puts $channel ".. generated by doc/datasheet.tcl ($command), not to be edited"
    puts $channel ""
    puts $channel [wrap $text 78]
    puts $channel ""
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc sheet::corner_cells {settings corner} {
    set entry [dict get $settings $corner]
    return [list $corner [dict get $entry process] "[dict get $entry vdd] V" "[dict get $entry temp] C" \
        "[dict get $entry res] / [dict get $entry cap]"]
}

proc sheet::tuned {corner} {
    variable runs
    return [run_figures [file join $runs tuned $corner] tuned]
}

proc sheet::corners_table {run} {
    variable corners
    variable limits
    set settings [corner_settings $limits]
    set rows {}
    foreach corner $corners {
        set figures [tuned $corner]
        lappend rows [concat [list $corner] [list [code $figures] \
            [number [figure $figures settle_cycles] 1] \
            [signed [figure $figures centre_narrow_pct] 2] \
            [signed [figure $figures centre_wide_pct] 2] \
            [signed [figure $figures bw_narrow_pct] 2] \
            [signed [figure $figures bw_wide_pct] 2] \
            [number [figure $figures atten_8184_db] 1] \
            [signed [figure $figures untuned_narrow_pct] 1] \
            [signed [figure $figures untuned_wide_pct] 1]]]
    }
    set header {Corner Code {Settled after (cycles)} {Centre, narrow (%)} {Centre, wide (%)}
        {Bandwidth, narrow (%)} {Bandwidth, wide (%)} {Attenuation at 8.184 MHz, narrow (dB)}
        {Centre at code 32, narrow (%)} {Centre at code 32, wide (%)}}
    set text "Tuned bench (extracted biquad_high and unit cell, other blocks schematic),\
        \`\`signoff sim signoff/if_filter.toml tuned --corner CORNER --samples 0\`\`\
        at each corner by \`\`make plots\`\`, runs of $run. Centre and bandwidth are\
        given against 4.092 MHz and the mode's nominal bandwidth."
    return [write corners "make plots" $text [list_table $header $rows]]
}

proc sheet::budget_table {run} {
    variable corners
    variable runs
    set rows {}
    foreach corner $corners {
        set figures [tuned $corner]
        set code [code $figures]
        set steps [array_steps [run_folder [file join $runs array $corner] array_steps]]
        set step [dict get $steps $code]
        set narrow [figure $figures centre_narrow_pct]
        set wide [figure $figures centre_wide_pct]
        lappend rows [list $corner $code [signed $step 2] [signed $narrow 2] [signed $wide 2] \
            [signed [remainder $narrow $step] 2] [signed [remainder $wide $step] 2]]
    }
    set header {Corner {Tuned code} {Replica step at that code against the window centre (%)}
        {Centre, narrow (%)} {Centre, wide (%)} {Filter against replica, narrow (%)}
        {Filter against replica, wide (%)}}
    set text "Tuned code and centre from the tuned bench (extracted biquad_high and unit\
        cell, other blocks schematic), replica step from the array bench (extracted\
        unit cell, replica and window schematic) with the step of every code written out\
        (\`\`signoff sim signoff/datasheet/datasheet.toml array_steps --corner CORNER\`\`),\
        both at each corner by \`\`make budget\`\`, runs of $run. The last two columns\
        divide the filter's centre by the replica's step ratio, so they hold what\
        the window does not: the finite-GBW shift, integration timing, switch\
        resistance and reference droop together."
    return [write budget "make budget" $text [list_table $header $rows]]
}

proc sheet::hd3_table {run} {
    variable amplitudes
    variable runs
    set rows {}
    foreach amplitude $amplitudes {
        if {$amplitude == 0.2} {
            set coarse [run_figures [file join $runs whole tt] whole_datasheet]
        } else {
            set coarse [run_figures [file join $runs hd3 coarse_$amplitude] whole_datasheet]
        }
        set fine [run_figures [file join $runs hd3 fine_$amplitude] whole_fine]
        set first [figure $coarse hd3_dbc]
        set second [figure $fine hd3_dbc]
        lassign [agreement $first $second] difference agree
        lappend rows [list [number [expr {2000.0 * $amplitude}] 0] \
            [number [figure $coarse output_mvpp] 0] [number [figure $coarse gain_db] 2] \
            [number $first 1] [number $second 1] [number $difference 1] $agree]
    }
    set header {{Source (mVpp differential)} {Output (mVpp differential)} {Gain (dB)}
        {HD3, 4 ns step (dBc)} {HD3, 0.5 ns step (dBc)} {Difference (dB)} {Within 3 dB}}
    set text "Whole bench at tt, narrow mode, tone at 4.092 MHz from reset, HD3 over the\
        last eight periods. The 4 ns column is the bench as it stands\
        (\`\`signoff sim signoff/datasheet/datasheet.toml whole_datasheet --corner tt\
        --at vtone=V --at wide=0\`\`),\
        the 0.5 ns column a variant generated from it with the largest time step cut to\
        0.5 ns (\`\`whole_fine\`\` in signoff/datasheet/datasheet.toml). Made by\
        \`\`make hd3\`\`, runs of $run. Gain and output amplitude are those of the 4 ns run."
    return [write hd3 "make hd3" $text [list_table $header $rows]]
}

proc sheet::power_table {run} {
    variable corners
    variable runs
    variable limits
    set settings [corner_settings $limits]
    set rows {}
    set powers [dict create]
    foreach corner $corners {
        set figures [run_figures [file join $runs whole $corner] whole_datasheet]
        set power [figure $figures power_mw]
        dict set powers $corner $power
        lappend rows [concat [corner_cells $settings $corner] [list [number $power 2] [code $figures]]]
    }
    lassign [largest $powers] worst highest
    set header {Corner Process Supply Temperature {Resistors / capacitors} {Power (mW)} {Tuned code}}
    set text "Supply power of the whole IP from reset release to the end of the whole\
        bench (256 cycles, tuning frames included), narrow mode,\
        \`\`signoff sim signoff/datasheet/datasheet.toml whole_datasheet --corner CORNER\
        --at wide=0\`\`\
        at each corner by \`\`make power\`\`, runs of $run. The highest is\
        [number $highest 2] mW at $worst."
    return [write power "make power" $text [list_table $header $rows]]
}

proc sheet::noise_table {run corner} {
    variable runs
    set rows {}
    foreach wide {0 1} mode {narrow wide} band {2.046e6 4.092e6} {
        set figures [run_figures [file join $runs noise ${corner}_wide_$wide] noise]
        set ratio [figure $figures resistor_noise_ratio]
        if {$ratio < 0.9 || $ratio > 1.1} {
            error "res_high_po noise is $ratio of 4kTR in [dict get $figures folder]"
        }
        set root [expr {sqrt($band * $band + 4.0 * 4.092e6 * 4.092e6)}]
        set edges "[number [expr {($root - $band) / 2e6}] 3] to [number [expr {($root + $band) / 2e6}] 3]"
        lappend rows [list $mode [number [figure $figures in_density_nv] 0] \
            [number [figure $figures out_density_nv] 0] $edges \
            [number [figure $figures out_noise_uv] 0] [number [figure $figures range_db] 1]]
    }
    set text "Estimate from .noise of benches/noise.sp (bias, VCM, biquad_low and the\
        extracted biquad_high at the code of the tuned run at $corner, 1 k source\
        resistors per side, 1 pF and 50 k load), \`\`make noise CORNER=$corner\`\`,\
        runs of $run. The output noise is integrated over the mode's nominal -3 dB\
        band, and the range compares it with a 400 mVpp differential tone."
    set header {Mode {Input-referred density at 4.092 MHz (nV/rtHz)} {Output density at 4.092 MHz (nV/rtHz)}
        {Band (MHz)} {Output noise over the band (uV rms)} {Range to 400 mVpp (dB)}}
    return [write noise "make noise" $text [list_table $header $rows]]
}

if {[info exists ::sheet_library]} {
    return
}

set usage "usage: tclsh doc/datasheet.tcl corners|budget|hd3|power RUN_NAME, noise RUN_NAME CORNER or code CORNER"
if {[catch {
    set arguments [lassign $argv command]
    switch -- $command {
        corners - budget - hd3 - power {
            if {[llength $arguments] != 1} { error $usage }
            puts "wrote [sheet::${command}_table [lindex $arguments 0]]"
        }
        noise {
            if {[llength $arguments] != 2} { error $usage }
            puts "wrote [sheet::noise_table {*}$arguments]"
        }
        code {
            if {[llength $arguments] != 1} { error $usage }
            set corner [lindex $arguments 0]
            if {[catch {sheet::tuned $corner} figures]} {
                error "no tuned run at $corner ($figures), make tuned-$corner first"
            }
            puts [sheet::code $figures]
        }
        default {
            error $usage
        }
    }
} message]} {
    puts stderr "datasheet: $message"
    exit 1
}
