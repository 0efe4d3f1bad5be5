# Phase margin measure tests

package require tcltest 2.5

namespace eval ::stabilitytest {
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] standin.tcl]

proc measure {args} {
    ::standin::run stability_loop.sp {*}$args
}

# The stand-in's loop gain gm*1k/((1 + jf/1 MHz)(1 + jf/f2)) by hand:
# the unity-gain frequency by bisection and the phase margin there
proc expected {gm c2} {
    set pi [expr {acos(-1)}]
    set f2 [expr {1.0 / (2 * $pi * 1e3 * $c2)}]
    set lo 1e3
    set hi 1e10
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($lo * $hi)}]
        set gain [expr {$gm * 1e3 / sqrt((1 + pow($f / 1e6, 2)) * (1 + pow($f / $f2, 2)))}]
        if {$gain > 1} {
            set lo $f
        } else {
            set hi $f
        }
    }
    list $f [expr {180 - 180 / $pi * (atan($f / 1e6) + atan($f / $f2))}]
}

test stability-known {gain 100, poles at 1 and 100 MHz} -body {
    set figures [measure]
    lassign [expected 0.1 1.5915e-12] f pm
    list [::standin::near [dict get $figures ugf_found] $f [expr {0.01 * $f}]] \
        [::standin::near [dict get $figures pm_found] $pm 0.5] [format %.1f $pm]
} -result {1 1 52.6}

test stability-less-margin {four times the gain leaves less margin} -body {
    set figures [measure gm=0.4]
    lassign [expected 0.4 1.5915e-12] f pm
    list [::standin::near [dict get $figures pm_found] $pm 0.5] [expr {$pm < 40}]
} -result {1 1}

test stability-least-second {the least margin is kept when the worse loop comes second} -body {
    set figures [measure gm_next=0.4]
    lassign [expected 0.4 1.5915e-12] f pm
    list [::standin::near [dict get $figures pm_least_found] $pm 0.5] \
        [::standin::near [dict get $figures pm_code_found] $pm 0.5]
} -result {1 1}

test stability-least-first {the least margin is kept when the worse loop comes first} -body {
    set figures [measure gm=0.4 gm_next=0.1]
    lassign [expected 0.4 1.5915e-12] f pm
    list [::standin::near [dict get $figures pm_least_found] $pm 0.5] \
        [::standin::near [dict get $figures pm_code_found] $pm 0.5] \
        [::standin::near [dict get $figures pm_next_found] 52.6 0.5]
} -result {1 1 1}

test stability-below-unity {a return ratio that never reaches 1 fails the run} -body {
    measure gm=0.0005
} -returnCodes error -match glob -result {*never falls through 1*}

test stability-no-node {a loop node that the deck lacks fails} -body {
    ::standin::run stability_nonode.sp
} -returnCodes error -match glob -result {*ngspice reported errors*}

::standin::cleanup
cleanupTests
}
namespace delete ::stabilitytest
