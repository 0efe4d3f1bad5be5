# IM3 post-processing tests

package require tcltest 2.5

namespace eval ::im3test {
namespace import ::tcltest::*

variable root [file dirname [file dirname [file normalize [info script]]]]
variable im3Script [file join $root benches im3.tcl]

# Make a scratch folder
# Run on its own, tcltest keeps temporary files in the working
# directory, which is the work tree, so records go to the system
# temp area instead.
variable scratch [file join [expr {
    [info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"
}] im3-test-[pid]-[clock clicks]]
file mkdir $scratch

# Build a record on a random time grid
# Each component is {frequency amplitude phase}; steps are drawn
# between 0.2 and 1 ns and the last point lands exactly on stopTime.
proc makeRecord {components {offset 0.0} {stopTime 2.5e-6}} {
    expr {srand(7)}
    set twoPi [expr {2.0 * acos(-1)}]
    set lines {}
    set time 0.0
    while 1 {
        set value $offset
        foreach component $components {
            lassign $component frequency amplitude phase
            set value [expr {$value + $amplitude * sin($twoPi * $frequency * $time + $phase)}]
        }
        lappend lines [format " %.8e  %.8e " $time $value]
        if {$time >= $stopTime} {
            break
        }
        set time [expr {min($time + 0.2e-9 + 0.8e-9 * rand(), $stopTime)}]
    }
    return $lines
}

proc writeFile {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Write the deck's tone settings
# The defaults are those of the im3 bench; changes come as a dict.
proc toneLines {{changes {}}} {
    set settings [dict merge {
        f1 5e6 f2 5.5e6 start 0.5e-6 stop 2.5e-6
        tone1_mvpp 150 tone2_mvpp 150 tolerance_pct 2
    } $changes]
    set lines {}
    dict for {name value} $settings {
        lappend lines "$name = $value"
    }
    return $lines
}

# Write a record NAME.txt and its settings NAME_tones.txt
proc writeLines {name lines {changes {}}} {
    variable scratch
    set path [writeFile [file join $scratch $name] $lines]
    writeFile [file join $scratch [file rootname $name]_tones.txt] [toneLines $changes]
    return $path
}

# Convert dBc to volts
proc belowTone {tone dbc} {
    expr {$tone * pow(10.0, $dbc / 20.0)}
}

proc twoToneRecord {tone1 tone2 lowDbc highDbc {stopTime 2.5e-6} {f1 5e6} {f2 5.5e6}} {
    makeRecord [list \
        [list $f1 $tone1 0.3] \
        [list $f2 $tone2 1.1] \
        [list 4.5e6 [belowTone 0.075 $lowDbc] 2.0] \
        [list 6e6 [belowTone 0.075 $highDbc] -0.7] \
        [list 20e6 0.02 0.5]] 0.013 $stopTime
}

# Run the script in its own process
# Settings are passed as a dict of environment variables; any IM3_ or
# SIGNOFF_DIR values from the caller are hidden for the run.
proc runIm3 {arguments {settings {}}} {
    variable scratch
    variable im3Script
    set names {IM3_SPECTRUM SIGNOFF_DIR}
    set saved {}
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    dict for {name value} $settings {
        set ::env($name) $value
    }
    set errorPath [file join $scratch stderr.txt]
    set status [catch {
        exec [info nameofexecutable] $im3Script {*}$arguments 2> $errorPath
    } output]
    foreach name $names {
        unset -nocomplain ::env($name)
    }
    dict for {name value} $saved {
        set ::env($name) $value
    }
    set channel [open $errorPath r]
    set errors [read $channel]
    close $channel
    dict create status $status output $output errors $errors
}

# Parse name = number lines
proc figures {result} {
    if {[dict get $result status] != 0} {
        error "im3.tcl failed: [dict get $result errors][dict get $result output]"
    }
    set values {}
    foreach line [split [dict get $result output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unexpected output line: \"$line\""
        }
        dict set values $name $value
    }
    return $values
}

# Compare figures against targets
# Returns the list of misses, so an empty result means every figure
# is within its tolerance.
proc misses {values expected} {
    set found {}
    foreach {name target tolerance} $expected {
        if {![dict exists $values $name]} {
            lappend found "$name missing"
        } elseif {abs([dict get $values $name] - $target) > $tolerance} {
            lappend found "$name = [dict get $values $name], expected $target +/- $tolerance"
        }
    }
    return $found
}

# Summarize a run that must fail
# With a pattern, the fourth item says whether the message matches it.
proc failure {result {pattern ""}} {
    set summary [list [expr {[dict get $result status] != 0}] \
        [string match im3.tcl:* [dict get $result errors]] \
        [regexp -line {^im3_dbc} [dict get $result output]]]
    if {$pattern ne ""} {
        lappend summary [string match $pattern [dict get $result errors]]
    }
    return $summary
}

# Check measured figures
test im3-1.1 {low IM3 worse than high on a non-uniform grid} -body {
    set path [writeLines low.txt [twoToneRecord 0.075 0.075 -40 -46]]
    misses [figures [runIm3 [list $path]]] {
        im3_dbc -40 0.3
        tone1_mvpp 150 1
        tone2_mvpp 150 1
        im3_low_dbc -40 0.3
        im3_high_dbc -46 0.3
    }
} -result {}

test im3-1.1s {the spectrum holds the tones at 0 dBc and the products at their levels} -body {
    variable scratch
    set path [writeLines spectrum_in.txt [twoToneRecord 0.075 0.075 -40 -46]]
    set out [file join $scratch spectrum.txt]
    runIm3 [list $path] [list IM3_SPECTRUM $out]
    set channel [open $out r]
    set levels {}
    foreach line [split [string trim [read $channel]] \n] {
        dict set levels [expr {round([lindex $line 0] / 5e5)}] [lindex $line 1]
    }
    close $channel
    list [dict size $levels] \
        [expr {abs([dict get $levels 10]) < 0.1}] [expr {abs([dict get $levels 11]) < 0.1}] \
        [expr {abs([dict get $levels 9] + 40) < 0.3}] [expr {abs([dict get $levels 12] + 46) < 0.3}] \
        [expr {[dict get $levels 20] < -60}]
} -result {44 1 1 1 1 1}

test im3-1.2 {high IM3 worse than low} -body {
    set path [writeLines high.txt [twoToneRecord 0.075 0.075 -46 -40]]
    misses [figures [runIm3 [list $path]]] {
        im3_dbc -40 0.3
        im3_low_dbc -46 0.3
        im3_high_dbc -40 0.3
    }
} -result {}

test im3-1.3 {dBc is taken against the smaller tone} -body {
    set path [writeLines unequal.txt [twoToneRecord 0.075 0.0375 -40 -46] {tone2_mvpp 75}]
    misses [figures [runIm3 [list $path]]] {
        tone1_mvpp 150 1
        tone2_mvpp 75 1
        im3_low_dbc -34 0.3
        im3_high_dbc -40 0.3
        im3_dbc -34 0.3
    }
} -result {}

test im3-1.3t {dBc is taken against tone 1 when it is the smaller} -body {
    set path [writeLines smaller1.txt [twoToneRecord 0.0375 0.075 -46 -40] {tone1_mvpp 75}]
    misses [figures [runIm3 [list $path]]] {
        tone1_mvpp 75 1
        tone2_mvpp 150 1
        im3_low_dbc -39.98 0.3
        im3_high_dbc -33.98 0.3
        im3_dbc -33.98 0.3
    }
} -result {}

test im3-1.3s {sum and difference products against the smaller tone} -body {
    set path [writeLines second.txt [makeRecord [list \
        [list 5e6 0.075 0.3] [list 5.5e6 0.0375 1.1] \
        [list 4.5e6 [belowTone 0.0375 -44] 2.0] [list 6e6 [belowTone 0.0375 -41] -0.7] \
        [list 10.5e6 [belowTone 0.0375 -42] 0.9] [list 0.5e6 [belowTone 0.0375 -47] 1.7]] 0.013] \
        {tone2_mvpp 75}]
    misses [figures [runIm3 [list $path]]] {
        im2_sum_dbc -42 0.3
        im2_difference_dbc -47 0.3
        im3_low_dbc -44 0.3
        im3_high_dbc -41 0.3
        im3_dbc -41 0.3
    }
} -result {}

test im3-1.3l {a tone 1.5 % low is within the 2 % tolerance} -body {
    set path [writeLines low15.txt [twoToneRecord [expr {0.985 * 0.075}] 0.075 -40 -46]]
    misses [figures [runIm3 [list $path]]] {tone1_mvpp 147.75 0.5 im3_dbc -39.87 0.3}
} -result {}

test im3-1.4 {figures come in a fixed order with im3_dbc last} -body {
    set path [writeLines order.txt [twoToneRecord 0.075 0.075 -40 -46]]
    dict keys [figures [runIm3 [list $path]]]
} -result {tone1_mvpp tone2_mvpp im2_sum_dbc im2_difference_dbc im3_low_dbc im3_high_dbc im3_dbc}

test im3-1.5 {default record is im3.txt under SIGNOFF_DIR} -body {
    set folder [file join $scratch signoff]
    file mkdir $folder
    writeFile [file join $folder im3.txt] [twoToneRecord 0.075 0.075 -40 -46]
    writeFile [file join $folder im3_tones.txt] [toneLines]
    misses [figures [runIm3 {} [list SIGNOFF_DIR $folder]]] {im3_dbc -40 0.3}
} -result {}

# Check rejected inputs
test im3-2.1 {missing file} -body {
    failure [runIm3 [list [file join $scratch absent.txt]]]
} -result {1 1 0}

test im3-2.2 {empty file} -body {
    set path [file join $scratch empty.txt]
    close [open $path w]
    failure [runIm3 [list $path]]
} -result {1 1 0}

test im3-2.3 {text line in the middle of the record} -body {
    set lines [twoToneRecord 0.075 0.075 -40 -46]
    set middle [expr {[llength $lines] / 2}]
    set path [writeLines garbled.txt [linsert $lines $middle "step 2 of 3 done"]]
    failure [runIm3 [list $path]]
} -result {1 1 0}

test im3-2.4 {vector name header is rejected} -body {
    set lines [twoToneRecord 0.075 0.075 -40 -46]
    set path [writeLines header.txt [linsert $lines 0 " time            v(outp)-v(outn) "]]
    failure [runIm3 [list $path]]
} -result {1 1 0}

test im3-2.5 {record ends before the window} -body {
    set path [writeLines short.txt [twoToneRecord 0.075 0.075 -40 -46 2e-6]]
    failure [runIm3 [list $path]]
} -result {1 1 0}

test im3-2.6 {a 1.5 us window puts the tones off-bin} -body {
    set path [writeLines partial.txt [twoToneRecord 0.075 0.075 -40 -46] {stop 2e-6}]
    failure [runIm3 [list $path]] {*not on a bin*}
} -result {1 1 0 1}

test im3-2.7 {time going backwards} -body {
    set lines [twoToneRecord 0.075 0.075 -40 -46]
    set middle [expr {[llength $lines] / 2}]
    set swapped [lreplace $lines $middle [expr {$middle + 1}] \
        [lindex $lines [expr {$middle + 1}]] [lindex $lines $middle]]
    set path [writeLines backwards.txt $swapped]
    failure [runIm3 [list $path]]
} -result {1 1 0}

test im3-2.8 {record without the tones} -body {
    set path [writeLines silent.txt [makeRecord {} 0.013]]
    failure [runIm3 [list $path]]
} -result {1 1 0}

test im3-3.1 {tone 1 5 % low} -body {
    set path [writeLines tone1low.txt [twoToneRecord [expr {0.95 * 0.075}] 0.075 -40 -46]]
    failure [runIm3 [list $path]] {*5e+06 Hz is 142.5 mVpp, -* % from 150 mVpp*}
} -result {1 1 0 1}

test im3-3.2 {tone 2 5 % low} -body {
    set path [writeLines tone2low.txt [twoToneRecord 0.075 [expr {0.95 * 0.075}] -40 -46]]
    failure [runIm3 [list $path]] {*5.5e+06 Hz is 142.5 mVpp*}
} -result {1 1 0 1}

test im3-3.3 {tone 2 5 % high} -body {
    set path [writeLines tone2high.txt [twoToneRecord 0.075 [expr {1.05 * 0.075}] -40 -46]]
    failure [runIm3 [list $path]] {*5.5e+06 Hz is 157.5 mVpp, +* % from 150 mVpp*}
} -result {1 1 0 1}

test im3-3.4 {15 mVpp tones with products at -60 dBc} -body {
    set path [writeLines small.txt [twoToneRecord 0.0075 0.0075 -80 -80]]
    failure [runIm3 [list $path]] {*tone at 5e+06 Hz is*15*mVpp*}
} -result {1 1 0 1}

test im3-3.5 {tones off-bin at 5.1 and 5.6 MHz, set so in the deck} -body {
    set path [writeLines offbin.txt [twoToneRecord 0.075 0.075 -40 -46 2.5e-6 5.1e6 5.6e6] \
        {f1 5.1e6 f2 5.6e6}]
    failure [runIm3 [list $path]] {*5.1e+06 Hz is not on a bin: 10.2000 cycles*}
} -result {1 1 0 1}

test im3-3.6 {tones at 5.1 and 5.6 MHz where the deck says 5 and 5.5 MHz} -body {
    set path [writeLines offbin_record.txt [twoToneRecord 0.075 0.075 -40 -46 2.5e-6 5.1e6 5.6e6]]
    failure [runIm3 [list $path]] {*5e+06 Hz is*% from 150 mVpp*}
} -result {1 1 0 1}

test im3-3.7 {tone 2 missing} -body {
    set path [writeLines notwo.txt [makeRecord [list [list 5e6 0.075 0.3] \
        [list 4.5e6 [belowTone 0.075 -40] 2.0]] 0.013]]
    failure [runIm3 [list $path]] {*5.5e+06 Hz is missing*}
} -result {1 1 0 1}

test im3-3.7f {tone 2 at 10 mVpp, under a tenth of its level, is missing} -body {
    set path [writeLines faint.txt [twoToneRecord 0.075 0.005 -40 -46]]
    failure [runIm3 [list $path]] {*5.5e+06 Hz is missing: 10*mVpp against 150 mVpp*}
} -result {1 1 0 1}

test im3-3.8 {tone 1 missing, tone 2 alone} -body {
    set path [writeLines noone.txt [makeRecord [list [list 5.5e6 0.075 1.1]] 0.013]]
    failure [runIm3 [list $path]] {*5e+06 Hz is missing*}
} -result {1 1 0 1}

test im3-3.9 {no settings beside the record} -body {
    set path [writeFile [file join $scratch lonely.txt] [twoToneRecord 0.075 0.075 -40 -46]]
    failure [runIm3 [list $path]] {*no tone settings*}
} -result {1 1 0 1}

test im3-3.10 {settings without tone 2's level} -body {
    set path [writeLines nolevel.txt [twoToneRecord 0.075 0.075 -40 -46]]
    set tones [file join $scratch nolevel_tones.txt]
    writeFile $tones [lsearch -all -inline -not [toneLines] tone2_mvpp*]
    failure [runIm3 [list $path]] {*holds no tone2_mvpp*}
} -result {1 1 0 1}

test im3-3.11 {garbled setting} -body {
    set path [writeLines garbledtones.txt [twoToneRecord 0.075 0.075 -40 -46] {f1 5meg}]
    failure [runIm3 [list $path]] {*f1 is not a finite number*}
} -result {1 1 0 1}

test im3-3.12 {settings given as the second argument} -body {
    set path [writeLines named.txt [twoToneRecord 0.075 0.075 -40 -46]]
    set tones [writeFile [file join $scratch other_settings.txt] [toneLines {f1 5.1e6 f2 5.6e6}]]
    failure [runIm3 [list $path $tones]] {*not on a bin*}
} -result {1 1 0 1}

# Remove the scratch folder
file delete -force $scratch

cleanupTests
}
