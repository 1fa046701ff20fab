# residue_core layout: OTA, CMFB and capacitor network, drawn from the kit's generators

# MOS sizes: type, total width, length and fingers as in the schematic, and the units drawn.
# Each unit has fingers/units fingers of width/fingers; LVS merges the units again.
array set size {
    M0   {n 160 2 16 8}   M1   {n 80 0.5 8 4}   M2   {n 80 0.5 8 4}
    M3   {p 120 1 12 6}   M4   {p 120 1 12 6}   M5   {p 160 1 16 4}   M6   {p 160 1 16 4}
    M7   {n 80 0.5 8 4}   M8   {n 80 0.5 8 4}   M9   {n 40 2 4 2}     M10  {n 40 2 4 2}
    MR1  {p 2 1 1 1}      MR2  {n 1.4 1 1 1}    MR3  {n 2 2 1 1}      MR4  {p 2 1 1 1}
    MR5  {p 2 0.5 1 1}
    MA1  {p 4 1 1 1}      MA2  {p 4 1 1 1}      MA3  {p 4 1 1 1}      MA4  {n 2 2 1 1}
    MA5  {n 2 2 1 1}      MA6  {p 4 1 1 1}      MA7  {p 4 1 1 1}      MA8  {p 4 1 1 1}
    MA9  {n 2 2 1 1}      MA10 {n 2 2 1 1}
    MB1  {n 4 2 1 1}      MB2  {n 0.3 0.13 1 1} MB3  {n 0.3 0.13 1 1} MB4  {p 2 2 1 1}
    MB5  {p 2 2 1 1}      MB6  {n 4 2 1 1}      MB7  {n 0.3 0.13 1 1} MB8  {n 0.3 0.13 1 1}
    MB9  {p 2 2 1 1}      MB10 {p 2 2 1 1}
    cmfb_n {n 0.5 0.13 1 1}  cmfb_p {p 1 0.13 1 1}
    SPCn {n 2 0.13 1 1}   SPCp {p 2 0.13 1 1}   SPOn {n 8.8 0.4 4 1}  SPOp {p 17.6 0.4 8 1}
    trim_n {n 0.5 0.4 1 1}   trim_p {p 0.5 0.4 1 1}   bleed {n 0.15 2 1 1}
    Dn   {n 10 0.5 1 1}   Dp   {p 10 1 1 1}
}

# capacitor sides in um: network unit, trim unit, CMFB sensing and switched capacitors.
# A 1.14 um square is 1.2996 um2, under the 1.30 um2 of MIM.f, so the trim unit is 1.15 um long
# (0.9 % more capacitance, inside the 1 % that LVS allows).
array set cap {unit 3.67 trim 1.14 trim_length 1.15 sense 18.26 switched 9.13}

# network units of one side: Cs, Cf, Ch and the series capacitor
array set units {Cs 48 Cf 47 Ch 96 Cser 5}

# OTA terminals (drain gate source), with the stage's net names
array set term {
    M0 {tail vbn vss}    M1 {foldn gp tail}   M2 {foldp gn tail}
    M3 {foldn cmfb vdd}  M4 {foldp cmfb vdd}  M5 {op gpp foldn}   M6 {on gpn foldp}
    M7 {op gnp srcp}     M8 {on gnn srcn}     M9 {srcp vbn vss}   M10 {srcn vbn vss}
    MR1 {pb pb vdd}      MR2 {pb vbnc vrefn}  MR3 {vrefn vbn vss} MR4 {vrefp pb vdd}
    MR5 {vss vbpc vrefp}
    MA1 {tap pb vdd}     MA2 {dap vrefn tap}  MA3 {gnp srcp tap}  MA4 {dap dap vss}
    MA5 {gnp dap vss}    MA6 {tan pb vdd}     MA7 {dan vrefn tan} MA8 {gnn srcn tan}
    MA9 {dan dan vss}    MA10 {gnn dan vss}
    MB1 {tbp vbn vss}    MB2 {dbp vrefp tbp}  MB3 {gpp foldn tbp} MB4 {dbp dbp vdd}
    MB5 {gpp dbp vdd}    MB6 {tbn vbn vss}    MB7 {dbn vrefp tbn} MB8 {gpn foldp tbn}
    MB9 {dbn dbn vdd}    MB10 {gpn dbn vdd}
    Dn {vss vss vss}     Dp {vdd vdd vdd}
}

# CMFB switches: each set is across the output in one phase and refreshed in the other
array set cmfb_switches {n {} p {}}
foreach side {p n} {
    foreach group {a b} phase {1 2} other {2 1} {
        set plate_top ${group}${side}t
        set plate_bottom ${group}${side}b
        foreach type {n p} bar {"" b} {
            lappend cmfb_switches($type) \
                [list cmfb_$type $plate_top p$phase$bar out$side] [list cmfb_$type $plate_bottom p$phase$bar cmfb] \
                [list cmfb_$type $plate_top p$other$bar vcm] [list cmfb_$type $plate_bottom p$other$bar vbp]
        }
    }
}

# trim switches of each side: unit k to the output or to vcm
foreach type {n p} {
    set trim_switches($type) {}
    foreach side {p n} {
        set row {}
        for {set k 0} {$k < 5} {incr k} {
            set on [expr {$type eq "n" ? "t$k" : "tb$k"}]
            set off [expr {$type eq "n" ? "tb$k" : "t$k"}]
            lappend row [list trim_$type u$side$k $on out$side] [list trim_$type u$side$k $off vcm]
        }
        if {$side eq "n"} { set row [lreverse $row] }
        lappend trim_switches($type) {*}$row
    }
}

set supply {vdd vss}
set wide {tail foldn foldp op on srcp srcn}
set pins {gp gn op on outp outn xp xn sbp sbn hp hn bp bn vcm vbn vbnc vbp vbpc
    p1 p1b p2 p2b pre preb t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss}

# geometry helpers, in um on the 5 nm grid

proc snap {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# via from metal n to n+1 with its landing pads
proc via {n x y} {
    switch $n {
        5 { square m5 $x $y 0.45; square m6 $x $y 0.82; square via5 $x $y 0.35 }
        6 { square m6 $x $y 1.1; square m7 $x $y 1.1; square via6 $x $y 1.0 }
        default {
            square m$n $x $y 0.2
            square m[expr {$n + 1}] $x $y 0.2
            square via$n $x $y 0.15
        }
    }
}

proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y }
}

proc pin {name layer x y} {
    box [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $name c $layer
    select area label
    port make
    port class inout
    select clear
}

proc put {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}

proc width_of {net} {
    global wide supply
    if {$net in $supply} { return 1.2 }
    if {$net in $wide} { return 0.8 }
    return 0.4
}

proc ntap_draw {} {
    paint nsc
    pushbox
    box grow c 0.07um
    paint nsd
    popbox
    box grow e 0.05um
    box grow w 0.05um
    paint m1
}

# generated cells

proc moscell {type wf l nf} {
    global geometry topcell
    set key "$type $wf $l $nf"
    if {[info exists geometry($key)]} { return $geometry($key) }
    # A full-length gate contact on a narrow device comes within 0.15 um of the dogbone
    # contacts' Metal1 (M1.b), so it covers half the gate there.
    set c [magic::gencell_makecell sg13g2::sg13_lv_${type}mos w $wf l $l nf $nf m 1 \
               topc 1 botc 0 viagate 0 guard 0 conn_gates [expr {$nf > 1}] \
               polycov [expr {$wf < 0.3 ? 50 : 100}]]
    load $c
    select top cell
    set bb [box values]
    findlabel [expr {$nf > 1 ? "D0" : "D"}]
    set dl [box values]
    findlabel G
    set gl [box values]
    load $topcell
    set x0 [lindex $dl 0]
    set geometry($key) [dict create cell $c x0 $x0 pitch [expr {-2.0 * $x0 / $nf}] \
                            yd [lindex $dl 1] yg [lindex $gl 1] xg [lindex $gl 0] \
                            left [lindex $bb 0] right [lindex $bb 2] bottom [lindex $bb 1] top [lindex $bb 3]]
    return $geometry($key)
}

# The generator's Vmim stays 0.56 um inside the MIM, which leaves no cut on a 1.14 um unit,
# so the contact is painted over the whole MIM there; the cut then keeps the 0.36 um of MIM.d.
proc capcell {w l} {
    global capcells topcell
    if {![info exists capcells($w,$l)]} {
        set c [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
        if {$w < 1.54} {
            load $c
            rect mimcc [expr {-$w / 2.0}] [expr {-$l / 2.0}] [expr {$w / 2.0}] [expr {$l / 2.0}]
        }
        load $topcell
        set capcells($w,$l) $c
    }
    return $capcells($w,$l)
}

# routing channels: tracks of one net per height, joined by vertical trunks

proc channel {nets y} {
    set out {}
    set y [expr {$y + 0.3}]
    foreach n $nets {
        set w [width_of $n]
        dict set out $n [snap [expr {$y + $w / 2.0}]]
        set y [expr {$y + $w + 0.4}]
    }
    return [list $out $y]
}

proc track {net layer y x} {
    global tracks
    set key [list $net $layer $y]
    if {[dict exists $tracks $key]} {
        lassign [dict get $tracks $key] x1 x2
        dict set tracks $key [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set tracks $key [list $x $x]
    }
}

# stub from a pad down or up to a channel track
proc stub {net x y trk {from 2}} {
    set yt [dict get $trk $net]
    stack $from 3 $x $y
    vwire m3 $x $y $yt 0.3
    via 2 $x $yt
    track $net m2 $yt $x
}

# a row of MOS units, left to right; each entry is {size drain gate source}
proc mosrow {kind entries} {
    global size ycur xrow0 xrowmax
    set bulk [expr {$kind eq "n" ? "vss" : "vdd"}]

    set up 0.0; set down 0.0; set units {}; set lower {}; set upper {}
    foreach e $entries {
        lassign $e name dn gn sn
        lassign $size($name) type wt l ng count
        set nf [expr {$ng / $count}]
        set wf [expr {double($wt) / $ng}]
        set g [moscell $type $wf $l $nf]
        set yd [dict get $g yd]
        set pad [expr {max($wf / 2.0 - 0.03, 0.145)}]
        set yge [expr {max([dict get $g yg], $yd + max($wf / 2.0, 0.2) + 0.26)}]
        set dbot [expr {$yd + $pad + 0.25}]
        set stop [expr {$yd - $pad - 0.25}]
        set up [expr {max($up, $dbot + [width_of $dn] - $yd, $yge + 0.2 - $yd, [dict get $g top] - $yd)}]
        set down [expr {max($down, $yd - $stop + [width_of $sn], $yd - [dict get $g bottom])}]
        lappend units [list $g $nf $wf $dn $gn $sn $yge $dbot $stop]
        if {$sn ni $lower} { lappend lower $sn }
        foreach n [list $dn $gn] { if {$n ni $upper} { lappend upper $n } }
    }
    set lower [lsearch -all -inline -not -exact $lower $bulk]
    lappend lower $bulk

    # channels below and above the row, the bulk track farthest down
    lassign [channel [lreverse $lower] $ycur] low ytop
    set yrow [expr {$ytop + 0.4 + $down}]
    lassign [channel $upper [expr {$yrow + $up + 0.1}]] high ynext

    set x [expr {$xrow0 + 0.4}]
    foreach u $units {
        lassign $u g nf wf dn gn sn yge dbot stop
        set ox [expr {$x + 0.8 - [dict get $g left]}]
        set oy [expr {$yrow - [dict get $g yd]}]
        put [dict get $g cell] $ox $oy
        set p [dict get $g pitch]
        set x0 [expr {$ox + [dict get $g x0]}]
        set dy1 [expr {$oy + $dbot}]
        set dy2 [expr {$dy1 + [width_of $dn]}]
        set sy2 [expr {$oy + $stop}]
        set sy1 [expr {$sy2 - [width_of $sn]}]

        # Drain straps above, source straps below. With two or more fingers the drain takes
        # the inner, shared diffusions, as the kit's model assumes for ng > 1.
        set up [expr {$nf > 1 ? 1 : 0}]
        set dlast [expr {$nf - (($nf - $up) % 2)}]
        set slast [expr {$nf - (($nf - 1 + $up) % 2)}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$x0 + $k * $p}]
            if {$wf < 0.45} { rect m1 [expr {$xk - 0.13}] [expr {$yrow - 0.35}] [expr {$xk + 0.13}] $yrow }
            if {$k % 2 == $up} {
                rect m2 [expr {$xk - 0.1}] $yrow [expr {$xk + 0.1}] $dy2
            } else {
                rect m2 [expr {$xk - 0.1}] $sy1 [expr {$xk + 0.1}] $yrow
            }
        }
        rect m2 [expr {$x0 + $up * $p - 0.2}] $dy1 [expr {$x0 + $dlast * $p + 0.2}] $dy2
        rect m2 [expr {$x0 + (1 - $up) * $p - 0.2}] $sy1 [expr {$x0 + $slast * $p + 0.2}] $sy2
        set kd [expr {$up + 2 * (($dlast - $up) / 4)}]
        set ks [expr {(1 - $up) + 2 * (($slast - 1 + $up) / 4)}]

        # gate: up from the contact, then left to its via stack
        set xg [expr {$ox + [dict get $g xg]}]
        set yg [expr {$oy + [dict get $g yg]}]
        set ye [expr {$oy + $yge}]
        set xv [expr {$x0 - 0.7}]
        vwire m1 $xg $yg [expr {$ye + 0.08}] 0.16
        hwire m1 $xv [expr {$xg + 0.08}] $ye 0.16

        stub $dn [expr {$x0 + $kd * $p}] [expr {($dy1 + $dy2) / 2}] $high
        stub $gn $xv $ye $high 1
        stub $sn [expr {$x0 + $ks * $p}] [expr {($sy1 + $sy2) / 2}] $low
        set x [expr {$ox + [dict get $g right] + 0.4}]
    }
    set xrowmax [expr {max($xrowmax, $x)}]

    # bulk ties under the bulk track
    set yb [dict get $low $bulk]
    box [snap $xrow0]um [snap [expr {$yb - 0.15}]]um [snap $x]um [snap [expr {$yb + 0.15}]]um
    if {$kind eq "n"} { sg13g2::subconn_draw } else { ntap_draw }
    for {set xt [expr {$xrow0 + 0.5}]} {$xt < $x - 0.3} {set xt [expr {$xt + 2.0}]} {
        square via1 $xt $yb 0.15
    }
    track $bulk m2 $yb $xrow0
    track $bulk m2 $yb $x
    if {$kind eq "p"} {
        rect nwell [expr {$xrow0 - 0.6}] [expr {$yb - 0.8}] [expr {$x + 0.6}] [expr {$yrow + $up}]
    }
    set ycur [expr {$ynext + 0.6}]
}

# CMFB capacitors in a row, both plates brought down to the channel below
proc caprow {entries} {
    global cap ycur xrow0 xrowmax
    set nets {}
    set hmax 0.0
    foreach e $entries {
        lassign $e kind top bottom
        foreach n [list $top $bottom] { if {$n ni $nets} { lappend nets $n } }
        set hmax [expr {max($hmax, $cap($kind) / 2.0 + 0.6)}]
    }
    lassign [channel $nets $ycur] low ytop
    set yc [expr {$ytop + 3.0 + $hmax}]
    set x [expr {$xrow0 + 1.0}]
    foreach e $entries {
        lassign $e kind top bottom
        set a [expr {$cap($kind) / 2.0}]
        set xc [expr {$x + $a + 0.6}]
        put [capcell $cap($kind) $cap($kind)] $xc $yc
        set edge [expr {$yc - $a - 0.6}]

        # top plate: TopMetal1 tab past the bottom plate, then down to Metal3
        set xt [snap [expr {$xc - $a / 2.0}]]
        set yt [expr {$edge - 1.6}]
        vwire m6 $xt $yc [expr {$yt - 0.82}] 1.64
        stack 3 6 $xt $yt
        stub $top $xt $yt $low 3

        # bottom plate: Metal5 tab, then down to Metal3
        set xb [snap [expr {$xc + $a / 2.0}]]
        set yb [expr {$edge - 1.0}]
        vwire m5 $xb [expr {$edge + 0.3}] [expr {$yb - 0.45}] 0.9
        stack 3 5 $xb $yb
        stub $bottom $xb $yb $low 3
        set x [expr {$xc + $a + 0.6 + 2.0}]
    }
    set xrowmax [expr {max($xrowmax, $x)}]
    set ycur [expr {$yc + $hmax + 1.0}]
}

# trunk positions for every net with more than one track, leftwards from x
proc trunks {x extra} {
    global tracks trunk
    set count {}
    dict for {key v} $tracks { dict incr count [lindex $key 0] }
    foreach n $extra { dict incr count $n 2 }
    set trunk {}
    dict for {net c} $count {
        if {$c < 2} { continue }
        set w [width_of $net]
        set x [expr {$x - $w / 2.0 - 0.4}]
        dict set trunk $net [snap $x]
        set x [expr {$x - $w / 2.0}]
    }
    return $x
}

proc draw_tracks {} {
    global tracks trunk
    set span {}
    dict for {key v} $tracks {
        lassign $key net layer y
        lassign $v x1 x2
        set w [width_of $net]
        if {[dict exists $trunk $net]} {
            set t [dict get $trunk $net]
            hwire $layer [expr {min($x1, $t) - 0.2}] [expr {max($x2, $t) + 0.2}] $y $w
            via [expr {$layer eq "m2" ? 2 : 3}] $t $y
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] y1 y2
                dict set span $net [list [expr {min($y1, $y)}] [expr {max($y2, $y)}]]
            } else {
                dict set span $net [list $y $y]
            }
        } else {
            hwire $layer [expr {$x1 - 1.0}] [expr {$x2 + 0.2}] $y $w
        }
    }
    dict for {net s} $span {
        lassign $s y1 y2
        set w [width_of $net]
        vwire m3 [dict get $trunk $net] [expr {$y1 - $w / 2 - 1.0}] [expr {$y2 + $w / 2}] $w
    }
}

# labels clear of the vias: below a trunk's lowest track, or left of a lone track's first stub
proc label_pins {nets} {
    global tracks trunk
    foreach net $nets {
        set low ""
        dict for {key v} $tracks {
            lassign $key n layer y
            if {$n ne $net} { continue }
            if {$low eq "" || $y < [lindex $low 1]} { set low [list $layer $y [lindex $v 0]] }
        }
        lassign $low layer y x
        if {[dict exists $trunk $net]} {
            pin $net m3 [dict get $trunk $net] [expr {$y - [width_of $net] / 2.0 - 0.5}]
        } else {
            pin $net $layer [expr {$x - 0.7}] $y
        }
    }
}

# bleed transistor of a series node under the array: drain on the node's Metal3 at x, gate
# and tie on vss, source on vcm
proc bleed {x yd} {
    global size
    lassign $size(bleed) type wt l
    set g [moscell $type $wt $l 1]
    set ox [expr {$x - [dict get $g x0]}]
    set oy [expr {$yd - [dict get $g yd]}]
    put [dict get $g cell] $ox $oy
    set xsource [expr {$x + [dict get $g pitch]}]
    rect m1 [expr {$x - 0.13}] [expr {$yd - 0.35}] [expr {$x + 0.13}] $yd
    rect m1 [expr {$xsource - 0.13}] [expr {$yd - 0.35}] [expr {$xsource + 0.13}] $yd
    via 2 $x $yd
    set ygate [expr {$oy + [dict get $g yg]}]
    set xgate [expr {$ox + [dict get $g xg]}]
    set ye [expr {$yd + 0.46}]
    set xv [expr {$x - 0.7}]
    vwire m1 $xgate $ygate [expr {$ye + 0.08}] 0.16
    hwire m1 $xv [expr {$xgate + 0.08}] $ye 0.16

    # Metal4 tracks below the device, vss over its substrate tie; Metal2 would meet the
    # transistor side's tracks in the trunk band
    set yvss [expr {$yd - 1.6}]
    set yvcm [expr {$yd - 2.8}]
    stack 1 3 $xv $ye
    vwire m3 $xv $ye $yvss 0.3
    via 3 $xv $yvss
    stack 1 3 $xsource $yd
    vwire m3 $xsource $yd $yvcm 0.3
    via 3 $xsource $yvcm
    box [snap [expr {$xv - 0.5}]]um [snap [expr {$yvss - 0.15}]]um [snap [expr {$xsource + 1.4}]]um [snap [expr {$yvss + 0.15}]]um
    sg13g2::subconn_draw
    stack 1 4 [expr {$xsource + 0.9}] $yvss
    track vss m4 [snap $yvss] [expr {$xv - 0.5}]
    track vcm m4 [snap $yvcm] $xsource
}

# capacitor array: unit kinds by position

# rows from the bottom: Ch and the Cs, Cf, Cser rows of each side, mirrored about the middle
set rowkind {ring Hp Xn Xp Hn Hp Xn Xp Hn Hn Xp Xn Hp Hn Xp Xn Hp ring}
set columns 27

# Cs and Cf alternate in a checkerboard, and each unit of the lower half has its twin turned
# through the array centre. Cser sits in one row next to its trim array (top for p, bottom
# for n), which keeps the series node short; the twins of those five places are Cs or Cf,
# flipped where needed so that each side holds 48 Cs and 47 Cf.
array set cser {p {14 11 15} n {2 11 15}}
array set flipped {p {3,13 Cf} n {15,15 Cs 15,11 Cs}}
proc xunit {r c side} {
    global cser flipped
    lassign $cser($side) row first last
    if {$r == $row && $c >= $first && $c <= $last} { return Cser }
    if {[dict exists $flipped($side) $r,$c]} { return [dict get $flipped($side) $r,$c] }
    set low [expr {$r <= 8}]
    set rr [expr {$low ? $r : 17 - $r}]
    set cc [expr {$low ? $c : 26 - $c}]
    return [expr {($rr + $cc) % 2 == 0 ? "Cs" : "Cf"}]
}

proc unit {r c} {
    global rowkind columns
    set k [lindex $rowkind $r]
    if {$k eq "ring" || $c == 0 || $c == $columns - 1} { return ring }
    set side [string index $k 1]
    if {[string index $k 0] eq "H"} {
        if {($r <= 8 && $c == 1) || ($r > 8 && $c == $columns - 2)} { return ring }
        return [list Ch h$side b$side]
    }
    set u [xunit $r $c $side]
    set bottom [dict get {Cs sb Cf out Cser s} $u]$side
    return [list $u x$side $bottom]
}

# trim unit k of 33 in a row: binary weights mirrored about the centre, dummies at the ends
proc trimbit {k} {
    set j [expr {abs($k - 16)}]
    if {$j == 16} { return dummy }
    if {$j == 0} { return 0 }
    set bit 4
    while {$j % 2 == 0} { set j [expr {$j / 2}]; incr bit -1 }
    return $bit
}

# drawing

set topcell residue_core
file mkdir build/layout
cd build/layout
cellname rename (UNNAMED) $topcell
load $topcell

set tracks {}
set ycur 0.0
set xrow0 0.0
set xrowmax 0.0

proc abba {a b n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out $a $b $b $a }
    return $out
}
proc devices {names} {
    global term
    set out {}
    foreach n $names { lappend out [concat $n $term($n)] }
    return $out
}

# switches of the network and the CMFB
mosrow n $trim_switches(n)
mosrow p $trim_switches(p)
foreach type {n p} bar {"" b} {
    set mid [list [list SPC$type cmfb pre$bar vbp] [list SPO$type outp pre$bar vcm] [list SPO$type outn pre$bar vcm]]
    mosrow $type [concat [lrange $cmfb_switches($type) 0 7] $mid [lrange $cmfb_switches($type) 8 end]]
}

# OTA: matched pairs interdigitated about each row's centre, a shorted dummy finger at each end
mosrow n [devices [concat {M0 M0 M0 M0} [abba M9 M10 1] {M0 M0 M0 M0}]]
mosrow n [devices [concat Dn [abba M1 M2 2] Dn]]
mosrow n [devices [concat Dn [abba M7 M8 2] Dn]]
mosrow n [devices {MA4 MA5 MB1 MB2 MB3 MR3 MR2 MB8 MB7 MB6 MA10 MA9}]
mosrow p [devices {MB4 MB5 MA1 MA2 MA3 MR1 MR4 MR5 MA8 MA7 MA6 MB10 MB9}]
mosrow p [devices [concat Dp [abba M5 M6 2] Dp]]
mosrow p [devices [concat Dp [abba M3 M4 3] Dp]]

# CMFB capacitors
caprow {{switched apt apb} {sense outp cmfb} {switched bpt bpb} {switched bnt bnb} {sense outn cmfb} {switched ant anb}}
set ytransistors $ycur

# capacitor array geometry: unit pitch, row pitch and origin left of the trunks
set px 5.6
set py 7.8
set capnets {sbp sbn outp outn bp bn vss vcm up0 up1 up2 up3 up4 un0 un1 un2 un3 un4}
set xband [trunks -1.0 $capnets]
set ax [expr {$xband - 15.0 - ($columns - 1) * $px}]
set ay [expr {($ytransistors - 17 * $py) / 2.0}]
proc X {c} { global ax px; return [expr {$ax + $c * $px}] }
proc Y {r} { global ay py; return [expr {$ay + $r * $py}] }

set unitcell [capcell $cap(unit) $cap(unit)]
set count {}
for {set r 0} {$r < 18} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        put $unitcell [X $c] [Y $r]
        set u [unit $r $c]
        if {$u eq "ring"} {
            # dummies: plates joined to their ring neighbours
            if {$c + 1 < $columns && [unit $r [expr {$c + 1}]] eq "ring"} {
                rect m5 [X $c] [expr {[Y $r] - 2.0}] [X [expr {$c + 1}]] [expr {[Y $r] + 2.0}]
                rect m6 [X $c] [expr {[Y $r] - 1.0}] [X [expr {$c + 1}]] [expr {[Y $r] + 1.0}]
            }
            if {$r + 1 < 18 && [unit [expr {$r + 1}] $c] eq "ring"} {
                rect m5 [expr {[X $c] - 2.0}] [Y $r] [expr {[X $c] + 2.0}] [Y [expr {$r + 1}]]
                rect m6 [expr {[X $c] - 1.0}] [Y $r] [expr {[X $c] + 1.0}] [Y [expr {$r + 1}]]
            }
            continue
        }
        lassign $u kind top bottom
        dict incr count "$kind $top"

        # top plates of a row joined in TopMetal1
        if {[lindex [unit $r [expr {$c + 1}]] 1] eq $top} {
            rect m6 [X $c] [expr {[Y $r] - 0.82}] [X [expr {$c + 1}]] [expr {[Y $r] + 0.82}]
        }

        # Cser plates are joined in Metal5; the others drop a tab to their Metal4 track
        if {$kind eq "Cser"} {
            if {[lindex [unit $r [expr {$c + 1}]] 0] eq "Cser"} {
                rect m5 [X $c] [expr {[Y $r] - 2.0}] [X [expr {$c + 1}]] [expr {[Y $r] + 2.0}]
            }
            continue
        }
        set k [expr {$kind eq "Cf" ? 1 : 0}]
        set yt [expr {[Y $r] - 3.035 - $k * 1.2}]
        vwire m5 [X $c] [expr {[Y $r] - 2.3}] [expr {$yt - 0.3}] 0.6
        via 4 [X $c] $yt
        track $bottom m4 $yt [X $c]
    }
}
foreach side {p n} {
    foreach {kind top} [list Cs x$side Cf x$side Cser x$side Ch h$side] {
        if {[dict get $count "$kind $top"] != $units($kind)} {
            error "array holds [dict get $count "$kind $top"] units of $kind on side $side, not $units($kind)"
        }
    }
}

# Each row's joined top plates reach a TopMetal1 trunk through a short TopMetal2 hop over
# the ring from the end unit: p side on the left, n side on the right. A TopMetal2 strip
# along the whole row would couple about 7 fF to each neighbouring row's strip.
set xtrunk(hp) [expr {[X 0] - 5.0}]
set xtrunk(xp) [expr {[X 0] - 9.6}]
set xtrunk(hn) [expr {[X 26] + 5.0}]
set xtrunk(xn) [expr {[X 26] + 9.6}]
set strips {}
for {set r 1} {$r < 17} {incr r} {
    set k [lindex $rowkind $r]
    set net [expr {[string index $k 0] eq "H" ? "h" : "x"}][string index $k 1]
    set t $xtrunk($net)
    if {[string index $k 1] eq "p"} {
        set c 1
        while {[unit $r $c] eq "ring"} { incr c }
    } else {
        set c 25
        while {[unit $r $c] eq "ring"} { incr c -1 }
    }
    hwire m7 $t [X $c] [Y $r] 2.2
    via 6 [X $c] [Y $r]
    via 6 $t [Y $r]
    dict lappend strips $net [Y $r]
}
dict for {net ys} $strips {
    set ylow [tcl::mathfunc::min {*}$ys]
    vwire m6 $xtrunk($net) [expr {$ylow - 3.0}] [expr {[tcl::mathfunc::max {*}$ys] + 1.3}] 2.6
    pin $net m6 $xtrunk($net) [expr {$ylow - 2.2}]
}

# dummy ring tied to vss at its lower right corner
rect m5 [X 26] [expr {[Y 0] - 2.0}] [expr {[X 26] + 4.4}] [expr {[Y 0] + 2.0}]
rect m6 [X 26] [expr {[Y 0] - 0.82}] [expr {[X 26] + 4.4}] [expr {[Y 0] + 0.82}]
via 5 [expr {[X 26] + 3.5}] [Y 0]
via 4 [expr {[X 26] + 3.5}] [expr {[Y 0] - 1.3}]
track vss m4 [expr {[Y 0] - 1.3}] [expr {[X 26] + 3.5}]

# trim rows: p side above the array, n side below, tabs and tracks away from it.
# The bit tracks start 9.77 um out, more than the extractor's 8 um fringe halo from the series
# strip. A track next to the strip couples about 0.3 fF to it whatever its bit's unit count,
# which makes the small bits heavy.
set trimcell [capcell $cap(trim) $cap(trim_length)]
foreach side {p n} dir {1 -1} {
    set yr [expr {$side eq "p" ? [Y 17] + 6.6 : [Y 0] - 6.6}]
    set yring [expr {$side eq "p" ? [Y 17] : [Y 0]}]
    set previous ""
    for {set k 0} {$k < 33} {incr k} {
        set x [expr {[X 13] + ($k - 16) * 3.5}]
        put $trimcell $x $yr
        set bit [trimbit $k]
        if {$bit eq "dummy"} {
            rect m5 [expr {$x - 1.0}] $yr [expr {$x + 1.0}] $yring
            rect m6 [expr {$x - 0.82}] $yr [expr {$x + 0.82}] $yring
            set previous ""
            continue
        }
        if {$previous ne ""} { rect m6 $previous [expr {$yr - 0.82}] $x [expr {$yr + 0.82}] }

        # The strip goes on 1 um past each end unit, so these bit-4 units see nearly as much of
        # it as the others. That leaves 1.68 um to the dummy's strap (TM1.b is 1.64 um).
        if {$k == 1} { rect m6 [expr {$x - 1.0}] [expr {$yr - 0.82}] $x [expr {$yr + 0.82}] }
        if {$k == 31} { rect m6 $x [expr {$yr - 0.82}] [expr {$x + 1.0}] [expr {$yr + 0.82}] }
        set previous $x

        set yt [expr {$yr + $dir * (9.77 + $bit * 0.8)}]
        vwire m5 $x [expr {$yr + $dir * 1.0}] [expr {$yt + $dir * 0.3}] 0.6
        via 4 $x $yt
        track u$side$bit m4 $yt $x
    }

    # Series node: the joined top plates drop to Metal3 from the gap between a bit-3 and a bit-4
    # unit, then run along a gap between columns to the joined Cser plates, with the bleed
    # transistor on the way. The drop couples a few hundredths of a fF into its neighbours,
    # which bit 0 beside the centre unit cannot absorb, so it sits 0.24 um off the gap's centre
    # and overlaps the bit-4 plate only. At 4.4 um from the ring its Metal4 pad clears the
    # bleed's vcm track on the n side.
    set yp [expr {$yring + $dir * 4.4}]
    set xd [expr {[X 13] - $dir * 5.01}]
    vwire m6 $xd $yr [expr {$yp - $dir * 0.82}] 1.64
    stack 3 6 $xd $yp
    set xs [expr {[X 13] + $dir * -2.8}]
    hwire m3 $xs $xd $yp 0.3
    lassign $cser($side) row
    vwire m3 $xs $yp [Y $row] 0.3
    stack 3 5 $xs [Y $row]
    bleed $xs [expr {$yring + $dir * 0.8}]
}

draw_tracks
label_pins [lsearch -all -inline -not -regexp $pins {^(xp|xn|hp|hn)$}]

select top cell
puts "residue_core: [box width] x [box height] um"
writeall force
gds write residue_core.gds
quit -noprompt
