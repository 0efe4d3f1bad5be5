# Summary table of make sim
#
# usage: tclsh sim_table.tcl FIGURES CORNER RANGE BOOST
# FIGURES holds the "name = value" lines that deck.tcl and im3.tcl printed
# for benches/sim.sp. Every figure of the table must be there.

proc fail {message} {
    puts stderr "sim_table.tcl: $message"
    exit 1
}

if {[llength $argv] != 4} {
    fail "usage: tclsh sim_table.tcl FIGURES CORNER RANGE BOOST"
}
lassign $argv path corner range boost
source [file join [file dirname [info script]] .. scripts inline.tcl]
set figures {}
foreach line [readLines $path] {
    if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> name value]} {
        if {![string is double -strict $value]} {
            fail "garbled figure: \"$line\""
        }
        dict set figures $name $value
    }
}

# rows: words, figure, scale, unit
set delayAt [expr {$range eq "narrow" ? "1.25 MHz" : "5 MHz"}]
set rows [list \
    "gain from the bridge at 200 kHz, field roll-off on" gain_db 1 dB \
    "-3 dB corner, field roll-off on" f3db_hz 1e-6 MHz \
    "peak above the 200 kHz gain, channel alone" boost_db 1 dB \
    "group delay at $delayAt, field roll-off on" gdelay_ns 1 ns \
    "output noise, 1 kHz to 20 MHz" vout_uv 1 uVrms \
    "input noise at 1 MHz" vn_in_nv 1 nV/rtHz \
    "first tone at the output" tone1_out_mvpp 1 mVpp \
    "second tone at the output" tone2_out_mvpp 1 mVpp \
    "IM3, the worse product" im3_dbc 1 dBc]
foreach name {trim_code} {
    if {![dict exists $figures $name]} {
        fail "$path holds no $name"
    }
}
puts ""
puts "channel at $corner, $range range, BOOST $boost, trim code [dict get $figures trim_code] (filter core from its extracted layout, the other blocks from their schematics)"
puts ""
puts [format "| %-52s | %10s | %-8s |" figure value unit]
puts [format "|%s|%s|%s|" [string repeat - 54] [string repeat - 12] [string repeat - 10]]
foreach {words name scale unit} $rows {
    if {![dict exists $figures $name]} {
        fail "$path holds no $name"
    }
    puts [format "| %-52s | %10.4g | %-8s |" $words [expr {[dict get $figures $name] * $scale}] $unit]
}
puts ""
puts "The specification's noise limits (noise_in, noise_out) apply at BOOST 0."
