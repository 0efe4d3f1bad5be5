# Start-up settling measure tests

package require tcltest 2.5

namespace eval ::settletest {
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] standin.tcl]

proc settle {args} {
    dict get [::standin::run settle_pick.sp {*}$args] settle_us
}

proc near {value expected tolerance} {
    ::standin::near $value $expected $tolerance
}

test settle-last-exit {B leaves the band and returns at 5.8 us, 1 us ramp taken off} -body {
    near [settle] 4.8 0.05
} -result 1

test settle-last-exit-swapped {the same with the nodes in the other order} -body {
    near [settle reverse=1] 4.8 0.05
} -result 1

test settle-ends-outside {a node that ends outside the band counts the whole run} -body {
    near [settle with_c=1] 9.0 0.05
} -result 1

test settle-worst-first {the longer settling is kept when it comes first} -body {
    set figures [::standin::run settle_pick.sp again=2]
    list [near [dict get $figures settle_second_us] 2.0 0.05] \
        [near [dict get $figures settle_worst_us] 4.8 0.05]
} -result {1 1}

test settle-worst-second {the longer settling is kept when it comes second} -body {
    set figures [::standin::run settle_pick.sp again=1]
    list [near [dict get $figures settle_first_us] 2.0 0.05] \
        [near [dict get $figures settle_worst_us] 4.8 0.05]
} -result {1 1}

test settle-missing-node {a node that is not in the circuit fails the run} -body {
    settle with_missing=1
} -returnCodes error -match glob -result {*no such*}

::standin::cleanup
cleanupTests
}
namespace delete ::settletest
