# Two-tone IM3 figures

proc fail {message} {
    puts stderr "im3.tcl: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] tone.tcl]

proc isFinite {value} {
    expr {[string is double -strict $value] && $value == $value
        && abs($value) <= 1.7976931348623157e308}
}

# Pick the record and its tone settings
# The deck that ran the two tones writes their settings beside the record,
# as NAME_tones.txt for a record NAME.txt, so the frequencies, the window
# and the levels are typed once, in the deck.
if {[llength $argv] > 2} {
    fail "usage: tclsh im3.tcl ?RECORD? ?SETTINGS?"
}
if {[llength $argv] >= 1} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set path [file join $env(SIGNOFF_DIR) im3.txt]
} else {
    set path im3.txt
}
if {[llength $argv] == 2} {
    set settingsPath [lindex $argv 1]
} else {
    set settingsPath [file join [file dirname $path] [file rootname [file tail $path]]_tones.txt]
}

# Read the tone settings
# Only decimal forms are accepted here, because Tcl would also take
# hexadecimal, "nan" and "inf" as doubles.
set numberPattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
set settingNames {f1 f2 start stop tone1_mvpp tone2_mvpp tolerance_pct}
if {![file isfile $settingsPath]} {
    fail "no tone settings: $settingsPath"
}
if {[catch {
    set channel [open $settingsPath r]
    set text [read $channel]
    close $channel
} message]} {
    fail "cannot read $settingsPath: $message"
}
set settings {}
set lineNumber 0
foreach line [split $text \n] {
    incr lineNumber
    if {[string trim $line] eq ""} {
        continue
    }
    if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
        fail "$settingsPath:$lineNumber: expected NAME = NUMBER, got \"[string trim $line]\""
    }
    if {$name ni $settingNames} {
        fail "$settingsPath:$lineNumber: unknown setting \"$name\""
    }
    if {[dict exists $settings $name]} {
        fail "$settingsPath:$lineNumber: $name is set twice"
    }
    if {![regexp $numberPattern $value] || ![isFinite $value]} {
        fail "$settingsPath:$lineNumber: $name is not a finite number: \"$value\""
    }
    dict set settings $name [expr {double($value)}]
}
foreach name $settingNames {
    if {![dict exists $settings $name]} {
        fail "$settingsPath holds no $name"
    }
}
dict with settings {}
set points 8192

# Check the settings
if {$f1 <= 0 || $f2 <= 0 || $f1 == $f2} {
    fail "tones must be positive and distinct: f1 = $f1, f2 = $f2"
}
if {2 * min($f1, $f2) <= max($f1, $f2)} {
    fail "the lower product 2 f1 - f2 falls at or below 0 Hz: f1 = $f1, f2 = $f2"
}
if {$stop <= $start} {
    fail "stop ($stop s) must be after start ($start s)"
}
if {$tone1_mvpp <= 0 || $tone2_mvpp <= 0} {
    fail "tone levels must be positive: $tone1_mvpp and $tone2_mvpp mVpp"
}
if {$tolerance_pct <= 0 || $tolerance_pct >= 100} {
    fail "tolerance_pct must lie between 0 and 100, not $tolerance_pct"
}

# Check that each tone lies on a bin
# A tone between bins leaks into its neighbours, which then read as
# products, so every tone must fill a whole number of cycles.
set span [expr {$stop - $start}]
foreach frequency [list $f1 $f2] {
    set cycles [expr {$frequency * $span}]
    if {abs($cycles - round($cycles)) > 1e-6 * max(1.0, $cycles)} {
        fail [format "tone at %g Hz is not on a bin: %.4f cycles in the %g s window" \
            $frequency $cycles $span]
    }
}

# Load the record
if {![file exists $path]} {
    fail "no such file: $path"
}
if {![file isfile $path]} {
    fail "not a regular file: $path"
}
if {[catch {
    set channel [open $path r]
    set text [read $channel]
    close $channel
} message]} {
    fail "cannot read $path: $message"
}

# Parse time and voltage columns
set times {}
set values {}
set lineNumber 0
foreach line [split $text \n] {
    incr lineNumber
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0} {
        continue
    }
    if {[llength $fields] != 2} {
        fail "$path:$lineNumber: expected two numbers, got \"[string trim $line]\""
    }
    foreach field $fields {
        if {![regexp $numberPattern $field] || ![isFinite $field]} {
            fail "$path:$lineNumber: not a finite number: \"$field\""
        }
    }
    lassign $fields time value
    set time [expr {double($time)}]
    if {[llength $times] > 0 && $time <= [lindex $times end]} {
        fail "$path:$lineNumber: time $time does not increase"
    }
    lappend times $time
    lappend values [expr {double($value)}]
}
if {[llength $times] == 0} {
    fail "empty record: $path"
}

# Check the window coverage
set first [lindex $times 0]
set last [lindex $times end]
if {$first > $start || $last < $stop} {
    fail [format "record spans %g to %g s, window is %g to %g s" \
        $first $last $start $stop]
}
set inWindow 0
foreach time $times {
    if {$time >= $start && $time <= $stop} {
        incr inWindow
    }
}
if {$inWindow < 100} {
    fail "only $inWindow points in the window, need at least 100"
}

# Resample onto a uniform grid and measure each component
set uniform [resample $times $values $start $span $points]
set tone1 [amplitude $uniform $f1 $span]
set tone2 [amplitude $uniform $f2 $span]
set low [amplitude $uniform [expr {2 * $f1 - $f2}] $span]
set high [amplitude $uniform [expr {2 * $f2 - $f1}] $span]
set sum [amplitude $uniform [expr {$f1 + $f2}] $span]
set difference [amplitude $uniform [expr {abs($f2 - $f1)}] $span]

# Reject a missing tone
# A tone under a tenth of its level means the deck's sources or sizing
# failed, so it is named as missing rather than as a level error.
foreach {frequency tone target} [list $f1 $tone1 $tone1_mvpp $f2 $tone2 $tone2_mvpp] {
    if {2000.0 * $tone < 0.1 * $target} {
        fail [format "tone at %g Hz is missing: %.4g mVpp against %g mVpp" \
            $frequency [expr {2000.0 * $tone}] $target]
    }
}

# Check each tone's level
foreach {frequency tone target} [list $f1 $tone1 $tone1_mvpp $f2 $tone2 $tone2_mvpp] {
    set error [expr {100.0 * (2000.0 * $tone / $target - 1.0)}]
    if {abs($error) > $tolerance_pct} {
        fail [format "tone at %g Hz is %.4g mVpp, %+.2f %% from %g mVpp (at most %g %%)" \
            $frequency [expr {2000.0 * $tone}] $error $target $tolerance_pct]
    }
}

# Report the figures
# Every product is taken against the smaller tone.
set reference [expr {min($tone1, $tone2)}]
proc dbc {level} {
    expr {20.0 * log10(max($level, 1e-12 * $::reference) / $::reference)}
}
set lowDbc [dbc $low]
set highDbc [dbc $high]
puts [format "tone1_mvpp = %.6g" [expr {2000.0 * $tone1}]]
puts [format "tone2_mvpp = %.6g" [expr {2000.0 * $tone2}]]
puts [format "im2_sum_dbc = %.6g" [dbc $sum]]
puts [format "im2_difference_dbc = %.6g" [dbc $difference]]
puts [format "im3_low_dbc = %.6g" $lowDbc]
puts [format "im3_high_dbc = %.6g" $highDbc]
puts [format "im3_dbc = %.6g" [expr {max($lowDbc, $highDbc)}]]

# Write the spectrum when asked
# With IM3_SPECTRUM naming a file, every multiple of 1/window up to four
# times the upper tone goes there as "frequency dBc", against the smaller
# tone, for the datasheet's plot.
if {[info exists env(IM3_SPECTRUM)] && $env(IM3_SPECTRUM) ne ""} {
    set lines {}
    set top [expr {4.0 * max($f1, $f2)}]
    for {set k 1} {$k / $span <= $top} {incr k} {
        set frequency [expr {$k / $span}]
        set level [expr {max([amplitude $uniform $frequency $span], 1e-12 * $reference)}]
        lappend lines [format "%.6g %.3f" $frequency [expr {20.0 * log10($level / $reference)}]]
    }
    if {[catch {
        set channel [open $env(IM3_SPECTRUM) w]
        puts $channel [join $lines \n]
        close $channel
    } message]} {
        fail "cannot write the spectrum: $message"
    }
}
