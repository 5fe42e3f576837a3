source [file join [file dirname [file normalize [info script]]] response.tcl]

namespace eval section {
    variable sections {0 {4.92e6 4.5} 1 {5.91e6 2.4}}
}

# figures of the visited code whose peak lies nearest the section frequency
proc section::figures {files wide} {
    variable sections
    if {![string is double -strict $wide] || ($wide != 0 && $wide != 1)} {
        error "section: mode '$wide' is neither 0 nor 1"
    }
    set wide [expr {round($wide)}]
    lassign [dict get $sections $wide] target q
    if {[llength $files] < 2} {
        error "section: expected sweeps at two codes or more, found [llength $files]"
    }
    set best ""
    foreach path $files {
        if {![regexp {section_code_(\d+)\.dat$} $path -> code]} {
            error "section: cannot read a code from $path"
        }
        set freqs {}
        set gains {}
        foreach row [response::read_columns $path 2] {
            lappend freqs [lindex $row 0]
            lappend gains [lindex $row 1]
        }
        set band [response::passband $freqs $gains]
        set distance [expr {abs(log([dict get $band centre] / $target))}]
        if {$best eq "" || $distance < [lindex $best 0]} {
            set best [list $distance $code $band]
        }
    }
    lassign $best distance code band
    set centre [dict get $band centre]
    return [dict create code [scan $code %d] \
        peak_mhz [expr {$centre / 1e6}] \
        peak_db [dict get $band peak_db] \
        bw_rel_pct [expr {100.0 * ([dict get $band bandwidth] / $centre * $q - 1.0)}]]
}

if {[info exists ::section_library]} {
    return
}

set directory $env(SIGNOFF_DIR)
set files [lsort [glob -nocomplain -directory $directory section_code_*.dat]]
set result [section::figures $files $env(SIGNOFF_WIDE)]
puts [format "code = %d" [dict get $result code]]
puts [format "peak_mhz = %.4f" [dict get $result peak_mhz]]
puts [format "peak_db = %.3f" [dict get $result peak_db]]
puts [format "bw_rel_pct = %.3f" [dict get $result bw_rel_pct]]
