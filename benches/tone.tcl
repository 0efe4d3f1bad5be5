# Tone amplitudes from a transient record
#
# Shared by im3.tcl and review/im3_split.tcl. A record is resampled by
# linear interpolation onto a uniform grid over a window that holds a whole
# number of cycles of every component taken, and each component is read by
# a single-bin DFT, so a component off the grid's bins leaks.

# Resample TIMES/VALUES onto POINTS uniform samples from START over SPAN
proc resample {times values start span points} {
    set uniform {}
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
        lappend uniform [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }
    return $uniform
}

# Peak amplitude of the component at FREQUENCY in uniform SAMPLES over SPAN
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
