# Two-tone IM3 figures

proc fail {message} {
    puts stderr "im3.tcl: $message"
    exit 1
}

proc isFinite {value} {
    expr {[string is double -strict $value] && $value == $value
        && abs($value) <= 1.7976931348623157e308}
}

proc parameter {name default} {
    if {![info exists ::env($name)]} {
        return $default
    }
    set value [string trim $::env($name)]
    if {![isFinite $value]} {
        fail "$name is not a finite number: \"$::env($name)\""
    }
    return [expr {double($value)}]
}

# Pick the record
if {[llength $argv] > 1} {
    fail "usage: tclsh im3.tcl ?FILE?"
}
if {[llength $argv] == 1} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set path [file join $env(SIGNOFF_DIR) im3.txt]
} else {
    set path im3.txt
}

# Read the settings
set f1 [parameter IM3_F1 5e6]
set f2 [parameter IM3_F2 5.5e6]
set start [parameter IM3_START 0.5e-6]
set stop [parameter IM3_STOP 2.5e-6]
set points 8192

if {$f1 <= 0 || $f2 <= 0 || $f1 == $f2} {
    fail "tones must be positive and distinct: IM3_F1=$f1 IM3_F2=$f2"
}
if {$stop <= $start} {
    fail "IM3_STOP ($stop) must be after IM3_START ($start)"
}

# Check the window against the beat period
set span [expr {$stop - $start}]
set beats [expr {$span * abs($f2 - $f1)}]
set wholeBeats [expr {round($beats)}]
if {$wholeBeats < 1 || abs($beats - $wholeBeats) > 1e-9 * $wholeBeats} {
    fail [format "window %g s is not a whole number of %g s beat periods" \
        $span [expr {1.0 / abs($f2 - $f1)}]]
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
# Only decimal forms are accepted here, because Tcl would also take
# hexadecimal, "nan" and "inf" as doubles.
set numberPattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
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

# Resample onto a uniform grid
set uniform {}
set peak 0.0
set index 0
set count [llength $times]
for {set k 0} {$k < $points} {incr k} {
    set time [expr {$start + $k * $span / $points}]
    while {$index < $count - 2 && [lindex $times [expr {$index + 1}]] <= $time} {
        incr index
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    set sample [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    lappend uniform $sample
    set peak [expr {max($peak, abs($sample))}]
}

# Measure each component
proc amplitude {samples frequency span} {
    set points [llength $samples]
    set step [expr {2.0 * acos(-1) * $frequency * $span / $points}]
    set real 0.0
    set imaginary 0.0
    set k 0
    foreach sample $samples {
        set angle [expr {$step * $k}]
        set real [expr {$real + $sample * cos($angle)}]
        set imaginary [expr {$imaginary - $sample * sin($angle)}]
        incr k
    }
    expr {2.0 * hypot($real, $imaginary) / $points}
}

set tone1 [amplitude $uniform $f1 $span]
set tone2 [amplitude $uniform $f2 $span]
set low [amplitude $uniform [expr {2 * $f1 - $f2}] $span]
set high [amplitude $uniform [expr {2 * $f2 - $f1}] $span]

# Reject a missing tone
# A record without the tone still leaves rounding residue in its bin,
# so anything below 1e-9 of the record peak counts as zero.
foreach {frequency tone} [list $f1 $tone1 $f2 $tone2] {
    if {$tone <= 1e-9 * $peak} {
        fail [format "tone at %g Hz has zero amplitude" $frequency]
    }
}

# Report the figures
set reference [expr {min($tone1, $tone2)}]
set lowDbc [expr {20.0 * log10($low / $reference)}]
set highDbc [expr {20.0 * log10($high / $reference)}]
puts [format "tone1_mvpp = %.6g" [expr {2000.0 * $tone1}]]
puts [format "tone2_mvpp = %.6g" [expr {2000.0 * $tone2}]]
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
