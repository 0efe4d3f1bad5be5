# Deck runner tests

package require tcltest 2.5

namespace eval ::decktest {
namespace import ::tcltest::*

variable root [file dirname [file dirname [file normalize [info script]]]]
variable deckScript [file join $root scripts deck.tcl]

# Make a scratch folder
variable scratch [file join [expr {
    [info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"
}] deck-test-[pid]-[clock clicks]]
file mkdir [file join $scratch parts]

proc writeFile {name text} {
    variable scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Write a 1 kohm, 159.15 pF lowpass
# The circuit sits in a subfolder and the measure in an include inside
# .control, so both kinds of inlining are exercised.
writeFile parts/rc.inc "V1 in 0 dc 0 ac 1\nR1 in out 1k\nC1 out 0 {cval}\n"
writeFile parts/measure.inc "ac dec 100 1k 100meg\nmeas ac f3db when vdb(out)=-3.0103 fall=1\n"
writeFile rc.sp [join {
    "* rc lowpass"
    ".include parts/rc.inc"
    ".param cval=1n"
    ".control"
    ".include parts/measure.inc"
    ".endc"
    ".end"
} \n]\n
writeFile missing.sp "* missing include\n.include parts/absent.inc\n.end\n"
writeFile unmet.sp [join {
    "* unmet measure"
    ".include parts/rc.inc"
    ".param cval=159.15p"
    ".control"
    "ac dec 10 1k 100meg"
    "meas ac deep when vdb(out)=-300 fall=1"
    ".endc"
    ".end"
} \n]\n

# Run the script in its own process
proc runDeck {arguments} {
    variable scratch
    variable deckScript
    puts "running deck.tcl on [file tail [lindex $arguments 0]] at [lindex $arguments 1]"
    set errorPath [file join $scratch stderr.txt]
    set status [catch {
        exec [info nameofexecutable] $deckScript {*}$arguments 2> $errorPath
    } output]
    set channel [open $errorPath r]
    set errors [read $channel]
    close $channel
    dict create status $status output $output errors $errors
}

# Summarize a run that must fail
proc failure {result pattern} {
    list [expr {[dict get $result status] != 0}] \
        [regexp -- $pattern [dict get $result errors]]
}

# Check a known answer
test deck-1.1 {corner of the lowpass is 1 MHz within 1 %} -body {
    set result [runDeck [list [file join $scratch rc.sp] tt [file join $scratch out] cval=159.15p]]
    if {[dict get $result status] != 0} {
        error "deck.tcl failed: [dict get $result errors]"
    }
    if {![regexp -line {^f3db = (\S+)$} [dict get $result output] -> frequency]} {
        error "no f3db in \"[dict get $result output]\""
    }
    expr {abs($frequency / 1e6 - 1) < 0.01}
} -result 1

test deck-1.2 {run deck holds the corner and the parameter} -body {
    set channel [open [file join $scratch out run.sp] r]
    set text [read $channel]
    close $channel
    list [regexp -line {^\* rc lowpass$} [lindex [split $text \n] 0]] \
        [regexp -line {cornerMOSlv\.lib mos_tt$} $text] \
        [regexp -line {^\.temp 27$} $text] \
        [regexp -line {^\.param vdd=3\.3$} $text] \
        [regexp {\.param cval=159\.15p\n\.end} $text] \
        [regexp -line {^\s*\.include} $text]
} -result {1 1 1 1 1 0}

test deck-1.3 {slow hot corner takes its models and temperature} -body {
    set result [runDeck [list [file join $scratch rc.sp] ss_hot [file join $scratch hot]]]
    if {[dict get $result status] != 0} {
        error "deck.tcl failed: [dict get $result errors]"
    }
    set channel [open [file join $scratch hot run.sp] r]
    set text [read $channel]
    close $channel
    list [regexp -line {cornerMOShv\.lib mos_ss$} $text] \
        [regexp -line {cornerRES\.lib res_wcs$} $text] \
        [regexp -line {cornerDIO\.lib dio_ss$} $text] \
        [regexp -line {^\.temp 125$} $text] \
        [regexp -line {^\.param vdd=3\.0$} $text]
} -result {1 1 1 1 1}

# Check rejected runs
test deck-2.1 {unknown corner} -body {
    failure [runDeck [list [file join $scratch rc.sp] nokit_corner [file join $scratch out]]] \
        {unknown corner}
} -result {1 1}

test deck-2.2 {missing include} -body {
    failure [runDeck [list [file join $scratch missing.sp] tt [file join $scratch out]]] \
        {include not found: parts/absent.inc}
} -result {1 1}

test deck-2.3 {error line in the log} -body {
    failure [runDeck [list [file join $scratch unmet.sp] tt [file join $scratch out]]] \
        {ngspice reported errors}
} -result {1 1}

# Remove the scratch folder
file delete -force $scratch

cleanupTests
}
