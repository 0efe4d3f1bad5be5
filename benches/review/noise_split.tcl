# Noise split by block

proc fail {message} {
    puts stderr "noise_split.tcl: $message"
    exit 1
}

# Pick the dump
if {[llength $argv] == 1} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set path [file join $env(SIGNOFF_DIR) noise1.txt]
} else {
    set path noise1.txt
}
if {![file isfile $path]} {
    fail "no such file: $path"
}

# Read every vector of the noise1 plot
# Part names repeat (PSP prints two flicker parts), so parts are kept as a list.
set channel [open $path r]
set entries {}
while {[gets $channel line] >= 0} {
    if {[regexp {^(\S.*?)\s+=\s+(\S+)\s*$} $line -> name value]} {
        lappend entries $name $value
    }
}
close $channel
set values [dict create]
foreach {name value} $entries {
    dict set values $name $value
}
foreach required {onoise_spectrum channel_gain} {
    if {![dict exists $values $required]} {
        fail "$required missing from $path"
    }
}
set total [expr {double([dict get $values onoise_spectrum])}]
set gain [expr {double([dict get $values channel_gain])}]

# Flag negative or undefined contributions
set negative 0
foreach {name value} $entries {
    if {![string match onoise_* $name]} {
        continue
    }
    if {![string is double -strict $value] || $value != $value || $value < 0} {
        puts "negative or undefined contribution: $name $value"
        incr negative
    }
}

# Find the device that owns a name
# A part is a device name followed by "_" and the part's own name.
proc owner {name values} {
    set cut [string length $name]
    while {[set cut [string last _ $name [expr {$cut - 1}]]] > 0} {
        set prefix [string range $name 0 [expr {$cut - 1}]]
        if {[dict exists $values $prefix] && $prefix ne "onoise"} {
            return $prefix
        }
    }
    return $name
}

# Name the block of a device
proc block {device} {
    set path [regsub {^onoise_(n\.)?} $device {}]
    set path [regsub {\.(nsg13_hv_[np]mos|nr1)$} $path {}]
    set leaf [lindex [split $path .] end]
    switch -glob -- $path {
        xdut.xpreamp.* {return preamp}
        xdut.xcore.xgm* {return gmcells}
        xdut.xcore.xboost* {
            if {[regexp {^x(ml|rd|mc|msp|mqp)} $leaf]} {
                return gilbert_loads
            }
            return gilbert_quads
        }
        xdut.xcore.xcmfb* {return cmfb}
        xdut.xbias.* - xdut.xboostctl.* {return bias}
        xdut.xcore.xcap* {return capbank}
        default {return bench}
    }
}

# Sum each block's noise power, with its 1/f part apart
set blocks {preamp gmcells gilbert_quads gilbert_loads cmfb bias capbank bench}
foreach name $blocks {
    set power($name) 0.0
    set flicker($name) 0.0
}
set devices {}
set resistors 0
set noisyResistors 0
foreach {name value} $entries {
    if {![string match onoise_* $name] || $name eq "onoise_spectrum"} {
        continue
    }
    if {![string is double -strict $value] || $value != $value} {
        continue
    }
    set device [owner $name $values]
    set group [block $device]
    if {$device eq $name} {
        set power($group) [expr {$power($group) + $value * $value}]
        lappend devices [list $name $value]
        if {[string match *.nr1 $name]} {
            incr resistors
            if {$value > 0} {
                incr noisyResistors
            }
        }
    } elseif {[string match *_flicker $name] || [string match "*1/f noise" $name]} {
        set flicker($group) [expr {$flicker($group) + $value * $value}]
    }
}

# Report each block
set sum 0.0
set flickerSum 0.0
foreach name $blocks {
    set sum [expr {$sum + $power($name)}]
    set flickerSum [expr {$flickerSum + $flicker($name)}]
}
foreach name $blocks {
    puts [format "split_%s_share_pct = %.4g" $name [expr {100.0 * $power($name) / ($total * $total)}]]
    puts [format "split_%s_in_nv = %.4g" $name [expr {1e9 * sqrt($power($name)) / $gain}]]
    puts [format "block %s flicker_in_nv %.4g" $name [expr {1e9 * sqrt($flicker($name)) / $gain}]]
}
puts [format "split_flicker_share_pct = %.4g" [expr {100.0 * $flickerSum / ($total * $total)}]]
puts [format "split_flicker_in_nv = %.4g" [expr {1e9 * sqrt($flickerSum) / $gain}]]
puts [format "split_sum_check_pct = %.6g" [expr {100.0 * $sum / ($total * $total)}]]
puts "split_resistors = $resistors"
puts "split_noisy_resistors = $noisyResistors"
puts "split_negative_count = $negative"

# List the largest devices
set ranked [lsort -real -decreasing -index 1 $devices]
foreach item [lrange $ranked 0 14] {
    lassign $item name value
    puts [format "top %s %s share_pct %.3g" [block $name] [regsub {^onoise_} $name {}] \
        [expr {100.0 * $value * $value / ($total * $total)}]]
}
