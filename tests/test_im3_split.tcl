# IM3 split tests

package require tcltest 2.5

namespace eval ::splittest {
namespace import ::tcltest::*

variable root [file dirname [file dirname [file normalize [info script]]]]
variable splitScript [file join $root benches review im3_split.tcl]
variable scratch [file join [expr {
    [info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"
}] im3-split-test-[pid]-[clock clicks]]
variable runs 0

# Build a record on a 1 ns grid from 0 to stopTime
# Each component is {frequency amplitude phase}.
proc makeRecord {components {stopTime 2.5e-6}} {
    set twoPi [expr {2.0 * acos(-1)}]
    set lines {}
    for {set k 0} {$k <= round($stopTime / 1e-9)} {incr k} {
        set time [expr {$k * 1e-9}]
        set value 0.0
        foreach component $components {
            lassign $component frequency amplitude phase
            set value [expr {$value + $amplitude * sin($twoPi * $frequency * $time + $phase)}]
        }
        lappend lines [format " %.8e  %.8e" $time $value]
    }
    return $lines
}

proc writeFile {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc belowTone {tone dbc} {
    expr {$tone * pow(10.0, $dbc / 20.0)}
}

# Write a node record and its tone settings
# The tones are given in volts of amplitude, the products in dBc of the
# smaller tone.
proc writeNode {folder name tone1 tone2 lowDbc highDbc} {
    set reference [expr {min($tone1, $tone2)}]
    writeFile [file join $folder $name.txt] [makeRecord [list \
        [list 5e6 $tone1 0.3] [list 5.5e6 $tone2 1.1] \
        [list 4.5e6 [belowTone $reference $lowDbc] 2.0] \
        [list 6e6 [belowTone $reference $highDbc] -0.7] \
        [list 10.5e6 [belowTone $reference -60] 0.4]]]
    writeFile [file join $folder ${name}_tones.txt] [list \
        "f1 = 5e6" "f2 = 5.5e6" "start = 0.5e-6" "stop = 2.5e-6" \
        "tone1_mvpp = [expr {2000 * $tone1}]" "tone2_mvpp = [expr {2000 * $tone2}]" \
        "tolerance_pct = 2"]
}

# Make a channel run with its Gilbert run
# The output tones are 75 mV (the second 60 mV when smallSecond is set),
# the output products -40 and -36 dBc, the preamp's -70 and -66 dBc with
# a filter shape of +1 and -2 dB, and the Gilbert currents -60 and -56 dBc
# at the output through 2 kohm and 500 ohm.
proc makeRun {{changes {}}} {
    variable scratch
    variable runs
    set options [dict merge {smallSecond 0 dropLog {} gilbertStop 2.5e-6 noGilbert 0} $changes]
    set folder [file join $scratch run[incr runs]]
    set tone2 [expr {[dict get $options smallSecond] ? 0.060 : 0.075}]
    set reference [expr {min(0.075, $tone2)}]
    writeNode $folder out 0.075 $tone2 -40 -36
    writeNode $folder pre 0.080 0.080 -70 -66
    writeNode $folder node1 0.050 0.055 -45 -41
    writeNode $folder node2 0.090 0.092 -47 -43
    set log {}
    foreach {name value} {
        split_code 0 shape_low_db 1.0 shape_high_db -2.0 shape_sum_db -3.0
        shape_difference_db 0.1 zout_low_ohm 2000 zout_high_ohm 500 zout_sum_ohm 800
        zout_difference_ohm 3000 zout_tone1_ohm 1500 zout_tone2_ohm 1400
    } {
        if {$name ni [dict get $options dropLog]} {
            lappend log "$name = $value"
        }
    }
    writeFile [file join $folder run.log] $log
    if {![dict get $options noGilbert]} {
        writeFile [file join $folder gilbert gil_current.txt] [makeRecord [list \
            [list 4.5e6 [expr {[belowTone $reference -60] / 2000}] 0.2] \
            [list 6e6 [expr {[belowTone $reference -56] / 500}] 1.3]] [dict get $options gilbertStop]]
    }
    return $folder
}

proc runSplit {folder} {
    variable splitScript
    set status [catch {exec tclsh $splitScript $folder} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    list $status $figures $output
}

# The gmcells' part in phase, by hand
proc rest {total preamp gilbert} {
    expr {20 * log10(pow(10, $total / 20.0) - pow(10, $preamp / 20.0) - pow(10, $gilbert / 20.0))}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test split-known {each term from known products, impedances and shapes} -body {
    lassign [runSplit [makeRun]] status figures
    list $status \
        [near [dict get $figures preamp_low_dbc] -69 0.1] \
        [near [dict get $figures preamp_high_dbc] -68 0.1] \
        [near [dict get $figures gilbert_low_dbc] -60 0.1] \
        [near [dict get $figures gilbert_high_dbc] -56 0.1] \
        [near [dict get $figures gmcells_low_dbc] [rest -40 -69 -60] 0.1] \
        [near [dict get $figures gmcells_high_dbc] [rest -36 -68 -56] 0.1] \
        [near [dict get $figures total_high_dbc] -36 0.1]
} -result {0 1 1 1 1 1 1 1}

test split-smaller-second {the Gilbert terms are taken against the smaller output tone} -body {
    lassign [runSplit [makeRun {smallSecond 1}]] status figures
    list $status \
        [near [dict get $figures gilbert_low_dbc] -60 0.1] \
        [near [dict get $figures gilbert_high_dbc] -56 0.1]
} -result {0 1 1}

test split-no-gilbert {a missing Gilbert record fails} -body {
    lassign [runSplit [makeRun {noGilbert 1}]] status figures output
    list $status [string match {*gil_current.txt*} $output] [dict exists $figures gilbert_low_dbc]
} -result {1 1 0}

test split-short-gilbert {a Gilbert record that ends before the window fails} -body {
    lassign [runSplit [makeRun {gilbertStop 2e-6}]] status figures output
    list $status [string match {*not over the window*} $output]
} -result {1 1}

test split-no-impedance {a channel log without an output impedance fails} -body {
    lassign [runSplit [makeRun {dropLog zout_high_ohm}]] status figures output
    list $status [string match {*no zout_high_ohm*} $output]
} -result {1 1}

test split-no-run {a folder without a channel run fails} -body {
    set folder [file join $scratch empty]
    file mkdir $folder
    lassign [runSplit $folder] status figures output
    list $status [string match {*no channel run*} $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
}
namespace delete ::splittest
