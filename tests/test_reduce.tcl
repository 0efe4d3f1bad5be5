# Extracted core reducer tests

package require tcltest 2.5

namespace eval ::reducetest {
namespace import ::tcltest::*

variable here [file dirname [file normalize [info script]]]
variable script [file join $here .. scripts reduce.tcl]

proc reduce {case} {
    variable here
    variable script
    set out [makeFile {} reduced.spice]
    exec tclsh $script [file join $here cases $case] $out 10e-15
    set channel [open $out r]
    set text [read $channel]
    close $channel
    return $text
}

# Find the device line on nets and length
proc device {text pattern} {
    set found [lsearch -all -inline -regexp [split $text \n] $pattern]
    if {[llength $found] != 1} {
        error "[llength $found] lines match $pattern"
    }
    return [lindex $found 0]
}

test reduce-merge-fingers {three fingers of l 1u, one with drain and source swapped, become one of 7u} -body {
    set line [device [reduce reduce_core.spice] {sg13_hv_nmos w=\S+ l=1u}]
    list [regexp {w=7u} $line] [regexp {ng=3} $line] [regexp {ad=1.4p} $line] [regexp {ps=7u} $line]
} -result {1 1 1 1}

test reduce-keep-length {a finger of another length stays apart} -body {
    device [reduce reduce_core.spice] {w=2u l=2u}
    return ok
} -result ok

test reduce-ground-small {a 4 fF coupling goes to AVSS at both ends, 20 fF stays} -body {
    set text [reduce reduce_core.spice]
    list [llength [lsearch -all -regexp [split $text \n] {^Cw0[ab] (A|B) AVSS 4e-15$}]] \
        [llength [lsearch -all -regexp [split $text \n] {^Cw1 A C 2e-14$}]] \
        [llength [lsearch -all -regexp [split $text \n] {^Cw2 B AVSS 3e-15$}]]
} -result {2 1 1}

test reduce-keep-others {the resistor passes through} -body {
    device [reduce reduce_core.spice] {^X4 A B AVSS rppd}
    return ok
} -result ok

test reduce-garbled {a size that is no number fails} -body {
    reduce reduce_garbled.spice
} -returnCodes error -match glob -result {*reduce.tcl:*2x*}

test reduce-missing {a missing file fails} -body {
    reduce no_such.spice
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
}
namespace delete ::reducetest
