# Gilbert capacitance sweep tests

package require tcltest 2.5

namespace eval ::gcaptest {
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] standin.tcl]

proc measure {args} {
    ::standin::run gcap_switched.sp {*}$args
}

test gcap-known {2 and 3 fF on 100 fF inputs, 10 fF on a 200 fF output} -body {
    set figures [measure]
    list [::standin::near [dict get $figures cin_change_pct] 3.0 0.01] \
        [::standin::near [dict get $figures cout_change_pct] 5.0 0.01]
} -result {1 1}

test gcap-worst-inp {the worst input change is taken at INP and code 7} -body {
    ::standin::near [dict get [measure cinp7=7f cinn0=4f] cin_change_pct] 7.0 0.01
} -result 1

test gcap-worst-inn {and at INN and code 0, the other way round} -body {
    ::standin::near [dict get [measure cinp7=4f cinn0=7f] cin_change_pct] 7.0 0.01
} -result 1

test gcap-no-pin {a deck without a pin's source fails} -body {
    ::standin::run gcap_nopin.sp
} -returnCodes error -match glob -result {*ngspice reported errors*}

::standin::cleanup
cleanupTests
}
namespace delete ::gcaptest
