# Group delay change tests

package require tcltest 2.5

namespace eval ::delaychangetest {
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] standin.tcl]

proc measure {args} {
    ::standin::run delay_change.sp {*}$args
}

# The stand-in's delays at 5 MHz by hand, BOOST 15 against BOOST 0, and
# the change that the swapped ratio would give
proc expected {stretch} {
    set w [expr {2 * acos(-1) * 5e6}]
    set tau0 10e-9
    set tau15 [expr {$tau0 * (1 + $stretch)}]
    set d0 [expr {$tau0 / (1 + pow($w * $tau0, 2))}]
    set d15 [expr {$tau15 / (1 + pow($w * $tau15, 2))}]
    list [expr {100 * abs($d15 / $d0 - 1)}] [expr {100 * abs($d0 / $d15 - 1)}]
}

test delay-change-rise {a 50 % longer tau reads its change against BOOST 0, not the swapped ratio} -body {
    lassign [expected 0.5] change swapped
    set found [dict get [measure] change_found_pct]
    list [::standin::near $found $change 0.05] [expr {abs($change - $swapped) > 0.2}]
} -result {1 1}

test delay-change-fall {a 30 % shorter tau reads a positive change} -body {
    lassign [expected -0.3] change swapped
    set found [dict get [measure stretch=-0.3] change_found_pct]
    list [::standin::near $found $change 0.05] [expr {abs($change - $swapped) > 0.2}]
} -result {1 1}

test delay-change-none {an unchanged tau reads no change} -body {
    ::standin::near [dict get [measure stretch=0] change_found_pct] 0 0.01
} -result 1

test delay-change-no-base {a base delay outside the sweep fails the run} -body {
    measure at_base=9e6
} -returnCodes error -match glob -result {*no group delay*}

::standin::cleanup
cleanupTests
}
namespace delete ::delaychangetest
