# Filter core layout

# work in build/layout, where the GDS goes
if {![info exists out]} { set out [file normalize build/layout] }
file mkdir $out
cd $out
drc off
snap internal
tech unlock *

# --- geometry --------------------------------------------------------------------------------------

# Every cell stands its devices in a row and runs a channel of Metal3 tracks under it, one net a
# track. Terminals drop to their tracks on Metal2, and ports leave on Metal2 at the left end and stop
# on the bottom edge, where the cell above picks them up. Units are um.
set G 0.005
set TP 0.6

proc g {v} { return [format %.3f [expr {round($v / $::G) * $::G}]] }

proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    paint $layer
}

# a via1 centred on (x, y), with its Metal1 and Metal2 landings
proc via1 {x y} {
    set x [g $x]
    set y [g $y]
    rect metal1 [expr {$x-0.15}] [expr {$y-0.105}] [expr {$x+0.15}] [expr {$y+0.105}]
    rect metal2 [expr {$x-0.1}] [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
    rect via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

# a via2 centred on (x, y): Metal2 runs on past it vertically, Metal3 horizontally
proc via2 {x y} {
    set x [g $x]
    set y [g $y]
    rect metal2 [expr {$x-0.1}] [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
    rect metal3 [expr {$x-0.15}] [expr {$y-0.1}] [expr {$x+0.15}] [expr {$y+0.1}]
    rect via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

# --- cells ------------------------------------------------------------------------------------------

# Start a cell. Terminals gathered while it is drawn are {x ytop net}: a Metal2 wire leaves (x, ytop)
# downwards for the track of net.
proc begin {name} {
    file delete -force $name.mag
    load $name -force
    select top cell
    set ::terms {}
    set ::low 0.0
    set ::cell $name
    set ::lastwell ""
}

proc term {x y net} {
    lappend ::terms [list [g $x] [g $y] $net]
    set ::low [expr {min($::low, $y)}]
}

# Finish a cell: tracks in the order given by nets (ports first is usual), the pins of ports in the
# strip at the left end, and the port labels. Records the pins' x and the cell's bottom for the level above.
proc finish {ports {nets {}}} {
    set all $nets
    foreach t $::terms { if {[lindex $t 2] ni $all} { lappend all [lindex $t 2] } }
    foreach p $ports { if {$p ni $all} { lappend all $p } }
    set left 1e9
    foreach t $::terms { set left [expr {min($left, [lindex $t 0])}] }
    # the pin strip: one column a port, left of every terminal
    set pins {}
    set i [llength $ports]
    foreach p $ports {
        set x [g [expr {$left - 1.0 - $i * $::TP}]]
        incr i -1
        lappend pins $p $x
    }
    set top [g [expr {$::low - 1.0}]]
    set k 0
    foreach n $all { set ty($n) [g [expr {$top - $k * $::TP}]]; incr k }
    set bottom [g [expr {$top - $k * $::TP}]]
    # drops and track spans
    foreach t $::terms {
        lassign $t x y n
        rect metal2 [expr {$x-0.1}] $y [expr {$x+0.1}] $ty($n)
        via2 $x $ty($n)
        lappend span($n) $x
    }
    foreach {p x} $pins {
        rect metal2 [expr {$x-0.1}] $ty($p) [expr {$x+0.1}] $bottom
        via2 $x $ty($p)
        lappend span($p) $x
        box [g [expr {$x-0.1}]]um ${bottom}um [g [expr {$x+0.1}]]um [g [expr {$bottom+0.2}]]um
        label $p FreeSans 0.1 0 0 0 c metal2
        port make
    }
    foreach n [array names span] {
        set xs [lsort -real $span($n)]
        set x1 [expr {[lindex $xs 0] - 0.15}]
        set x2 [expr {max([lindex $xs end] + 0.15, $x1 + 0.75)}]
        rect metal3 $x1 [expr {$ty($n)-0.1}] $x2 [expr {$ty($n)+0.1}]
    }
    select top cell
    set ::pins($::cell) $pins
    set ::bbox($::cell) [box values]
    save $::cell
}

# --- devices ----------------------------------------------------------------------------------------

# A MOS from the kit's generator, diffusion centred on (xc, 0), its guard ring the body tie. Gate
# contacts at both ends (the ring then clears the gate ends); the gate leaves from the bottom strip,
# between the first two source and drain columns, the body from the ring's left side. x is the left
# edge of the slot; gap widens the slot (wells of other nets). Returns the next slot's left edge.
proc mos {inst kind w l nf x d gate s b {gap 0}} {
    if {$kind eq "sg13_hv_pmos"} {
        if {$::lastwell ne "" && $::lastwell ne $b} { set x [expr {$x + 1.2}] }
        set ::lastwell $b
    } else {
        set ::lastwell ""
    }
    # finger widths on a 10 nm grid, else the generator's gate strip misses the gates
    set w [expr {round($w / 0.01) * 0.01}]
    set pitch [expr {$l + 0.38}]
    set dh [expr {$nf * $pitch / 2.0 + 0.15}]
    set well [expr {$kind eq "sg13_hv_pmos" ? 0.62 : 0.0}]
    set xc [g [expr {$x + $well + $dh + 0.62}]]
    set p [sg13g2::${kind}_defaults]
    dict set p w $w; dict set p l $l; dict set p nf $nf
    dict set p guard 1; dict set p topc 1; dict set p botc 1; dict set p conn_gates 1
    dict set p viasrc 100; dict set p viadrn 100; dict set p viagate 0
    box 0 0 0 0
    magic::gencell sg13g2::$kind $inst {*}$p
    set def [instance list celldef $inst]
    select cell $inst; delete
    getcell $def child 0 0 parent ${xc}um 0um
    identify $inst
    # source and drain columns alternate, drain first
    for {set i 0} {$i <= $nf} {incr i} {
        term [expr {$xc + ($i - $nf / 2.0) * $pitch}] 0 [expr {$i % 2 ? $s : $d}]
    }
    # gate: the bottom gate strip, widened for a via1 between columns 0 and 1
    set gx [expr {$xc + (0.5 - $nf / 2.0) * $pitch}]
    set gy [expr {-$w / 2.0 - 0.22}]
    rect metal1 [expr {$gx - 0.15}] [expr {$gy - 0.105}] [expr {$gx + 0.15}] [expr {$gy + 0.105}]
    via1 $gx $gy
    term $gx $gy $gate
    # body: the ring's left contact column
    set bx [expr {$xc - $dh - 0.43}]
    via1 $bx 0
    term $bx 0 $b
    return [g [expr {$xc + $dh + 0.51 + $well + 0.6 + $gap}]]
}

# Fingers for a total width w, none wider than fmax, each on a 10 nm grid. Returns {width count}.
proc fingers {w fmax} {
    set nf [expr {max(1, int(ceil($w / $fmax - 1e-9)))}]
    return [list [format %.2f [expr {round($w / $nf * 100) / 100.0}]] $nf]
}

# A MOS of total width w, in fingers of at most fmax
proc mosw {inst kind w l fmax x d gate s b} {
    lassign [fingers $w $fmax] wf nf
    return [mos $inst $kind $wf $l $nf $x $d $gate $s $b]
}

# Magic writes no EXTBlock (111/0) on rppd and rhigh, nor nSD (7/0) on rhigh, so each resistor body
# gets a marker cell written here as GDS and read back read-only, which Magic then copies unchanged.
proc gdsrec {type data} { return [binary format SS [expr {4 + [string length $data]}] $type]$data }

proc gdsstr {text} {
    if {[string length $text] % 2} { append text \0 }
    return $text
}

proc real8 {v} {
    set e 64
    while {$v >= 1.0} { set v [expr {$v / 16.0}]; incr e }
    while {$v < 0.0625} { set v [expr {$v * 16.0}]; incr e -1 }
    return [binary format W [expr {($e << 56) | wide($v * 2.0 ** 56)}]]
}

proc marker {name boxes} {
    set path $::out/$name.gds
    set date [binary format S12 {2026 1 1 0 0 0 2026 1 1 0 0 0}]
    set text [gdsrec 0x0002 [binary format S 600]][gdsrec 0x0102 $date][gdsrec 0x0206 [gdsstr marks]]
    append text [gdsrec 0x0305 [real8 0.001][real8 1e-9]][gdsrec 0x0502 $date][gdsrec 0x0606 [gdsstr $name]]
    foreach {layer type x1 y1 x2 y2} $boxes {
        set xy [lmap v [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] { expr {round($v * 1000)} }]
        append text [gdsrec 0x0800 ""][gdsrec 0x0D02 [binary format S $layer]][gdsrec 0x0E02 [binary format S $type]]
        append text [gdsrec 0x1003 [binary format I* $xy]][gdsrec 0x1100 ""]
    }
    append text [gdsrec 0x0700 ""][gdsrec 0x0400 ""]
    set f [open $path wb]
    puts -nonewline $f $text
    close $f
    gds readonly true
    gds read $path
    gds readonly false
}

# A poly resistor (rppd or rhigh) of n equal segments in series, each upright in its own guard ring
# (the body tie), joined top to top and bottom to bottom on Metal2. Ends: a at the first segment's
# foot, z at the last segment's foot (n even) or head (n odd, led down beside the ring).
proc res {inst kind w l n x a z b} {
    set seg [expr {round($l / $n / 0.01) * 0.01}]
    set step [expr {$w + 3.0}]
    set p [sg13g2::${kind}_defaults]
    dict set p w $w; dict set p l $seg; dict set p bar 0; dict set p guard 1
    set yt [expr {$seg / 2.0 + 0.24}]
    set mark [string map {. p} mark_${kind}_${w}_[g $seg]]
    if {[cellname list exists $mark] eq "0"} {
        set bx [expr {$w / 2.0 + 0.18}]
        set by [expr {$seg / 2.0 + 0.61}]
        set boxes [list 111 0 -$bx -$by $bx $by]
        if {$kind eq "rhigh"} { lappend boxes 7 0 -$bx -$by $bx $by }
        marker $mark $boxes
        load $::cell
    }
    for {set i 0} {$i < $n} {incr i} {
        set xc [g [expr {$x + 1.3 + $w / 2.0 + $i * $step}]]
        box 0 0 0 0
        magic::gencell sg13g2::$kind ${inst}_$i {*}$p
        set def [instance list celldef ${inst}_$i]
        select cell ${inst}_$i; delete
        getcell $def child 0 0 parent ${xc}um 0um
        identify ${inst}_$i
        box 0 0 0 0
        getcell $mark child 0 0 parent ${xc}um 0um
        identify ${inst}_m$i
        if {$i > 0} {
            # the joint: heads after an even segment, feet after an odd one
            set y [expr {$i % 2 ? $yt : -$yt}]
            rect metal2 [expr {$xc - $step}] [expr {$y - 0.15}] $xc [expr {$y + 0.15}]
        }
    }
    set x0 [g [expr {$x + 1.3 + $w / 2.0}]]
    term $x0 [expr {-$yt}] $a
    if {$n % 2} {
        set xh [expr {$xc + $w / 2.0 + 1.0}]
        rect metal2 $xc [expr {$yt - 0.15}] [expr {$xh + 0.1}] [expr {$yt + 0.15}]
        term $xh $yt $z
    } else {
        term $xc [expr {-$yt}] $z
    }
    # body: the first ring's left contact column
    set bx [expr {$x0 - $w / 2.0 - 0.57}]
    via1 $bx 0
    term $bx 0 $b
    return [g [expr {$xc + $w / 2.0 + 1.9}]]
}

# A drawn cell of the level below, its bottom-left corner at (x, y). map pairs the child's ports with
# this cell's nets. The child's pins drop from its bottom edge, so nothing may stand below them: stack
# children as a staircase, each one above and to the left of the ones below it. Returns the next free x.
proc place {inst child x y map {gap 1.0}} {
    lassign $::bbox($child) x1 y1 x2 y2
    set ox [g [expr {$x - $x1}]]
    set oy [g [expr {$y - $y1}]]
    box 0 0 0 0
    getcell $child child 0 0 parent ${ox}um ${oy}um
    identify $inst
    foreach {p px} $::pins($child) {
        if {![dict exists $map $p]} { error "$inst: port $p of $child is not connected" }
        term [expr {$ox + $px}] $y [dict get $map $p]
    }
    return [g [expr {$ox + $x2 + $gap}]]
}

# --- capacitors and the common-mode loop ----------------------------------------------------------

# --- MIM capacitor ----------------------------------------------------------------------------------

# Paint a square of half size h centred on (x, y)
proc mim_pad {layer x y h} {
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# Stack vias from Metal5 down to Metal2 at (x, y), the Metal5 landing left to the caller
proc mim_drop5 {x y} {
    mim_pad via4 $x $y 0.1
    mim_pad metal4 $x $y 0.2
    mim_pad via3 $x $y 0.1
    mim_pad metal3 $x $y 0.2
    mim_pad via2 $x $y 0.1
    mim_pad metal2 $x $y 0.2
}

# Drop from TopMetal1 through TopVia1 and a Metal5 island to Metal2 at (x, y)
proc mim_drop6 {x y} {
    mim_pad metal6 $x $y 0.82
    mim_pad metal5 $x $y 0.41
    mim_pad via5 $x $y 0.31
    mim_drop5 $x $y
}

# One kit MIM (cap_cmim, w and l in um) centred in a slot starting at x, the MIM centred on y = 0.
# Both plates come down to Metal2 terminals below the Metal5 plate, the top plate (C1, TopMetal1) at
# the left by a TopMetal1 strip and TopVia1, the bottom plate (C2, Metal5) at the right by a Metal5
# tab. Returns the next slot's left edge.
proc cap {inst w l x top bottom} {
    set hw [expr {$w / 2.0}]
    set hl [expr {$l / 2.0}]
    set xc [g [expr {$x + 0.3 + 0.6 + $hw}]]
    set p [sg13g2::cap_cmim_defaults]
    dict set p w $w; dict set p l $l
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $inst {*}$p
    set def [instance list celldef $inst]
    select cell $inst; delete
    getcell $def child 0 0 parent ${xc}um 0um
    identify $inst

    # lead the top plate out below the MIM
    # The Metal5 island keeps 0.6 um from the plate, which counts as wide metal.
    set y [g [expr {-$hl - 1.61}]]
    set xt [g [expr {$xc - $hw + 1.02}]]
    rect metal6 [expr {$xt - 0.82}] $y [expr {$xt + 0.82}] [expr {-$hl + 1.0}]
    mim_drop6 $xt $y
    term $xt $y $top

    # tap the bottom plate at the right
    set xb [g [expr {min(max($xc + $hw - 0.5, $xt + 2.0), $xc + $hw + 0.3)}]]
    rect metal5 [expr {$xb - 0.3}] [expr {$y - 0.3}] [expr {$xb + 0.3}] [expr {-$hl - 0.3}]
    mim_drop5 $xb $y
    term $xb $y $bottom
    return [g [expr {$xc + $hw + 0.9}]]
}

# --- capacitor bank ---------------------------------------------------------------------------------

# Unit array, top row first. Lower case is the P side (a XP, p P, b BP), capitals the N side and d
# a dummy. Each N unit mirrors a P unit about the vertical axis. The P and N units share a row
# centroid, BP and BN share a centroid 0.14 rows below the centre, and the three X units of a side
# sit in the middle. The dummies are on the array's edge: the inner units all belong to the bank.
# Rows are paired about a channel that holds the top plate contacts of both rows.
set capbank_map {
    D b B d D b B d
    b B b b B B b B
    B b P b B p B b
    b B a B b A b B
    B b B b B b B b
    b B b A a B b B
    B b A b B a B b
    b B p B b P b B
    B b B p P b B b
    d B b B b B b D
}

# Strap slots across a column as offsets from the MIM's left edge
set capbank_slots {b 2.18 p 5.68 a 9.18 A 12.68 P 16.18 B 19.68}
array set capbank_net {a XP p P b BP A XN P N B BN d AVSS D AVSS}

# Drop a top plate to a Metal5 island in the channel
proc capbank_contact {x y} {
    mim_pad metal6 $x $y 0.82
    mim_pad metal5 $x $y 0.41
    mim_pad via5 $x $y 0.31
}

proc draw_capbank {} {
    begin capbank
    set unit 21.46
    set px [expr {$unit + 0.6}]
    set channel 3.22
    set pair [expr {2 * $unit + $channel + 0.6}]

    # place the switches outside, the RANGEB inverter in the middle
    set x 4.8
    set x [mos MSNP sg13_hv_nmos 20 0.6 60 $x P RANGE BP AVSS]
    set x [mos MHNP sg13_hv_nmos 2 0.6 1 $x VCM RANGEB BP AVSS]
    set x [mos MSPP sg13_hv_pmos 10 0.5 4 $x BP RANGEB P AVDD]
    set x [mos MHPP sg13_hv_pmos 2 0.5 1 $x BP RANGE VCM AVDD]
    set x [mos MIP sg13_hv_pmos 4 0.5 1 $x RANGEB RANGE AVDD AVDD]
    set x [mos MIN sg13_hv_nmos 2 0.6 1 $x RANGEB RANGE AVSS AVSS]
    set x [mos MHPN sg13_hv_pmos 2 0.5 1 $x BN RANGE VCM AVDD]
    set x [mos MSPN sg13_hv_pmos 10 0.5 4 $x BN RANGEB N AVDD]
    set x [mos MHNN sg13_hv_nmos 2 0.6 1 $x VCM RANGEB BN AVSS]
    set x [mos MSNN sg13_hv_nmos 20 0.6 60 $x N RANGE BN AVSS]
    select top cell
    set rowtop [lindex [box values] 3]

    # reserve the buses under the array, AVSS nearest
    set buses {AVSS BP P XP XN N BN}
    set x0 0.0
    set y0 [g [expr {$rowtop + 1.0 + 0.8 * [llength $buses] + 0.9}]]
    set i 0
    foreach n $buses {
        set by($n) [g [expr {$y0 - 1.3 - 0.8 * $i}]]
        set bx($n) [g [expr {$x0 - 0.4 + 0.6 * $i}]]
        set bend($n) $bx($n)
        incr i
    }

    # generate the unit once
    set p [sg13g2::cap_cmim_defaults]
    dict set p w $unit; dict set p l $unit
    # An inset top plate keeps TopMetal1 1.64 clear of the pads in the channel.
    dict set p cap_surround 0.9
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim CU {*}$p
    set def [instance list celldef CU]
    select cell CU; delete

    set rows [expr {[llength $::capbank_map] / 8}]
    for {set r 0} {$r < $rows} {incr r} {
        set ybot [expr {$y0 + ($r / 2) * $pair + ($r % 2) * ($unit + $channel)}]
        set yc [g [expr {$ybot + $unit / 2.0}]]
        # put the contacts in the channel above an even row, below an odd one
        set yp [g [expr {$r % 2 ? $ybot - 1.61 : $ybot + $unit + 1.61}]]
        for {set c 0} {$c < 8} {incr c} {
            set k [lindex $::capbank_map [expr {($rows - 1 - $r) * 8 + $c}]]
            set xl [expr {$x0 + $c * $px}]
            set xc [g [expr {$xl + $unit / 2.0}]]
            box 0 0 0 0
            getcell $def child 0 0 parent ${xc}um ${yc}um
            identify CU${r}_$c
            if {[string equal -nocase $k d]} {
                # tie a dummy's top plate to its own bottom plate
                set other [lindex $::capbank_map [expr {($rows - 1 - ($r ^ 1)) * 8 + $c}]]
                set slot [expr {$other eq "a" ? "A" : "a"}]
                set xs [g [expr {$xl + [dict get $::capbank_slots $slot]}]]
                rect metal6 [expr {$xs - 0.82}] $yc [expr {$xs + 0.82}] $yp
                capbank_contact $xs $yp
                rect metal5 [expr {$xs - 0.41}] $yp [expr {$xs + 0.41}] [expr {$r % 2 ? $ybot : $ybot + $unit}]
                continue
            }
            set n $::capbank_net($k)
            set xs [g [expr {$xl + [dict get $::capbank_slots $k]}]]
            rect metal6 [expr {$xs - 0.82}] $yc [expr {$xs + 0.82}] $yp
            capbank_contact $xs $yp
            mim_pad via4 $xs $yp 0.1
            set key $c,$n
            if {![info exists top($key)]} { set top($key) $yp; set sx($key) $xs }
            set top($key) [expr {max($top($key), $yp)}]
        }
    }

    # bridge the bottom plates across the channels at every column gap
    set ncol 8
    for {set gap 0} {$gap <= $ncol} {incr gap} {
        set xg [expr {$x0 + $gap * $px - 0.3}]
        set left [expr {$gap == 0 ? $x0 - 0.6 : $xg - 0.6}]
        set right [expr {$gap == $ncol ? $xg - 0.3 : $xg + 0.6}]
        for {set r 0} {$r < $rows} {incr r 2} {
            set ybot [expr {$y0 + ($r / 2) * $pair}]
            rect metal5 $left [expr {$ybot + $unit + 0.3}] $right [expr {$ybot + $unit + $channel - 0.3}]
        }
        # tap AVSS down to its bus
        set xt [expr {min(max($xg, $x0 - 0.2), $x0 + $ncol * $px - 0.8)}]
        rect metal5 [expr {$xt - 0.3}] [expr {$by(AVSS) - 0.3}] [expr {$xt + 0.3}] [expr {$y0 - 0.3}]
        mim_pad via4 $xt $by(AVSS) 0.1
        mim_pad metal4 $xt $by(AVSS) 0.2
        mim_pad via3 $xt $by(AVSS) 0.1
        set bend(AVSS) [expr {max($bend(AVSS), $xt)}]
    }

    # run Metal4 straps down each column to the buses
    foreach key [array names top] {
        lassign [split $key ,] c n
        set xs $sx($key)
        rect metal4 [expr {$xs - 0.5}] [expr {$by($n) - 0.3}] [expr {$xs + 0.5}] [expr {$top($key) + 0.41}]
        mim_pad via3 $xs $by($n) 0.1
        set bend($n) [expr {max($bend($n), $xs)}]
    }

    # draw the buses, each with its terminal at the left
    foreach n $buses {
        rect metal3 [expr {$bx($n) - 0.2}] [expr {$by($n) - 0.2}] [expr {$bend($n) + 0.3}] [expr {$by($n) + 0.2}]
        mim_pad via2 $bx($n) $by($n) 0.1
        mim_pad metal2 $bx($n) $by($n) 0.2
        term $bx($n) $by($n) $n
    }

    finish {P N XP XN VCM RANGE AVDD AVSS} {P N XP XN BP BN VCM RANGE RANGEB AVDD AVSS}
}

# --- common-mode loop -------------------------------------------------------------------------------

proc draw_cmfb {} {
    begin cmfb
    set x 0.0

    # place the P half of the sense network
    set x [res RS1 rhigh 0.5 368 16 $x P SNS AVSS]
    set x [cap CS1 8 8 $x P SNS]
    set x [mos MIP sg13_hv_pmos 3 1 1 $x P CTP AVDD AVDD]
    set x [mos MNC sg13_hv_nmos 3 1 1 $x CTP XA AVSS AVSS]
    set x [mos MNA sg13_hv_nmos 7.5 1 1 $x XA XA AVSS AVSS]

    # place the error amplifier, pair A B B A inside the tail halves
    set x [mos MT1 sg13_hv_pmos 6.5 1 2 $x CT VBP AVDD AVDD]
    set x [mos MA1 sg13_hv_pmos 3 0.5 1 $x XA SNS CT CT]
    set x [mos MB1 sg13_hv_pmos 3 0.5 1 $x CTN VCM CT CT]
    set x [mos MB2 sg13_hv_pmos 3 0.5 1 $x CTN VCM CT CT]
    set x [mos MA2 sg13_hv_pmos 3 0.5 1 $x XA SNS CT CT]
    set x [mos MT2 sg13_hv_pmos 6.5 1 2 $x CT VBP AVDD AVDD]

    # place the N half of the sense network
    set x [mos MNB sg13_hv_nmos 7.5 1 1 $x CTN CTN AVSS AVSS]
    set x [mos MPC sg13_hv_pmos 3 1 1 $x CTP CTP AVDD AVDD]
    set x [mos MIN sg13_hv_pmos 3 1 1 $x N CTP AVDD AVDD]
    set x [cap CS2 8 8 $x N SNS]
    set x [res RS2 rhigh 0.5 368 16 $x SNS N AVSS]

    finish {P N VCM CTN CTP VBP AVDD AVSS} {P N SNS VCM CT XA CTN CTP VBP AVDD AVSS}
}

proc draw_cap {} {
    draw_capbank
    draw_cmfb
}

# --- transconductor -------------------------------------------------------------------------------

# One gmslice at the given scale. fmax caps the finger width and segments splits each 20 um
# resistor, so together they set the height of the row.
proc gm_slice {name scale fmax segments} {
    set s [expr {double($scale)}]
    begin $name

    # place enable and hold switches, PMOS
    set x 0
    foreach {inst d gate src} {
        mcp2 GP   EN  AVDD
        msp2 GM   ENB GP
        mcp1 GM   EX  AVDD
        msp1 VBP  EXB GM
        mhs1 SN   EN  AVDD
        mhs2 SN   EX  AVDD
        mhp1 HOLD EN  SP
        mhp2 HOLD EX  SP
    } {
        set x [mos $inst sg13_hv_pmos 1 0.5 1 $x $d $gate $src AVDD]
    }

    # place tail source MPT
    set w [expr {76 * $s}]
    set x [mosw mpt sg13_hv_pmos $w 1 $fmax $x SP GP AVDD AVDD]

    # place input pair MP1/MP2 as A B B A, well on SP
    set w [expr {19 * $s / 2}]
    lassign [fingers $w $fmax] wf nf
    foreach {inst d gate} {mp1a OUTN INP mp2a OUTP INN mp2b OUTP INN mp1b OUTN INP} {
        set x [mos $inst sg13_hv_pmos $wf 1 $nf $x $d $gate SP SP]
    }

    # place input pair MN1/MN2 as A B B A
    set w [expr {16 * $s / 2}]
    lassign [fingers $w $fmax] wf nf
    foreach {inst d gate src} {mn1a OUTN INP net1 mn2a OUTP INN net2 mn2b OUTP INN net2 mn1b OUTN INP net1} {
        set x [mos $inst sg13_hv_nmos $wf 1.25 $nf $x $d $gate $src AVSS]
    }

    # place degeneration RN1/RN2 side by side
    # The rings tie to AVSS, not to the schematic's body SN, because a substrate tie on SN would
    # short it to AVSS.
    set w [lindex [fingers [expr {5 * $s}] 100] 0]
    set x [res rn1 rppd $w 20 $segments $x net1 SN AVSS]
    set x [res rn2 rppd $w 20 $segments $x net2 SN AVSS]

    # place tail sink MNT
    set w [expr {48 * $s}]
    set x [mosw mnt sg13_hv_nmos $w 1 $fmax $x SN GN AVSS AVSS]

    # place enable and hold switches, NMOS
    foreach {inst d gate src} {
        mhn1 SP  ENB HOLD
        mhn2 SP  EXB HOLD
        mcn2 GN  ENB AVSS
        msn2 GNM EN  GN
        mcn1 GNM EXB AVSS
        msn1 CTN EX  GNM
    } {
        set x [mos $inst sg13_hv_nmos 1 0.6 1 $x $d $gate $src AVSS]
    }

    finish {INP INN OUTP OUTN VBP CTN EN ENB EX EXB HOLD AVDD AVSS}
}

# The four slices stand as a staircase, listed bottom to top, each one shifted left by a pin strip so
# that its pins drop past the slices below. This order keeps the cell narrowest. The Miller caps
# (cap from part_cap.tcl) sit right of the bottom slice.
proc gm_cell {} {
    begin gmcell
    set ports {INP INN OUTP OUTN VBP CTN}
    set shift [expr {13 * $::TP + 0.2}]
    set x [expr {3 * $shift}]
    set y 0

    # stack slices with their enables
    foreach {inst child enables} {
        xc gmslice_c {EN T1 ENB T1B EX T2 EXB T2B HOLD OUTP}
        xa gmslice_a {EN T1 ENB T1B EX T1 EXB T1B HOLD OUTP}
        x0 gmslice_0 {EN AVDD ENB AVSS EX AVDD EXB AVSS HOLD OUTN}
        xb gmslice_b {EN T2 ENB T2B EX T2 EXB T2B HOLD OUTN}
    } {
        set map [dict create AVDD AVDD AVSS AVSS {*}$enables]
        foreach p $ports { dict set map $p $p }
        set right [place $inst $child $x $y $map]
        if {$inst eq "xc"} { set capx [expr {$right + 1.0}] }
        lassign $::bbox($child) x1 y1 x2 y2
        set x [expr {$x - $shift}]
        set y [expr {$y + $y2 - $y1 + 1.0}]
    }

    # place Miller caps
    set capx [cap xcc1 5.8 5.8 $capx INP OUTP]
    cap xcc2 5.8 5.8 $capx INN OUTN

    finish {INP INN OUTP OUTN VBP CTN T1 T1B T2 T2B AVDD AVSS}
}

# Draw the slices, then gmcell
proc draw_gm {} {
    gm_slice gmslice_0 1     10 2
    gm_slice gmslice_a 0.223 5  4
    gm_slice gmslice_b 0.512 6  4
    gm_slice gmslice_c 0.106 10 2
    gm_cell
}

# --- Gilbert boost cell ---------------------------------------------------------------------------

# Draw one slice of the Gilbert cell at one scale
proc draw_gilslice {name scale} {
    set n sg13_hv_nmos
    set p sg13_hv_pmos
    begin $name
    set x 0.0

    # Switch and clamp the tail gate
    set x [mos MSW1 $n 1.0 0.6 1 $x VBN EA MIDN AVSS]
    set x [mos MSW2 $n 1.0 0.6 1 $x MIDN EB GN AVSS]
    set x [mos MKM $n 0.5 0.6 1 $x MIDN EAB AVSS AVSS]
    set x [mos MKG1 $n 0.5 0.6 1 $x GN EAB AVSS AVSS]
    set x [mos MKG2 $n 0.5 0.6 1 $x GN EBB AVSS AVSS]

    # Hold ST and DA high when idle
    set x [mos MCS1 $p 0.5 0.5 1 $x ST EA AVDD AVDD]
    set x [mos MCS2 $p 0.5 0.5 1 $x ST EB AVDD AVDD]
    set x [mos MCA2 $p 0.5 0.5 1 $x DA EB AVDD AVDD]
    set x [mos MCA1 $p 0.5 0.5 1 $x DA EA AVDD AVDD]

    # Cut the loads into segments of about 21.6 um: 8 at the smallest scale, a row narrower by two.
    set segments [expr {max(1, round(19.0 / $scale / 21.5))}]

    # Load OUTN
    set x [res RL2 rppd 1.0 [expr {19.0 / $scale}] $segments $x Q net1 AVSS]
    set x [mosw ML2 $p [expr {60.0 * $scale}] 1.0 20 $x OUTN VBPL net1 AVDD]

    # Place the steering quad, input pair and tail as one mirrored block: halves of MS1..MS4 in
    # ABCD DCBA and of MI1/MI2 in ABBA, the tail in the middle between the degeneration resistors
    # and the output feedback devices MX1/MX2, the cross-coupled MY1/MY2 and
    # their rhigh degeneration beside the tail.
    # The resistor rings tie to AVSS, as in the gmcell slice.
    set ws [expr {35.0 * $scale}]
    set wi [expr {97.0 * $scale}]
    set wr [lindex [fingers [expr {17.5 * $scale}] 100] 0]
    set wx [expr {max(1.0, 1.89 * $scale)}]
    set lx [format %.2f [expr {$wx / (1.89 * $scale)}]]
    set wy [expr {15.0 * $scale}]
    set ly [expr {32.0 / $scale}]
    set ny [expr {max(1, round($ly / 23.0))}]
    set x [mosw MS1a $n $ws 2.0 20 $x OUTN VCP DA AVSS]
    set x [mosw MS2a $n $ws 2.0 20 $x OUTP VCN DA AVSS]
    set x [mosw MS3a $n $ws 2.0 20 $x OUTN VCN DB AVSS]
    set x [mosw MS4a $n $ws 2.0 20 $x OUTP VCP DB AVSS]
    set x [mosw MI1a $n $wi 0.5 20 $x DA INP SA AVSS]
    set x [mosw MI2a $n $wi 0.5 20 $x DB INN SB AVSS]
    set x [mosw MX1 $n $wx $lx 20 $x DA OUTN SA AVSS]
    set x [res RS1 rppd $wr 9.35 1 $x SA ST AVSS]
    set x [mosw MY1 $n $wy 1.0 20 $x OUTP OUTN YA AVSS]
    set x [res RY1 rhigh 0.5 $ly $ny $x YA ST AVSS]
    set x [mosw MT $n [expr {150.0 * $scale}] 1.0 20 $x ST GN AVSS AVSS]
    set x [res RY2 rhigh 0.5 $ly $ny $x ST YB AVSS]
    set x [mosw MY2 $n $wy 1.0 20 $x OUTN OUTP YB AVSS]
    set x [res RS2 rppd $wr 9.35 1 $x SB ST AVSS]
    set x [mosw MX2 $n $wx $lx 20 $x DB OUTP SB AVSS]
    set x [mosw MI2b $n $wi 0.5 20 $x DB INN SB AVSS]
    set x [mosw MI1b $n $wi 0.5 20 $x DA INP SA AVSS]
    set x [mosw MS4b $n $ws 2.0 20 $x OUTP VCP DB AVSS]
    set x [mosw MS3b $n $ws 2.0 20 $x OUTN VCN DB AVSS]
    set x [mosw MS2b $n $ws 2.0 20 $x OUTP VCN DA AVSS]
    set x [mosw MS1b $n $ws 2.0 20 $x OUTN VCP DA AVSS]

    # Load OUTP
    set x [mosw ML1 $p [expr {60.0 * $scale}] 1.0 20 $x OUTP VBPL net2 AVDD]
    set x [res RL1 rppd 1.0 [expr {19.0 / $scale}] $segments $x Q net2 AVSS]

    # Hold DB high when idle
    set x [mos MCB1 $p 0.5 0.5 1 $x DB EA AVDD AVDD]
    set x [mos MCB2 $p 0.5 0.5 1 $x DB EB AVDD AVDD]

    # Enable the loads
    set wp [expr {28.0 * $scale}]
    set x [mosw MSP1 $p $wp 0.5 20 $x MIDP EAB AVDD AVDD]
    set x [mosw MSP2 $p $wp 0.5 20 $x Q EBB MIDP AVDD]
    set x [mos MKP $n 0.5 0.6 1 $x MIDP EAB AVSS AVSS]
    set x [mos MKQ1 $n 0.5 0.6 1 $x Q EAB AVSS AVSS]
    set x [mos MKQ2 $n 0.5 0.6 1 $x Q EBB AVSS AVSS]

    finish {INP INN OUTP OUTN VCP VCN VBN VBPL EA EAB EB EBB AVDD AVSS}
}

# Draw the Gilbert cell: four slices and the load bias
proc draw_gilbert {} {
    set n sg13_hv_nmos
    set p sg13_hv_pmos
    begin gilbert
    set ports {INP INN OUTP OUTN VCP VCN VBN CTP T1 T1B T2 T2B AVDD AVSS}
    set common {INP INP INN INN OUTP OUTP OUTN OUTN VCP VCP VCN VCN VBN VBN VBPL VBPL AVDD AVDD AVSS AVSS}

    # Stack the slices narrowest first, each one step left of the ones below so its pins drop clear
    # of them. The row of the cell's own devices sits under the lowest slice.
    set step 9.0
    set x0 [expr {3 * $step}]
    set y 13.0
    set order {
        xtrim2 gilslice_b {EA T2 EAB T2B EB AVDD EBB AVSS}
        xtrim1 gilslice_a {EA T1 EAB T1B EB AVDD EBB AVSS}
        xbase gilslice_0 {EA AVDD EAB AVSS EB AVDD EBB AVSS}
        xcross gilslice_c {EA T1 EAB T1B EB T2 EBB T2B}
    }
    foreach {inst child enables} $order {
        place $inst $child $x0 $y [dict merge $common $enables]
        lassign $::bbox($child) x1 y1 x2 y2
        set y [expr {$y + $y2 - $y1 + 1.0}]
        set x0 [expr {$x0 - $step}]
    }

    # Add the CMFB share to the outputs, halves in ABBA
    set x [expr {3 * $step + $step}]
    set x [mos MC1a $p 1.5 1.0 1 $x OUTP CTP AVDD AVDD]
    set x [mos MC2a $p 1.5 1.0 1 $x OUTN CTP AVDD AVDD]
    set x [mos MC2b $p 1.5 1.0 1 $x OUTN CTP AVDD AVDD]
    set x [mos MC1b $p 1.5 1.0 1 $x OUTP CTP AVDD AVDD]

    # Bias the loads from a replica
    set x [mos MBS1 $p 1.6 0.5 1 $x net1 AVSS AVDD AVDD]
    set x [mos MBS2 $p 1.6 0.5 1 $x net2 AVSS net1 AVDD]
    set x [res RBL rppd 1.0 166.25 8 $x net2 net3 AVSS]
    set x [mos MBL $p 6.86 1.0 1 $x VBPL VBPL net3 AVDD]
    set x [mos MBI1a $n 4.72 0.5 1 $x VBPL INP net4 AVSS]
    set x [mos MBI2a $n 4.72 0.5 1 $x VBPL INN net4 AVSS]
    set x [mos MBI2b $n 4.72 0.5 1 $x VBPL INN net4 AVSS]
    set x [mos MBI1b $n 4.72 0.5 1 $x VBPL INP net4 AVSS]
    set x [mos MBT $n 8.33 1.0 1 $x net4 VBN AVSS AVSS]

    finish $ports
}

proc draw_gil {} {
    draw_gilslice gilslice_0 1.0
    draw_gilslice gilslice_a 0.223
    draw_gilslice gilslice_b 0.512
    draw_gilslice gilslice_c 0.106
    draw_gilbert
}

# --- rows and the core ----------------------------------------------------------------------------

# A row of cells side by side over its own channel. members is {inst child {nets in the child's
# port order}} repeated. Every net the row touches becomes a port of the row.
proc row {name members} {
    begin $name
    set x 0
    set used {}
    foreach {inst child nets} $members {
        set map {}
        foreach {port px} $::pins($child) net $nets {
            dict set map $port $net
            if {$net ni $used} { lappend used $net }
        }
        set x [place $inst $child $x 0 $map 3.0]
    }
    finish $used
}

# The filter core: rows stacked as a staircase over the core's own channel
proc draw_filter {} {
    # biquad
    row core_biquad [list \
        xgm1 gmcell {VINP VINN V1P V1N VBP CTN1 T1 T1B T2 T2B AVDD AVSS} \
        xgmq gmcell {V1N V1P V1P V1N VBP CTN1 T1 T1B T2 T2B AVDD AVSS} \
        xgm2 gmcell {V2N V2P V1P V1N VBP CTN1 T1 T1B T2 T2B AVDD AVSS}]

    # V2 integrator and the real pole
    row core_pole [list \
        xgm3 gmcell {V1P V1N V2P V2N VBP CTN2 T1 T1B T2 T2B AVDD AVSS} \
        xgm4 gmcell {V2P V2N OUTP OUTN VBP CTN3 T1 T1B T2 T2B AVDD AVSS} \
        xgm5 gmcell {OUTN OUTP OUTP OUTN VBP CTN3 T1 T1B T2 T2B AVDD AVSS}]

    # common-mode loops
    row core_cmfb [list \
        xcmfb1 cmfb {V1P V1N VCM CTN1 CTP1 VBP AVDD AVSS} \
        xcmfb2 cmfb {V2P V2N VCM CTN2 CTP2 VBP AVDD AVSS} \
        xcmfb3 cmfb {OUTP OUTN VCM CTN3 CTP3 VBP AVDD AVSS}]

    # boost, the Vin and V2 cells cross-wired
    row core_boost [list \
        xboost0 gilbert {V2P VINP OUTP OUTN VCP VCN VBN CTP3 T1 T1B T2 T2B AVDD AVSS} \
        xboost1 gilbert {V1P V1N OUTP OUTN VCP VCN VBN CTP3 T1 T1B T2 T2B AVDD AVSS} \
        xboost2 gilbert {VINN V2N OUTP OUTN VCP VCN VBN CTP3 T1 T1B T2 T2B AVDD AVSS}]

    # integrating capacitors
    row core_caps [list \
        xcap1 capbank {V1P V1N V1P V1N VCM RANGE AVDD AVSS} \
        xcap2 capbank {V2P V2N V2P V2N VCM RANGE AVDD AVSS} \
        xcap3 capbank {OUTP OUTN AVSS AVSS VCM RANGE AVDD AVSS}]

    # stack the rows, each one left of the pins of those below
    begin filter
    set x 0
    set y 0
    foreach {inst child} {xcaps core_caps xboost core_boost xcmfb core_cmfb xpole core_pole xbiquad core_biquad} {
        lassign $::bbox($child) x1 y1 x2 y2
        set strip [expr {[llength $::pins($child)] / 2 * $::TP + 1.0}]
        if {$y > 0} { set x [expr {$x - $strip - 1.0}] }
        set map {}
        foreach {port px} $::pins($child) { dict set map $port $port }
        place $inst $child $x $y $map
        set y [g [expr {$y + $y2 - $y1 + 2.0}]]
    }
    finish {VINP VINN OUTP OUTN VCP VCN VBP VBN T1 T1B T2 T2B RANGE VCM AVDD AVSS}
}

# --- the core -------------------------------------------------------------------------------------------

# draw bottom-up and write the GDS
draw_cap
draw_gil
draw_gm
draw_filter
load filter
select top cell
gds write filter.gds
puts "filter.tcl: wrote [file join $out filter.gds], bounding box [box values] um"
quit -noprompt
