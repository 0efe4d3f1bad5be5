# Model fit: reading the runs, the node equations, and the comparison
#
# Sourced by benches/model.tcl and by tests/test_model.tcl. Every proc
# stops through the caller's fail proc on a missing or garbled input.
#
# Node values are complex numbers held as {re im}. The filter's equations
# are those of model/cumgm.va with every current divided by the gmcell Gm:
#   V1 (l2 + j w t2) = ... V2 node:  V1 = V2 (l2 + j w t2)
#   (P - V2) = V1 (1 + l1 + j w t1)
#   V2 - k (P - V1 - V2) = V3 (1 + l3 + j w t3)
# so each node's time constant and stray conductance come from one
# complex ratio, and k and l3 at a boost code from the last line.

set ::fitCodes {0 4 8 12 15}
set ::fitHz 10e6
set ::fitLowHz 100e3
set ::fitNarrowHz 0.5e6
set ::fitPreampHz 10e6

proc isNumber {value} {
    expr {[string is double -strict $value] && $value == $value
        && abs($value) <= 1.7976931348623157e308}
}

proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        fail "division by a zero node value"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

# Read the fit run's log
# Returns a dict: code (trim), f3 (Hz), gains (code -> dB), nodes
# ("range code hz node" -> {re im}) and dc (list of {vin p}).
proc readFit {lines} {
    set fit [dict create gains {} nodes {} dc {} codes $::fitCodes]
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^trim chosen code (\S+)$} $line -> code]} {
            if {![string is integer -strict $code] || $code < 0 || $code > 7} {
                fail "garbled trim code: \"$line\""
            }
            dict set fit code $code
        } elseif {[regexp {^fit_f3_hz = (\S+)$} $line -> value]} {
            if {![isNumber $value] || $value <= 0} {
                fail "garbled corner: \"$line\""
            }
            dict set fit f3 [expr {double($value)}]
        } elseif {[regexp {^transistor_gain_db_c(\d+) = (\S*)$} $line -> code value]} {
            if {![isNumber $value]} {
                fail "garbled gain: \"$line\""
            }
            dict set fit gains $code [expr {double($value)}]
        } elseif {[regexp {^fit } $line]} {
            if {![regexp {^fit (\d) (\d+) (\S+) (\w+) (\S+) (\S+)$} $line -> range code hz node re im]
                    || ![isNumber $hz] || ![isNumber $re] || ![isNumber $im]} {
                fail "garbled node line: \"$line\""
            }
            dict set fit nodes [list $range $code [expr {double($hz)}] $node] \
                [list [expr {double($re)}] [expr {double($im)}]]
        } elseif {[regexp {^dcfit } $line]} {
            if {![regexp {^dcfit (\S+) (\S+)$} $line -> x y] || ![isNumber $x] || ![isNumber $y]} {
                fail "garbled DC line: \"$line\""
            }
            dict lappend fit dc [list [expr {double($x)}] [expr {double($y)}]]
        }
    }
    foreach key {code f3} {
        if {![dict exists $fit $key]} {
            fail "the fit run printed no $key"
        }
    }
    foreach code $::fitCodes {
        if {![dict exists $fit gains $code]} {
            fail "the fit run printed no gain at BOOST $code"
        }
        foreach hz [list $::fitLowHz $::fitHz] {
            foreach node {vin p v1 v2 v3} {
                node $fit 0 $code $hz $node
            }
        }
    }
    foreach node {vin p v1 v2 v3} {
        node $fit 1 0 $::fitNarrowHz $node
    }
    if {[llength [dict get $fit dc]] != 3} {
        fail "the fit run printed [llength [dict get $fit dc]] DC points, not 3"
    }
    return $fit
}

# One node value of the fit run
proc node {fit range code hz name} {
    set key [list $range $code [expr {double($hz)}] $name]
    if {![dict exists $fit nodes $key]} {
        fail "the fit run printed no $name at range $range, BOOST $code, $hz Hz"
    }
    dict get $fit nodes $key
}

# Read "name = value" figures that a run must print
proc readNamed {lines names} {
    set found {}
    foreach line $lines {
        if {[regexp {^\s*(\w+) = (\S*)\s*$} $line -> name value] && $name in $names} {
            if {![isNumber $value]} {
                fail "garbled figure: \"[string trim $line]\""
            }
            dict set found $name [expr {double($value)}]
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "the run printed no $name"
        }
    }
    return $found
}

# Solve x in [lo, hi] for an increasing f(x) = target by bisection
proc bisect {function target lo hi} {
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {0.5 * ($lo + $hi)}]
        if {[{*}$function $mid] < $target} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    expr {0.5 * ($lo + $hi)}
}

# The boost law's shape: k rises linearly with the code and levels off
# where the steering is complete, k = k_sat u / (1 + u^n)^(1/n) with
# u = code / c_sat.
proc lawShape {u n} {
    expr {$u / pow(1.0 + pow($u, $n), 1.0 / $n)}
}

# Fit c_sat and n to the fitted k at the codes between 0 and 15
# For each n from 1 to 16, c_sat is set by bisection so that the law meets
# k at the lowest code, relative to k at 15; the n that misses the other
# codes least is kept.
proc fitLaw {k} {
    set full [dict get $k 15]
    set codes [lsort -integer [lsearch -all -inline -not -exact [lrange $::fitCodes 1 end] 15]]
    set first [lindex $codes 0]
    set target [expr {[dict get $k $first] / $full}]
    if {$target <= 0 || $target >= 1} {
        fail "k at BOOST $first is [dict get $k $first], not between 0 and k at 15 ($full)"
    }
    set best {}
    for {set n 1} {$n <= 16} {incr n} {
        # the ratio at the first code falls as c_sat grows
        set lo 0.05
        set hi 1000.0
        for {set i 0} {$i < 200} {incr i} {
            set mid [expr {sqrt($lo * $hi)}]
            set ratio [expr {[lawShape [expr {double($first) / $mid}] $n] / [lawShape [expr {15.0 / $mid}] $n]}]
            if {$ratio > $target} {
                set lo $mid
            } else {
                set hi $mid
            }
        }
        set saturation [expr {sqrt($lo * $hi)}]
        set miss 0.0
        foreach code $codes {
            set law [expr {[lawShape [expr {double($code) / $saturation}] $n] / [lawShape [expr {15.0 / $saturation}] $n]}]
            set miss [expr {$miss + pow($law - [dict get $k $code] / $full, 2)}]
        }
        if {$best eq "" || $miss < [lindex $best 2]} {
            set best [list $saturation $n $miss]
        }
    }
    lrange $best 0 1
}

proc compressionRatio {u} {
    # f(2u)/f(u) for f(u) = tanh(u)/u, falling from 1 as u grows; its
    # negative rises, for bisect
    expr {-(tanh(2.0 * $u) / (2.0 * $u)) / (tanh($u) / $u)}
}

# Time constant and stray conductance of one node from its complex ratio
proc nodeTerms {ratio omega offset} {
    lassign $ratio re im
    list [expr {$re - $offset}] [expr {$im / $omega}]
}

# Fit every parameter
proc fitParameters {fit noise} {
    set pi [expr {acos(-1)}]
    set parameters [dict create]

    # filter nodes, wide, BOOST 0
    set w [expr {2 * $pi * $::fitHz}]
    foreach n {p v1 v2 v3} {
        set $n [node $fit 0 0 $::fitHz $n]
    }
    lassign [nodeTerms [cdiv $v1 $v2] $w 0] l2 t2
    lassign [nodeTerms [cdiv [csub $p $v2] $v1] $w 1] l1 t1
    lassign [nodeTerms [cdiv $v2 $v3] $w 1] l3 t3
    foreach {name value} [list t1 $t1 t2 $t2 t3 $t3] {
        if {$value <= 0} {
            fail "the fitted $name is not positive: $value"
        }
    }
    dict set parameters t1_wide $t1
    dict set parameters t2_wide $t2
    dict set parameters t3_wide $t3
    dict set parameters l1 $l1
    dict set parameters l2 $l2

    # k and l3 at each boost code
    # k H + l3 V3 = V2 - V3 (1 + j w t3), real and imaginary parts
    set k {}
    set l3s {}
    foreach code $::fitCodes {
        foreach n {p v1 v2 v3} {
            set $n [node $fit 0 $code $::fitHz $n]
        }
        set h [csub [csub $p $v1] $v2]
        set r [csub $v2 [cmul $v3 [list 1.0 [expr {$w * $t3}]]]]
        lassign $h hr hi
        lassign $v3 vr vi
        lassign $r rr ri
        set det [expr {$hr * $vi - $hi * $vr}]
        if {$det == 0} {
            fail "k and l3 cannot be told apart at BOOST $code"
        }
        dict set k $code [expr {($rr * $vi - $ri * $vr) / $det}]
        dict set l3s $code [expr {($hr * $ri - $hi * $rr) / $det}]
    }
    set kFull [dict get $k 15]
    if {$kFull < 0.1} {
        fail "the fitted k at full boost is $kFull: the boost does next to nothing"
    }
    lassign [fitLaw $k] saturation sharpness
    dict set parameters k_full $kFull
    dict set parameters k_sat [expr {$kFull / [lawShape [expr {15.0 / $saturation}] $sharpness]}]
    dict set parameters c_sat $saturation
    dict set parameters k_n $sharpness
    dict set parameters k_fitted $k

    # V3's loss at low frequency, where it sets the DC gain
    # Read at 10 MHz, the Gilbert cells' output conductance carries their
    # excess phase; at 100 kHz, V3 (1 + l3) = V2 - k (P - V1 - V2) gives the
    # loss with k from 10 MHz.
    foreach code {0 15} {
        foreach n {p v1 v2 v3} {
            set $n [node $fit 0 $code $::fitLowHz $n]
        }
        set h [csub [csub $p $v1] $v2]
        set drive [csub $v2 [cmul [list [dict get $k $code] 0.0] $h]]
        dict set parameters l3_[expr {$code ? 15 : 0}] [expr {[lindex [cdiv $drive $v3] 0] - 1}]
    }

    # narrow time constants
    set w [expr {2 * $pi * $::fitNarrowHz}]
    foreach n {p v1 v2 v3} {
        set $n [node $fit 1 0 $::fitNarrowHz $n]
    }
    dict set parameters t2_narrow [lindex [nodeTerms [cdiv $v1 $v2] $w 0] 1]
    dict set parameters t1_narrow [lindex [nodeTerms [cdiv [csub $p $v2] $v1] $w 1] 1]
    dict set parameters t3_narrow [lindex [nodeTerms [cdiv $v2 $v3] $w 1] 1]

    # preamp gain and pole from P/VIN at 10 MHz
    set ratio [cdiv [node $fit 0 0 $::fitPreampHz p] [node $fit 0 0 $::fitPreampHz vin]]
    lassign $ratio re im
    set phase [expr {atan2($im, $re)}]
    if {$phase >= 0 || $phase <= -$pi / 2} {
        fail "the preamp's phase at $::fitPreampHz Hz is $phase rad, which no single pole gives"
    }
    set fp [expr {$::fitPreampHz / tan(-$phase)}]
    set a [expr {hypot($re, $im) * hypot(1.0, $::fitPreampHz / $fp)}]
    dict set parameters a_pre $a
    dict set parameters f_pre $fp

    # preamp input range from the DC points at 0, x and 2x
    lassign [lsort -real -index 0 [dict get $fit dc]] d0 d1 d2
    set x1 [expr {[lindex $d1 0] - [lindex $d0 0]}]
    set x2 [expr {[lindex $d2 0] - [lindex $d0 0]}]
    if {$x1 <= 0 || abs($x2 / $x1 - 2.0) > 0.01} {
        fail "the DC points are not at 0, x and 2x: $d0 $d1 $d2"
    }
    set g1 [expr {([lindex $d1 1] - [lindex $d0 1]) / $x1}]
    set g2 [expr {([lindex $d2 1] - [lindex $d0 1]) / $x2}]
    set ratio [expr {$g2 / $g1}]
    if {$ratio >= -[compressionRatio 1e-3]} {
        set vl 10.0
    } else {
        set u [bisect compressionRatio [expr {-$ratio}] 1e-3 20.0]
        set vl [expr {$x1 / $u}]
    }
    dict set parameters vl_pre $vl

    # noise: the preamp's, and the rest referred to the filter input
    set pre [dict get $noise noise_pre_v]
    set all [dict get $noise noise_all_v]
    dict set parameters en_pre $pre
    dict set parameters en_flt [expr {sqrt(max(0.0, $all * $all - $pre * $pre)) * [dict get $noise noise_pre_gain]}]
    return $parameters
}

# The model card, BOOST from the deck's parameter bst
proc modelCard {parameters} {
    set words [list ".model cumgm_fit cumgm boost={bst} narrow={rng}"]
    foreach name {a_pre f_pre vl_pre en_pre t1_wide t2_wide t3_wide t1_narrow t2_narrow t3_narrow
            l1 l2 l3_0 l3_15 en_flt k_sat c_sat k_n vl_gm vl_gil} {
        lappend words "+ $name=[format %.6g [dict get $parameters $name]]"
    }
    join $words \n
}

# The law's k at a code
proc lawK {parameters code} {
    expr {[dict get $parameters k_sat] * [lawShape [expr {double($code) / [dict get $parameters c_sat]}] [dict get $parameters k_n]]}
}

# Compare the model with the transistors; returns a table and figures
proc compare {fit model parameters} {
    set worst 0.0
    set lines [list "| BOOST | transistors (dB) | model (dB) | difference (dB) | k fitted | k of the law |" "|---|---|---|---|---|---|"]
    foreach code $::fitCodes {
        set transistor [dict get $fit gains $code]
        set modelled [dict get $model model_gain_db_c$code]
        set difference [expr {$modelled - $transistor}]
        if {abs($difference) > abs($worst)} {
            set worst $difference
        }
        lappend lines [format "| %d | %.3f | %.3f | %+.3f | %.3f | %.3f |" $code $transistor $modelled $difference \
            [dict get $parameters k_fitted $code] [lawK $parameters $code]]
    }
    set figures [list \
        gain_err_db [format %.4f [expr {abs($worst)}]] \
        k_full [format %.4f [dict get $parameters k_full]] \
        c_sat [format %.4f [dict get $parameters c_sat]] \
        k_n [format %.4f [dict get $parameters k_n]] \
        transistor_f3_mhz [format %.4f [expr {[dict get $fit f3] / 1e6}]] \
        model_f3_mhz [format %.4f [expr {[dict get $model model_f3_hz] / 1e6}]] \
        a_pre [format %.4f [dict get $parameters a_pre]] \
        f_pre_mhz [format %.3f [expr {[dict get $parameters f_pre] / 1e6}]] \
        vl_pre_mv [format %.1f [expr {[dict get $parameters vl_pre] * 1e3}]] \
        vl_gm_mv [format %.1f [expr {[dict get $parameters vl_gm] * 1e3}]] \
        vl_gil_mv [format %.1f [expr {[dict get $parameters vl_gil] * 1e3}]] \
        t1_wide_ns [format %.4f [expr {[dict get $parameters t1_wide] * 1e9}]] \
        t2_wide_ns [format %.4f [expr {[dict get $parameters t2_wide] * 1e9}]] \
        t3_wide_ns [format %.4f [expr {[dict get $parameters t3_wide] * 1e9}]] \
        en_pre_nv [format %.3f [expr {[dict get $parameters en_pre] * 1e9}]] \
        en_flt_nv [format %.3f [expr {[dict get $parameters en_flt] * 1e9}]]]
    set table [join [concat [list [format "Model against transistors at %.4g MHz, the transistors' wide corner at BOOST 0, trim code %d" \
        [expr {[dict get $fit f3] / 1e6}] [dict get $fit code]] ""] $lines] \n]
    dict create table $table figures $figures
}
