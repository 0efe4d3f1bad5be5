# Power measure tests

package require tcltest 2.5

namespace eval ::powertest {
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] standin.tcl]

proc measure {args} {
    ::standin::run power_load.sp {*}$args
}

test power-known {1 kohm and half a window of 1 mA at 3.3 V draw 12.54 mW} -body {
    ::standin::near [dict get [measure] power_found_mw] 12.54 0.01
} -result 1

test power-window {the window before the step reads the resistor alone, 10.89 mW} -body {
    ::standin::near [dict get [measure from=0.5u to=1u] power_found_mw] 10.89 0.01
} -result 1

test power-sign {a load returning current reads negative power} -body {
    expr {[dict get [measure extra=-20m from=1.6u to=2u] power_found_mw] < 0}
} -result 1

test power-late-window {a window past the end of the run fails} -body {
    measure from=3u to=4u
} -returnCodes error -match glob -result {*after the end of the run*}

test power-empty-window {an empty window fails} -body {
    measure from=1.5u to=1u
} -returnCodes error -match glob -result {*is empty*}

::standin::cleanup
cleanupTests
}
namespace delete ::powertest
