# loop gain of the drawn op-amps, from the extracted biquad_high
# The extracted netlist is flat, so the loop is broken where an op-amp's own
# devices meet a shared net: the input-pair and start-up gates of each op-amp
# move from the virtual grounds to probe nodes (differential loop), and the
# CMFB pair's gate moves from the sense node to a probe node (common-mode loop).

namespace eval stability {
    variable modes {0 narrow 1 wide}
    variable codes {0 63}
}

# logical lines of one subcircuit, continuation lines joined
proc stability::subckt {text name} {
    set lines {}
    foreach raw [split $text \n] {
        if {[string match +* $raw] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $raw 1 end]"
        } else {
            lappend lines $raw
        }
    }
    set body {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {!$inside} {
            if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $name} {
                set inside 1
                lappend body $line
            }
            continue
        }
        lappend body $line
        if {[string tolower [lindex $words 0]] eq ".ends"} {
            return $body
        }
    }
    error "stability: no complete subcircuit $name in the netlist"
}

# the subcircuit with its op-amps' loops opened at probe nodes
# returns the new lines, the new ports and, for each op-amp, its virtual
# grounds and sense node
proc stability::open_loops {body name} {
    set header [regexp -all -inline {\S+} [lindex $body 0]]
    set ports [lrange $header 2 end]

    # op-amps are found by their tail nets
    set amps {}
    foreach line $body {
        foreach net [regexp -all -inline {\S+} $line] {
            if {[regexp {^(x\w+?)_xcore_tail$} $net -> amp] && $amp ni $amps} {
                lappend amps $amp
            }
        }
    }
    if {[llength $amps] == 0} {
        error "stability: $name holds no op-amp tail net; is it an extracted netlist?"
    }
    set amps [lsort $amps]

    set out [list]
    set found [dict create]
    foreach line [lrange $body 1 end] {
        set words [regexp -all -inline {\S+} $line]
        set model [lindex $words 5]
        if {[string match x* [string tolower [lindex $words 0]]] && [string match *fet_01v8 $model]} {
            lassign [lrange $words 1 4] drain gate source bulk
            foreach amp $amps {
                set tail ${amp}_xcore_tail
                set cmc ${amp}_xcore_cmc
                set sense ${amp}_sense
                set pair [expr {($drain eq $tail || $source eq $tail) && $gate ne $tail \
                    && [string match vg* $gate]}]
                set startup [expr {$drain eq $cmc && [string match vg* $gate]}]
                set cmfb [expr {$gate eq $sense && ($drain eq $cmc || $source eq $cmc)}]
                if {$pair || $startup} {
                    dict lappend found $amp.vg $gate
                    if {$pair} { dict incr found $amp.pair.$gate }
                    lset words 2 probe_$gate
                } elseif {$cmfb} {
                    dict incr found $amp.cmfb
                    lset words 2 probe_$sense
                }
            }
            set line [join $words " "]
        }
        lappend out $line
    }

    set groups {}
    set extra {}
    foreach amp $amps {
        set grounds [lsort -unique [expr {[dict exists $found $amp.vg] ? [dict get $found $amp.vg] : {}}]]
        if {[llength $grounds] != 2} {
            error "stability: $amp: expected its pair on two virtual grounds, found '$grounds'"
        }
        foreach ground $grounds {
            if {![dict exists $found $amp.pair.$ground] || [dict get $found $amp.pair.$ground] < 1} {
                error "stability: $amp: no input-pair device on $ground"
            }
        }
        if {![dict exists $found $amp.cmfb]} {
            error "stability: $amp: no CMFB device on ${amp}_sense"
        }
        lappend groups [list $amp {*}$grounds ${amp}_sense]
        foreach net [list {*}$grounds ${amp}_sense] {
            lappend extra $net probe_$net
        }
    }
    set lines [list ".subckt ${name}_open [join [concat $ports $extra] { }]"]
    lappend lines {*}$out
    return [list $lines $extra $groups]
}

# complex numbers as {re im}
proc stability::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0} { error "stability: division by zero" }
    return [list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]]
}
proc stability::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]]
}
proc stability::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}
proc stability::cscale {a k} {
    return [list [expr {[lindex $a 0]*$k}] [expr {[lindex $a 1]*$k}]]
}

# loop gain from the voltage and current injection ratios
proc stability::loop_gain {tv ti} {
    set num [cadd [cmul $tv $ti] {-1 0}]
    set den [cadd [cadd $tv $ti] {2 0}]
    return [cdiv $num $den]
}

# unity-gain frequency and phase margin of a loop gain sampled on rising
# frequencies; the last crossing of 0 dB from above is taken
proc stability::margin {freqs loop} {
    set count [llength $freqs]
    if {$count < 3 || $count != [llength $loop]} {
        error "stability: loop gain needs matching frequency and gain lists"
    }
    set cross -1
    for {set i 1} {$i < $count} {incr i} {
        lassign [lindex $loop [expr {$i - 1}]] r1 i1
        lassign [lindex $loop $i] r2 i2
        if {hypot($r1, $i1) >= 1.0 && hypot($r2, $i2) < 1.0} {
            set cross $i
        }
    }
    if {$cross < 0} {
        error "stability: the loop gain never falls through 0 dB"
    }
    set f1 [lindex $freqs [expr {$cross - 1}]]
    set f2 [lindex $freqs $cross]
    lassign [lindex $loop [expr {$cross - 1}]] r1 i1
    lassign [lindex $loop $cross] r2 i2
    set g1 [expr {20*log10(hypot($r1, $i1))}]
    set g2 [expr {20*log10(hypot($r2, $i2))}]
    set share [expr {$g1 / ($g1 - $g2)}]
    set fu [expr {exp(log($f1) + $share*(log($f2) - log($f1)))}]
    set p1 [expr {atan2($i1, $r1)}]
    set p2 [expr {atan2($i2, $r2)}]
    set step [expr {$p2 - $p1}]
    set pi [expr {acos(-1)}]
    if {$step > $pi} { set step [expr {$step - 2*$pi}] }
    if {$step < -$pi} { set step [expr {$step + 2*$pi}] }
    set phase [expr {($p1 + $share*$step) * 180/$pi}]
    if {$phase > 180} { set phase [expr {$phase - 360}] }
    if {$phase <= -180} { set phase [expr {$phase + 360}] }
    return [list $fu [expr {180 - abs($phase)}]]
}

# columns of a wrdata file written with wr_singlescale: frequency, then a
# real and an imaginary column for each vector
proc stability::read_sweep {path count} {
    if {![file readable $path]} {
        error "stability: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set freqs {}
    set vectors {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || ![string is double -strict [lindex $fields 0]]} {
            continue
        }
        if {[llength $fields] != 1 + 2*$count} {
            error "stability: $path: expected [expr {1 + 2*$count}] columns in '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "stability: $path: not a number '$field'"
            }
        }
        lappend freqs [lindex $fields 0]
        set row {}
        for {set k 0} {$k < $count} {incr k} {
            lappend row [list [lindex $fields [expr {1 + 2*$k}]] [lindex $fields [expr {2 + 2*$k}]]]
        }
        lappend vectors $row
    }
    if {[llength $freqs] < 3} {
        error "stability: $path holds [llength $freqs] points"
    }
    return [list $freqs $vectors]
}

# differential and common-mode margins of one op-amp from its four runs, one
# injection each: differential voltage, differential current, common-mode
# voltage, common-mode current. The layout is not exactly symmetric, so two
# injections at once would leak into each other.
# columns: vg_p vg_n probe_p probe_n i(vp) i(vn) sense probe_sense i(vs)
proc stability::op_amp_margins {run_vd run_id run_vs run_is} {
    set sweeps {}
    foreach run [list $run_vd $run_id $run_vs $run_is] {
        lappend sweeps {*}[read_sweep $run 9]
    }
    lassign $sweeps freqs rows_vd freqs_id rows_id freqs_vs rows_vs freqs_is rows_is
    foreach other [list $freqs_id $freqs_vs $freqs_is] {
        if {$other ne $freqs} {
            error "stability: the four runs were taken at different frequencies"
        }
    }
    set dm {}
    set cm {}
    foreach vd $rows_vd id $rows_id vs $rows_vs is $rows_is {
        lassign $vd vgp vgn pp pn
        set tv [cscale [cdiv [cadd $vgp [cscale $vgn -1]] [cadd $pp [cscale $pn -1]]] -1]
        set ix [cscale [cadd [lindex $id 4] [cscale [lindex $id 5] -1]] 0.5]
        set ti [cscale [cdiv $ix [cadd $ix {1 0}]] -1]
        lappend dm [loop_gain $tv $ti]
        set tv [cscale [cdiv [lindex $vs 6] [lindex $vs 7]] -1]
        set ix [lindex $is 8]
        set ti [cscale [cdiv $ix [cadd $ix {1 0}]] -1]
        lappend cm [loop_gain $tv $ti]
    }
    return [list [margin $freqs $dm] [margin $freqs $cm]]
}

# least of the margins found, or an error when there are none
proc stability::worst {values} {
    if {[llength $values] == 0} {
        error "stability: no margin was measured"
    }
    set least [lindex $values 0]
    foreach value $values {
        if {$value < $least} { set least $value }
    }
    return $least
}

if {[info exists ::stability_library]} {
    return
}

set root [pwd]
set directory $env(SIGNOFF_DIR)
set channel [open $env(SIGNOFF_NETLIST) r]
set netlist [read $channel]
close $channel
lassign [stability::open_loops [stability::subckt $netlist biquad_high] biquad_high] opened extra groups

cd $directory
set channel [open biquad_high_open.spice w]
puts $channel [join $opened \n]
close $channel

# the deck, one op-amp excited at a time
set deck [open stability.sp w]
puts $deck "loop gain of the drawn op-amps in biquad_high"
puts $deck ".include $env(SIGNOFF_HEADER)"
puts $deck ".include $env(SIGNOFF_NETLIST)"
puts $deck ".include biquad_high_open.spice"
puts $deck ".include [file join $root cells bias.spice]"
puts $deck ".include [file join $root cells vcm.spice]"
puts $deck ".csparam supply = {vdd}"
puts $deck "vdd vdd 0 {vdd}"
puts $deck "xbias vdd 0 vcm vbp vbn vbsink bias"
puts $deck "xvcm vdd 0 vcm vcm"
foreach bit {0 1 2 3 4 5} {
    puts $deck "vbit$bit bit$bit 0 0"
}
puts $deck "vmode mode 0 0"
puts $deck "* driven from the low output impedance of the preceding section"
puts $deck "vsignal signal 0 {vdd/2}"
puts $deck "rsignalp signal inp 50"
puts $deck "rsignaln signal inn 50"
puts $deck "* filter output load, 1 pF per side and 50 k differential"
puts $deck "xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2"
puts $deck "xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2"
puts $deck "xloadr outp outn 0 sky130_fd_pr__res_high_po w=1.41 l=216"
puts $deck "xdut inp inn outp outn mode bit0 bit1 bit2 bit3 bit4 bit5 vcm vbp vbn vbsink vdd 0 [join $extra { }] biquad_high_open"
set saves {}
set k 0
foreach group $groups {
    incr k
    lassign $group amp vgp vgn sense
    puts $deck "* probes of $amp"
    puts $deck "vvd$k vd$k 0 dc 0 ac 0"
    puts $deck "vid$k id$k 0 dc 0 ac 0"
    puts $deck "vvs$k vs$k 0 dc 0 ac 0"
    puts $deck "vis$k is$k 0 dc 0 ac 0"
    puts $deck "ep$k $vgp xp$k vd$k 0 0.5"
    puts $deck "vp$k xp$k probe_$vgp 0"
    puts $deck "en$k $vgn xn$k vd$k 0 -0.5"
    puts $deck "vn$k xn$k probe_$vgn 0"
    puts $deck "gp$k 0 probe_$vgp id$k 0 1"
    puts $deck "gn$k 0 probe_$vgn id$k 0 -1"
    puts $deck "es$k $sense xs$k vs$k 0 1"
    puts $deck "vs$k xs$k probe_$sense 0"
    puts $deck "gs$k 0 probe_$sense is$k 0 1"
    lappend saves [list $vgp $vgn probe_$vgp probe_$vgn i(vp$k) i(vn$k) $sense probe_$sense i(vs$k)]
}
puts $deck ".control"
puts $deck "set supply = \"\$&supply\""
puts $deck "set wr_singlescale"
set names {}
foreach {value mode} $stability::modes {
    foreach code $stability::codes {
        puts $deck "let level = $value*\$supply"
        puts $deck "alter vmode dc = level"
        foreach bit {0 1 2 3 4 5} {
            puts $deck "let level = [expr {($code >> $bit) & 1}]*\$supply"
            puts $deck "alter vbit$bit dc = level"
        }
        set k 0
        foreach group $groups save $saves {
            incr k
            set vectors {}
            foreach node $save {
                lappend vectors [expr {[string match i(* $node] ? $node : "v($node)"}]
            }
            foreach source {vd id vs is} {
                for {set j 1} {$j <= [llength $groups]} {incr j} {
                    foreach other {vd id vs is} {
                        puts $deck "alter v$other$j ac = 0"
                    }
                }
                puts $deck "alter v$source$k ac = 1"
                puts $deck "ac dec 20 1meg 3g"
                set name stability_${mode}_${code}_[lindex $group 0]_$source.dat
                puts $deck "wrdata $name [join $vectors { }]"
                lappend names $name
            }
        }
    }
}
puts $deck ".endc"
puts $deck ".end"
close $deck

set init [open .spiceinit w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $init
set env(OMP_NUM_THREADS) 1
if {[catch {exec ngspice -b stability.sp > stability.log 2>@1} message]} {
    error "stability: ngspice failed, see [file join $directory stability.log]"
}
set channel [open stability.log r]
set log [read $channel]
close $channel
foreach line [split $log \n] {
    if {[regexp -nocase {^\s*error|simulation\(s\) aborted|timestep too small|no such vector} $line]} {
        error "stability: $line"
    }
}

set dm_margins {}
set cm_margins {}
foreach {value mode} $stability::modes {
    foreach code $stability::codes {
        foreach group $groups {
            set amp [lindex $group 0]
            set base stability_${mode}_${code}_$amp
            lassign [stability::op_amp_margins ${base}_vd.dat ${base}_id.dat ${base}_vs.dat ${base}_is.dat] dm cm
            puts [format "* %s %s code %d: dm %.2f deg at %.1f MHz, cm %.2f deg at %.1f MHz" \
                $amp $mode $code [lindex $dm 1] [expr {[lindex $dm 0]/1e6}] \
                [lindex $cm 1] [expr {[lindex $cm 0]/1e6}]]
            lappend dm_margins [lindex $dm 1]
            lappend cm_margins [lindex $cm 1]
        }
    }
}
puts [format "dm_pm_deg = %.3f" [stability::worst $dm_margins]]
puts [format "cm_pm_deg = %.3f" [stability::worst $cm_margins]]
