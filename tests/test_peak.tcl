# Peak measure tests

package require tcltest 2.5

namespace eval ::peaktest {
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] standin.tcl]

# Run the stand-in deck
proc measure {args} {
    ::standin::run peak_rlc.sp {*}$args
}

proc near {value expected tolerance} {
    ::standin::near $value $expected $tolerance
}

test peak-known {Q = 2 peaks 6.30 dB above a 12.04 dB DC gain} -body {
    set figures [measure]
    list [near [dict get $figures peak_found_db] 6.30 0.1] \
        [near [dict get $figures base_found_db] 12.04 0.05]
} -result {1 1}

test peak-higher-q {Q = 4 peaks 12.1 dB, so the peak is not fixed} -body {
    near [dict get [measure quality=4] peak_found_db] 12.07 0.15
} -result 1

test peak-window {a window above the resonance reads the loss there, not the peak} -body {
    expr {[dict get [measure peak_from=20e6 peak_to=40e6] peak_found_db] < -10}
} -result 1

test peak-window-outside {a window above the sweep fails the run rather than reading zero} -body {
    measure peak_from=200e6 peak_to=300e6
} -returnCodes error -match glob -result {*lies outside the sweep*}

test peak-low-outside {a DC point below the sweep fails the run} -body {
    measure peak_low=1e3
} -returnCodes error -match glob -result {*lies outside the sweep*}

::standin::cleanup
cleanupTests
}
namespace delete ::peaktest
