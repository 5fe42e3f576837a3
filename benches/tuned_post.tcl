source [file join [file dirname [file normalize [info script]]] settle.tcl]

set directory $env(SIGNOFF_DIR)
set channel [open [file join $directory tuned_timing.txt] r]
set timing [string trim [read $channel]]
close $channel
if {[llength $timing] != 2} {
    error "tuned_post: expected release time and clock period, got '$timing'"
}
lassign $timing release period

set cycles [settle::cycles [file join $directory tuned_code.txt] $release $period]
puts [format "settle_cycles = %.2f" $cycles]
