# Batch runs outside CI: mismatch samples and corner crossings

package require Tcl 8.6

proc progress {message} {
    puts stderr "runs.tcl: $message"
}

source [file join [file dirname [info script]] rows.tcl]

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
    # Each crossing of the channel benches runs on the extracted core with
    # the trim code the bench chooses there. The block decks follow, at their
    # own stand-in levels.
    set crossings {
        ss:3.0:-40:typ "ss, 3.0 V, -40 C"
        ss:3.0:-40:bcs "ss, 3.0 V, -40 C, passives bcs"
        ss:3.0:125:bcs "ss, 3.0 V, 125 C, passives bcs"
        ff:3.0:125:typ "ff, 3.0 V, 125 C"
        ff:3.0:125:bcs "ff, 3.0 V, 125 C, passives bcs"
        ff:3.6:-40:wcs "ff, 3.6 V, -40 C, passives wcs"
    }
    set channelBenches {function trim noise boost gdelay im3 stability startup}
    set blocks {preamp gmcell gilbert cmfb capbank biasgen boostctl}
    foreach bench $channelBenches {
        foreach {corner words} $crossings {
            lappend queue [list $bench $corner 0]
        }
    }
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
        lappend command seed=$seed
    }
    if {![string match blocks/* $bench]} {
        lappend command core=extracted
    }
    if {$bench eq "startup"} {
        # the fast ramp alone, in both ranges
        lappend command slow=0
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
    # read the rows that the channel benches answer
    # Stretch rows and rows tied to one corner or to mismatch samples are
    # left out, and where two rows share a figure the tighter bound holds.
    set bounds {}
    foreach path [list [file join $root signoff cumgm.limits.toml] [file join $root signoff cumgm.toml]] {
        set specs [readSpecs $path]
        foreach spec $specs {
            if {[dict exists $spec stretch] || [dict exists $spec corners] || [dict exists $spec samples]} {
                continue
            }
            set figure [dict get $spec figure]
            foreach {key pick} {min max max min} {
                if {![dict exists $spec $key]} {
                    continue
                }
                set value [dict get $spec $key]
                if {[dict exists $bounds $figure $key]} {
                    set value [::tcl::mathfunc::$pick $value [dict get $bounds $figure $key]]
                }
                dict set bounds $figure $key $value
            }
        }
    }

    # margins that every row keeps at its binding corner
    set margins {
        function.gain_db 0.3 noise.vn_in_nv 0.5 im3.im3_dbc 3
        trim.f3db_wide_err_pct 2 trim.f3db_narrow_err_pct 2
        boost.peak_wide_db 0.5 boost.peak_narrow_db 0.5 boost.peak_wide_held_db 0.5
        stability.pm_min_deg 5
    }

    # figures of each channel bench
    set keep {
        function {gain_db trim_code}
        trim {f3db_wide_err_pct f3db_narrow_err_pct trim_code}
        noise {vn_in_nv vout_uv}
        boost {peak_wide_db peak_narrow_db peak_wide_held_db dc_shift_db k_monotonic}
        gdelay {change_wide_pct change_narrow_pct change_wide_held_pct}
        im3 {im3_dbc}
        stability {pm_min_deg}
        startup {settle_us}
        preamp {gain_db out_cm_err_mv pm_deg vn_in_nv im3_dbc margin_min_mv}
        gmcell {gm_ms phase_excess_deg gout_pct margin_min_mv}
        gilbert {gm15_ms k_ratio k_monotonic cin_change_pct cout_change_pct margin_min_mv}
        cmfb {cm_error_mv overshoot_pct settle_us}
        capbank {ron_ohm c_wide_pf c_narrow_pf switch_phase_deg}
        biasgen {span step_error_pct vcm_v}
        boostctl {vc_full_mv inl_lsb vc_monotonic unit_margin_mv}
    }
    set commit [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain --untracked-files=no -- cells layout benches scripts] ne ""} {
        append commit " with uncommitted changes"
    }
    set lines [list "# Corner crossings" "" \
        "Written by scripts/runs.tcl (make corners) at commit $commit. The channel benches run on the extracted filter core at corners that cross the locked ones, each with the trim code it chooses there, and start-up takes the 1 us ramp alone. A figure outside a row of the specification or of the project is marked **miss**, and one inside the row but within the margin kept at the binding corner is marked *thin*. A run that stopped is shown as failed, and a figure that a run did not print as missing. The block decks below them hold stand-in levels, a fixed VCM and a fixed code, so they show each block's own margins but not a channel miss." ""]
    set heads [list figure row]
    foreach {corner words} $crossings {
        lappend heads $words
    }
    set misses {}
    foreach bench [concat $channelBenches [lmap block $blocks {string cat blocks/ $block}]] {
        set title [expr {[string match blocks/* $bench] ? "[file tail $bench] (block deck, schematic)" : "$bench (channel, extracted core)"}]
        lappend lines "## $title" "" "| [join $heads { | }] |" "|[string repeat ---| [llength $heads]]"
        set shown {}
        foreach {corner words} $crossings {
            set result [lsearch -inline -index 1 [lsearch -all -inline -index 0 $results $bench] $corner]
            lassign $result - - - status figures
            dict set shown $corner [list $status $figures]
            if {$status ne "ran"} {
                lappend misses "[file tail $bench] did not run to its end at $words"
            }
        }
        set row [list result {}]
        foreach {corner words} $crossings {
            lappend row [lindex [dict get $shown $corner] 0]
        }
        lappend lines "| [join $row { | }] |"
        foreach name [dict get $keep [file tail $bench]] {
            set figure [file tail $bench].$name
            set limit {}
            if {![string match blocks/* $bench] && [dict exists $bounds $figure]} {
                set limit [dict get $bounds $figure]
            }
            set text [lmap {key value} $limit {expr {$key eq "min" ? ">= $value" : "<= $value"}}]
            set row [list $name [join $text ", "]]
            foreach {corner words} $crossings {
                lassign [dict get $shown $corner] status figures
                if {![dict exists $figures $name]} {
                    if {$limit ne {} && $status eq "ran"} {
                        lappend misses "$figure is missing at $words"
                    }
                    lappend row missing
                    continue
                }
                set value [dict get $figures $name]
                if {![string is double -strict $value]} {
                    lappend row $value
                    continue
                }
                set mark [judge $value $limit [expr {[dict exists $margins $figure] ? [dict get $margins $figure] : 0}]]
                set value [format %.4g $value]
                switch -- $mark {
                    miss {
                        lappend misses "$figure = $value at $words"
                        set value "**$value miss**"
                    }
                    thin { set value "*$value thin*" }
                }
                lappend row $value
            }
            lappend lines "| [join $row { | }] |"
        }
        lappend lines ""
    }
    lappend lines "## Misses" ""
    if {[llength $misses] == 0} {
        lappend lines "Every channel figure above is inside its row at every crossing."
    } else {
        foreach miss $misses {
            lappend lines "- $miss"
        }
    }
}
set name [expr {$mode eq "mc" ? "mc.md" : "corners.md"}]
set channel [open [file join $outDir $name] w]
puts $channel [join $lines \n]
close $channel
progress "wrote [file join $outDir $name]"
