# Trim search tests

package require tcltest 2.5

namespace eval ::trimtest {
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] standin.tcl]

# Run the stand-in decks
proc search {args} {
    ::standin::run trim_pick.sp {*}$args
}

proc bisect {args} {
    ::standin::run trim_bisect.sp {*}$args
}

proc near {value expected tolerance} {
    ::standin::near $value $expected $tolerance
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

test trim-left-applied {the chosen code stays on the pins, wide range} -body {
    set figures [search wbest=2 nbest=2]
    list [dict get $figures trim_code] [near [dict get $figures applied_code] 2 0.01] \
        [near [dict get $figures applied_range] 0 0.01]
} -result {2 1 1}

test trim-step-printed {the sweep prints the worst step against 1.106} -body {
    near [dict get [search wbest=3 nbest=3] trim_step_err_pct] 0 0.3
} -result 1

test bisect-worse-of-two {bisection finds the same code as the sweep} -body {
    set figures [bisect wbest=3 nbest=5]
    list [dict get $figures trim_code] [near [dict get $figures applied_code] 4 0.01]
} -result {4 1}

test bisect-worse-of-two-swapped {the same with the ranges swapped} -body {
    set figures [bisect wbest=5 nbest=3]
    list [dict get $figures trim_code] [near [dict get $figures applied_code] 4 0.01]
} -result {4 1}

test bisect-bottom-code {a fast corner needs code 0} -body {
    dict get [bisect wbest=0 nbest=0] trim_code
} -result 0

test bisect-top-code {a slow corner needs code 7} -body {
    set figures [bisect wbest=7 nbest=7]
    list [dict get $figures trim_code] [near [dict get $figures applied_code] 7 0.01]
} -result {7 1}

test bisect-no-corner {a corner outside the sweep fails the run} -body {
    bisect fwide=1g
} -returnCodes error -match glob -result {*no wide corner*}

::standin::cleanup
cleanupTests
}
namespace delete ::trimtest
