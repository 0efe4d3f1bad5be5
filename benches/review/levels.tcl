# Saturation margins from the levels deck

package require Tcl 8.6

proc fail {message} {
    puts stderr "levels.tcl: $message"
    exit 1
}

# Devices that may sit below Vdsat, with the reason
# A pattern is matched against the device path without the model suffix.
set exempt {
    {*.xmcp* *.xmsp[0-9] *.xmcn* *.xmsn* *.xmhp* *.xmhn* *.xmhs*} "gmcell slice switch or clamp, in triode by design"
    {*.xmk* *.xmca* *.xmcb* *.xmcs* *.xmsw* *.xmbs*} "Gilbert slice switch or clamp, in triode by design"
    {xdut.xbias.xmi* xdut.xbias.xmj* xdut.xboostctl.xma* xdut.xboostctl.xmb* xdut.xcore.xcap*.xmi*} "logic inverter"
    {xdut.xbias.xmsd xdut.xbias.xmst} "TRIM0 leg steering switch"
    {xdut.xcore.xcap*.xms* xdut.xcore.xcap*.xmh*} "bank switch or idle-bank hold"
    {xdut.xpreamp.xmsk} "preamp start-up sense, held in triode so that its start-up device stays off"
}

# Read the run log
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [lindex $argv 0]}]
if {$folder eq ""} {
    fail "usage: tclsh levels.tcl RUNFOLDER (or set SIGNOFF_DIR)"
}
set logPath [file join $folder run.log]
if {[catch {open $logPath r} channel]} {
    fail "cannot read $logPath"
}
set lines [split [read $channel] \n]
close $channel

# Collect the printed values of each setting
set tables {}
set setting ""
foreach line $lines {
    if {[regexp {^levels table boost (\d+) begin} $line -> value]} {
        set setting $value
        set rows {}
        continue
    }
    if {[regexp {^levels table boost (\d+) end} $line]} {
        dict set tables $setting $rows
        set setting ""
        continue
    }
    if {$setting eq ""} {
        continue
    }
    if {[regexp {^@(n\.\S+)\[(vds|vdss|ids)\]\s*=\s*(\S+)} $line -> device key value]} {
        dict set rows $device $key $value
    }
}
if {[dict size $tables] == 0} {
    fail "no levels table in $logPath"
}

# Judge each conducting device
# A device under 0.2 uA is a switched-off slice or a fully steered-off side.
proc exemptReason {device} {
    foreach {patterns reason} $::exempt {
        foreach pattern $patterns {
            if {[string match $pattern $device]} {
                return $reason
            }
        }
    }
    return ""
}

set worst 1e9
set worstAt ""
foreach setting [lsort -integer [dict keys $tables]] {
    set rows [dict get $tables $setting]
    if {[dict size $rows] == 0} {
        fail "BOOST $setting: no device values printed"
    }
    set judged 0
    set low {}
    dict for {device values} $rows {
        foreach key {vds vdss ids} {
            if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
                fail "BOOST $setting: no readable $key for $device"
            }
        }
        if {![regexp {^n\.(.*)\.nsg13_hv_[np]mos$} $device -> path]} {
            fail "BOOST $setting: not a MOS device: $device"
        }
        set ids [dict get $values ids]
        if {abs($ids) < 0.2e-6 || [exemptReason $path] ne ""} {
            continue
        }
        set margin [expr {1000.0*([dict get $values vds] - [dict get $values vdss])}]
        incr judged
        if {$margin < 100} {
            lappend low [format "%-48s %7.1f mV  %8.2f uA" $path $margin [expr {1e6*abs($ids)}]]
        }
        if {$margin < $worst} {
            set worst $margin
            set worstAt "$path at BOOST $setting"
        }
    }
    puts "levels.tcl: BOOST $setting, $judged conducting devices judged, [llength $low] under 100 mV"
    foreach entry [lsort $low] {
        puts "  $entry"
    }
}
if {$worstAt eq ""} {
    fail "no conducting device could be judged in $logPath"
}
puts [format "margin_min_mv = %.1f" $worst]
puts "levels.tcl: least margin at $worstAt"
