# writes a datasheet variant of a bench deck into the build folder
# usage: tclsh doc/variant.tcl NAME OUTPUT

namespace eval variant {
    # Each edit names a whole line of the source deck, which must occur
    # exactly once, so a changed bench stops the build instead of giving an
    # unchanged copy under a new name.
    variable variants {
        whole_fine {
            source benches/whole.sp
            about "largest time step 0.5 ns"
            replace {
                {tran 0.5n $&tstop 0 4n}
                {tran 0.5n $&tstop 0 0.5n}
            }
        }
        array_steps {
            source benches/array.sp
            about "step of every code written to array_steps.txt"
            after {
                {  print step_max_pct cover_slow_pct cover_fast_pct residue_mv}
                {  let code = 0
  while code < 64
    let error = 100*(steps[code]/target - 1)
    echo "$&code $&error" >> array_steps.txt
    let code = code + 1
  end}
            }
        }
    }
}

proc variant::read_lines {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

proc variant::find {lines line source} {
    set found [lsearch -all -exact $lines $line]
    if {[llength $found] != 1} {
        error "$source holds the line '$line' [llength $found] times, not once"
    }
    return [lindex $found 0]
}

# the edited lines, with a note under the title
proc variant::edit {lines source about replace after} {
    foreach {old new} $replace {
        set index [find $lines $old $source]
        set lines [lreplace $lines $index $index {*}[split $new \n]]
    }
    foreach {anchor text} $after {
        set index [find $lines $anchor $source]
        set lines [linsert $lines [expr {$index + 1}] {*}[split $text \n]]
    }
    if {[llength $lines] == 0} {
        error "$source is empty"
    }
    set title "[lindex $lines 0], $about"
    set note "* generated from $source by doc/variant.tcl, not to be edited"
    return [concat [list $title $note] [lrange $lines 1 end]]
}

proc variant::write {name output} {
    variable variants
    if {![dict exists $variants $name]} {
        error "no variant '$name' (variants: [join [dict keys $variants] {, }])"
    }
    set spec [dict merge {replace {} after {}} [dict get $variants $name]]
    set source [dict get $spec source]
    set lines [edit [read_lines $source] $source [dict get $spec about] \
        [dict get $spec replace] [dict get $spec after]]
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts $channel [join $lines \n]
    close $channel
}

if {[info exists ::variant_library]} {
    return
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh doc/variant.tcl NAME OUTPUT"
    exit 2
}
if {[catch {variant::write {*}$argv} message]} {
    puts stderr "variant: $message"
    exit 1
}
