# Trim search tests

package require tcltest 2.5

namespace eval ::trimtest {
namespace import ::tcltest::*

variable root [file dirname [file dirname [file normalize [info script]]]]
variable runner [file join $root scripts deck.tcl]
variable deck [file join $root tests cases trim_pick.sp]
variable scratch [file join [expr {
    [info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"
}] trim-test-[pid]-[clock clicks]]
file mkdir $scratch
variable runs 0

# Run the stand-in deck and return its figures as a dict
proc search {args} {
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

test trim-worse-of-two {the least worse error wins, wide best at 3 and narrow at 5} -body {
    set figures [search wbest=3 nbest=5]
    list [dict get $figures trim_code] \
        [near [dict get $figures f3db_wide_err_pct] 10.4 0.6] \
        [near [dict get $figures f3db_narrow_err_pct] -9.6 0.6]
} -result {4 1 1}

test trim-worse-of-two-swapped {the same with the ranges swapped} -body {
    set figures [search wbest=5 nbest=3]
    list [dict get $figures trim_code] \
        [near [dict get $figures f3db_wide_err_pct] -9.6 0.6] \
        [near [dict get $figures f3db_narrow_err_pct] 10.4 0.6]
} -result {4 1 1}

test trim-exact {both ranges exact at code 6} -body {
    set figures [search wbest=6 nbest=6]
    list [dict get $figures trim_code] \
        [near [dict get $figures f3db_wide_err_pct] 0 0.6] \
        [near [dict get $figures f3db_narrow_err_pct] 0 0.6]
} -result {6 1 1}

test trim-top-code {a slow corner needs the top code} -body {
    dict get [search wbest=7 nbest=7] trim_code
} -result 7

test trim-no-corner {a corner outside the sweep fails the run} -body {
    search fwide=1g
} -returnCodes error -match glob -result {*no wide corner*}

file delete -force $scratch
cleanupTests
}
namespace delete ::trimtest
