# Stand-in deck runner for tests
#
# Runs a deck of tests/cases through scripts/deck.tcl at tt with NAME=VALUE
# parameters and returns the printed figures as a dict. A test file
# sources this and calls standin::run DECK ?NAME=VALUE ...?.

namespace eval ::standin {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join [expr {
        [info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"
    }] standin-[pid]-[clock clicks]]
    variable runs 0
}

# Run one deck and read its figures
proc ::standin::run {deck args} {
    variable root
    variable scratch
    variable runs
    set folder [file join $scratch run[incr runs]]
    set output [exec tclsh [file join $root scripts deck.tcl] [file join $root tests cases $deck] tt $folder {*}$args 2>@1]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc ::standin::near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Remove the run folders
proc ::standin::cleanup {} {
    variable scratch
    file delete -force $scratch
}
