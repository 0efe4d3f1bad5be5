# Group delay measure tests

package require tcltest 2.5

namespace eval ::delaytest {
namespace import ::tcltest::*

variable root [file dirname [file dirname [file normalize [info script]]]]
variable runner [file join $root scripts deck.tcl]
variable deck [file join $root tests cases delay_rc.sp]
variable scratch [file join [expr {
    [info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"
}] delay-test-[pid]-[clock clicks]]
file mkdir $scratch
variable runs 0

# Run the stand-in deck and return its figures as a dict
proc measure {args} {
    variable runner
    variable deck
    variable scratch
    variable runs
    set folder [file join $scratch run[incr runs]]
    set output [exec tclsh $runner $deck tt $folder {*}$args 2>@1]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test delay-known {an RC gives tau/(1 + (w tau)^2) at both frequencies} -body {
    set figures [measure]
    list [near [dict get $figures delay_wide_ns] 15.92 0.1] \
        [near [dict get $figures delay_narrow_ns] 29.96 0.1]
} -result {1 1}

test delay-other-frequencies {other frequencies give their own delays, so none is fixed in the measure} -body {
    set figures [measure at_wide=4.5e6 at_narrow=1.1e6]
    list [near [dict get $figures delay_wide_ns] 17.59 0.1] \
        [near [dict get $figures delay_narrow_ns] 30.36 0.1]
} -result {1 1}

test delay-outside {a frequency outside the sweep fails the run} -body {
    measure at_wide=9e6
} -returnCodes error -match glob -result {*no group delay found*}

file delete -force $scratch
cleanupTests
}
namespace delete ::delaytest
