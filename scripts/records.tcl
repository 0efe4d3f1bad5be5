# Long records from the Verilog-A model (make records)
#
# usage: tclsh records.tcl CARD OUTDIR DOC
#
# CARD is the model card that the model bench fitted (model_card.inc). The
# decks in benches/records run the model on the bench's bridge:
#   pulse.sp    a field pulse train through the sensor's 2 MHz roll-off, at
#               BOOST 0, 8 and 15, in both ranges: step, 10-90 % rise,
#               overshoot and settling to 1 % of the step;
#   twotone.sp  two tones from 50 to 600 mVpp each at the output, ten beats
#               after the settling, IM3 by benches/im3.tcl;
#   noise.sp    input and output noise at BOOST 0, 4, 8, 12 and 15.
# Every run is recorded, failures too, in DOC, with three small plots
# beside it.

package require Tcl 8.6

proc fail {message} {
    puts stderr "records.tcl: $message"
    exit 1
}

proc progress {message} {
    puts stderr "records.tcl: $message"
}

if {[llength $argv] != 3} {
    fail "usage: tclsh records.tcl CARD OUTDIR DOC"
}
lassign $argv card outDir docPath
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts inline.tcl]
set card [file normalize $card]
set outDir [file normalize $outDir]
set docPath [file normalize $docPath]
if {![file isfile $card]} {
    fail "no model card at $card: run make model first"
}
file delete -force $outDir
file mkdir $outDir

# Compile the model and load it in every run
set osdi [file join $outDir cumgm.osdi]
if {[catch {exec openvaf [file join $root model cumgm.va] -o $osdi 2>@1} message]} {
    fail "openvaf failed: $message"
}
set channel [open [file join $outDir .spiceinit] w]
puts $channel "set num_threads=1\nset ng_nomodcheck\nosdi $osdi"
close $channel
set env(SPICE_USERINIT_DIR) $outDir

# Run one deck in its own folder; returns {status lines}
proc runRecord {deck name parameters} {
    set folder [file join $::outDir $name]
    file mkdir $folder
    set lines [inline [file join $::root benches records $deck] {} [dict create model_card.inc $::card]]
    set end [lsearch -regexp -nocase $lines {^\s*\.end\s*$}]
    if {$end < 0} {
        fail "$deck has no .end line"
    }
    set extra {}
    foreach {parameter value} $parameters {
        lappend extra ".param $parameter=$value"
    }
    set lines [concat [lrange $lines 0 [expr {$end - 1}]] $extra [lrange $lines $end end]]
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp >& run.log} message]
    cd $here
    set log [readLines [file join $folder run.log]]
    set errors [lsearch -all -inline -regexp $log {^\s*Error}]
    if {$status != 0 || [llength $errors] > 0} {
        set why [expr {[llength $errors] ? [lindex $errors 0] : $message}]
        progress "$name failed: $why"
        return [list failed $log $why]
    }
    progress "$name ran"
    return [list ran $log ""]
}

# Read "record KIND key value key value ..." lines
proc records {lines kind} {
    set found {}
    foreach line $lines {
        if {[regexp "^record $kind (.*)\$" [string trim $line] -> words]} {
            if {[llength $words] % 2 != 0} {
                fail "garbled record: \"$line\""
            }
            foreach {key value} $words {
                if {![string is double -strict $value]} {
                    fail "garbled record: \"$line\""
                }
            }
            lappend found $words
        }
    }
    return $found
}

set doc [list "# Model records" "" \
    "Written by scripts/records.tcl (make records) from the Verilog-A model, \`model/cumgm.va\`, with the card that the model bench fitted at tt (\`make model\`). Every figure on this page comes from the model, not from the transistors. The gmcells and Gilbert cells are tanh-limited, with the input range Imax/Gm that their block decks give at the corner's trim code; a degenerated cell is flatter than a tanh near rest, so the model's IM3 is worse than the transistors' (at tt, two tones of 150 mVpp: the model against the im3 bench's -42.2 dBc), and the records near clipping show the model's limiting, not the circuit's." ""]

# Pulse trains
set ranges {0 wide 2u 1 narrow 8u}
lappend doc "## Pulse train through the field roll-off" "" \
    "A square field of 20 mV at the bridge, rolled off at 2 MHz by the sensor, with a period of 2 µs (wide) or 8 µs (narrow). The figures are of the third rising edge." "" \
    "| range | BOOST | result | output step (mV) | 10-90 % rise (ns) | overshoot (%) | settling to 1 % (ns) |" "|---|---|---|---|---|---|---|"
foreach {rng words period} $ranges {
    lassign [runRecord pulse.sp pulse_$words [list rng $rng period $period]] status log why
    if {$status ne "ran"} {
        lappend doc "| $words | all | failed: $why | | | | |"
        continue
    }
    foreach record [records $log pulse] {
        dict with record {
            lappend doc [format "| %s | %d | ran | %.1f | %.1f | %.1f | %.0f |" $words $code $step_mv $rise_ns $overshoot_pct $settle_ns]
        }
    }
}
lappend doc ""

# Two tones against level
set tones {0 wide 5e6 5.5e6 0.5e-6 1 narrow 1.25e6 1.375e6 2e-6}
lappend doc "## Two tones against level" "" \
    "Tones at half and 0.55 of the corner, BOOST 0, each set to the level below at the output by the model's own gain; IM3 over ten beats after the settling (benches/im3.tcl). The output's full scale is 300 mVpp, two tones of 150 mVpp." "" \
    "| range | each tone at the output (mVpp) | both at the bridge (mVpp) | result | IM3 (dBc) |" "|---|---|---|---|---|"
set im3Points {}
foreach {rng words f1 f2 settle} $tones {
    set beat [expr {1.0 / abs($f2 - $f1)}]
    set stop [expr {$settle + 10 * $beat}]
    lassign [runRecord twotone.sp twotone_$words [list rng $rng f1 $f1 f2 $f2 settle $settle stop $stop]] status log why
    if {$status ne "ran"} {
        lappend doc "| $words | all | | failed: $why | |"
        continue
    }
    foreach record [records $log twotone] {
        set level [dict get $record level]
        set bridge [dict get $record bridge_mvpp]
        set record [file join $outDir twotone_$words twotone_$level]
        if {[catch {exec tclsh [file join $root benches im3.tcl] $record} text]} {
            lappend doc [format "| %s | %d | %.1f | failed: %s | |" $words $level $bridge [lindex [split $text \n] end]]
            continue
        }
        if {![regexp -line {^im3_dbc = (\S+)$} $text -> im3]} {
            fail "im3.tcl printed no im3_dbc for $record"
        }
        lappend doc [format "| %s | %d | %.1f | ran | %.1f |" $words $level $bridge $im3]
        lappend im3Points [list $rng $level $im3]
    }
}
lappend doc ""

# Noise against boost
lappend doc "## Noise against boost" "" \
    "Input noise at 1 MHz, referred to the bridge, and output noise from 1 kHz to 20 MHz. The model's noise is white, referred from the transistors at 1 MHz." "" \
    "| range | BOOST | result | input noise at 1 MHz (nV/√Hz) | output noise (µVrms) |" "|---|---|---|---|---|"
foreach {rng words period} $ranges {
    lassign [runRecord noise.sp noise_$words [list rng $rng]] status log why
    if {$status ne "ran"} {
        lappend doc "| $words | all | failed: $why | | |"
        continue
    }
    foreach record [records $log noise] {
        dict with record {
            if {abs($at_hz - 1e6) > 1} {
                fail "the noise record's point is at $at_hz Hz, not 1 MHz"
            }
            lappend doc [format "| %s | %d | ran | %.2f | %.1f |" $words $code $vn_in_nv $vout_uv]
        }
    }
}
lappend doc ""

# Gain and group delay curves for the datasheet
foreach {rng words period} $ranges {
    lassign [runRecord curves.sp curves_$words [list rng $rng]] status log why
    if {$status ne "ran"} {
        fail "the gain curves failed in the $words range: $why"
    }
}

# Plot the main curves
set channel [open [file join $outDir im3_points.txt] w]
foreach point $im3Points {
    puts $channel [join $point " "]
}
close $channel
set docDir [file dirname $docPath]
set plots [list pulse [file join $docDir records_pulse.png] im3 [file join $docDir records_im3.png] noise [file join $docDir records_noise.png]]
set script [string map [list @OUT@ $outDir @PULSE@ [dict get $plots pulse] @IM3@ [dict get $plots im3] @NOISE@ [dict get $plots noise]] {
set terminal pngcairo size 560,380 font ",9"
set grid
set output "@PULSE@"
set title "model at tt: 20 mV field pulse through the 2 MHz roll-off, wide range"
set xlabel "time (us)"
set ylabel "differential output (mV)"
set key bottom right
plot for [c in "0 8 15"] "@OUT@/pulse_wide/pulse_c".c using ($1*1e6):($2*1e3) with lines title "BOOST ".c, \
    "@OUT@/pulse_wide/pulse_c0" using ($1*1e6):($4*4e3) with lines dashtype 2 title "field after roll-off, x4"
set output "@IM3@"
set title "model at tt: IM3 against tone level, BOOST 0"
set xlabel "each tone at the output (mVpp)"
set ylabel "IM3 (dBc)"
set key top right
plot "@OUT@/im3_points.txt" using ($1==0?$2:1/0):3 with linespoints title "wide, 5 and 5.5 MHz", \
    "" using ($1==1?$2:1/0):3 with linespoints title "narrow, 1.25 and 1.375 MHz"
set output "@NOISE@"
set title "model at tt: input noise density, wide range"
set logscale xy
set xlabel "frequency (Hz)"
set ylabel "input noise (nV/rtHz)"
set format x "%.0s%c"
plot for [c in "0 4 8 12 15"] "@OUT@/noise_wide/noise_c".c using 1:($2*1e9) with lines title "BOOST ".c
}]
set channel [open [file join $outDir records.gp] w]
puts $channel $script
close $channel
if {[catch {exec gnuplot [file join $outDir records.gp] 2>@1} message]} {
    fail "gnuplot failed: $message"
}
lappend doc {![pulse train](records_pulse.png)} "" {![IM3 against level](records_im3.png)} "" {![input noise](records_noise.png)} ""

set channel [open $docPath w]
puts $channel [join $doc \n]
close $channel
progress "wrote $docPath"
