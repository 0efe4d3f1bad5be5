# Boost law measure tests

package require tcltest 2.5

namespace eval ::boosttest {
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] standin.tcl]

proc measure {args} {
    ::standin::run boost_law.sp {*}$args
}

proc near {value expected tolerance} {
    ::standin::near $value $expected $tolerance
}

test boost-rising {a peak that rises at every code is monotonic, from 1.25 to 12.07 dB} -body {
    set figures [measure]
    list [dict get $figures k_monotonic] \
        [near [dict get $figures peak_wide_c0] 1.25 0.05] \
        [near [dict get $figures peak_wide_db] 12.07 0.15]
} -result {1 1 1}

test boost-drop-first {a fall at the first step is caught} -body {
    dict get [measure drop_at=1] k_monotonic
} -result 0

test boost-drop-last {a fall at the last step is caught} -body {
    dict get [measure drop_at=15] k_monotonic
} -result 0

test boost-flat {two codes with the same peak are not monotonic} -body {
    dict get [measure flat_at=8 shift_db=0] k_monotonic
} -result 0

test boost-shift-down {a gain 2.2 dB lower at BOOST 15 reads -2.2 dB} -body {
    near [dict get [measure] dc_shift_db] -2.2 0.05
} -result 1

test boost-shift-up {a gain 1 dB higher at BOOST 15 reads +1 dB} -body {
    near [dict get [measure shift_db=1] dc_shift_db] 1.0 0.05
} -result 1

::standin::cleanup
cleanupTests
}
namespace delete ::boosttest
