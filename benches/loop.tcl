namespace eval loop {
    variable text {}
    variable excitation {}
}

proc loop::emit {args} {
    variable text
    lappend text [join $args " "]
}

# logical lines of a netlist, continuation lines joined
proc loop::lines {file} {
    if {![file isfile $file] || ![file readable $file]} {
        error "loop: cannot read $file"
    }
    set channel [open $file r]
    set content [read $channel]
    close $channel
    set lines {}
    foreach line [split $content \n] {
        if {[string match +* $line]} {
            if {[llength $lines] == 0} {
                error "loop: $file starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# fields of a line without its comment
proc loop::fields {line} {
    set line [string trim $line]
    if {[string match {\**} $line]} {
        return {}
    }
    set cut [string first ";" $line]
    if {$cut >= 0} {
        set line [string range $line 0 [expr {$cut - 1}]]
    }
    return [regexp -all -inline {\S+} $line]
}

# ports and body of one subcircuit
proc loop::subckt {file name} {
    set state outside
    set ports {}
    set body {}
    set number 0
    foreach line [loop::lines $file] {
        incr number
        set fields [loop::fields $line]
        set keyword [string tolower [lindex $fields 0]]
        if {$state eq "outside"} {
            if {$keyword eq ".subckt" && [lindex $fields 1] eq $name} {
                set ports [lrange $fields 2 end]
                set state inside
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set state done
            break
        }
        if {$keyword eq ".subckt"} {
            error "loop: $file line $number: .subckt inside $name"
        }
        if {[llength $fields] > 0
                && (![regexp {^[a-z][a-z0-9_]*$} $keyword] || [llength $fields] < 3)} {
            error "loop: $file line $number: not a device line: '$line'"
        }
        lappend body $line
    }
    if {$state eq "outside"} {
        error "loop: $file has no subcircuit $name"
    }
    if {$state eq "inside"} {
        error "loop: $file: subcircuit $name has no .ends"
    }
    if {[llength $ports] == 0} {
        error "loop: $file: subcircuit $name has no ports"
    }
    return [dict create ports $ports body $body]
}

# copy of a cell with every op-amp split at its outputs
# The core's outputs and the loaded outputs, and both virtual grounds, become
# ports, so the probes sit outside the copy and every other line stays as drawn.
proc loop::copy {file name copy} {
    set cell [loop::subckt $file $name]
    set ports [dict get $cell ports]
    set used {}
    foreach line [dict get $cell body] {
        foreach field [loop::fields $line] {
            dict set used $field 1
        }
    }
    set body {}
    set amps {}
    foreach line [dict get $cell body] {
        set fields [loop::fields $line]
        if {[lindex $fields end] ne "opamp"} {
            lappend body $line
            continue
        }
        if {[llength $fields] != 11} {
            error "loop: $file: op-amp line '$line' does not have nine nodes"
        }
        lassign $fields instance inp inn outp outn vcm vbp vbn vdd vss
        set dp ${instance}_dp
        set dn ${instance}_dn
        set sense ${instance}_sense
        foreach new [list $dp $dn $sense ${instance}_core] {
            if {[dict exists $used $new]} {
                error "loop: $file: $name already uses the name $new"
            }
        }
        lappend body "${instance}_core $inp $inn $dp $dn $sense $vcm $vbp $vbn $vdd $vss opamp_core"
        lappend body "${instance}_sense $outp $outn $sense $vss opamp_sense"
        lappend amps [dict create instance $instance inp $inp inn $inn \
            outp $outp outn $outn dp $dp dn $dn]
        foreach node [list $inp $inn $dp $dn $outp $outn] {
            if {$node ni $ports} {
                lappend ports $node
            }
        }
    }
    if {[llength $amps] == 0} {
        error "loop: $file: $name has no op-amp"
    }
    set lines [split [loop::wrap [list .subckt $copy {*}$ports]] \n]
    lappend lines {*}$body ".ends $copy"
    return [dict create ports $ports amps $amps lines $lines]
}

# device lines of a copy with each split op-amp joined again
proc loop::joined {file copy} {
    set built [loop::subckt $file $copy]
    set ports [dict get $built ports]
    set devices {}
    set pending {}
    foreach line [dict get $built body] {
        set fields [loop::fields $line]
        if {[llength $fields] == 0} {
            continue
        }
        set kind [lindex $fields end]
        if {$pending ne ""} {
            lassign $pending instance inp inn dp dn sense vcm vbp vbn vdd vss
            if {$kind ne "opamp_sense" || [llength $fields] != 6
                    || [lindex $fields 0] ne "${instance}_sense"
                    || [lindex $fields 3] ne $sense || [lindex $fields 4] ne $vss} {
                error "loop: $file: ${instance}_core in $copy has no matching sense line"
            }
            lassign $fields - outp outn
            if {$dp ni $ports || $dn ni $ports || $dp in [list $outp $outn]
                    || $dn in [list $outp $outn]} {
                error "loop: $file: the loop of $instance in $copy is not broken at ports"
            }
            lappend devices "$instance $inp $inn $outp $outn $vcm $vbp $vbn $vdd $vss opamp"
            set pending ""
            continue
        }
        if {$kind eq "opamp_core"} {
            if {[llength $fields] != 12 || ![string match *_core [lindex $fields 0]]} {
                error "loop: $file: malformed core line '$line' in $copy"
            }
            set pending [lreplace [lrange $fields 0 end-1] 0 0 \
                [string range [lindex $fields 0] 0 end-5]]
            continue
        }
        if {$kind eq "opamp_sense"} {
            error "loop: $file: sense line without its core in $copy"
        }
        lappend devices [join $fields]
    }
    if {$pending ne ""} {
        error "loop: $file: $copy ends inside a split op-amp"
    }
    return [dict create ports $ports devices $devices]
}

# a copy in a deck must hold exactly the cell's devices
# cells is a list of file, cell name and copy name triples.
proc loop::check {deck cells} {
    foreach {file name copy} $cells {
        set cell [loop::subckt $file $name]
        set expected {}
        foreach line [dict get $cell body] {
            set fields [loop::fields $line]
            if {[llength $fields] > 0} {
                lappend expected [join $fields]
            }
        }
        set built [loop::joined $deck $copy]
        set ports [dict get $cell ports]
        if {[lrange [dict get $built ports] 0 [expr {[llength $ports] - 1}]] ne $ports} {
            error "loop: $copy in $deck does not start with the ports of $name"
        }
        set actual [dict get $built devices]
        set count [expr {max([llength $expected], [llength $actual])}]
        for {set i 0} {$i < $count} {incr i} {
            set want [lindex $expected $i]
            set have [lindex $actual $i]
            if {$want ne $have} {
                error "loop: $copy in $deck differs from $name in $file at device [expr {$i + 1}]: '$have' against '$want'"
            }
        }
    }
    return [expr {[llength $cells] / 3}]
}

# top-level instance of a copy, ports mapped to nets or prefixed
proc loop::instance {name copy ports map prefix} {
    set nets {}
    foreach port $ports {
        if {[dict exists $map $port]} {
            lappend nets [dict get $map $port]
        } else {
            lappend nets ${prefix}_$port
        }
    }
    return [loop::wrap [list $name {*}$nets $copy]]
}

# netlist line of fields, continued every ten
proc loop::wrap {fields} {
    set lines [list [join [lrange $fields 0 9]]]
    for {set i 10} {$i < [llength $fields]} {incr i 10} {
        lappend lines "+ [join [lrange $fields $i [expr {$i + 9}]]]"
    }
    return [join $lines \n]
}

# instance of a cell as it is, every port named in the map
proc loop::plain {name file cell map} {
    set nets {}
    foreach port [dict get [loop::subckt $file $cell] ports] {
        if {![dict exists $map $port]} {
            error "loop: no net for port $port of $cell"
        }
        lappend nets [dict get $map $port]
    }
    return [loop::wrap [list $name {*}$nets $cell]]
}

# net of a copy's port in an instance
proc loop::net {map prefix port} {
    if {[dict exists $map $port]} {
        return [dict get $map $port]
    }
    return ${prefix}_$port
}

# double injection probe between a core output pair and its loaded outputs
# Series voltage and shunt current, each split into differential and common
# mode parts driven from the excitation nodes of one set.
proc loop::probe {tag set dp dn op on} {
    loop::emit "e${tag}_dp $dp ${tag}_xp vd$set 0 1"
    loop::emit "e${tag}_cp ${tag}_xp ${tag}_mp vc$set 0 1"
    loop::emit "v${tag}_p ${tag}_mp $op 0"
    loop::emit "e${tag}_dn $dn ${tag}_xn vd$set 0 -1"
    loop::emit "e${tag}_cn ${tag}_xn ${tag}_mn vc$set 0 1"
    loop::emit "v${tag}_n ${tag}_mn $on 0"
    loop::emit "g${tag}_dp 0 $op id$set 0 1"
    loop::emit "g${tag}_cp 0 $op ic$set 0 1"
    loop::emit "g${tag}_dn 0 $on id$set 0 -1"
    loop::emit "g${tag}_cn 0 $on ic$set 0 1"
}

# alter lines from the present excitation to the wanted one
proc loop::excite {sets wanted} {
    variable excitation
    foreach set $sets {
        foreach source [list vvd$set vvc$set vid$set vic$set] {
            set level [expr {$source in $wanted}]
            if {![dict exists $excitation $source] || [dict get $excitation $source] != $level} {
                loop::emit "alter $source ac = $level"
                dict set excitation $source $level
            }
        }
    }
}

# groups of circuits that share no node but the supply and the code, one deck each
# The groups are simulated one after another because the operating point of
# all of them in one deck takes about three times as long.
proc loop::groups {} {
    return {narrow wide replica_run replica_reset gain}
}

# figures that each group's deck prints once, which the runner combines
proc loop::figures {group} {
    switch -- $group {
        narrow - wide - replica_run {
            return {vg_min_v vg_max_v dm_pm_deg cm_pm_deg gbw_mhz}
        }
        replica_reset {
            return {vg_min_v vg_max_v dm_pm_deg cm_pm_deg}
        }
        gain {
            return {gain_db opamp_ua}
        }
    }
    error "loop: unknown group '$group'"
}

# the copies that a group's deck holds, for loop::check
proc loop::cells {root group} {
    set cells [file join $root cells]
    set low [list [file join $cells biquad_low.spice] biquad_low biquad_low_loop]
    set high [list [file join $cells biquad_high.spice] biquad_high biquad_high_loop]
    set replica [list [file join $cells replica.spice] replica replica_loop]
    switch -- $group {
        narrow - wide { return [concat $low $high] }
        replica_run - replica_reset { return $replica }
        gain { return {} }
    }
    error "loop: unknown group '$group'"
}

proc loop::emit_copies {copies} {
    foreach copy $copies {
        loop::emit ""
        foreach line [dict get $copy lines] {
            loop::emit $line
        }
    }
}

# probe of one op-amp: tag, set, kind, nets of the core outputs, loaded
# outputs and virtual grounds
proc loop::probe_of {prefix set kind map amp} {
    set nets {}
    foreach port {dp dn outp outn inp inn} {
        lappend nets [loop::net $map $prefix [dict get $amp $port]]
    }
    return [list ${prefix}_[dict get $amp instance] $set $kind {*}$nets]
}

# both sections of one mode from a source of 1 k a side into the filter load
proc loop::cascade {mode low high codes} {
    set wide [dict get {narrow 0 wide vdd} $mode]
    loop::emit ""
    loop::emit "* $mode mode, source of 1 k a side, both sections, filter output load"
    loop::emit "x${mode}_vcm vdd 0 ${mode}_vcm vcm"
    loop::emit "x${mode}_bias vdd 0 ${mode}_vcm ${mode}_vbp ${mode}_vbn ${mode}_vbsink bias"
    loop::emit "e${mode}_source ${mode}_source 0 vdd 0 0.5"
    loop::emit "r${mode}_inp ${mode}_source ${mode}_inp 1k"
    loop::emit "r${mode}_inn ${mode}_source ${mode}_inn 1k"
    set common [dict merge $codes [dict create wide $wide vcm ${mode}_vcm \
        vbp ${mode}_vbp vbn ${mode}_vbn vbsink ${mode}_vbsink vdd vdd vss 0]]
    set probes {}
    set set 0
    foreach section {low high} from {in mid} to {mid out} {
        set copy [set $section]
        set prefix ${mode}_$section
        set map [dict merge $common [dict create inp ${mode}_${from}p inn ${mode}_${from}n \
            outp ${mode}_${to}p outn ${mode}_${to}n]]
        loop::emit [loop::instance x$prefix biquad_${section}_loop [dict get $copy ports] $map $prefix]
        foreach amp [dict get $copy amps] {
            lappend probes [loop::probe_of $prefix [incr set] integrator $map $amp]
        }
    }
    loop::emit "cw${mode}_midp ${mode}_midp 0 30f"
    loop::emit "cw${mode}_midn ${mode}_midn 0 30f"
    loop::emit "x${mode}_loadp ${mode}_outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2"
    loop::emit "x${mode}_loadn ${mode}_outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2"
    loop::emit "x${mode}_loadr ${mode}_outp ${mode}_outn 0 sky130_fd_pr__res_high_po w=1.41 l=216"
    return $probes
}

# the replica in one phase, reference at mid-supply through 50 ohm, window as its load
proc loop::phase {phase replica window codes} {
    lassign [dict get {run {vdd 0} reset {0 vdd}} $phase] run reset
    loop::emit ""
    loop::emit "* replica in its $phase phase, reference at mid-supply through 50 ohm, window as its load"
    loop::emit "x${phase}_vcm vdd 0 ${phase}_vcm vcm"
    loop::emit "x${phase}_bias vdd 0 ${phase}_vcm ${phase}_vbp ${phase}_vbn ${phase}_vbsink bias"
    loop::emit "e${phase}_reference ${phase}_reference 0 vdd 0 0.5"
    loop::emit "r${phase}_refp ${phase}_reference ${phase}_refp 50"
    loop::emit "r${phase}_refn ${phase}_reference ${phase}_refn 50"
    set map [dict merge $codes [dict create refp ${phase}_refp refn ${phase}_refn \
        outp ${phase}_outp outn ${phase}_outn reset $reset run $run vcm ${phase}_vcm \
        vbp ${phase}_vbp vbn ${phase}_vbn vbsink ${phase}_vbsink vdd vdd vss 0]]
    loop::emit [loop::instance x${phase}_replica replica_loop [dict get $replica ports] $map ${phase}_replica]
    loop::emit [loop::plain x${phase}_window $window window \
        [dict create outp ${phase}_outp outn ${phase}_outn refp ${phase}_refp refn ${phase}_refn \
        reset $reset run $run strobe 0 above ${phase}_above below ${phase}_below \
        vbp ${phase}_vbp vbn ${phase}_vbn vdd vdd vss 0]]
    if {$phase eq "run"} {
        loop::emit "* the integrator has no differential path at dc, so an inductor holds the"
        loop::emit "* outputs together for the operating point (6 megohm at 1 mhz)"
        loop::emit "lrun_hold ${phase}_outp ${phase}_outn 1"
    }
    set probes {}
    foreach amp [dict get $replica amps] {
        lappend probes [loop::probe_of ${phase}_replica 1 $phase $map $amp]
    }
    return $probes
}

proc loop::gain_stage {} {
    loop::emit ""
    loop::emit "* supply"
    loop::emit "vsupply vdd 0 \{vdd\}"
    loop::emit ""
    loop::emit "* open-loop dc gain: the inputs follow the output error, which holds the"
    loop::emit "* outputs 100 mv apart with an input of 100 mv over the gain"
    loop::emit "xgain_vcm vdd 0 gain_vcm vcm"
    loop::emit "xgain_bias vdd 0 gain_vcm gain_vbp gain_vbn gain_vbsink bias"
    loop::emit "egain_vt gain_vt 0 vdd 0 \{7/30\}"
    loop::emit "egain_p gain_inp gain_vt value=\{-0.5*v(gain_error)\}"
    loop::emit "egain_n gain_inn gain_vt value=\{0.5*v(gain_error)\}"
    loop::emit "vgain_supply vdd gain_vdd 0"
    loop::emit "xgain gain_inp gain_inn gain_outp gain_outn gain_vcm gain_vbp gain_vbn gain_vdd 0 opamp"
    loop::emit "egain_error gain_error 0 value=\{v(gain_outp)-v(gain_outn)-0.1\}"
    loop::emit ""
    loop::emit ".control"
    loop::emit "save gain_error i(vgain_supply)"
    loop::emit "op"
    loop::emit "let gain_db = 20*log10(abs(0.1/v(gain_error)))"
    loop::emit "let opamp_ua = 1e6*i(vgain_supply)"
    loop::emit "print gain_db opamp_ua"
    loop::emit ".endc"
    loop::emit ".end"
}

# supply, code, excitation, probes and the control section of a probed group
proc loop::measure {probes points} {
    variable excitation
    set sets {}
    foreach probe $probes {
        set set [lindex $probe 1]
        if {$set ni $sets} {
            lappend sets $set
        }
    }
    set sets [lsort -integer $sets]

    loop::emit ""
    loop::emit "* supply, code and excitation"
    loop::emit "* Each set drives at most one probe of any circuit, because two probes"
    loop::emit "* excited at once in one chain corrupt both readings."
    loop::emit "vsupply vdd 0 \{vdd\}"
    loop::emit "ecode code 0 vdd 0 0"
    foreach set $sets {
        loop::emit "vvd$set vd$set 0 dc 0 ac 0"
        loop::emit "vvc$set vc$set 0 dc 0 ac 0"
        loop::emit "vid$set id$set 0 dc 0 ac 0"
        loop::emit "vic$set ic$set 0 dc 0 ac 0"
        foreach source [list vvd$set vvc$set vid$set vic$set] {
            dict set excitation $source 0
        }
    }
    foreach probe $probes {
        lassign $probe tag set kind dp dn op on
        loop::emit ""
        loop::emit "* probe $tag"
        loop::probe $tag $set $dp $dn $op $on
    }

    loop::emit ""
    loop::emit ".control"
    set saves {}
    foreach probe $probes {
        lassign $probe tag set kind dp dn op on vgp vgn
        lappend saves $dp $dn $op $on "i(v${tag}_p)" "i(v${tag}_n)" $vgp $vgn
    }
    loop::emit "save [join [lsort -unique $saves]]"
    loop::emit "op"
    loop::emit ""
    loop::emit "* virtual grounds"
    set names {}
    foreach probe $probes {
        lassign $probe tag set kind dp dn op on vgp vgn
        foreach side {p n} node [list $vgp $vgn] {
            loop::emit "let vg_${tag}_${side}_v = v($node)"
            lappend names vg_${tag}_${side}_v
        }
    }
    loop::emit "print [join $names]"
    loop::emit "let vg_min_v = [lindex $names 0]"
    loop::emit "let vg_max_v = [lindex $names 0]"
    foreach name [lrange $names 1 end] {
        loop::emit "if $name < vg_min_v"
        loop::emit "  let vg_min_v = $name"
        loop::emit "end"
        loop::emit "if $name > vg_max_v"
        loop::emit "  let vg_max_v = $name"
        loop::emit "end"
    }
    loop::emit "print vg_min_v vg_max_v"

    # two sweeps per set and code: differential voltage with common-mode
    # current, then common-mode voltage with differential current
    set plot 0
    set plots {}
    foreach code {0 63} gain {0 1} {
        loop::emit ""
        loop::emit "* code $code"
        loop::emit "alter @ecode\[gain\] = $gain"
        foreach set $sets {
            loop::excite $sets [list vvd$set vic$set]
            loop::emit "ac dec $points 1meg 3g"
            loop::excite $sets [list vvc$set vid$set]
            loop::emit "ac dec $points 1meg 3g"
            dict set plots $code $set [list ac[expr {$plot + 1}] ac[expr {$plot + 2}]]
            incr plot 2
        }
    }

    set bandwidth 0
    foreach probe $probes {
        if {[lindex $probe 2] ne "reset"} {
            set bandwidth 1
        }
    }
    loop::emit ""
    loop::emit "* loop gain t = (tv ti - 1)/(tv + ti + 2) from the two injections"
    if {$bandwidth} {
        loop::emit "* gbw_mhz leaves out the reset phase, which has no integrator to shift"
    }
    loop::emit "let dm_pm_deg = 360"
    loop::emit "let cm_pm_deg = 360"
    if {$bandwidth} {
        loop::emit "let gbw_mhz = 1e6"
    }
    foreach code {0 63} {
        foreach probe $probes {
            lassign $probe tag set kind dp dn op on
            lassign [dict get $plots $code $set] first second
            foreach mode {dm cm} {
                if {$mode eq "dm"} {
                    loop::emit "let tv = -($first.v($dp)-$first.v($dn))/($first.v($op)-$first.v($on))"
                    loop::emit "let ix = ($second.i(v${tag}_p)-$second.i(v${tag}_n))/2"
                } else {
                    loop::emit "let tv = -($second.v($dp)+$second.v($dn))/($second.v($op)+$second.v($on))"
                    loop::emit "let ix = ($first.i(v${tag}_p)+$first.i(v${tag}_n))/2"
                }
                loop::emit "let ti = -ix/(ix+1)"
                loop::emit "let loop = (tv*ti-1)/(tv+ti+2)"
                loop::emit "let gain = db(loop)"
                loop::emit "let phase = 180/pi*ph(loop)"
                loop::emit "meas ac fu when gain=0 fall=last"
                loop::emit "meas ac pu find phase at=fu"
                loop::emit "let pm = 180-abs(pu)"
                loop::emit "echo $mode ${tag}_$code \$&fu \$&pm"
                loop::emit "if pm < ${mode}_pm_deg"
                loop::emit "  let ${mode}_pm_deg = pm"
                loop::emit "end"
                if {$mode eq "dm" && $kind ne "reset"} {
                    loop::emit "if fu/1e6 < gbw_mhz"
                    loop::emit "  let gbw_mhz = fu/1e6"
                    loop::emit "end"
                }
            }
        }
    }
    if {$bandwidth} {
        loop::emit "print dm_pm_deg cm_pm_deg gbw_mhz"
    } else {
        loop::emit "print dm_pm_deg cm_pm_deg"
    }
    loop::emit ".endc"
    loop::emit ".end"
}

proc loop::deck {root group points} {
    variable text
    variable excitation
    if {$group ni [loop::groups]} {
        error "loop: unknown group '$group'"
    }
    set text {}
    set excitation {}
    set cells [file join $root cells]
    set codes [dict create c0 code c1 code c2 code c3 code c4 code c5 code]
    set generated "* generated by benches/loop.tcl from the cells (make benches), not edited by hand"

    switch -- $group {
        narrow - wide {
            set low [loop::copy [file join $cells biquad_low.spice] biquad_low biquad_low_loop]
            set high [loop::copy [file join $cells biquad_high.spice] biquad_high biquad_high_loop]
            loop::emit "loop gain of the four op-amps of the $group-mode filter, double injection at their outputs"
            loop::emit $generated
            loop::emit ".include cells/capbank.spice"
            loop::emit ".include cells/capbank_wired.spice"
            loop::emit ""
            loop::emit "* biquad_low and biquad_high as drawn, op-amps split at their outputs"
            loop::emit_copies [list $low $high]
            set probes [loop::cascade $group $low $high $codes]
        }
        replica_run - replica_reset {
            set phase [string range $group 8 end]
            set replica [loop::copy [file join $cells replica.spice] replica replica_loop]
            loop::emit "loop gain of the replica op-amp in its $phase phase, double injection at its outputs"
            loop::emit $generated
            loop::emit ".include cells/capbank.spice"
            loop::emit ".include cells/capbank_wired.spice"
            loop::emit ".include cells/window.spice"
            loop::emit ""
            loop::emit "* replica as drawn, its op-amp split at its outputs"
            loop::emit_copies [list $replica]
            set probes [loop::phase $phase $replica [file join $cells window.spice] $codes]
        }
        gain {
            loop::emit "open-loop dc gain and supply current of the op-amp"
            loop::emit $generated
            loop::gain_stage
            return [join $text \n]
        }
    }
    loop::measure $probes $points
    return [join $text \n]
}

# file of a group's deck
proc loop::file_of {directory group} {
    return [file join $directory loop_$group.sp]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/loop.tcl DIRECTORY POINTS_PER_DECADE"
        exit 2
    }
    lassign $argv directory points
    set root [file dirname [file dirname [file normalize [info script]]]]
    foreach group [loop::groups] {
        set deck [loop::file_of $directory $group]
        set content [loop::deck $root $group $points]
        set channel [open $deck w]
        puts $channel $content
        close $channel
        loop::check $deck [loop::cells $root $group]
    }
}
