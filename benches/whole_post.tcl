source [file join [file dirname [info script]] response.tcl]

# output against the source's own voltage, over the last eight periods
set rows [response::read_columns [file join $env(SIGNOFF_DIR) tone.dat] 4]
set times {}
set outputs {}
set inputs {}
foreach row $rows {
    lappend times [lindex $row 0]
    lappend outputs [lindex $row 1]
    lappend inputs [lindex $row 3]
}
set output [response::tone $times $outputs $response::centre_hz 8]
set input [response::tone $times $inputs $response::centre_hz 8]

puts [format "gain_db = %.4f" [expr {20.0 * log10([dict get $output fundamental] / [dict get $input fundamental])}]]
puts [format "hd3_dbc = %.3f" [dict get $output hd3_dbc]]
puts [format "output_mvpp = %.2f" [expr {2000.0 * [dict get $output fundamental]}]]
