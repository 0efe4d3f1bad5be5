# Crossing record tests

package require tcltest 2.5

namespace eval ::rowstest {
namespace import ::tcltest::*

set root [file join [file dirname [file normalize [info script]]] ..]
source [file join $root scripts rows.tcl]
set cases [file join $root tests cases]

test rows-read {every row is read with its bounds and markers} -body {
    set specs [readSpecs [file join $cases rows.toml]]
    list [llength $specs] \
        [dict get [lindex $specs 0] figure] [dict get [lindex $specs 0] min] [dict get [lindex $specs 0] max] \
        [dict get [lindex $specs 1] corners] \
        [dict get [lindex $specs 2] figure] [dict get [lindex $specs 2] stretch]
} -result {3 function.gain_db 11 13 {["tt"]} noise.vn_in_nv true}

test rows-no-figure {a row without a figure fails} -body {
    readSpecs [file join $cases rows_nofigure.toml]
} -returnCodes error -match glob -result {*a row has no figure}

test rows-missing-file {a missing file fails} -body {
    readSpecs [file join $cases no_such_rows.toml]
} -returnCodes error -match glob -result {*no such file*}

test judge-inside {a figure well inside both bounds} -body {
    judge 12.0 {min 11 max 13} 0.3
} -result ok

test judge-low-high {a figure below the least and above the most} -body {
    list [judge 10.9 {min 11 max 13} 0.3] [judge 13.1 {min 11 max 13} 0.3]
} -result {miss miss}

test judge-thin {inside a bound by less than the margin, at either end} -body {
    list [judge 11.2 {min 11 max 13} 0.3] [judge 12.8 {min 11 max 13} 0.3]
} -result {thin thin}

test judge-sign {a maximum judges the other way from a minimum} -body {
    list [judge -38 {max -36} 3] [judge -40 {max -36} 3] [judge -38 {min -36} 0]
} -result {thin ok miss}

test judge-half {a factor of two away from the bound is caught} -body {
    list [judge 4.5 {min 9} 0.5] [judge 24 {max 12} 0.5]
} -result {miss miss}

test judge-garbled {a figure that is not a number fails} -body {
    judge missing {min 11} 0
} -returnCodes error -match glob -result {not a number*}

test judge-bad-bound {a bound of another kind fails} -body {
    judge 12 {least 11} 0
} -returnCodes error -match glob -result {not a bound*}

cleanupTests
}
