# Channel nodeset writer

package require Tcl 8.6

# Guesses of the working levels
# Every gate guess sits where its device is slightly more on than at the
# slowest corner, because the PSP model has no step limiting and a device
# that starts well below its operating Vgs sends Newton to NaN. A slice
# guess is scaled by its enable, so an idle slice starts at the levels its
# clamps force. No guess depends on the corner.
set top {
    outp 1.35 outn 1.35 xdut.vinp 1.35 xdut.vinn 1.35 xdut.vcm 1.35
    xdut.xcore.v1p 1.35 xdut.xcore.v1n 1.35 xdut.xcore.v2p 1.35 xdut.xcore.v2n 1.35
    irin 0.9 iref 0.9
    xdut.vbp {vdd-0.96} xdut.vbn 0.86 xdut.vcp 1.75 xdut.vcn 1.75
}
set logic {
    xdut.t1 {vdd*bit1} xdut.t1b {vdd*(1-bit1)} xdut.t2 {vdd*bit2} xdut.t2b {vdd*(1-bit2)}
    xdut.xbias.t0 {vdd*bit0} xdut.xbias.t0b {vdd*(1-bit0)} xdut.xbias.tx {vdd-0.85*bit0}
    xdut.xboostctl.b0 {vdd*boost0} xdut.xboostctl.b0b {vdd*(1-boost0)}
    xdut.xboostctl.b1 {vdd*boost1} xdut.xboostctl.b1b {vdd*(1-boost1)}
    xdut.xboostctl.b2 {vdd*boost2} xdut.xboostctl.b2b {vdd*(1-boost2)}
    xdut.xboostctl.b3 {vdd*boost3} xdut.xboostctl.b3b {vdd*(1-boost3)}
}
set preamp {
    ibpre {vdd-1.09} nb 1.46 nbs 0.49 cg 1.77 cgs 0.82 nt 0.89 tail 1.5 s1 1.38 s2 1.38
    f1 0.8 f2 0.8 sn1 0.49 sn2 0.49 cms 1.35 top 1.58 cmo {vdd-1.02} db {vdd-1.02} es 0.42
}
set bias {
    xbias.vgo 2.45 xbias.vgi 1.34 xbias.sf 0.16 xbias.g1 0.97
    xboostctl.vbpd {vdd-1.03} xboostctl.vnr 0.83 xboostctl.vsteer 1.75
    xboostctl.rz 0.65 xboostctl.str 0.46 xboostctl.net1 {vdd-2.0}
}
set cmfb {ctn 0.86 ctp {vdd-1.05} sns 1.35 xa 0.86 ct 2.1 bp 1.35 bn 1.35}
set gmslice {
    gp {vdd-0.96*E} gm {vdd-0.96*E} sp {1.35+0.95*E} sn {vdd-(vdd-0.32)*E}
    net1 {vdd-(vdd-0.35)*E} net2 {vdd-(vdd-0.35)*E} gn {0.86*E} gnm {0.86*E}
}
set gilbert {vbpl {vdd-2.0} net1 {vdd-0.04} net2 {vdd-0.08} net3 {vdd-0.55} net4 0.47}
set gilslice {
    midp {(vdd-0.04)*E} q {(vdd-0.08)*E} net1 {(vdd-0.55)*E} net2 {(vdd-0.55)*E}
    da {vdd-(vdd-0.7)*E} db {vdd-(vdd-0.7)*E} st {vdd-(vdd-0.45)*E} gn {0.86*E} midn {0.86*E}
    ya {vdd-(vdd-0.5)*E} yb {vdd-(vdd-0.5)*E} sa {vdd-(vdd-0.46)*E} sb {vdd-(vdd-0.46)*E}
}

# Format one guess
proc guess {node value} {
    if {[string is double -strict $value]} {
        return "v($node)=$value"
    }
    return "v($node)={$value}"
}

# Write guesses four to a line
proc lines {pairs} {
    set result {}
    set line {}
    foreach {node value} $pairs {
        lappend line [guess $node $value]
        if {[llength $line] == 4} {
            lappend result ".nodeset [join $line]"
            set line {}
        }
    }
    if {[llength $line] > 0} {
        lappend result ".nodeset [join $line]"
    }
    return $result
}

# Name the core's inner nodes as its flat extraction does (a.b.c as a_b_c)
proc flat {line} {
    set words {}
    foreach word [split $line] {
        if {[regexp {^v\(xdut\.xcore\.([^)]+)\)(.*)$} $word -> inner rest]} {
            set word "v(xdut.xcore.[string map {. _} $inner])$rest"
        }
        lappend words $word
    }
    return [join $words]
}

# Scale a slice's guesses by its enable
proc slice {prefix template enable} {
    set pairs {}
    foreach {node value} $template {
        lappend pairs $prefix.$node [string map [list E ($enable)] $value]
    }
    return $pairs
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh nodeset.tcl OUTPUT"
    exit 1
}
set out {}
lappend out "* generic operating-point guesses (written by scripts/nodeset.tcl)"
lappend out ".param tree=0"
lappend out ".param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}"
lappend out ".param boost0={bst-2*floor(bst/2)} boost1={floor(bst/2)-2*floor(bst/4)} boost2={floor(bst/4)-2*floor(bst/8)} boost3={floor(bst/8)}"
lappend out "" "* filter nodes, reference and bias lines" {*}[lines $top]
lappend out "" "* trim and boost logic" {*}[lines $logic]
set pairs {}
foreach {node value} $preamp {
    lappend pairs [expr {$node eq "ibpre" ? "xdut.ibpre" : "xdut.xpreamp.$node"}] $value
}
lappend out "" "* preamp" {*}[lines $pairs]
set pairs {}
foreach {node value} $bias {
    lappend pairs xdut.$node $value
}
lappend out "" "* bias generator and boost control" {*}[lines $pairs]
set pairs {}
foreach index {1 2 3} {
    foreach {node value} $cmfb {
        switch -- $node {
            ctn - ctp {lappend pairs xdut.xcore.$node$index $value}
            bp - bn {lappend pairs xdut.xcore.xcap$index.$node $value}
            default {lappend pairs xdut.xcore.xcmfb$index.$node $value}
        }
    }
}
set core {}
lappend core "" "* common-mode loops and banks" {*}[lines $pairs]
set enables {x0 1 xa bit1 xb bit2 xc bit1*bit2}
lappend core "" "* gmcell slices"
foreach cell {xgm1 xgmq xgm2 xgm3 xgm4 xgm5} {
    foreach {name enable} $enables {
        lappend core {*}[lines [slice xdut.xcore.$cell.$name $gmslice $enable]]
    }
}
set enables {xbase 1 xtrim1 bit1 xtrim2 bit2 xcross bit1*bit2}
lappend core "" "* Gilbert cells and slices"
foreach cell {xboost0 xboost1 xboost2} {
    lappend core {*}[lines [slice xdut.xcore.$cell $gilbert 1]]
    foreach {name enable} $enables {
        lappend core {*}[lines [slice xdut.xcore.$cell.$name $gilslice $enable]]
    }
}
# Name the core's nodes both ways
# Sign-off simulates the drawn core from its flat extraction; scripts/deck.tcl
# runs the schematic and sets tree=1. ngspice stops on a nodeset line that
# names a missing node with an expression value, so only one set is read.
lappend out "" "* the core: schematic names (tree=1) or the flat extraction's"
lappend out ".if (tree == 1)" {*}$core ".else" {*}[lmap line $core {flat $line}] ".endif"
set channel [open [lindex $argv 0] w]
puts $channel [join $out \n]
close $channel
puts "nodeset.tcl: wrote [llength [lsearch -all $out .nodeset*]] nodeset lines to [lindex $argv 0]"
