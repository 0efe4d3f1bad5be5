# Extracted core reducer

package require Tcl 8.6

proc fail {message} {
    puts stderr "reduce.tcl: $message"
    exit 1
}

# Read a SPICE number with its scale letter
proc value {text} {
    if {![regexp -nocase {^([-+0-9.e]+)([a-z]*)$} $text -> mantissa unit]} {
        fail "not a number: $text"
    }
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set unit [string tolower $unit]
    if {$unit eq ""} { return [expr {double($mantissa)}] }
    foreach {letters scale} $scales {
        if {[string match $letters* $unit]} { return [expr {$mantissa * $scale}] }
    }
    fail "unknown scale in $text"
}

if {[llength $argv] != 3} {
    fail "usage: tclsh reduce.tcl EXTRACTED OUTPUT THRESHOLD_F"
}
lassign $argv inPath outPath threshold
if {[catch {open $inPath r} channel]} {
    fail "cannot read $inPath"
}
set lines [split [read $channel] \n]
close $channel
if {[lsearch -regexp $lines {^\+}] >= 0} {
    fail "$inPath has continuation lines, which this reader does not take"
}

# Merge parallel fingers
# Magic extracts every finger as a device of its own. Fingers on the same four
# nets with the same length become one device of their summed width and
# areas, so ngspice evaluates the model once for them.
set kept {}
set devices [dict create]
set fingers 0
set small 0
set ground AVSS
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] >= 7 && [regexp -nocase {^x} [lindex $words 0]] && [regexp {^sg13_hv_[np]mos$} [lindex $words 5]]} {
        lassign $words name drain gate source body model
        set sizes [dict create ad 0 as 0 pd 0 ps 0 w 0]
        set length ""
        foreach pair [lrange $words 6 end] {
            lassign [split $pair =] key number
            if {$key eq "l"} {
                set length $number
            } elseif {[dict exists $sizes $key]} {
                dict set sizes $key [value $number]
            } elseif {$key ne "pre_layout"} {
                fail "unexpected parameter $pair on $name"
            }
        }
        if {$length eq "" || [dict get $sizes w] == 0} {
            fail "$name has no w or l"
        }
        set ends [lsort [list $drain $source]]
        set key [list $model $length [lindex $ends 0] $gate [lindex $ends 1] $body]
        if {![dict exists $devices $key]} {
            dict set devices $key [dict create name $name count 0 ad 0 as 0 pd 0 ps 0 w 0]
            lappend kept [list device $key]
        }
        dict with devices $key {
            incr count
            foreach part {ad as pd ps w} {
                set $part [expr {[set $part] + [dict get $sizes $part]}]
            }
        }
        incr fingers
        continue
    }

    # ground small coupling capacitors
    # Coupling under the threshold goes to AVSS at both ends, which keeps
    # every node's total and leaves the matrix as sparse as the schematic's.
    if {[llength $words] == 4 && [regexp -nocase {^c} [lindex $words 0]]} {
        lassign $words name first second farads
        set farads [value $farads]
        if {$first ne $ground && $second ne $ground && $farads < $threshold} {
            lappend kept [list line "${name}a $first $ground $farads"] [list line "${name}b $second $ground $farads"]
            incr small
            continue
        }
    }
    lappend kept [list line $line]
}

# Write the reduced netlist
set out {}
foreach entry $kept {
    lassign $entry kind content
    if {$kind eq "line"} {
        lappend out $content
        continue
    }
    lassign $content model length drain gate source body
    dict with devices $content {
        lappend out [format "%s %s %s %s %s %s w=%.6gu l=%s ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu ng=%d pre_layout=0" \
            $name $drain $gate $source $body $model [expr {$w * 1e6}] $length \
            [expr {$ad * 1e12}] [expr {$as * 1e12}] [expr {$pd * 1e6}] [expr {$ps * 1e6}] $count]
    }
}
set channel [open $outPath w]
puts $channel [join [linsert $out 1 "* reduced by scripts/reduce.tcl: parallel fingers merged, coupling under $threshold F grounded"] \n]
close $channel
puts "reduce.tcl: $fingers fingers into [dict size $devices] devices, $small coupling capacitors grounded, wrote $outPath"
