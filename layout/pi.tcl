# Phase interpolator layout

# Coordinates are in um, on the 5 nm grid
proc g {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    set xa [expr {min($x0, $x1)}]
    set xb [expr {max($x0, $x1)}]
    set ya [expr {min($y0, $y1)}]
    set yb [expr {max($y0, $y1)}]
    box values [g $xa]um [g $ya]um [g $xb]um [g $yb]um
    paint $layer
}

# Wires with square ends, so corners always join
proc hwire {layer x0 x1 y width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {$y - $h}] [expr {max($x0, $x1) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y0 y1 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y0, $y1) - $h}] [expr {$x + $h}] [expr {max($y0, $y1) + $h}]
}

# Vias: the kit's minimum contact with the extra metal its rules ask for.
# Metal1 is stretched along y for the vertical diffusion strips ("v"),
# along x for gate contacts ("h").
proc grow {layer x y hx hy} {
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}
proc via1 {x y {dir v}} {
    grow via1 $x $y 0.13 0.13
    if {$dir eq "v"} {
        grow m1 $x $y 0.13 0.18
        grow m2 $x $y 0.18 0.13
    } else {
        grow m1 $x $y 0.18 0.13
        grow m2 $x $y 0.13 0.18
    }
}
proc via2 {x y} {
    grow via2 $x $y 0.14 0.14
    grow m2 $x $y 0.19 0.19
    grow m3 $x $y 0.19 0.19
}
# metal3 pads of a stack are 0.5 um square to meet the metal3 minimum area
proc via3 {x y} {
    grow via3 $x $y 0.16 0.16
    grow m3 $x $y 0.25 0.25
    grow m4 $x $y 0.21 0.21
}
proc via12 {x y} { via1 $x $y; via2 $x $y }
proc via123 {x y} { via1 $x $y; via2 $x $y; via3 $x $y }

# Taps: contact strip, then local interconnect, mcon and metal1 over it
proc tap {kind x0 y0 x1 y1} {
    if {$kind eq "p"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    rect $diff [expr {$x0 - 0.12}] [expr {$y0 - 0.12}] [expr {$x1 + 0.12}] [expr {$y1 + 0.12}]
    rect $cont $x0 $y0 $x1 $y1
    rect li [expr {$x0 - 0.08}] [expr {$y0 - 0.08}] [expr {$x1 + 0.08}] [expr {$y1 + 0.08}]
    rect mcon $x0 $y0 $x1 $y1
    rect m1 [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
}

# Device cells from the kit's generators
set top pi
set outdir [file normalize build/layout]
file mkdir $outdir
cd $outdir
# start from empty cells, since load would read an earlier run's files
foreach old [glob -nocomplain *.mag] { file delete $old }

proc devcell {name gen params} {
    load $name -silent
    set values [dict merge [sky130::${gen}_defaults] $params]
    sky130::${gen}_draw $values
    save $name
}

devcell pi_n042 sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 guard 0 botc 0}
devcell pi_p084 sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 guard 0 botc 0}
devcell pi_p042 sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 guard 0 botc 0}
devcell pi_n1 sky130_fd_pr__nfet_01v8 {w 1 l 0.15 guard 0 botc 0}
devcell pi_p2 sky130_fd_pr__pfet_01v8 {w 2 l 0.15 guard 0 botc 0}
devcell pi_n4 sky130_fd_pr__nfet_01v8 {w 4 l 0.15 guard 0 botc 0}
devcell pi_mirror sky130_fd_pr__nfet_01v8 {w 5 l 0.5 nf 2 guard 0 botc 0}
devcell pi_r15 sky130_fd_pr__res_high_po_0p35 {l 15 guard 0}
devcell pi_r45 sky130_fd_pr__res_high_po_0p35 {l 45 guard 0}
devcell pi_r5 sky130_fd_pr__res_high_po_5p73 {l 5 guard 0}
devcell pi_c3 sky130_fd_pr__cap_mim_m3_1 {w 3 l 3}
devcell pi_c12 sky130_fd_pr__cap_mim_m3_1 {w 12 l 12}

load $top -silent
box values 0 0 0 0

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [g $x]um [g $y]um
}

# Place a transistor by its diffusion centre x and bottom edge yb
# and return the centre of its gate contact
proc mos {cell x yb} {
    set width [dict get {pi_n042 0.42 pi_p084 0.84 pi_p042 0.42 pi_n1 1 pi_p2 2 pi_n4 4} $cell]
    if {[string index $cell 3] eq "p"} {
        set offset 0.18
        set gatecont 0.32
    } else {
        set offset 0.155
        set gatecont 0.275
    }
    place $cell $x [expr {$yb + $width / 2.0 + $offset}]
    return [expr {$yb + $width + $gatecont}]
}

# Bring a transistor's terminals out to via1 pins: left strip to x-0.8,
# right strip to x+0.8 lower down, gate above
proc escape {x yb pad} {
    rect m1 [expr {$x - 0.335}] [expr {$yb - 0.415}] [expr {$x - 0.105}] $yb
    rect m1 [expr {$x - 0.8}] [expr {$yb - 0.415}] [expr {$x - 0.105}] [expr {$yb - 0.185}]
    via1 [expr {$x - 0.8}] [expr {$yb - 0.3}]
    rect m1 [expr {$x + 0.105}] [expr {$yb - 1.015}] [expr {$x + 0.335}] $yb
    rect m1 [expr {$x + 0.105}] [expr {$yb - 1.015}] [expr {$x + 0.8}] [expr {$yb - 0.785}]
    via1 [expr {$x + 0.8}] [expr {$yb - 0.9}]
    # shift the gate via up so its metal1 keeps clear of the strips
    via1 $x [expr {$pad + 0.02}] h
    return [list [expr {$x - 0.8}] [expr {$yb - 0.3}] $x [expr {$pad + 0.02}] [expr {$x + 0.8}] [expr {$yb - 0.9}]]
}

# Horizontal metal3 tracks, drawn at the end over every pin of their net
array set track {}
array set pins {}
proc pin {net x} {
    global pins
    lappend pins($net) $x
}
proc drawtracks {} {
    global track pins
    foreach net [array names pins] {
        set y $track($net)
        set xs [lsort -real $pins($net)]
        hwire m3 [lindex $xs 0] [lindex $xs end] $y 0.4
        foreach x $xs { via2 $x $y }
    }
}

# Floorplan
set pitch 9.0
set width 93.0
set height 120.5
proc unitx {j} { return [expr {6.0 + 9.0 * $j}] }

# Rows of the unit array
set yRl 27.0
set yNb 52.24
set yRh 63.5
set yCq 60.0
set yCi 68.0
set yPt 75.4
set yVdd 76.55
set yNbias 77.825
set yMir 80.6
set ySw 84.2
set yTi 89.6
set yTq 90.6

# Upper rows: pair, gate buses, outputs, clock swap blocks
set yPair 92.5
set yTgN 93.5
set yTgP 104.0
set track(gip) 97.8
set track(gin) 98.6
set track(gqp) 99.4
set track(gqn) 100.2
set track(outn) 103.6
set track(outp) 104.4

# Ring of substrate taps around the whole cell, the only tie of vss to the substrate
rect m1 0 0 $width 0.6
rect m1 0 [expr {$height - 0.6}] $width $height
rect m1 0 0 0.6 $height
rect m1 [expr {$width - 0.6}] 0 $width $height
tap p 0.215 0.215 [expr {$width - 0.215}] 0.385
tap p 0.215 [expr {$height - 0.385}] [expr {$width - 0.215}] [expr {$height - 0.215}]
tap p 0.215 0.215 0.385 [expr {$height - 0.215}]
tap p [expr {$width - 0.385}] 0.215 [expr {$width - 0.215}] [expr {$height - 0.215}]

# Weight unit. The I half is on the left and the Q half mirrors it on the
# right. Each steering gate driver is a vertical chain pfet, 16 k, nfet, 47 k.
proc unit {k} {
    global yRl yNb yRh yCq yCi yPt yVdd yNbias yMir ySw yTi yTq
    set xc [unitx [expr {$k + 1}]]
    set xi [expr {$xc - 2.9}]
    set xq [expr {$xc + 2.9}]
    set si [expr {$xc - 3.9}]
    set sq [expr {$xc + 3.9}]
    set xw [expr {$xc - 0.9}]
    set xwn [expr {$xc + 0.9}]

    # 47 k pull-downs from the bottom rail
    place pi_r45 $xi $yRl
    place pi_r45 $xq $yRl
    vwire m1 $xi 0.6 [expr {$yRl - 24.3}] 0.25
    vwire m1 $xq 0.6 [expr {$yRl - 24.3}] 0.25

    # driver nfets and the w inverter nfet
    set padN [mos pi_n042 [expr {$xi - 0.22}] $yNb]
    mos pi_n042 $xc $yNb
    mos pi_n042 [expr {$xq + 0.22}] $yNb
    set top [expr {$yNb + 0.42}]
    rect m1 [expr {$xi - 0.115}] [expr {$yRl + 24.4}] [expr {$xi + 0.115}] $yNb
    rect m1 [expr {$xq - 0.115}] [expr {$yRl + 24.4}] [expr {$xq + 0.115}] $yNb
    # drains out sideways below the gate contacts
    hwire m1 [expr {$xi - 0.44}] $si [expr {$top - 0.115}] 0.23
    hwire m1 [expr {$xq + 0.44}] $sq [expr {$top - 0.115}] 0.23
    rect m1 [expr {$xc + 0.105}] [expr {$top - 0.23}] $xwn $top
    # inverter source straight down to the rail, with a tap on the way
    rect m1 [expr {$xc - 0.335}] 0.6 [expr {$xc - 0.105}] $yNb
    tap p [expr {$xc - 0.305}] [expr {$yRl + 20.0}] [expr {$xc - 0.135}] [expr {$yRl + 21.0}]
    # gate bars: w on the left, wn on the right
    hwire m1 [expr {$xi - 0.22}] $xc $padN 0.23
    hwire m1 $xwn [expr {$xq + 0.22}] $padN 0.23

    # 16 k pull-ups, bottom ends on the s nodes
    place pi_r15 $xi $yRh
    place pi_r15 $xq $yRh
    hwire m1 $si $xi [expr {$yRh - 9.05}] 0.3
    hwire m1 $sq $xq [expr {$yRh - 9.05}] 0.3

    # steering gate capacitors, joined through their bottom plates
    place pi_c3 $xc $yCi
    place pi_c3 $xc $yCq
    rect m3 [expr {$xc - 2.43}] [expr {$yCq + 1.7}] [expr {$xc + 2.43}] [expr {$yCi - 1.7}]
    vwire m4 [expr {$xc - 1.0}] [expr {$yCi + 1.1}] [expr {$yCi + 2.7}] 0.4
    hwire m4 [expr {$xc - 1.0}] $si [expr {$yCi + 2.7}] 0.4
    via123 $si [expr {$yCi + 2.7}]
    vwire m4 $xc [expr {$yCq - 1.1}] [expr {$yCq - 2.7}] 0.4
    hwire m4 $xc $sq [expr {$yCq - 2.7}] 0.4
    via123 $sq [expr {$yCq - 2.7}]

    # driver pfets and the w inverter pfet, gate contacts aligned
    set padP [mos pi_p042 [expr {$xi + 0.22}] [expr {$yPt - 0.42}]]
    mos pi_p084 $xc [expr {$yPt - 0.84}]
    mos pi_p042 [expr {$xq - 0.22}] [expr {$yPt - 0.42}]
    rect m1 [expr {$xi - 0.115}] [expr {$yRh + 9.4}] [expr {$xi + 0.115}] [expr {$yPt - 0.42}]
    rect m1 [expr {$xq - 0.115}] [expr {$yRh + 9.4}] [expr {$xq + 0.115}] [expr {$yPt - 0.42}]
    foreach x [list [expr {$xi + 0.44}] [expr {$xc - 0.22}] [expr {$xq - 0.44}]] {
        set y [expr {$x == $xc - 0.22 ? $yPt - 0.42 : $yPt - 0.21}]
        via1 $x $y
        vwire m2 $x $y $yVdd 0.3
    }
    rect m1 [expr {$xc + 0.105}] [expr {$yPt - 1.4}] [expr {$xc + 0.335}] [expr {$yPt - 0.84}]
    hwire m1 [expr {$xc + 0.22}] $xwn [expr {$yPt - 1.285}] 0.23
    hwire m1 [expr {$xi + 0.22}] $xc $padP 0.23
    hwire m1 $xwn [expr {$xq - 0.22}] $padP 0.23
    rect nwell [expr {$xc - 4.5}] [expr {$yPt - 1.3}] [expr {$xc + 4.5}] [expr {$yVdd + 0.65}]
    tap n [expr {$xc - 1.5}] [expr {$yVdd - 0.085}] [expr {$xc + 1.5}] [expr {$yVdd + 0.085}]
    via1 [expr {$xc - 1.2}] $yVdd
    via1 [expr {$xc + 1.2}] $yVdd

    # w and wn trunks between the rows, w also down to the edge on metal2
    vwire m1 $xw [expr {$yNb + 0.21}] $padP 0.23
    vwire m1 $xwn [expr {$top - 0.115}] $padP 0.23
    via1 $xw [expr {$yNb + 0.21}]
    vwire m2 $xw 0.15 [expr {$yNb + 0.21}] 0.3

    # s trunks up to the steering switch gates
    vwire m1 $si [expr {$top - 0.115}] [expr {$ySw + 4.275}] 0.23
    vwire m1 $sq [expr {$top - 0.115}] [expr {$ySw + 4.275}] 0.23

    # unit mirror, turned so its gate contacts face the bias rail
    place pi_mirror $xc [expr {$yMir - 0.155}] 180
    via1 [expr {$xc - 0.395}] $yNbias h
    via1 [expr {$xc + 0.395}] $yNbias h
    via1 $xc $yMir

    # jog each drain strip out to the switch column above it
    rect m1 [expr {$xc - 1.405}] [expr {$yMir + 2.2}] [expr {$xc - 0.675}] [expr {$yMir + 2.5}]
    rect m1 [expr {$xc + 0.675}] [expr {$yMir + 2.2}] [expr {$xc + 1.405}] [expr {$yMir + 2.5}]

    # steering switches right under the tail buses they feed, which keeps the
    # tails short and their capacitance, which slows each handover, small
    set padS [mos pi_n4 [expr {$xc - 1.51}] $ySw]
    mos pi_n4 [expr {$xc + 1.51}] $ySw
    rect m1 [expr {$xc - 1.405}] [expr {$yMir + 2.5}] [expr {$xc - 1.175}] $ySw
    rect m1 [expr {$xc + 1.175}] [expr {$yMir + 2.5}] [expr {$xc + 1.405}] $ySw
    rect m1 [expr {$xc - 1.405}] [expr {$ySw - 0.7}] [expr {$xc + 1.405}] [expr {$ySw - 0.45}]
    hwire m1 $si [expr {$xc - 1.51}] $padS 0.23
    hwire m1 $sq [expr {$xc + 1.51}] $padS 0.23
    via1 [expr {$xc - 1.73}] [expr {$ySw + 3.3}]
    vwire m2 [expr {$xc - 1.73}] [expr {$ySw + 3.3}] $yTi 0.3
    via2 [expr {$xc - 1.73}] $yTi
    via1 [expr {$xc + 1.73}] [expr {$ySw + 3.3}]
    vwire m2 [expr {$xc + 1.73}] [expr {$ySw + 3.3}] $yTq 0.3
    via2 [expr {$xc + 1.73}] $yTq
}

for {set k 0} {$k < 8} {incr k} { unit $k }

# Mirror dummies at both ends of the row, every terminal on vss, so the end
# mirrors see the same neighbours as the inner ones and match them
foreach j {0 9} {
    set xd [unitx $j]
    place pi_mirror $xd [expr {$yMir - 0.155}] 180
    rect m1 [expr {$xd - 1.405}] [expr {$yMir - 2.89}] [expr {$xd + 1.405}] [expr {$yMir + 2.5}]
    via1 $xd $yMir
}

# Substrate taps between the unit columns, on the mirror row's vss rail.
# They run up to the switch gates so the pair row's centre is within 15 um
# of a tap (LU.2).
for {set j 0} {$j < 9} {incr j} {
    set xt [expr {[unitx $j] + 4.5}]
    tap p [expr {$xt - 0.085}] [expr {$yMir - 1.0}] [expr {$xt + 0.085}] [expr {$ySw + 3.8}]
    via1 $xt $yMir
}

# Array rails: vdd, bias, vss, tails, and the capacitor plates' vss strap
hwire m2 1.9 [expr {$width - 1.9}] $yVdd 0.7
hwire m2 0.15 [expr {[unitx 8] + 0.395}] $yNbias 0.3
hwire m2 0.3 [expr {$width - 0.3}] $yMir 0.3
via1 0.3 $yMir
via1 [expr {$width - 0.3}] $yMir
hwire m3 [expr {[unitx 1] - 1.73}] [expr {[unitx 8] + 1.73}] $yTi 0.4
hwire m3 [expr {[unitx 1] - 1.73}] [expr {[unitx 8] + 1.73}] $yTq 0.4
set yStrap [expr {($yCq + $yCi) / 2.0}]
hwire m3 3.5 [expr {$width - 3.5}] $yStrap 1.0
foreach {xs xr} [list 3.5 0.3 [expr {$width - 3.5}] [expr {$width - 0.3}]] {
    via2 $xs $yStrap
    hwire m2 $xs $xr $yStrap 0.4
    via1 $xr $yStrap
}

# vdd straps at both sides, from the array rail to the swap blocks
foreach xs [list 2.4 [expr {$width - 2.4}]] {
    vwire m3 $xs $yVdd [expr {$yTgP - 1.4}] 0.8
    via2 $xs $yVdd
}

# Pair row. I and Q devices alternate and the pattern is mirrored about its
# centre, so each pair is common-centroid and outp and outn see equal halves.
# The pitch of 2.25 keeps the source risers clear of the switch risers.
set pattern {ia qb ib qa qa ib qb ia}
set nets {ia {outn gip ti} ib {outp gin ti} qa {outn gqp tq} qb {outp gqn tq}}
set x0 26.5
for {set k 0} {$k < 16} {incr k} {
    set x [expr {$x0 + 2.25 * $k}]
    lassign [dict get $nets [lindex $pattern [expr {$k / 2}]]] drain gate tail
    set pad [mos pi_n4 $x $yPair]
    lassign [escape $x $yPair $pad] xa ya xg yg xb yb
    vwire m2 $xa $ya $track($drain) 0.3
    pin $drain $xa
    vwire m2 $xg $yg $track($gate) 0.3
    pin $gate $xg
    set ytail [expr {$tail eq "ti" ? $yTi : $yTq}]
    vwire m2 $xb $yb $ytail 0.3
    via2 $xb $ytail
}
set xp [expr {$x0 + 2.25 * 7.5}]

# Taps at both ends of the pair row, tied to the swap blocks' vss tracks
foreach {xt net} [list [expr {$x0 - 1.5}] vss_i [expr {$x0 + 2.25 * 15 + 1.6}] vss_q] {
    tap p [expr {$xt - 0.085}] [expr {$yPair + 1.0}] [expr {$xt + 0.085}] [expr {$yPair + 3.0}]
    vwire m1 $xt [expr {$yPair + 1.0}] 97.0 0.3
    via1 $xt 97.0
    pin $net $xt
}

# Clock swap blocks: a sel inverter and four transmission gates. The Q block
# mirrors the I block about the cell's centre line.
proc swapblock {side} {
    global width yTgN yTgP yMir track
    if {$side eq "i"} {
        set sign 1.0
        set base 0.0
        set names {c ci cb cib g0 gip g1 gin s sel_i sb sel_ib vss vss_i vdd vdd_i}
    } else {
        set sign -1.0
        set base $width
        set names {c cq cb cqb g0 gqp g1 gqn s sel_q sb sel_qb vss vss_q vdd vdd_q}
    }
    set n [dict create {*}$names]
    set track([dict get $n vss]) 97.0
    if {$side eq "i"} {
        set track(ci) 99.4
        set track(cib) 100.2
    } else {
        set track(cq) 97.8
        set track(cqb) 98.6
    }
    set track([dict get $n s]) 101.0
    set track([dict get $n sb]) 101.8
    set track([dict get $n vdd]) 102.6
    set track([dict get $n s]A) 107.4
    set track([dict get $n sb]A) 108.2

    # columns: transmission gates (output, input, nfet gate, pfet gate), then the inverter
    set columns [list \
        [list g0 c sb s] [list g1 cb sb s] [list g0 cb s sb] [list g1 c s sb] [list sb inv s s]]
    for {set i 0} {$i < 5} {incr i} {
        set x [expr {$base + $sign * (6.0 + 2.4 * $i)}]
        lassign [lindex $columns $i] out in gn gp
        if {$in eq "inv"} {
            set padN [mos pi_n042 $x $yTgN]
            set padP [mos pi_p084 $x $yTgP]
        } else {
            set padN [mos pi_n1 $x $yTgN]
            set padP [mos pi_p2 $x $yTgP]
        }
        lassign [escape $x $yTgN $padN] xa yaN xg ygN xb ybN
        lassign [escape $x $yTgP $padP] xa yaP xg ygP xb ybP
        vwire m2 $xa $yaN $yaP 0.3
        pin [dict get $n $out] $xa
        if {$in eq "inv"} {
            vwire m2 $xb $ybN $track([dict get $n vss]) 0.3
            pin [dict get $n vss] $xb
            vwire m2 $xb $ybP $track([dict get $n vdd]) 0.3
            pin [dict get $n vdd] $xb
        } else {
            vwire m2 $xb $ybN $ybP 0.3
            pin [dict get $n $in] $xb
        }
        vwire m2 $xg $ygN $track([dict get $n $gn]) 0.3
        pin [dict get $n $gn] $xg
        vwire m2 $xg $ygP $track([dict get $n $gp]A) 0.3
        pin [dict get $n $gp]A $xg
    }

    # sel and its complement reach both channels through one riser each
    set xs [expr {$base + $sign * 4.0}]
    vwire m2 $xs $track([dict get $n s]) $track([dict get $n s]A) 0.3
    pin [dict get $n s] $xs
    pin [dict get $n s]A $xs
    set xsb [expr {$base + $sign * 17.2}]
    vwire m2 $xsb $track([dict get $n sb]) $track([dict get $n sb]A) 0.3
    pin [dict get $n sb] $xsb
    pin [dict get $n sb]A $xsb

    # input ports run out to the cell edge side of the block
    set xedge [expr {$base + $sign * 3.3}]
    foreach net [list c cb s] { pin [dict get $n $net] $xedge }

    # vss down to the mirror rail, with a tap beside the nfets
    set xv [expr {$base + $sign * 3.6}]
    vwire m2 $xv $yMir $track([dict get $n vss]) 0.3
    pin [dict get $n vss] $xv
    tap p [expr {$xv - 0.085}] [expr {$yTgN - 0.5}] [expr {$xv + 0.085}] [expr {$yTgN + 1.5}]
    via1 $xv [expr {$yTgN + 0.5}]

    # vdd from the side strap, n-well with its tap, and the riser to the loads
    pin [dict get $n vdd] [expr {$base + $sign * 2.4}]
    set xn [expr {$base + $sign * 18.4}]
    set xlo [expr {min($base + $sign * 4.6, $base + $sign * 19.2)}]
    set xhi [expr {max($base + $sign * 4.6, $base + $sign * 19.2)}]
    rect nwell $xlo [expr {$yTgP - 0.5}] $xhi [expr {$yTgP + 2.6}]
    tap n [expr {$xn - 0.085}] [expr {$yTgP + 0.2}] [expr {$xn + 0.085}] [expr {$yTgP + 1.8}]
    via1 $xn [expr {$yTgP + 1.0}]
    vwire m2 $xn $track([dict get $n vdd]) 113.0 0.3
    pin [dict get $n vdd] $xn
}

swapblock i
swapblock q

# Loads. Both outputs rise the same 2.2 um on metal4 from their bus to the
# load, so outp's resistor and capacitor sit 0.8 um higher than outn's.
set yRn 109.6
foreach {net xr xcap flip} [list outn [expr {$xp - 3.5}] [expr {$xp - 12.0}] h outp [expr {$xp + 3.5}] [expr {$xp + 12.0}] 0] {
    set lift [expr {$net eq "outp" ? 0.8 : 0.0}]
    set yb $track($net)
    set yh [expr {$yb + 2.2}]
    place pi_r5 $xr [expr {$yRn + $lift}]
    via3 $xr $yb
    vwire m4 $xr $yb $yh 0.4
    via123 $xr $yh
    # capacitor kept 1.34 um above the buses (capm.11)
    set ycap [expr {112.0 + $lift}]
    place pi_c12 $xcap $ycap $flip
    # one solid metal4 block from the riser into the top plate, so no notch is left
    set xplate [expr {$xcap + ($flip eq "h" ? 5.535 : -5.535)}]
    rect m4 [expr {$xr + ($flip eq "h" ? 0.2 : -0.2)}] [expr {$yh - 0.2}] $xplate [expr {$ycap - 5.3}]
    via1 $xr [expr {$yRn + $lift + 3.4}]
    vwire m2 $xr [expr {$yRn + $lift + 3.4}] 113.0 0.3
    # bottom plate to the top ring
    rect m3 [expr {$xcap - 0.4}] [expr {$ycap + 6.0}] [expr {$xcap + 0.4}] [expr {$height - 0.1}]
    via12 $xcap [expr {$height - 0.3}]
}
hwire m2 [expr {[lindex $pins(vdd_i) end]}] [expr {[lindex $pins(vdd_q) end]}] 113.0 0.6

drawtracks

# Ports, in the schematic's order
set ports {}
proc port_at {name layer x0 y0 x1 y1} {
    global ports
    box values [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    label $name c $layer
    lappend ports $name
    port make [llength $ports]
}
port_at ci m3 3.3 [expr {$track(ci) - 0.2}] 3.7 [expr {$track(ci) + 0.2}]
port_at cib m3 3.3 [expr {$track(cib) - 0.2}] 3.7 [expr {$track(cib) + 0.2}]
port_at cq m3 [expr {$width - 3.7}] [expr {$track(cq) - 0.2}] [expr {$width - 3.3}] [expr {$track(cq) + 0.2}]
port_at cqb m3 [expr {$width - 3.7}] [expr {$track(cqb) - 0.2}] [expr {$width - 3.3}] [expr {$track(cqb) + 0.2}]
port_at sel_i m3 3.3 [expr {$track(sel_i) - 0.2}] 3.7 [expr {$track(sel_i) + 0.2}]
port_at sel_q m3 [expr {$width - 3.7}] [expr {$track(sel_q) - 0.2}] [expr {$width - 3.3}] [expr {$track(sel_q) + 0.2}]
for {set k 0} {$k < 8} {incr k} {
    set xw [expr {[unitx [expr {$k + 1}]] - 0.9}]
    port_at w$k m2 [expr {$xw - 0.15}] 0.0 [expr {$xw + 0.15}] 0.3
}
port_at nb m2 0.0 [expr {$yNbias - 0.15}] 0.3 [expr {$yNbias + 0.15}]
port_at outp m3 [expr {$xp + 3.0}] [expr {$track(outp) - 0.2}] [expr {$xp + 4.0}] [expr {$track(outp) + 0.2}]
port_at outn m3 [expr {$xp - 4.0}] [expr {$track(outn) - 0.2}] [expr {$xp - 3.0}] [expr {$track(outn) + 0.2}]
port_at vdd m3 2.0 [expr {$yVdd + 1.0}] 2.8 [expr {$yVdd + 2.0}]
port_at vss m1 0.0 1.0 0.6 2.0

# Write the cell and its GDS
select top cell
puts "pi_size_um = [expr {[lindex [box values] 2] / 200.0}] x [expr {[lindex [box values] 3] / 200.0}]"
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    incr errors [llength $boxes]
    puts "drc: $why ([llength $boxes]) [lrange $boxes 0 2]"
}
puts "magic_drc_errors = $errors"
save $top
gds write $top.gds
quit -noprompt
