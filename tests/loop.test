package require tcltest 2
namespace import ::tcltest::test ::tcltest::makeFile ::tcltest::removeFile

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches loop.tcl]
set benches [file join $root benches]

proc slurp {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc deck_of {group} {
    global benches
    return [loop::file_of $benches $group]
}

# cell list of a group with one file swapped for a copy
proc cells_with {group name file} {
    global root
    set cells {}
    foreach {path cell copy} [loop::cells $root $group] {
        if {$cell eq $name} {
            set path $file
        }
        lappend cells $path $cell $copy
    }
    return $cells
}

# temporary copy of a cell with one edit, first match only
proc edited {name from to} {
    global root
    set text [slurp [file join $root cells $name.spice]]
    set at [string first $from $text]
    if {$at < 0} {
        error "test: '$from' not found in $name"
    }
    set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    return [makeFile $text edited_$name.spice]
}

# split of a small cell
test copy-split {an op-amp line becomes core and sense, its nodes become ports} -setup {
    set file [makeFile [join {
        ".subckt tiny in out vdd vss"
        "xamp vgp vgn outp outn vcm vbp vbn vdd vss opamp ; the amplifier"
        "xr in vgp vss sky130_fd_pr__res_high_po w=1.41 l=7.5"
        ".ends"
    } \n] tiny.spice]
} -body {
    set copy [loop::copy $file tiny tiny_loop]
    list [dict get $copy ports] [lrange [dict get $copy lines] 2 end]
} -cleanup {
    removeFile tiny.spice
} -result [list {in out vdd vss vgp vgn xamp_dp xamp_dn outp outn} [list \
    "xamp_core vgp vgn xamp_dp xamp_dn xamp_sense vcm vbp vbn vdd vss opamp_core" \
    "xamp_sense outp outn xamp_sense vss opamp_sense" \
    "xr in vgp vss sky130_fd_pr__res_high_po w=1.41 l=7.5" \
    ".ends tiny_loop"]]

# the committed decks
test committed {every committed deck holds its cells' devices} -body {
    lmap group [loop::groups] {loop::check [deck_of $group] [loop::cells $root $group]}
} -result {2 2 1 1 0}

test current {the committed decks are what the generator writes today} -body {
    lmap group [loop::groups] {
        expr {[loop::deck $root $group 10] eq [string trimright [slurp [deck_of $group]] \n]}
    }
} -result {1 1 1 1 1}

test amps {every op-amp has a probe, four in each mode and one in each replica phase} -body {
    set counts [lmap group [loop::groups] {regexp -all -line {^\* probe } [slurp [deck_of $group]]}]
    list $counts [tcl::mathop::+ {*}$counts]
} -result {{4 4 1 1 0} 10}

test only-copies {each deck holds the copies of its own group and no other} -body {
    lmap group [loop::groups] {
        lsort [regexp -all -inline -line {^\.subckt \S+} [slurp [deck_of $group]]]
    }
} -result [list {{.subckt biquad_high_loop} {.subckt biquad_low_loop}} \
    {{.subckt biquad_high_loop} {.subckt biquad_low_loop}} \
    {{.subckt replica_loop}} {{.subckt replica_loop}} {}]

test sweeps {each deck sweeps its own probes only, two injections at two codes} -body {
    lmap group [loop::groups] {regexp -all -line {^ac dec } [slurp [deck_of $group]]}
} -result {16 16 4 4 0}

test summary {each deck prints exactly the figures the runner expects of it} -body {
    lmap group [loop::groups] {
        set printed {}
        foreach {- names} [regexp -all -inline -line {^print (.*)$} [slurp [deck_of $group]]] {
            foreach name $names {
                if {![string match vg_*_?_v $name]} {
                    lappend printed $name
                }
            }
        }
        expr {[lsort $printed] eq [lsort [loop::figures $group]]}
    }
} -result {1 1 1 1 1}

test unknown-group {a group the generator does not know fails} -body {
    list [catch {loop::deck $root nogroup 10} deck] $deck \
        [catch {loop::cells $root nogroup} cells] $cells \
        [catch {loop::figures nogroup} figures] $figures
} -result [list 1 "loop: unknown group 'nogroup'" 1 "loop: unknown group 'nogroup'" \
    1 "loop: unknown group 'nogroup'"]

test other-copy {a deck checked for a copy it does not hold fails} -body {
    loop::check [deck_of replica_run] [loop::cells $root narrow]
} -returnCodes error -match glob -result "*has no subcircuit biquad_low_loop"

# a cell changed after the decks were written
test width {a changed width fails} -setup {
    set file [edited biquad_low "xsinp inp_end narrow_on vg1n vss sky130_fd_pr__nfet_01v8 w=5.38" \
        "xsinp inp_end narrow_on vg1n vss sky130_fd_pr__nfet_01v8 w=5.39"]
} -body {
    loop::check [deck_of narrow] [cells_with narrow biquad_low $file]
} -cleanup {
    removeFile edited_biquad_low.spice
} -returnCodes error -match glob -result "*biquad_low_loop*differs*w=5.38*w=5.39*"

test width-wide {a changed width fails in the wide deck too} -setup {
    set file [edited biquad_low "xsinp inp_end narrow_on vg1n vss sky130_fd_pr__nfet_01v8 w=5.38" \
        "xsinp inp_end narrow_on vg1n vss sky130_fd_pr__nfet_01v8 w=5.39"]
} -body {
    loop::check [deck_of wide] [cells_with wide biquad_low $file]
} -cleanup {
    removeFile edited_biquad_low.spice
} -returnCodes error -match glob -result "*biquad_low_loop*differs*w=5.38*w=5.39*"

test node {a changed node fails} -setup {
    set file [edited biquad_high "xl2p o2p k2p vss" "xl2p o2n k2p vss"]
} -body {
    loop::check [deck_of wide] [cells_with wide biquad_high $file]
} -cleanup {
    removeFile edited_biquad_high.spice
} -returnCodes error -match glob -result "*biquad_high_loop*differs*"

test removed {a removed line fails} -setup {
    set file [edited replica "cwoutn outn vss 10f\n" ""]
} -body {
    loop::check [deck_of replica_run] [cells_with replica_run replica $file]
} -cleanup {
    removeFile edited_replica.spice
} -returnCodes error -match glob -result "*replica_loop*differs*"

test removed-reset {a removed line fails in the reset-phase deck too} -setup {
    set file [edited replica "cwoutn outn vss 10f\n" ""]
} -body {
    loop::check [deck_of replica_reset] [cells_with replica_reset replica $file]
} -cleanup {
    removeFile edited_replica.spice
} -returnCodes error -match glob -result "*replica_loop*differs*"

test added {an added line fails} -setup {
    set file [edited replica "cwoutn outn vss 10f\n" "cwoutn outn vss 10f\ncwextra outn vss 5f\n"]
} -body {
    loop::check [deck_of replica_reset] [cells_with replica_reset replica $file]
} -cleanup {
    removeFile edited_replica.spice
} -returnCodes error -match glob -result "*replica_loop*differs*"

test opamp {an op-amp moved to other nodes fails} -setup {
    set file [edited biquad_low "xa2 vg2p vg2n o2p o2n" "xa2 vg2n vg2p o2p o2n"]
} -body {
    loop::check [deck_of narrow] [cells_with narrow biquad_low $file]
} -cleanup {
    removeFile edited_biquad_low.spice
} -returnCodes error -match glob -result "*biquad_low_loop*differs*opamp*"

test comment {a changed comment is not a device change} -setup {
    set file [edited biquad_low "; complement for the narrow paths" "; complement"]
} -body {
    loop::check [deck_of narrow] [cells_with narrow biquad_low $file]
} -cleanup {
    removeFile edited_biquad_low.spice
} -result 2

# a deck changed by hand
test deck-edit {a device changed in the deck's copy fails} -setup {
    set text [slurp [deck_of narrow]]
    set text [string map {"xl1p outn k1p vss sky130_fd_pr__res_high_po w=2.85 l=1.6"
        "xl1p outn k1p vss sky130_fd_pr__res_high_po w=2.85 l=1.7"} $text]
    set file [makeFile $text edited_loop.sp]
} -body {
    loop::check $file [loop::cells $root narrow]
} -cleanup {
    removeFile edited_loop.sp
} -returnCodes error -match glob -result "*biquad_low_loop*differs*l=1.7*l=1.6*"

test deck-edit-replica {a device changed in the replica's copy fails} -setup {
    set text [slurp [deck_of replica_run]]
    set text [string map {"cwoutn outn vss 10f" "cwoutn outn vss 11f"} $text]
    set file [makeFile $text edited_loop.sp]
} -body {
    loop::check $file [loop::cells $root replica_run]
} -cleanup {
    removeFile edited_loop.sp
} -returnCodes error -match glob -result "*replica_loop*differs*11f*10f*"

test unsplit {a copy whose op-amp is not broken fails} -setup {
    set text [slurp [deck_of wide]]
    set text [string map {"xa2_core vg2p vg2n xa2_dp xa2_dn" "xa2_core vg2p vg2n o2p o2n"} $text]
    set file [makeFile $text unsplit_loop.sp]
} -body {
    loop::check $file [loop::cells $root wide]
} -cleanup {
    removeFile unsplit_loop.sp
} -returnCodes error -match glob -result "*not broken*"

test unsplit-replica {a replica copy whose op-amp is not broken fails} -setup {
    set text [slurp [deck_of replica_reset]]
    set text [string map {"xamp_core inp inn xamp_dp xamp_dn" "xamp_core inp inn outp outn"} $text]
    set file [makeFile $text unsplit_loop.sp]
} -body {
    loop::check $file [loop::cells $root replica_reset]
} -cleanup {
    removeFile unsplit_loop.sp
} -returnCodes error -match glob -result "*not broken*"

test plain-port {a port of a plain cell without a net fails} -setup {
    set file [makeFile ".subckt tiny a b extra\nxr a b extra sky130_fd_pr__res_high_po w=1.41 l=7.5\n.ends" tiny.spice]
} -body {
    loop::plain xtiny $file tiny [dict create a n1 b n2]
} -cleanup {
    removeFile tiny.spice
} -returnCodes error -result "loop: no net for port extra of tiny"

# inputs that must fail
test missing {a missing cell file fails} -body {
    loop::check [deck_of replica_run] [cells_with replica_run replica [file join [tcltest::temporaryDirectory] absent.spice]]
} -returnCodes error -match glob -result "loop: cannot read *absent.spice"

test garbled {a file with no netlist in it fails} -setup {
    set file [makeFile "\x01\x02 binary\n%%%\n" garbled.spice]
} -body {
    loop::check [deck_of narrow] [cells_with narrow biquad_high $file]
} -cleanup {
    removeFile garbled.spice
} -returnCodes error -match glob -result "*no subcircuit biquad_high*"

test truncated {a cell cut short fails} -setup {
    set text [slurp [file join $root cells biquad_low.spice]]
    set file [makeFile [string range $text 0 [expr {[string length $text] / 2}]] truncated.spice]
} -body {
    loop::check [deck_of wide] [cells_with wide biquad_low $file]
} -cleanup {
    removeFile truncated.spice
} -returnCodes error -match glob -result "*has no .ends*"

test junk-line {an unreadable line inside the cell fails} -setup {
    set file [edited biquad_high "* narrow paths\n" "* narrow paths\n%% garbage here\n"]
} -body {
    loop::check [deck_of narrow] [cells_with narrow biquad_high $file]
} -cleanup {
    removeFile edited_biquad_high.spice
} -returnCodes error -match glob -result "*not a device line*"

test missing-deck {a missing deck fails} -body {
    loop::check [file join [tcltest::temporaryDirectory] absent.sp] [loop::cells $root narrow]
} -returnCodes error -match glob -result "loop: cannot read *absent.sp"

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
