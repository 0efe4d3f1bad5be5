# Noise measure tests

package require tcltest 2.5

namespace eval ::noisetest {
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] standin.tcl]

proc measure {args} {
    ::standin::run noise_divider.sp {*}$args
}

test noise-known {a 1 kohm divider behind a gain of 4} -body {
    set figures [measure]
    list [::standin::near [dict get $figures vn_in_nv] 5.756 0.03] \
        [::standin::near [dict get $figures vout_uv] 51.5 0.3]
} -result {1 1}

test noise-scales {four times the resistance doubles both} -body {
    set figures [measure r=4k]
    list [::standin::near [dict get $figures vn_in_nv] 11.51 0.06] \
        [::standin::near [dict get $figures vout_uv] 103.0 0.6]
} -result {1 1}

test noise-no-source {an input source that the deck lacks fails} -body {
    ::standin::run noise_nosource.sp
} -returnCodes error -match glob -result {*ngspice reported errors*}

::standin::cleanup
cleanupTests
}
namespace delete ::noisetest
