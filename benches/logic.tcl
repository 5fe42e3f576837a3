source [file join [file dirname [file normalize [info script]]] icarus.tcl]

namespace eval logic {}

# figures of the self-checking bench, in the order it prints them; a run
# that made no checks fails
proc logic::figures {text} {
    icarus::check_log logic $text
    set figures [dict create]
    foreach name {settle_typical_cycles settle_slowest_cycles settle_fastest_cycles
                  code_typical code_slowest code_fastest} {
        dict set figures $name [icarus::count logic $text $name 1]
    }
    set checks [icarus::count logic $text checks]
    if {$checks == 0} {
        error "logic: the bench made no checks"
    }
    dict set figures checks $checks
    dict set figures failures [icarus::count logic $text failures]
    return $figures
}

if {[info exists ::logic_library]} {
    return
}

if {[catch {
    set root [pwd]
    if {[info exists env(SIGNOFF_DIR)]} {
        set directory $env(SIGNOFF_DIR)
    } else {
        set directory [file join $root build logic]
    }
    file mkdir $directory

    # the bench first, so that its timescale also holds for sources without one
    set sources [list [file join $root benches logic_tb.sv] [file join $root rtl tuning_ctrl.sv] \
        [file join $root model replica_model.sv]]
    set text [icarus::simulate logic logic_tb $sources $directory]
    dict for {name value} [logic::figures $text] {
        puts "$name = $value"
    }
} message]} {
    puts stderr $message
    exit 1
}
