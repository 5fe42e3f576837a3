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

# band-pass figures at the settled code and at mid-scale
source [file join [file dirname [file normalize [info script]]] response.tcl]
set narrow [response::sweep_figures [file join $directory ac_narrow_tuned.dat] 2.046e6]
set wide [response::sweep_figures [file join $directory ac_wide_tuned.dat] 4.092e6]
set narrow_mid [response::sweep_figures [file join $directory ac_narrow_mid.dat] 2.046e6]
set wide_mid [response::sweep_figures [file join $directory ac_wide_mid.dat] 4.092e6]
puts [format "centre_narrow_pct = %.3f" [dict get $narrow centre_pct]]
puts [format "centre_wide_pct = %.3f" [dict get $wide centre_pct]]
puts [format "bw_narrow_pct = %.3f" [dict get $narrow bw_pct]]
puts [format "bw_wide_pct = %.3f" [dict get $wide bw_pct]]
puts [format "atten_8184_db = %.3f" [dict get $narrow atten_db]]
puts [format "untuned_narrow_pct = %.3f" [dict get $narrow_mid centre_pct]]
puts [format "untuned_wide_pct = %.3f" [dict get $wide_mid centre_pct]]
