# Datasheet writer (make datasheet)
#
# usage: tclsh datasheet.tcl DOC
#
# Writes DOC (doc/datasheet.md) and its plots beside it from the last
# sign-off runs and the model's records:
#   build/signoff/cumgm/spec/values.csv and table.md    every row at every corner
#   build/signoff/cumgm/spec/{trim,boost}/*/run.log     f3db at every code, peak at every code
#   build/signoff/cumgm/spec/im3/tt/im3.txt             the two-tone record at tt
#   build/signoff/filter/report.json                    the core's area
#   build/records/                                      the model's curves and noise (make records)
# A missing input stops the writer.

package require Tcl 8.6

proc fail {message} {
    puts stderr "datasheet.tcl: $message"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: tclsh datasheet.tcl DOC"
}
set docPath [file normalize [lindex $argv 0]]
set docDir [file dirname $docPath]
set root [file normalize [file join [file dirname [info script]] ..]]
set spec [file join $root build signoff cumgm spec]
set records [file join $root build records]
set work [file join $root build datasheet]
file mkdir $work
set corners {tt ss_hot ss_cold ff_cold}

source [file join $root scripts inline.tcl]
proc readText {path} {
    if {![file isfile $path]} {
        fail "no $path (run make signoff and make records first)"
    }
    join [readLines $path] \n
}

proc writeText {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Figures printed as "name = value" in a run log
proc logFigures {path} {
    set figures {}
    foreach line [split [readText $path] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc need {figures name path} {
    if {![dict exists $figures $name]} {
        fail "$path has no $name"
    }
    dict get $figures $name
}

# Every row's value at every corner
set values {}
set lines [split [string trim [readText [file join $spec values.csv]]] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    fail "values.csv has an unknown header: [lindex $lines 0]"
}
foreach line [lrange $lines 1 end] {
    lassign [split $line ,] row where value unit netlist
    dict set values $row $where [list $value $unit $netlist]
}
set report [readText [file join $root build signoff filter report.json]]
if {![regexp {"filter\.area_um2":\s*([0-9.eE+-]+)} $report -> area]} {
    fail "the filter's report.json gives no filter.area_um2"
}

proc value {row corner {format %.3g}} {
    if {![dict exists $::values $row $corner]} {
        return ""
    }
    set value [lindex [dict get $::values $row $corner] 0]
    if {$value eq ""} {
        return "not measured"
    }
    format $format $value
}

# Trim: f3db at every code, and the code chosen, at every corner
set trimTable [list "| code | [join $corners { | }] |" "|---|---|---|---|---|"]
set trimData [open [file join $work trim.txt] w]
set chosen {}
set trimMhz {}
for {set code 0} {$code < 8} {incr code} {
    set row [list $code]
    set data [list $code]
    foreach corner $corners {
        set path [file join $spec trim $corner run.log]
        set figures [logFigures $path]
        set wide [need $figures f3db_wide_mhz_c$code $path]
        set narrow [need $figures f3db_narrow_mhz_c$code $path]
        lappend row [format "%.2f, %.3f" $wide $narrow]
        dict set trimMhz $corner $code [list $wide $narrow]
        lappend data $wide $narrow
        dict set chosen $corner [format %d [need $figures trim_code $path]]
    }
    lappend trimTable "| [join $row { | }] |"
    puts $trimData [join $data " "]
}
close $trimData

# Spread over temperature at a fixed code: ss_cold against ss_hot
# The Trim section says that no held code keeps the corner within 8 %
# over temperature, which holds only while every ratio exceeds 1.08/0.92.
set spreads {}
for {set code 0} {$code < 8} {incr code} {
    foreach cold [dict get $trimMhz ss_cold $code] hot [dict get $trimMhz ss_hot $code] {
        lappend spreads [expr {$cold / $hot}]
    }
}
set spreads [lsort -real $spreads]
if {[lindex $spreads 0] <= 1.08 / 0.92} {
    fail "the corner at ss_cold is only [format %.3f [lindex $spreads 0]] times that at ss_hot at one code: rewrite the Trim section"
}

# Boost law: peak above DC gain at every code, wide, at every corner
set boostTable [list "| BOOST | [join $corners { | }] |" "|---|---|---|---|---|"]
set boostData [open [file join $work boost.txt] w]
for {set code 0} {$code < 16} {incr code} {
    set row [list $code]
    set data [list $code]
    foreach corner $corners {
        set path [file join $spec boost $corner run.log]
        set peak [need [logFigures $path] peak_wide_c$code $path]
        lappend row [format %.2f $peak]
        lappend data $peak
    }
    lappend boostTable "| [join $row { | }] |"
    puts $boostData [join $data " "]
}
close $boostData

# IM3 spectrum at tt from the im3 bench's two-tone record
set path [file join $spec im3 tt im3.txt]
if {![file isfile $path]} {
    fail "no $path: run make signoff first"
}
set env(IM3_SPECTRUM) [file join $work im3_spectrum.txt]
if {[catch {exec tclsh [file join $root benches im3.tcl] $path} message]} {
    fail "im3.tcl failed on $path: $message"
}
unset env(IM3_SPECTRUM)

# Plots
foreach name {curves_wide curves_narrow noise_wide} {
    if {![file isdirectory [file join $records $name]]} {
        fail "no [file join $records $name]: run make records first"
    }
}
set trimCode [dict get $chosen tt]
set curves ""
foreach range {wide narrow} {
    append curves [string map [list @RANGE@ $range] {
set output "@D@/datasheet_gain_@RANGE@.png"
set multiplot layout 2,1 title "model fitted at tt, trim code @CODE@, @RANGE@ range, field roll-off on"
set logscale x
set xrange [1e5:1e8]
set format x "%.0s%c"
unset xlabel
set ylabel "gain (dB)"
set key bottom left
plot for [c in "0 4 8 12 15"] "@R@/curves_@RANGE@/curve_c".c using 1:2 with lines title "BOOST ".c
set ylabel "group delay (ns)"
set xlabel "frequency (Hz)"
set key top right
plot for [c in "0 4 8 12 15"] "@R@/curves_@RANGE@/curve_c".c using 1:4 with lines title "BOOST ".c
unset multiplot
}]
}
set script [string map [list @CURVES@ $curves] {
set terminal pngcairo size 560,380 font ",9"
set grid
@CURVES@
set output "@D@/datasheet_noise.png"
set title "model fitted at tt: input noise density, wide range, BOOST 0"
set logscale xy
set xrange [1e3:2e7]
set ylabel "input noise (nV/rtHz)"
set key off
plot "@R@/noise_wide/noise_c0" using 1:($2*1e9) with lines lw 2
unset logscale
set output "@D@/datasheet_im3.png"
set title "transistors, extracted core, tt: two tones of 150 mVpp at the output"
set xrange [0:22]
set format x "%g"
set xlabel "frequency (MHz)"
set ylabel "level (dBc)"
set yrange [-100:5]
plot "@W@/im3_spectrum.txt" using ($1/1e6):(-100):(0):($2 + 100) with vectors nohead lw 2
set output "@D@/datasheet_trim.png"
set title "transistors, extracted core: -3 dB corner against trim code, wide range"
set xrange [-0.5:7.5]
set yrange [*:*]
set xlabel "trim code"
set ylabel "corner (MHz)"
set key top left
plot "@W@/trim.txt" using 1:2 with linespoints title "tt", "" using 1:4 with linespoints title "ss_hot", \
    "" using 1:6 with linespoints title "ss_cold", "" using 1:8 with linespoints title "ff_cold", 10 dashtype 2 title "10 MHz"
set output "@D@/datasheet_boost.png"
set title "transistors, extracted core: peak above DC gain against BOOST, wide range"
set xrange [-0.5:15.5]
set xlabel "BOOST code"
set ylabel "peak (dB)"
plot "@W@/boost.txt" using 1:2 with linespoints title "tt", "" using 1:3 with linespoints title "ss_hot", \
    "" using 1:4 with linespoints title "ss_cold", "" using 1:5 with linespoints title "ff_cold"
}]
set script [string map [list @W@ $work @R@ $records @D@ $docDir @CODE@ $trimCode] $script]
writeText [file join $work datasheet.gp] $script
if {[catch {exec gnuplot [file join $work datasheet.gp] 2>@1} message]} {
    fail "gnuplot failed: $message"
}

# Write the datasheet
proc row {words name unit {format %.3g}} {
    set cells [list $words]
    foreach corner $::corners {
        lappend cells [value $name $corner $format]
    }
    lappend cells $unit
    return "| [join $cells { | }] |"
}
set noise1m ""
foreach line [split [readText [file join $records noise_wide run.log]] \n] {
    if {[regexp {^record noise code 0 .*vn_in_nv (\S+)} $line -> noise1m]} {
        break
    }
}
if {![string is double -strict $noise1m]} {
    fail "the model's noise record gives no input noise at BOOST 0"
}

set doc [list "# cumgm datasheet" "" \
"Written by \`scripts/datasheet.tcl\` (\`make datasheet\`), which is committed beside it, from the last \`signoff run\` of \`signoff/cumgm.toml\` and \`signoff/filter.toml\` and from the model's records (\`make records\`). Each figure says where it comes from: **transistors, extracted core** means the channel with the filter core simulated from its extracted layout and the preamp, \`biasgen\` and \`boostctl\` from their schematics with junction areas and estimated wire loads; **model** means \`model/cumgm.va\` with the card fitted at tt by the model bench." "" \
"cumgm is a bridge readout channel for TMR current sensors in IHP SG13G2: a folded, degenerated PMOS preamp of 12 dB and a third-order Gm-C lowpass whose three Gilbert cells add symmetric real zeros, so that the boost restores the sensor's field roll-off while the group delay holds still. RANGE sets the corner to 10 MHz or 2.5 MHz, BOOST\[3:0\] the boost, TRIM\[2:0\] the corner's centring." "" \
"## Supply, ports and area" "" \
"| item | value | from |" "|---|---|---|" \
"| supply AVDD | 3.0 to 3.6 V, -40 to 125 °C | specification |" \
"| power at 3.3 V, 27 °C | [value power tt %.2f] mW | transistors, extracted core |" \
[format "| filter core area | %.3f mm² | extracted layout (\`filter.area_um2\`) |" [expr {$area / 1e6}]] \
"| INP, INN | bridge outputs, CM 0.6 ± 0.05 V, at most 75 mVpp differential | design |" \
"| OUTP, OUTN | CM at VCM (1.2 to 1.45 V), at most 300 mVpp differential, 2 pF to AVSS each | design |" \
"| IREF | 10 µA into the pin | design |" \
"| TRIM0 to TRIM2, RANGE, BOOST0 to BOOST3 | static, 0 or AVDD | design |" "" \
"## Performance" "" \
"Transistors, extracted core, at the trim code that each corner chooses ([join [lmap c $corners {string cat "$c " [dict get $chosen $c]}] {, }]). The limits are the specification's." "" \
"| figure | tt | ss_hot | ss_cold | ff_cold | unit |" "|---|---|---|---|---|---|" \
[row "1 MHz gain from the bridge, wide, BOOST 0" function dB %.2f] \
[row "-3 dB corner after trim against 10 MHz, wide" f3db_wide % %+.1f] \
[row "-3 dB corner after trim against 2.5 MHz, narrow" f3db_narrow % %+.1f] \
[row "peak above DC gain at BOOST 15, wide" boost_wide dB %.2f] \
[row "peak above DC gain at BOOST 15, narrow" boost_narrow dB %.2f] \
[row "group delay change, BOOST 0 against 15, wide" gdelay_wide % %.1f] \
[row "group delay change, BOOST 0 against 15, narrow" gdelay_narrow % %.1f] \
[row "DC gain change, BOOST 0 against 15" boost_dc_shift dB %+.2f] \
[row "input noise at 1 MHz, BOOST 0" noise_in nV/√Hz %.2f] \
[row "output noise, 1 kHz to 20 MHz, BOOST 0" noise_out µVrms %.0f] \
[row "IM3, two tones of 150 mVpp at the output" im3 dBc %.1f] \
[row "least phase margin of the loops" stability ° %.1f] \
[row "start-up settling after a 1 µs ramp" startup µs %.2f] \
[row "model against transistors, gain at the corner" model dB %.2f] \
"" \
"The noise figures apply at BOOST 0; the boost raises the input noise with the high-frequency gain (model, tt, wide: [format %.2f $noise1m] nV/√Hz at 1 MHz at BOOST 0, see \`doc/records.md\`)." "" \
"## Both ranges" "" \
{![gain and group delay, wide](datasheet_gain_wide.png)} "" \
{![gain and group delay, narrow](datasheet_gain_narrow.png)} "" \
"Model fitted at tt. The gain includes the sensor's 2 MHz field roll-off. In the wide range BOOST 15 makes up only part of that roll-off, so the response to the field stays below its DC gain and falls before the 10 MHz corner. In the narrow range BOOST 15 more than makes it up, and the response peaks above its DC gain near the 2.5 MHz corner. Choose the BOOST code for the roll-off of the sensor in use." "" \
"## Boost law" "" \
"Transistors, extracted core: the peak above the DC gain in the wide range at every BOOST code." "" \
{*}$boostTable "" \
{![boost law](datasheet_boost.png)} "" \
"## Trim" "" \
"To choose a code, measure the -3 dB corner at BOOST 0 in both ranges at each code and keep the code whose worse error against 10 MHz and 2.5 MHz is least. Each code step scales every transconductor by 1.106." "" \
[format "A code holds the corner only at the temperature and supply where it was chosen. At a fixed code the corner moves with both, and it falls as the die warms, so you must choose the code at the operating temperature and supply and choose it again when either changes. A code chosen once at 3.3 V and 27 °C and then held does not keep the corner within ±8 %% at -40 °C and at 125 °C, and a channel used that way misses the corner rows of the specification. The table below shows the spread at the ss process, where ss_cold and ss_hot differ only in temperature: at code %d the wide corner is %.2f MHz at -40 °C and %.2f MHz at 125 °C, a ratio of %.2f, while ±8 %% spans at most 1.08/0.92 = 1.17. The ratio is %.2f to %.2f at every code in both ranges, so no single code serves both ends of the temperature range. These runs change temperature alone, and the supply's own effect on the corner is not measured apart from it." \
    $trimCode [lindex [dict get $trimMhz ss_cold $trimCode] 0] [lindex [dict get $trimMhz ss_hot $trimCode] 0] \
    [expr {[lindex [dict get $trimMhz ss_cold $trimCode] 0] / [lindex [dict get $trimMhz ss_hot $trimCode] 0]}] \
    [lindex $spreads 0] [lindex $spreads end]] "" \
"Transistors, extracted core: the corner in MHz, wide and narrow, at every code." "" \
{*}$trimTable "" \
{![trim](datasheet_trim.png)} "" \
"## Noise and linearity" "" \
{![input noise](datasheet_noise.png)} "" \
[format "Model fitted at tt: input noise density in the wide range at BOOST 0, %.2f nV/√Hz at 1 MHz. The model's noise is white, referred from the transistors at 1 MHz; the transistors give %s nV/√Hz at 1 MHz at tt." $noise1m [value noise_in tt %.2f]] "" \
{![IM3 spectrum](datasheet_im3.png)} "" \
[format "Transistors, extracted core, tt: the output spectrum of two tones at 5 and 5.5 MHz of 150 mVpp each, in dBc of the larger tone, from the im3 bench's record (IM3 %s dBc)." [value im3 tt %.1f]] "" \
"## Layout" "" \
{![filter core](filter_layout.png)} "" \
"The filter core as drawn by \`layout/filter.tcl\`: from the bottom, the three capbanks, the three Gilbert cells, the three CMFBs and two rows of three gmcells." "" \
"## Leaf schematics" "" \
"The leaf cells as drawn in xschem (\`cells/*.sch\`); the slices \`gmslice\` and \`gilslice\` are drawn once and placed in \`gmcell\` and \`gilbert\` at their trim weights. The sizes and their reasons are written beside each device in the schematics." "" \
{*}[concat {*}[lmap cell {preamp gmcell gmslice gilbert gilslice cmfb capbank biasgen boostctl} {
    if {![file isfile [file join $docDir schematic_$cell.png]]} {
        fail "no schematic_$cell.png in $docDir: make datasheet draws it"
    }
    list "### $cell" "" "!\[$cell\](schematic_$cell.png)" ""
}]]]
writeText $docPath [join $doc \n]
puts "datasheet.tcl: wrote $docPath"
