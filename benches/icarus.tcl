namespace eval icarus {}

proc icarus::require {bench} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$bench: Icarus Verilog ($tool) is not on PATH"
        }
    }
}

# compiles the sources under one top and runs them, returning what the
# simulation printed
proc icarus::simulate {bench top sources directory} {
    icarus::require $bench
    foreach source $sources {
        if {![file isfile $source]} {
            error "$bench: source $source is missing"
        }
    }
    set image [file join $directory $bench.vvp]
    set compile_log [file join $directory $bench.compile.log]
    set run_log [file join $directory $bench.log]
    file delete -force $image $run_log

    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$sources > $compile_log 2>@1}]} {
        error "$bench: iverilog failed, see $compile_log"
    }
    if {[catch {exec vvp -n $image > $run_log 2>@1}]} {
        error "$bench: vvp failed, see $run_log"
    }
    set channel [open $run_log r]
    set text [read $channel]
    close $channel
    return $text
}

# the one integer printed as "name = N" in a simulation's output, which
# must not be negative unless signed is set
proc icarus::count {bench text name {signed 0}} {
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(.*?)\\s*$" $text]
    set values {}
    foreach {line value} $found {
        lappend values $value
    }
    if {[llength $values] != 1} {
        error "$bench: expected one '$name' line in the output, found [llength $values]"
    }
    set value [lindex $values 0]
    set pattern [expr {$signed ? {^-?[0-9]+$} : {^[0-9]+$}}]
    if {![regexp $pattern $value]} {
        error "$bench: '$name' is '$value', not [expr {$signed ? {an integer} : {a count}}]"
    }
    return [scan $value %d]
}

# a simulation that stops on \$fatal or an assertion leaves no count to
# read, but its message says why, so that line becomes the error
proc icarus::check_log {bench text} {
    foreach line [split $text \n] {
        if {[regexp {^\s*(FATAL|ERROR|VVP error|Error)\M} $line]} {
            error "$bench: $line"
        }
    }
}
