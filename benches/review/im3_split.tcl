# IM3 split by block

package require Tcl 8.6

proc fail {message} {
    puts stderr "im3_split.tcl: $message"
    exit 1
}

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set numberPattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

# Read NAME = VALUE figures from a script's output
proc figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc need {figures name source} {
    if {![dict exists $figures $name]} {
        fail "$source printed no $name"
    }
    set value [dict get $figures $name]
    if {![regexp $::numberPattern $value]} {
        fail "$source printed $name as \"$value\""
    }
    return $value
}

proc readRows {path} {
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        fail "cannot read $path: $message"
    }
    set rows {}
    foreach line [split [string trim $text] \n] {
        set row [regexp -all -inline {\S+} $line]
        foreach value $row {
            if {![regexp $::numberPattern $value]} {
                fail "$path: not a number: \"$value\""
            }
        }
        lappend rows $row
    }
    if {[llength $rows] < 100} {
        fail "$path holds [llength $rows] rows"
    }
    return $rows
}

# Take one component's amplitude from a window of a record
# The record is resampled onto 8192 uniform points over the window, which
# holds a whole number of cycles of every component taken.
source [file join [file dirname [file normalize [info script]]] .. tone.tcl]
proc windowAmplitude {times values start stop frequency} {
    set span [expr {$stop - $start}]
    amplitude [resample $times $values $start $span 8192] $frequency $span
}

# Read the arguments
# FOLDER is the channel run of im3_split.sp, and FOLDER/gilbert the run of
# gil_residue.sp on its terminals.
if {[llength $argv] != 1} {
    fail "usage: tclsh im3_split.tcl FOLDER"
}
set channelDir [file normalize [lindex $argv 0]]
set gilbertDir [file join $channelDir gilbert]

# Read the channel's figures from its log
set logPath [file join $channelDir run.log]
if {![file isfile $logPath]} {
    fail "no channel run in $channelDir"
}
set handle [open $logPath r]
set channel {}
foreach line [split [read $handle] \n] {
    if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [regexp $numberPattern $value]} {
        dict set channel $name $value
    }
}
close $handle
set code [need $channel split_code "the channel run"]

# Judge each node's record
foreach record {out pre node1 node2} {
    if {[catch {
        exec tclsh [file join $root benches im3.tcl] [file join $channelDir $record.txt]
    } text]} {
        fail "im3.tcl failed on $record: $text"
    }
    dict set nodes $record [figures $text]
}

# Read the window
if {[catch {open [file join $channelDir out_tones.txt]} handle]} {
    fail "cannot read the output's tone settings: $handle"
}
foreach line [split [string trim [read $handle]] \n] {
    if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
        set tone($name) $value
    }
}
close $handle
foreach name {f1 f2 start stop} {
    if {![info exists tone($name)] || ![regexp $numberPattern $tone($name)]} {
        fail "out_tones.txt holds no number for $name"
    }
}

# Carry the Gilbert products to the output
set rows [readRows [file join $gilbertDir gil_current.txt]]
set times [lmap row $rows {lindex $row 0}]
set currents [lmap row $rows {lindex $row 1}]
if {[lindex $times 0] > $tone(start) || [lindex $times end] < $tone(stop)} {
    fail [format "the Gilbert record runs from %g to %g s, not over the window %g to %g s" \
        [lindex $times 0] [lindex $times end] $tone(start) $tone(stop)]
}
set out [dict get $nodes out]
set reference [expr {min([need $out tone1_mvpp out], [need $out tone2_mvpp out]) / 2000.0}]
set f1 $tone(f1)
set f2 $tone(f2)
foreach {product frequency} [list low [expr {2 * $f1 - $f2}] high [expr {2 * $f2 - $f1}] \
        sum [expr {$f1 + $f2}] difference [expr {abs($f2 - $f1)}] tone1 $f1 tone2 $f2] {
    set current [windowAmplitude $times $currents $tone(start) $tone(stop) $frequency]
    set impedance [need $channel zout_${product}_ohm "the channel run"]
    set gilbert($product) [expr {20.0 * log10(max($current * $impedance, 1e-15) / $reference)}]
}

# Report the terms
# The preamp's products at its output go to the channel output through the
# filter's shape. Whatever the preamp and the Gilbert cells leave of the
# total, added in phase, is the gmcells' and CMFB's part; terms that partly
# cancel would hide more than that, so it is the least that part can be.
puts "split_code = $code"
foreach record {out pre node1 node2} words {output preamp node1 node2} {
    set figures [dict get $nodes $record]
    foreach name {im2_sum_dbc im2_difference_dbc im3_low_dbc im3_high_dbc} {
        puts [format "%s_%s = %.2f" $words $name [need $figures $name $record]]
    }
}
set pre [dict get $nodes pre]
foreach side {low high} {
    set total [need $out im3_${side}_dbc out]
    set preamp [expr {[need $pre im3_${side}_dbc pre] + [need $channel shape_${side}_db "the channel run"]}]
    set rest [expr {pow(10, $total / 20.0) - pow(10, $preamp / 20.0) - pow(10, $gilbert($side) / 20.0)}]
    puts [format "total_%s_dbc = %.2f" $side $total]
    puts [format "preamp_%s_dbc = %.2f" $side $preamp]
    puts [format "gilbert_%s_dbc = %.2f" $side $gilbert($side)]
    if {$rest > 0} {
        puts [format "gmcells_%s_dbc = %.2f" $side [expr {20.0 * log10($rest)}]]
    } else {
        puts "gmcells_${side}_dbc = none: the preamp and Gilbert terms exceed the total"
    }
}
foreach product {sum difference} {
    puts [format "gilbert_im2_%s_dbc = %.2f" $product $gilbert($product)]
}
foreach product {tone1 tone2} {
    puts [format "gilbert_%s_db = %.2f" $product $gilbert($product)]
}
