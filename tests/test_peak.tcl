# Peak measure tests

package require tcltest 2.5

namespace eval ::peaktest {
namespace import ::tcltest::*

variable root [file dirname [file dirname [file normalize [info script]]]]
variable runner [file join $root scripts deck.tcl]
variable deck [file join $root tests cases peak_rlc.sp]
variable scratch [file join [expr {
    [info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"
}] peak-test-[pid]-[clock clicks]]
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

test peak-known {Q = 2 peaks 6.30 dB above a 0 dB DC gain} -body {
    set figures [measure]
    list [near [dict get $figures peak_found_db] 6.30 0.1] \
        [near [dict get $figures base_found_db] 0 0.05]
} -result {1 1}

test peak-higher-q {Q = 4 peaks 12.1 dB, so the peak is not fixed} -body {
    near [dict get [measure quality=4] peak_found_db] 12.07 0.15
} -result 1

test peak-window {a window above the resonance reads the loss there, not the peak} -body {
    expr {[dict get [measure peak_from=20e6 peak_to=40e6] peak_found_db] < -10}
} -result 1

file delete -force $scratch
cleanupTests
}
namespace delete ::peaktest
