# Model fit tests: the node equations, the boost law, the readers and the comparison

package require tcltest 2.5

namespace eval ::modeltest {
namespace import ::tcltest::*

variable root [file dirname [file dirname [file normalize [info script]]]]

# The fit's procs stop through fail; here a failure becomes an error.
proc ::fail {message} {
    error $message
}
source [file join $root benches model fit.tcl]

# Known parameters of a channel
variable known [dict create \
    a_pre 4.2 f_pre 38e6 vl_pre 0.35 \
    t1_wide 17.5e-9 t2_wide 15.2e-9 t3_wide 17.8e-9 \
    t1_narrow 70e-9 t2_narrow 61e-9 t3_narrow 71e-9 \
    l1 0.02 l2 0.025 l3_0 0.07 l3_15 0.05 \
    k_sat 3.3 c_sat 7.0 k_n 6]

proc lawOf {code} {
    variable known
    expr {[dict get $known k_sat] * [lawShape [expr {double($code) / [dict get $known c_sat]}] [dict get $known k_n]]}
}

# Node values of the model's equations at one range, code and frequency
proc nodesOf {range code hz} {
    variable known
    set w [expr {2 * acos(-1) * $hz}]
    set suffix [expr {$range ? "narrow" : "wide"}]
    set t1 [dict get $known t1_$suffix]
    set t2 [dict get $known t2_$suffix]
    set t3 [dict get $known t3_$suffix]
    set k [lawOf $code]
    set l3 [expr {[dict get $known l3_0] + ([dict get $known l3_15] - [dict get $known l3_0]) * $k / [lawOf 15]}]
    set vin {1.0 0.0}
    set p [cdiv [list [dict get $known a_pre] 0.0] [list 1.0 [expr {$hz / [dict get $known f_pre]}]]]
    set y2 [list [dict get $known l2] [expr {$w * $t2}]]
    set y1 [list [expr {1 + [dict get $known l1]}] [expr {$w * $t1}]]
    set v2 [cdiv $p [list [expr {1 + [lindex [cmul $y2 $y1] 0]}] [lindex [cmul $y2 $y1] 1]]]
    set v1 [cmul $v2 $y2]
    set h [csub [csub $p $v1] $v2]
    set v3 [cdiv [csub $v2 [cmul [list $k 0.0] $h]] [list [expr {1 + $l3}] [expr {$w * $t3}]]]
    dict create vin $vin p $p v1 $v1 v2 $v2 v3 $v3
}

# A fit log as benches/model/fit.sp prints it
proc fitLog {{drop ""} {extra {}}} {
    variable known
    set lines [list "trim chosen code 3" "fit_f3_hz = 9.9e6"]
    foreach code {0 4 8 12 15} {
        lappend lines "transistor_gain_db_c$code = [expr {8.6 + $code * 0.8}]"
        foreach hz {100e3 10e6} {
            dict for {node value} [nodesOf 0 $code $hz] {
                lappend lines "fit 0 $code $hz $node [lindex $value 0] [lindex $value 1]"
            }
        }
    }
    dict for {node value} [nodesOf 1 0 0.5e6] {
        lappend lines "fit 1 0 0.5e6 $node [lindex $value 0] [lindex $value 1]"
    }
    set a [dict get $known a_pre]
    set vl [dict get $known vl_pre]
    foreach x {0.0 0.04 0.08} {
        lappend lines "dcfit $x [expr {0.01 + $a * $vl * tanh($x / $vl)}]"
    }
    if {$drop ne ""} {
        set lines [lsearch -all -inline -not -glob $lines $drop]
    }
    concat $lines $extra
}

variable noise [dict create noise_pre_v 6e-9 noise_all_v 10e-9 noise_pre_gain 4.0]

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

test model-1.1 {complex division} -body {
    lmap x [cdiv {1.0 2.0} {3.0 4.0}] {format %.6f $x}
} -result {0.440000 0.080000}

test model-1.2 {every node parameter comes back} -body {
    variable known
    variable noise
    set fitted [fitParameters [readFit [fitLog]] $noise]
    set wrong {}
    foreach name {t1_wide t2_wide t3_wide t1_narrow t2_narrow t3_narrow l1 l2 l3_0 l3_15 a_pre f_pre} {
        if {![near [dict get $fitted $name] [dict get $known $name]]} {
            lappend wrong $name [dict get $fitted $name]
        }
    }
    set wrong
} -result {}

test model-1.3 {the preamp's input range comes back from the DC points} -body {
    variable noise
    set fitted [fitParameters [readFit [fitLog]] $noise]
    format %.4f [dict get $fitted vl_pre]
} -result 0.3500

test model-1.4 {k at each code and the boost law come back} -body {
    variable noise
    set fitted [fitParameters [readFit [fitLog]] $noise]
    set result [list [dict get $fitted k_n] [format %.3f [dict get $fitted c_sat]]]
    foreach code {4 8 12 15} {
        lappend result [format %.4f [dict get $fitted k_fitted $code]] [format %.4f [lawK $fitted $code]]
    }
    set result
} -result [list 6 7.000 \
    [format %.4f [lawOf 4]] [format %.4f [lawOf 4]] [format %.4f [lawOf 8]] [format %.4f [lawOf 8]] \
    [format %.4f [lawOf 12]] [format %.4f [lawOf 12]] [format %.4f [lawOf 15]] [format %.4f [lawOf 15]]]

test model-1.5 {the filter noise is referred to the filter input} -body {
    variable noise
    set fitted [fitParameters [readFit [fitLog]] $noise]
    list [format %.3g [dict get $fitted en_pre]] [format %.4g [dict get $fitted en_flt]]
} -result {6e-09 3.2e-08}

test model-2.1 {the worst difference is taken whichever code holds it} -body {
    variable noise
    set fit [readFit [fitLog]]
    set fitted [fitParameters $fit $noise]
    dict set fitted vl_gm 0.3
    dict set fitted vl_gil 0.15
    set result {}
    foreach {low high} {0.1 -0.3 -0.3 0.1} {
        set model [dict create model_f3_hz 9.8e6]
        foreach code {0 4 8 12 15} {
            dict set model model_gain_db_c$code [dict get $fit gains $code]
        }
        dict set model model_gain_db_c4 [expr {[dict get $fit gains 4] + $low}]
        dict set model model_gain_db_c12 [expr {[dict get $fit gains 12] + $high}]
        lappend result [dict get [dict get [compare $fit $model $fitted] figures] gain_err_db]
    }
    set result
} -result {0.3000 0.3000}

test model-2.2 {a model at half the gain reads 6 dB off} -body {
    variable noise
    set fit [readFit [fitLog]]
    set fitted [fitParameters $fit $noise]
    dict set fitted vl_gm 0.3
    dict set fitted vl_gil 0.15
    set model [dict create model_f3_hz 9.8e6]
    foreach code {0 4 8 12 15} {
        dict set model model_gain_db_c$code [expr {[dict get $fit gains $code] - 20 * log10(2)}]
    }
    dict get [dict get [compare $fit $model $fitted] figures] gain_err_db
} -result 6.0206

test model-3.1 {a missing code fails} -body {
    readFit [fitLog "fit 0 8 *"]
} -returnCodes error -match glob -result {the fit run printed no * at range 0, BOOST 8, *}

test model-3.2 {a garbled node line fails} -body {
    readFit [fitLog "" [list "fit 0 4 10e6 v1 nan 0.1"]]
} -returnCodes error -match glob -result {garbled node line*}

test model-3.3 {no trim code fails} -body {
    readFit [fitLog "trim chosen code*"]
} -returnCodes error -result {the fit run printed no code}

test model-3.4 {two DC points fail} -body {
    readFit [fitLog "dcfit 0.08*"]
} -returnCodes error -result {the fit run printed 2 DC points, not 3}

test model-3.5 {a figure that a run did not print fails} -body {
    readNamed {"noise_pre_v = 6e-9"} {noise_pre_v noise_all_v}
} -returnCodes error -result {the run printed no noise_all_v}

test model-3.6 {a boost that falls at full code fails} -body {
    variable noise
    set fit [readFit [fitLog]]
    set swapped [dict get $fit nodes]
    foreach node {vin p v1 v2 v3} {
        dict set swapped [list 0 15 10000000.0 $node] [dict get $fit nodes [list 0 0 10000000.0 $node]]
    }
    dict set fit nodes $swapped
    fitParameters $fit $noise
} -returnCodes error -match glob -result {the fitted k at full boost is *: the boost does next to nothing}

cleanupTests
}
namespace delete ::modeltest
