# runs the tuning loop, then the biquads at the code it settled on, and
# prints the tuned bench's figures

set root [pwd]
if {![info exists ::tuned_library]} {
    set directory $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
}

# deck with the corner's header and the cells in front of the bench
proc compose {template deck params} {
    global root header netlist
    set channel [open [file join $root benches $template] r]
    set lines [split [read $channel] \n]
    close $channel

    set out [open $deck w]
    puts $out [lindex $lines 0]
    puts $out ".include $header"
    puts $out ".include $netlist"
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(cells/\S+)$} $line -> path]} {
            set line ".include [file join $root $path]"
        }
        if {[regexp {^\.param\s+(\w+)\s*=} $line -> name] && [dict exists $params $name]} {
            set line ".param $name = [dict get $params $name]"
        }
        puts $out [string map [list {$ROOT} $root] $line]
    }
    close $out
}

# ngspice in batch mode, failing on any error it reports
proc simulate {deck log} {
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "tuned: ngspice failed on [file tail $deck], see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    check_log [file tail $deck] $text
    return $text
}

# ngspice goes on without the controller when d_cosim cannot load it, and
# the code then never moves, so that message fails the run too
proc check_log {deck text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted|timestep too small|no such vector|failed to load} $line]} {
            error "tuned: $deck: $line"
        }
    }
}

# the settled code from the loop deck's log
proc final_code {text} {
    set found [regexp -all -inline -line {^final_code\s*=\s*(\S*)\s*$} $text]
    if {[llength $found] != 2} {
        error "tuned: expected one final code in the loop log, found [expr {[llength $found]/2}]"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        error "tuned: final code '$value' is not a number"
    }
    set code [expr {round($value)}]
    if {abs($value - $code) > 1e-6 || $code < 0 || $code > 63} {
        error "tuned: final code $value is not a 6-bit code"
    }
    return $code
}

if {[info exists ::tuned_library]} {
    return
}

cd $directory

# the same ngspice settings as signoff's own decks, one thread
set init [open .spiceinit w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $init
set env(OMP_NUM_THREADS) 1

compose tuned_loop.sp tuned_loop.sp {}
set code [final_code [simulate tuned_loop.sp tuned_loop.log]]
puts "final_code = $code"

compose tuned_sweep.sp tuned_sweep.sp [dict create tuned_code $code]
simulate tuned_sweep.sp tuned_sweep.log

cd $root
puts -nonewline [exec tclsh [file join $root benches tuned_post.tcl]]
