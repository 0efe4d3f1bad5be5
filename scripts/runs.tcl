# Batch runs outside CI: mismatch samples and corner crossings

package require Tcl 8.6

proc progress {message} {
    puts stderr "runs.tcl: $message"
}

proc usage {} {
    puts stderr "usage: tclsh runs.tcl mc OUTDIR SAMPLES ?JOBS? | tclsh runs.tcl corners OUTDIR ?JOBS?"
    exit 1
}

set mode [lindex $argv 0]
if {$mode eq "mc" && [llength $argv] in {3 4}} {
    lassign $argv mode outDir samples jobs
    if {![string is integer -strict $samples] || $samples < 1} {
        progress "SAMPLES must be a positive integer"
        exit 1
    }
} elseif {$mode eq "corners" && [llength $argv] in {2 3}} {
    lassign $argv mode outDir jobs
} else {
    usage
}
if {$jobs eq ""} { set jobs 4 }
set root [file normalize [file join [file dirname [info script]] ..]]
set outDir [file normalize $outDir]
file mkdir $outDir

# List the runs: deck, corner, seed and the folder's name
# Mismatch samples run on the extracted core, the crossings on each block's
# own deck.
set queue {}
if {$mode eq "mc"} {
    set benches {trim tt boost tt im3 ff_cold offset tt}
    foreach {bench corner} $benches {
        for {set seed 1} {$seed <= $samples} {incr seed} {
            lappend queue [list $bench $corner $seed]
        }
    }
} else {
    set crossings {
        ss:3.0:-40:wcs "ss, 3.0 V, -40 C"
        ff:3.0:125:bcs "ff, 3.0 V, 125 C"
        ss:3.0:125:bcs "ss, 3.0 V, 125 C, res and cap bcs"
        ff:3.6:-40:wcs "ff, 3.6 V, -40 C, res and cap wcs"
    }
    set blocks {preamp gmcell gilbert cmfb capbank biasgen boostctl}
    foreach block $blocks {
        foreach {corner words} $crossings {
            lappend queue [list blocks/$block $corner 0]
        }
    }
}

# Name a run's folder
proc folder {run} {
    lassign $run bench corner seed
    return [file join $::outDir [string map {/ _ : _ . p} ${bench}_${corner}_$seed]]
}

# Keep a run's figures beside it, so that a later call reuses a finished run
proc record {run status figures} {
    set channel [open [file join [folder $run] figures.txt] w]
    puts $channel [list $status $figures]
    close $channel
    lappend ::results [list {*}$run $status $figures]
    incr ::done
}

# Start one run in the background
proc start {run} {
    lassign $run bench corner seed
    set folder [folder $run]
    file mkdir $folder
    set kept [file join $folder figures.txt]
    if {[file exists $kept]} {
        set channel [open $kept r]
        lassign [read $channel] status figures
        close $channel
        if {$status eq "ran"} {
            progress "$bench at $corner, seed $seed: kept from an earlier call"
            after 0 [list record $run $status $figures]
            return
        }
    }
    set command [list tclsh [file join $::root scripts deck.tcl] [file join $::root benches $bench.sp] $corner $folder]
    if {$seed > 0} {
        lappend command seed=$seed core=extracted
    }
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    set ::output($channel) ""
    set ::running($channel) $run
    fileevent $channel readable [list collect $channel]
}

# Gather a run's output and record its figures when it ends
proc collect {channel} {
    append ::output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    lassign $::running($channel) bench corner seed
    set figures {}
    foreach line [split $::output($channel) \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    if {!$failed && $bench eq "im3"} {
        set folder [folder $::running($channel)]
        set failed [catch {exec tclsh [file join $::root benches im3.tcl] [file join $folder im3.txt]} text]
        foreach line [split $text \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                dict set figures $name $value
            }
        }
    }
    progress "$bench at $corner, seed $seed: [expr {$failed ? "FAILED" : "done"}]"
    set run $::running($channel)
    unset ::running($channel) ::output($channel)
    record $run [expr {$failed ? "failed" : "ran"}] $figures
}

# Run them, a few at a time
set results {}
set done 0
set total [llength $queue]
progress "$total runs, $jobs at a time, in $outDir"
while {$done < $total} {
    while {[array size running] < $jobs && [llength $queue] > 0} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait done
}

# Write the record
if {$mode eq "mc"} {
    set keep {
        trim {f3db_wide_err_pct f3db_narrow_err_pct trim_code}
        boost {peak_wide_db peak_narrow_db dc_shift_db k_monotonic}
        im3 {im3_dbc}
        offset {offset_mv trim_code}
    }
    set lines [list "# Mismatch runs" "" "Written by scripts/runs.tcl (make mc) from $samples fixed seeds a bench, on the extracted core with the kit's mismatch models." ""]
    foreach {bench corner} $benches {
        set names [dict get $keep $bench]
        lappend lines "## $bench at $corner" "" "| seed | result | [join $names { | }] |" "|[string repeat ---| [expr {[llength $names] + 2}]]"
        foreach result [lsort -integer -index 2 [lsearch -all -inline -index 0 $results $bench]] {
            lassign $result bench corner seed status figures
            set row [list $seed $status]
            foreach name $names {
                lappend row [expr {[dict exists $figures $name] ? [dict get $figures $name] : "missing"}]
            }
            lappend lines "| [join $row { | }] |"
        }
        lappend lines ""
    }
} else {
    # a few figures of each block, one column a crossing
    set keep {
        preamp {gain_db out_cm_err_mv pm_deg vn_in_nv im3_dbc margin_min_mv}
        gmcell {gm_ms phase_excess_deg gout_pct margin_min_mv}
        gilbert {gm15_ms k_ratio k_monotonic cin_change_pct cout_change_pct margin_min_mv}
        cmfb {cm_error_mv overshoot_pct settle_us}
        capbank {ron_ohm c_wide_pf c_narrow_pf switch_phase_deg}
        biasgen {span step_error_pct vcm_v}
        boostctl {vc_full_mv inl_lsb vc_monotonic unit_margin_mv}
    }
    set lines [list "# Corner crossings" "" "Written by scripts/runs.tcl (make corners): each block's own deck in benches/blocks, on the schematic at the deck's own trim code, at corners that cross the locked ones. A run that stopped is shown as failed, and a figure that a run did not print as missing." ""]
    set heads [list figure]
    foreach {corner words} $crossings {
        lappend heads $words
    }
    foreach block $blocks {
        lappend lines "## $block" "" "| [join $heads { | }] |" "|[string repeat ---| [llength $heads]]"
        set shown {}
        foreach {corner words} $crossings {
            set result [lsearch -inline -index 1 [lsearch -all -inline -index 0 $results blocks/$block] $corner]
            lassign $result bench corner seed status figures
            dict set shown $corner [list $status $figures]
        }
        set row [list result]
        foreach {corner words} $crossings {
            lappend row [lindex [dict get $shown $corner] 0]
        }
        lappend lines "| [join $row { | }] |"
        foreach name [dict get $keep $block] {
            set row [list $name]
            foreach {corner words} $crossings {
                lassign [dict get $shown $corner] status figures
                if {[dict exists $figures $name]} {
                    set value [dict get $figures $name]
                    if {[string is double -strict $value]} {
                        set value [format %.4g $value]
                    }
                } else {
                    set value missing
                }
                lappend row $value
            }
            lappend lines "| [join $row { | }] |"
        }
        lappend lines ""
    }
}
set name [expr {$mode eq "mc" ? "mc.md" : "corners.md"}]
set channel [open [file join $outDir $name] w]
puts $channel [join $lines \n]
close $channel
progress "wrote [file join $outDir $name]"
