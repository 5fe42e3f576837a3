source [file join [file dirname [file normalize [info script]]] icarus.tcl]

namespace eval reset {}

# unknown output bits from the bench's output, which must also show that
# it sampled them
proc reset::unknown_outputs {text} {
    icarus::check_log reset $text
    if {[icarus::count reset $text samples] == 0} {
        error "reset: the bench sampled no outputs"
    }
    return [icarus::count reset $text unknown_outputs]
}

if {[info exists ::reset_library]} {
    return
}

if {[catch {
    set root [pwd]
    if {[info exists env(SIGNOFF_DIR)]} {
        set directory $env(SIGNOFF_DIR)
    } else {
        set directory [file join $root build reset]
    }
    file mkdir $directory

    set sources [list [file join $root benches reset_tb.sv] [file join $root rtl tuning_ctrl.sv]]
    set text [icarus::simulate reset reset_tb $sources $directory]
    puts "unknown_outputs = [reset::unknown_outputs $text]"
} message]} {
    puts stderr $message
    exit 1
}
