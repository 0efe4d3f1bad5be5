# model: fit the Verilog-A model from block runs and compare it with the transistors
#
# A command bench of signoff: it runs in the project's root with
# SIGNOFF_HEADER (models, corner, temperature, vdd), SIGNOFF_NETLIST (the
# listed cells) and SIGNOFF_DIR (its folder) set.
#
# 1. benches/model/fit.sp runs the transistor channel after its trim search
#    and reads each block at its own nodes: the bridge at the pins (VIN),
#    the preamp output (P), the biquad nodes V1 and V2 and the output V3,
#    at 10 MHz and 100 kHz at BOOST 0, 4, 8, 12 and 15, wide, and at
#    BOOST 0, narrow. It also
#    prints the channel's gain at its wide corner at those codes, and the
#    preamp's output at three DC inputs.
# 2. benches/model/noise.sp takes the input noise at 1 MHz at the preamp
#    output and at the channel output.
# 3. The node equations of model/cumgm.va give each parameter (below).
# 4. benches/model/compare.sp runs the fitted model at the same codes and
#    frequency; gain_err_db is the worst difference from the transistors.
#
# The fitted parameters are written beside the run as model_card.inc, and a
# table of model against transistors as model_table.md.

package require Tcl 8.6

proc fail {message} {
    puts stderr "model.tcl: $message"
    exit 1
}

proc progress {message} {
    puts stderr "model.tcl: $message"
}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts inline.tcl]
source [file join $root benches model fit.tcl]

# Read the environment
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set: run this through signoff (make model)"
    }
}
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set dir [file normalize $env(SIGNOFF_DIR)]
foreach path [list $header $netlist] {
    if {![file isfile $path]} {
        fail "no such file: $path"
    }
}
file mkdir $dir

# Compile the model into the run's folder
set osdi [file join $dir cumgm.osdi]
if {[catch {exec openvaf [file join $root model cumgm.va] -o $osdi 2>@1} message]} {
    fail "openvaf failed: $message"
}
if {![file isfile $osdi]} {
    fail "openvaf wrote no $osdi"
}

# Write a run deck: the header, the cells, then the bench with its includes
# The channel's own copies of the listed cells are left out, so the cells
# come from the netlist that signoff gives. The nodesets name the
# schematic's hierarchy only when the filter comes as a schematic.
set cellFiles {preamp.spice gmcell.spice gilbert.spice cmfb.spice capbank.spice biasgen.spice boostctl.spice filter.sp}
set netlistText [join [readLines $netlist] \n]
set tree [regexp -nocase -line {^\s*\.subckt\s+gmcell\s} $netlistText]

proc writeDeck {bench name parameters {replace {}}} {
    global header netlist dir tree cellFiles
    set given $replace
    set replace {}
    foreach file $cellFiles {
        dict set replace $file ""
    }
    set replace [dict merge $replace $given]
    set lines [inline [file join $::root benches model $bench] {} $replace]
    set body [lrange $lines 1 end]
    set end [lsearch -regexp -nocase $body {^\s*\.end\s*$}]
    if {$end < 0} {
        fail "$bench has no .end line"
    }
    set extra [list ".param tree=$tree"]
    foreach {parameter value} $parameters {
        lappend extra ".param $parameter=$value"
    }
    set deck [concat [list [lindex $lines 0] ".include $header" ".include $netlist"] \
        [lrange $body 0 [expr {$end - 1}]] $extra [lrange $body $end end]]
    set path [file join $dir $name.sp]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
    return $path
}

# Run ngspice on a deck and return its log's lines
# A non-zero exit, or an error line in the log, fails the bench.
proc runDeck {path {initDir ""}} {
    set log [file rootname $path].log
    set command [list ngspice -b [file tail $path]]
    if {[auto_execok stdbuf] ne ""} {
        set command [linsert $command 0 stdbuf -oL]
    }
    if {$initDir ne ""} {
        set saved [expr {[info exists ::env(SPICE_USERINIT_DIR)] ? $::env(SPICE_USERINIT_DIR) : ""}]
        set ::env(SPICE_USERINIT_DIR) $initDir
    }
    set started [clock seconds]
    set status [catch {exec {*}$command >& $log} message options]
    if {$initDir ne ""} {
        set ::env(SPICE_USERINIT_DIR) $saved
    }
    progress "[file tail $path]: ngspice took [expr {[clock seconds] - $started}] s"
    if {$status != 0} {
        fail "ngspice failed on [file tail $path] ($message), see $log"
    }
    set lines [readLines $log]
    set errors [lsearch -all -inline -regexp $lines {^\s*Error}]
    if {[llength $errors] > 0} {
        fail "[file tail $path]: [lindex $errors 0], see $log"
    }
    return $lines
}

cd $dir

# Run the transistor channel
set fitLines [runDeck [writeDeck fit.sp fit {}]]
set fit [readFit $fitLines]

# Take the noise at the chosen trim code
set noiseLines [runDeck [writeDeck noise.sp noise [list code [dict get $fit code]]]]
set noise [readNamed $noiseLines {noise_pre_v noise_all_v noise_pre_gain}]

# Take the transconductors' input ranges from their block decks
# The gmcell and the Gilbert cell are the filter's leaves, so they come from
# their schematics unless the netlist already holds them; the bias cells
# come from the netlist.
set leaves {}
foreach {cell file} {gmcell gmcell.spice gilbert gilbert.spice} {
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $netlistText]} {
        dict set leaves $file [file join $root build cells $file]
    }
}
set code [dict get $fit code]
set gmRange [readNamed [runDeck [writeDeck ../blocks/gmcell.sp gmrange [list code $code] $leaves]] {gm_range_v range_flat_pct}]
set gilRange [readNamed [runDeck [writeDeck ../blocks/gilbert.sp gilrange [list code $code] $leaves]] {gil_range_v gil_range_flat_pct}]
foreach {figures name} [list $gmRange range_flat_pct $gilRange gil_range_flat_pct] {
    if {[dict get $figures $name] > 10} {
        fail "a transconductor's current has not levelled off at 1.2 V apart ($name = [dict get $figures $name] %)"
    }
}

# Fit the parameters
set parameters [fitParameters $fit $noise]
dict set parameters vl_gm [dict get $gmRange gm_range_v]
dict set parameters vl_gil [dict get $gilRange gil_range_v]

# Run the model on the bench's bridge
set card [modelCard $parameters]
set channel [open [file join $dir model_card.inc] w]
puts $channel $card
close $channel
file copy -force [file join $env(SPICE_USERINIT_DIR) .spiceinit] [file join $dir .spiceinit]
set channel [open [file join $dir .spiceinit] a]
puts $channel "osdi $osdi"
close $channel
set comparePath [writeDeck compare.sp compare [list compare_hz [dict get $fit f3]] \
    [dict create model_card.inc [file join $dir model_card.inc]]]
set compareLines [runDeck $comparePath $dir]
set names {model_f3_hz}
foreach code [dict get $fit codes] {
    lappend names model_gain_db_c$code
}
set model [readNamed $compareLines $names]

# Compare and report
set report [compare $fit $model $parameters]
set channel [open [file join $dir model_table.md] w]
puts $channel [dict get $report table]
close $channel
puts [dict get $report table]
foreach {name value} [dict get $report figures] {
    puts "$name = $value"
}
