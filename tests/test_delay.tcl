# Group delay measure tests

package require tcltest 2.5

namespace eval ::delaytest {
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] standin.tcl]

# Run the stand-in deck
proc measure {args} {
    ::standin::run delay_rc.sp {*}$args
}

proc near {value expected tolerance} {
    ::standin::near $value $expected $tolerance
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

::standin::cleanup
cleanupTests
}
namespace delete ::delaytest
