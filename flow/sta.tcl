
foreach name {FLOW_RESULTS FLOW_LIBERTY FLOW_SDC FLOW_DELAY FLOW_REPORT} {
    if {![info exists ::env($name)]} {
        puts stderr "sta: $name is not set"
        exit 1
    }
}

# routed controller at one corner
read_liberty $::env(FLOW_LIBERTY)
read_db [file join $::env(FLOW_RESULTS) 6_final.odb]
read_sdc $::env(FLOW_SDC)
read_spef [file join $::env(FLOW_RESULTS) 6_final.spef]
set_propagated_clock [all_clocks]

# tee expands its command as a list without substituting it, so every
# command comes in as a list of values
proc capture {args} {
    tee -quiet -variable text $args
    return [string trim $text]
}

set report [open $::env(FLOW_REPORT) w]
puts $report "== check_setup"
puts $report [capture check_setup -verbose]
puts $report "== antennas"
puts $report [capture check_antennas -verbose]
puts $report "== paths"
puts $report [capture report_checks -path_delay $::env(FLOW_DELAY) -group_path_count 5 -digits 4]
puts $report "== end"
close $report
