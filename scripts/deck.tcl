# Bench deck runner

package require Tcl 8.6

proc fail {message} {
    puts stderr "deck.tcl: $message"
    exit 1
}

proc progress {message} {
    puts stderr "deck.tcl: $message"
}

# List the corners of the locked limits file
source [file join [file dirname [info script]] inline.tcl]

# Read the corners of the locked limits file
# Each [[corner]] block gives name, process, vdd, temp and, where the
# passives move, res; a corner without res takes the typical passives.
proc readCorners {path} {
    set corners {}
    set inCorner 0
    foreach line [concat [readLines $path] {{[end]}}] {
        regsub {#.*$} $line {} line
        set line [string trim $line]
        if {[string match {\[*\]} $line]} {
            if {$inCorner} {
                foreach key {name process vdd temp} {
                    if {![dict exists $current $key]} {
                        fail "$path: a corner has no $key"
                    }
                }
                set passives [expr {[dict exists $current res] ? [dict get $current res] : "typ"}]
                dict set corners [dict get $current name] [list [dict get $current process] \
                    [dict get $current vdd] [dict get $current temp] $passives]
            }
            set inCorner [expr {$line eq {[[corner]]}}]
            set current {}
        } elseif {$inCorner && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set current $key [string trim $value]
        }
    }
    if {[dict size $corners] == 0} {
        fail "$path holds no \[\[corner\]\]"
    }
    return $corners
}
set corners [readCorners [file join [file dirname [info script]] .. signoff cumgm.limits.toml]]

# Read the arguments
if {[llength $argv] < 3} {
    fail "usage: tclsh deck.tcl DECK CORNER OUTDIR ?NAME=VALUE ...?"
}
lassign $argv deckPath corner outDir
set parameters {}
set seed 0
set core schematic
foreach assignment [lrange $argv 3 end] {
    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $assignment -> name value]} {
        fail "not a NAME=VALUE parameter: \"$assignment\""
    }
    switch -- $name {
        seed {
            # a mismatch sample: the kit's mismatch sections and this seed
            if {![string is integer -strict $value] || $value < 1} {
                fail "seed must be a positive integer, not \"$value\""
            }
            set seed $value
        }
        core {
            # the filter core from the schematic, or from its reduced extraction
            if {$value ni {schematic extracted}} {
                fail "core must be schematic or extracted, not \"$value\""
            }
            set core $value
        }
        default {
            lappend parameters $name $value
        }
    }
}

# Look up the corner
# A crossing outside the locked corners is spelt PROCESS:VDD:TEMP:PASSIVES,
# for example ff:3.0:125:bcs.
if {[regexp {^(tt|ss|ff):([0-9.]+):(-?[0-9]+):(typ|wcs|bcs)$} $corner -> process vdd temperature passives]} {
} elseif {[dict exists $corners $corner]} {
    lassign [dict get $corners $corner] process vdd temperature passives
} else {
    fail "unknown corner \"$corner\"; known: [join [dict keys $corners] {, }], or PROCESS:VDD:TEMP:PASSIVES"
}
set diode [expr {$process in {ss ff} ? $process : "tt"}]

# Find the kit
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set ngspiceDir [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set modelDir [file join $ngspiceDir models]
if {![file isdirectory $modelDir]} {
    fail "no model folder: $modelDir"
}
set osdiFiles [lsort [glob -nocomplain -directory [file join $ngspiceDir osdi] *.osdi]]
if {[llength $osdiFiles] == 0} {
    fail "no compiled models in [file join $ngspiceDir osdi]"
}

if {![file isfile $deckPath]} {
    fail "no such deck: $deckPath"
}
set extractedCore [file normalize [file join [file dirname [info script]] .. build extracted filter_reduced.spice]]
if {$core eq "extracted" && ![file isfile $extractedCore]} {
    fail "no extracted core at $extractedCore: run make extract first"
}
set deckPath [file normalize $deckPath]
set replace {}
if {$core eq "extracted"} {
    dict set replace filter.sp $extractedCore
}
set deckLines [inline $deckPath {} $replace]

# Put the parameters before the end
# Lines after .end are never read, so NAME=VALUE parameters go just above
# it; they come after the fixture's defaults and so override them. The
# nodesets take the schematic's hierarchical names unless the core is the
# flat extraction.
set parameterLines [list ".param tree=[expr {$core eq "schematic"}]"]
foreach {name value} $parameters {
    lappend parameterLines ".param $name=$value"
}
set endIndex [lsearch -all -regexp -nocase $deckLines {^\s*\.end\s*$}]
if {[llength $endIndex] > 0} {
    set deckLines [linsert $deckLines [lindex $endIndex end] {*}$parameterLines]
} else {
    lappend deckLines {*}$parameterLines
}

# Write the run deck
set outDir [file normalize $outDir]
file mkdir $outDir
set runLines [list [lindex $deckLines 0]]
set spread [expr {$seed > 0 ? "_mismatch" : ""}]
foreach {library section} [list \
        cornerMOSlv.lib mos_$process$spread \
        cornerMOShv.lib mos_$process$spread \
        cornerRES.lib res_$passives$spread \
        cornerCAP.lib cap_$passives$spread \
        cornerHBT.lib hbt_$passives$spread \
        cornerDIO.lib dio_$diode] {
    lappend runLines ".lib [file join $modelDir $library] $section"
}
if {$seed > 0} {
    lappend runLines ".option seed=$seed"
}
lappend runLines ".temp $temperature" ".param vdd=$vdd"
lappend runLines {*}[lrange $deckLines 1 end]
set channel [open [file join $outDir run.sp] w]
puts $channel [join $runLines \n]
close $channel

# Write the ngspice start-up file
set channel [open [file join $outDir .spiceinit] w]
puts $channel "set num_threads=1"
puts $channel "set ng_nomodcheck"
puts $channel "set norefvalue"
foreach osdi $osdiFiles {
    puts $channel "osdi $osdi"
}
close $channel

# Run ngspice
# Both streams go to run.log, because ngspice reports errors on stderr;
# stdbuf keeps its stdout line-buffered so that the two stay in order.
# The trim search's steps are shown as they come.
set env(SPICE_USERINIT_DIR) $outDir
set logPath [file join $outDir run.log]
set command [list ngspice -b run.sp]
if {[auto_execok stdbuf] ne ""} {
    set command [linsert $command 0 stdbuf -oL]
}
progress "running [file tail $deckPath] at $corner in $outDir"
set started [clock seconds]
cd $outDir
if {[catch {
    set log [open run.log w]
    set pipe [open "|$command 2>@1" r]
} message]} {
    fail "cannot run ngspice: $message"
}
while {[gets $pipe line] >= 0} {
    puts $log $line
    if {[regexp {^trim (code|chosen)} $line]} {
        progress $line
    }
}
close $log
set status [catch {close $pipe} message]
progress "ngspice finished in [expr {[clock seconds] - $started}] s"
if {$status != 0} {
    if {[lindex $::errorCode 0] eq "CHILDSTATUS"} {
        fail "ngspice exited with status [lindex $::errorCode 2], see $logPath"
    }
    fail "cannot run ngspice: $message"
}

# Check the log
set logLines [readLines $logPath]
set problems [lsearch -all -inline -regexp $logLines {^\s*Error|Timestep too small}]
if {[llength $problems] > 0} {
    fail "ngspice reported errors, see $logPath:\n[join [lrange $problems 0 9] \n]"
}

# Print the figures
set numberPattern {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
foreach line $logLines {
    if {[regexp "^\\s*(\[A-Za-z_\]\\w*)\\s*=\\s*($numberPattern)(?:\\s|\$)" $line -> name value]} {
        puts "$name = $value"
    }
}
