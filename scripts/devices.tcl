# Channel MOS device lister

package require Tcl 8.6

proc fail {message} {
    puts stderr "devices.tcl: $message"
    exit 1
}

# Read the subcircuits
# Each netlist line is kept by its subcircuit, with continuation lines
# joined and comments dropped.
proc readNetlists {paths} {
    set subckts [dict create]
    foreach path $paths {
        if {[catch {open $path r} channel]} {
            fail "cannot read $path"
        }
        set lines {}
        foreach line [split [read $channel] \n] {
            if {[string match +* $line] && [llength $lines] > 0} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        close $channel
        set current ""
        foreach line $lines {
            set line [string trim $line]
            if {$line eq "" || [string match {\**} $line]} {
                continue
            }
            set words [regexp -inline -all {\S+} [string tolower $line]]
            switch -glob -- [lindex $words 0] {
                .subckt {
                    set current [lindex $words 1]
                    dict set subckts $current {}
                }
                .ends {
                    set current ""
                }
                x* {
                    if {$current ne ""} {
                        dict lappend subckts $current $words
                    }
                }
            }
        }
    }
    return $subckts
}

# Walk the hierarchy from one instance
proc walk {subckts name path} {
    set devices {}
    foreach words [dict get $subckts $name] {
        set instance [lindex $words 0]
        set master ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} {
                set master $word
            }
        }
        if {$master in {sg13_hv_nmos sg13_hv_pmos}} {
            lappend devices "n.$path.$instance.n$master"
        } elseif {[dict exists $subckts $master]} {
            lappend devices {*}[walk $subckts $master $path.$instance]
        }
    }
    return $devices
}

if {[llength $argv] < 2} {
    fail "usage: tclsh devices.tcl OUTPUT NETLIST ..."
}
set subckts [readNetlists [lrange $argv 1 end]]
if {![dict exists $subckts cumgm]} {
    fail "no .subckt cumgm in the netlists"
}
set devices [walk $subckts cumgm xdut]
if {[llength $devices] == 0} {
    fail "no MOS device under cumgm"
}

# Write one print line a device
set channel [open [lindex $argv 0] w]
puts $channel "* every MOS device of the channel (written by scripts/devices.tcl)"
foreach device $devices {
    puts $channel "print @${device}\[vds\] @${device}\[vdss\] @${device}\[ids\]"
}
close $channel
puts "devices.tcl: wrote [llength $devices] devices to [lindex $argv 0]"
