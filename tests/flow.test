package require tcltest 2
namespace import ::tcltest::test ::tcltest::makeFile ::tcltest::removeFile

set flow_library 1
source [file join [file dirname [file normalize [info script]]] .. benches flow.tcl]

# one path as report_checks prints it, ending in the given slack line
proc path {endpoint slack} {
    return "Startpoint: ABOVE (input port clocked by CLK)
Endpoint: $endpoint (rising edge-triggered flip-flop clocked by CLK)
Path Group: CLK
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock CLK (rise edge)
  36.6570   36.6570 v input external delay
            40.5631   data arrival time
-------------------------------------------------------------
            60.9872   data required time
           -40.5631   data arrival time
-------------------------------------------------------------
$slack

"
}

# a timing report as flow/sta.tcl writes it
proc report {paths {check_setup ""} {antennas ""}} {
    if {$antennas eq ""} {
        set antennas "\[INFO ANT-0002\] Found 0 net violations.\n\[INFO ANT-0001\] Found 0 pin violations."
    }
    return "== check_setup\n$check_setup\n== antennas\n$antennas\n== paths\n[join $paths {}]\n== end\n"
}

set met_20 "            20.4241   slack (MET)"
set met_15 "            15.6886   slack (MET)"
set violated "            -5.5012   slack (VIOLATED)"

# slack, worst of several, both orders
test slack-known {one path} -body {
    flow::worst_slack [flow::sections [report [list [path SETTLED $met_20]]]]
} -result 20.4241

test slack-worst-last {the smaller slack printed second} -body {
    flow::worst_slack [flow::sections [report [list [path SETTLED $met_20] [path STROBE $met_15]]]]
} -result 15.6886

test slack-worst-first {the smaller slack printed first} -body {
    flow::worst_slack [flow::sections [report [list [path STROBE $met_15] [path SETTLED $met_20]]]]
} -result 15.6886

test slack-negative {a violated path is read as negative and wins} -body {
    flow::worst_slack [flow::sections [report [list [path SETTLED $met_20] [path hold_late $violated]]]]
} -result -5.5012

test slack-negative-zero {a violation that rounds to zero stays negative} -body {
    expr {[flow::worst_slack [flow::sections [report [list [path SETTLED "  -0.0000   slack (VIOLATED)"]]]]] < 0}
} -result 1

test slack-sign-mismatch {a negative slack marked MET fails} -body {
    flow::worst_slack [flow::sections [report [list [path SETTLED "  -1.2000   slack (MET)"]]]]
} -returnCodes error -match glob -result "flow: slack -1.2000 is marked MET"

test slack-violated-positive {a positive slack marked VIOLATED fails} -body {
    flow::worst_slack [flow::sections [report [list [path SETTLED "   1.2000   slack (VIOLATED)"]]]]
} -returnCodes error -match glob -result "flow: slack 1.2000 is marked VIOLATED"

test slack-garbled {a slack line without a number fails} -body {
    flow::worst_slack [flow::sections [report [list [path SETTLED "   slack (MET)"]]]]
} -returnCodes error -match glob -result "flow: cannot read the slack line*"

test slack-none {a report without paths fails} -body {
    flow::worst_slack [flow::sections [report [list "No paths found.\n"]]]
} -returnCodes error -result "flow: the timing report holds no path"

# report structure
test report-cut {a report without its closing line fails} -body {
    flow::sections "== check_setup\n\n== antennas\n== paths\n[path SETTLED $met_20]"
} -returnCodes error -result "flow: the timing report is cut short"

test report-section-missing {a report without antennas fails} -body {
    flow::sections "== check_setup\n== paths\n[path SETTLED $met_20]\n== end\n"
} -returnCodes error -result "flow: the timing report has no 'antennas' section"

test report-section-twice {a section given twice fails} -body {
    flow::sections "== check_setup\n== antennas\n== paths\n== paths\n== end\n"
} -returnCodes error -result "flow: section 'paths' appears twice in the timing report"

test report-empty {an empty report fails} -body {
    flow::sections ""
} -returnCodes error -result "flow: the timing report is cut short"

test report-missing-file {a missing report fails} -body {
    flow::read_text [file join [tcltest::temporaryDirectory] absent.rpt]
} -returnCodes error -match glob -result "flow: cannot read *absent.rpt"

# constraints
test check-setup-clean {no warning passes} -body {
    flow::check_setup [flow::sections [report [list [path SETTLED $met_20]]]]
} -result {}

test check-setup-warning {an unconstrained endpoint fails} -body {
    flow::check_setup [flow::sections [report [list [path SETTLED $met_20]] \
        "Warning: There are 10 unconstrained endpoints.\n  CODE\[0\]"]]
} -returnCodes error -result "flow: check_setup reports 'Warning: There are 10 unconstrained endpoints.'"

# antennas
test antenna-clean {no violation} -body {
    flow::antenna_violations [flow::sections [report [list [path SETTLED $met_20]]]]
} -result 0

test antenna-known {three nets, pins not counted} -body {
    flow::antenna_violations [flow::sections [report [list [path SETTLED $met_20]] "" \
        "\[INFO ANT-0002\] Found 3 net violations.\n\[INFO ANT-0001\] Found 5 pin violations."]]
} -result 3

test antenna-missing {an antenna section without the count fails} -body {
    flow::antenna_violations [flow::sections [report [list [path SETTLED $met_20]] "" "antenna check crashed"]]
} -returnCodes error -result "flow: the antenna check reports no count of net violations"

# detailed routing
set drc_entry "violation type: Short\n\tsrcs: net12 net13\n\tbbox = ( 20.1, 30.2 ) - ( 20.5, 30.4 ) on Layer met1\n"

test routing-clean {an empty report with a zero count} -body {
    flow::routing_violations "" "{\n\t\"detailedroute__route__drc_errors\": 0,\n\t\"x\": 1\n}"
} -result 0

test routing-known {two violations in both} -body {
    flow::routing_violations "$drc_entry$drc_entry" "{\"detailedroute__route__drc_errors__iter:0\": 35, \"detailedroute__route__drc_errors\": 2}"
} -result 2

test routing-last-count {the last count of a repeated key is the final one} -body {
    flow::routing_violations $drc_entry "{\"detailedroute__route__drc_errors\": 4,\n\"detailedroute__route__drc_errors\": 1\n}"
} -result 1

test routing-mismatch {an empty report against a count of two fails} -body {
    flow::routing_violations "" "{\"detailedroute__route__drc_errors\": 2}"
} -returnCodes error -result "flow: the routing report lists 0 violations and its metrics 2"

test routing-no-metric {metrics without the final count fail} -body {
    flow::routing_violations "" "{\"detailedroute__route__drc_errors__iter:3\": 0}"
} -returnCodes error -result "flow: the routing metrics hold no final count of DRC errors"

# KLayout DRC
set database_head "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <description>SKY130 DRC runset</description>\n <categories>\n </categories>\n"
set item " <item>\n  <tags/>\n  <category>'m1.2'</category>\n  <cell>tuning_ctrl</cell>\n  <values>\n   <value>edge-pair: (1,2;3,4)/(5,6;7,8)</value>\n  </values>\n </item>\n"

test drc-clean {an empty item list} -body {
    flow::drc_violations "$database_head <items>\n </items>\n</report-database>\n"
} -result 0

test drc-known {two items} -body {
    flow::drc_violations "$database_head <items>\n$item$item </items>\n</report-database>\n"
} -result 2

test drc-cut {a database cut short fails} -body {
    flow::drc_violations "$database_head <items>\n$item"
} -returnCodes error -result "flow: the KLayout DRC report is not a complete report database"

test drc-no-items {a database without an item list fails} -body {
    flow::drc_violations "$database_head</report-database>\n"
} -returnCodes error -result "flow: the KLayout DRC report has no item list"

test drc-other {a file of another kind fails} -body {
    flow::drc_violations "DRC not supported on this platform\n"
} -returnCodes error -result "flow: the KLayout DRC report is not a complete report database"

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
