# ---------------------------------------------------------------------------
# elbamp_core.tcl  Magic layout of the OTA and CMFB core
# ---------------------------------------------------------------------------

drc off
snap internal
units microns
cellname create elbamp_core
load elbamp_core

# ---------------------------------------------------------------------------
# Drawing procs
# ---------------------------------------------------------------------------

# Everything drawn above y = 25.5 um is lifted by 13.5 um, which opens the
# second load row between rows C and B. A shape that crosses that line is
# stretched, so trunks keep their vias. That row is drawn with raw set.
set raw 0

proc Y {y} {
    global raw
    if {!$raw && $y >= 25.5} { return [expr {$y + 13.5}] }
    return $y
}

# corners in either order
proc rect {layer x1 y1 x2 y2} {
    set y1 [Y $y1]
    set y2 [Y $y2]
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
               [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Kit generator cell, made once for each set of parameters. Making a cell
# leaves the box in it, so the top cell is loaded again.
proc kitcell {device args} {
    global made
    set key [list $device {*}$args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sg13g2::$device {*}$args]
        load elbamp_core
    }
    return $made($key)
}

# Transistor centred at x y, drains on the even contacts. The source and
# drain strips are cut to 90 % because at full height they come within
# 0.15 um of the metal2 gate bar (M2.b).
proc mos {name device x y w l nf} {
    global dev
    set cell [kitcell $device w $w l $l nf $nf guard 0 conn_gates 1 \
                  viasrc 90 viadrn 90]
    getcell $cell child 0 0 parent $x [Y $y]
    set dev($name) [list $x $y $w $l $nf]
}

# via2 from the drain or source strips into a strap from y1 to y2
proc drop {name side y1 y2} {
    global dev
    lassign $dev($name) x y w l nf
    set pitch [expr {$l + 0.38}]
    for {set k [expr {$side eq "d" ? 0 : 1}]} {$k <= $nf} {incr k 2} {
        set xc [expr {$x + ($k - $nf / 2.0) * $pitch}]
        rect via2 [expr {$xc - 0.1}] [expr {$y + $y1 + 0.1}] \
                  [expr {$xc + 0.1}] [expr {$y + $y2 - 0.1}]
    }
}

# via2 on the gate bar above (1) or below (-1) the fingers
proc gate {name side} {
    global dev
    lassign $dev($name) x y w l nf
    set pitch [expr {$l + 0.38}]
    set yb [expr {$y + $side * ($w / 2.0 + 0.22)}]
    for {set k 0} {$k < $nf} {incr k} {
        set xc [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
        rect via2 [expr {$xc - 0.1}] [expr {$yb - 0.1}] \
                  [expr {$xc + 0.1}] [expr {$yb + 0.1}]
    }
}

# gate, drain and source tied on metal2, so that LVS drops the dummy
proc dummy {name} {
    global dev
    lassign $dev($name) x y w l nf
    set half [expr {$nf * ($l + 0.38) / 2.0 + 0.1}]
    set top [expr {$w / 2.0 + 0.365}]
    rect m2 [expr {$x - $half}] [expr {$y - $top}] \
            [expr {$x + $half}] [expr {$y + $top}]
}

# One-finger clamp on its side, drain strip above the source strip and a
# gate pad at each end. At 90 % the strips of so short a device come within
# 0.15 um of the gate pads (M2.b), so they are cut to 60 % and widened
# outward for area (M2.d). The gate via sits on metal2 run out from the pad
# at side. Returns its x.
proc clamp {device x y w side} {
    set cell [kitcell $device w $w l 0.5 nf 1 guard 0 conn_gates 1 \
                  viasrc 60 viadrn 60]
    getcell $cell 90 child 0 0 parent $x [Y $y]
    foreach s {-1 1} {
        rect m2 [expr {$x - 0.3}] [expr {$y + $s * 0.34}] \
                [expr {$x + 0.3}] [expr {$y + $s * 0.64}]
        square via2 $x [expr {$y + $s * 0.49}] 0.1
    }
    set xg [expr {$x + $side * ($w / 2.0 + 0.65)}]
    rect m2 [expr {$x + $side * ($w / 2.0 + 0.075)}] [expr {$y - 0.2}] \
            [expr {$xg + $side * 0.2}] [expr {$y + 0.2}]
    square via2 $xg $y 0.2
    return $xg
}

proc tap {kind x1 y1 x2 y2} {
    rect hv${kind}sd $x1 $y1 $x2 $y2
    rect hv${kind}sc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] \
                     [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 $x1 $y1 $x2 $y2
}

# metal4 trunk and its via3 into a metal3 strap from y1 to y2
proc trunk {x y1 y2} {
    rect m4 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
}

proc v3 {x y1 y2} {
    rect via3 [expr {$x - 0.3}] [expr {$y1 + 0.1}] [expr {$x + 0.3}] [expr {$y2 - 0.1}]
}

# metal1 up to metal4 on a tap strip centred at y
proc stack {x y} {
    foreach cut {via1 via2 via3} {
        rect $cut [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    }
}

# via2 on a resistor head, to a metal3 wire
proc head {x y} {
    square via2 $x $y 0.1
}

proc pin {name layer x y} {
    set y [Y $y]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# ---------------------------------------------------------------------------
# Rows A1 and A2: PMOS on vdd, every gate on vbp
# ---------------------------------------------------------------------------

# strap offsets from the row centre
set upper {0.6 3.6}
set lower {-3.6 -0.6}

foreach {row y} {1 100 2 87.5} {
    mos MP2p_$row   sg13_hv_pmos -41.86 $y 10 1 30
    mos MPtail_$row sg13_hv_pmos   0    $y 10 1 16
    mos MP2n_$row   sg13_hv_pmos  41.86 $y 10 1 30
}
mos MPtails sg13_hv_pmos -16.1 100  10 1 4
mos MPtailr sg13_hv_pmos  16.1 100  10 1 4
mos MPref   sg13_hv_pmos -16.1 87.5 10 1 4
mos MPfix   sg13_hv_pmos  16.1 87.5 10 1 4

foreach name {MP2p_1 MPtail_1 MP2n_1 MPtails MPtailr MP2p_2 MPtail_2 MP2n_2 MPref MPfix} {
    drop $name d {*}$upper
    drop $name s {*}$lower
}
foreach name {MP2p_1 MPtail_1 MP2n_1 MPtails MPtailr} { gate $name -1 }
foreach name {MP2p_2 MPtail_2 MP2n_2 MPref MPfix} { gate $name 1 }

foreach y {100 87.5} {
    rect m3 -66.5 [expr {$y + 0.6}] -21.0 [expr {$y + 3.6}]
    rect m3 -19.0 [expr {$y + 0.6}] -13.2 [expr {$y + 3.6}]
    rect m3 -11.2 [expr {$y + 0.6}]  11.2 [expr {$y + 3.6}]
    rect m3  13.2 [expr {$y + 0.6}]  19.0 [expr {$y + 3.6}]
    rect m3  21.0 [expr {$y + 0.6}]  66.5 [expr {$y + 3.6}]
    rect m3 -64.5 [expr {$y - 3.6}]  64.5 [expr {$y - 0.6}]
}

# vbp gate strap, joined to the drain of the diode MPref
rect m3 -62.8 92.4 62.8 95.1
rect m3 -19.0 91.1 -13.2 92.4
trunk -30 92.4 121.6
v3 -30 92.4 95.1
v3 -30 118.9 121.6

rect nwell -65.2 80.0 65.2 107.5
tap n -64.5 106.2 64.5 106.8
tap n -64.5  80.7 64.5  81.3

# ---------------------------------------------------------------------------
# Row A3: second half of the tail, biased by the row A1 well tap
# ---------------------------------------------------------------------------

mos MPtail_3l sg13_hv_pmos -12.5 114 10 1 16
mos MPtail_3r sg13_hv_pmos  12.5 114 10 1 16
foreach name {MPtail_3l MPtail_3r} {
    drop $name d {*}$upper
    drop $name s {*}$lower
    gate $name 1
}

rect m3 -23.8 114.6 23.8 117.6
rect m3 -64.5 110.4 64.5 113.4
rect m3 -31.0 118.9 23.8 121.6

rect nwell -26.5 107.5 26.5 122.5

# ---------------------------------------------------------------------------
# Row S: CMFB error pair, each in its own well on its source
# ---------------------------------------------------------------------------

mos MPsense  sg13_hv_pmos -16 68 10 1 2
mos MPrefcm  sg13_hv_pmos  16 68 10 1 2
foreach {name x} {MPsense -16 MPrefcm 16} {
    drop $name s {*}$upper
    drop $name d {*}$lower
    gate $name -1
    rect nwell [expr {$x - 3.2}] 62.0 [expr {$x + 3.2}] 75.5
    tap n [expr {$x - 2.5}] 74.2 [expr {$x + 2.5}] 74.8
    rect m3 [expr {$x - 2.0}] 68.6 [expr {$x + 2.0}] 71.6
}
rect m3 -19.5 64.4 -14.5 67.4
rect m3  14.5 64.4  19.5 67.4
rect m3 -21.5 62.4 -14.7 63.2
rect m3  14.7 62.4  21.5 63.2

# ---------------------------------------------------------------------------
# Rows B1 and B2: input pair, common centroid in the tail well
# ---------------------------------------------------------------------------

# A is MPinp on drvp and sump, B is MPinn on drvn and sumn
foreach {row y order} {1 50 {D A B B A D} 2 37.5 {D B A A B D}} {
    foreach unit $order x {-32.23 -22.65 -7.55 7.55 22.65 32.23} {
        set name $unit$row[expr {$x < 0 ? "l" : "r"}]
        mos $name sg13_hv_pmos $x $y 10 1 [expr {$unit eq "D" ? 2 : 10}]
        drop $name s -1.2 1.2
        if {$unit eq "D"} { dummy $name }
    }
}

# drains, rotated between the rows
foreach name {A1l A1r} { drop $name d 1.6 4.0 ; gate $name 1 }
foreach name {B1l B1r} { drop $name d -4.0 -1.6 ; gate $name -1 }
foreach name {B2l B2r} { drop $name d 1.6 4.0 ; gate $name 1 }
foreach name {A2l A2r} { drop $name d -4.0 -1.6 ; gate $name -1 }

rect m3 -39.5 51.6 34.0 54.0
rect m3 -34.0 48.8 34.0 51.2
rect m3 -34.0 46.0 39.5 48.4
rect m3 -34.0 39.1 39.5 41.5
rect m3 -34.0 36.3 34.0 38.7
rect m3 -39.5 33.5 34.0 35.9

# sump above and below, sumn between the rows
rect m3 -37.0 54.9 30.0 55.6
rect m3 -30.0 42.4 37.0 45.1
rect m3 -37.0 31.6 30.0 32.6

rect nwell -35.0 29.5 35.0 57.7
tap n -34.0 56.4 34.0 57.0
tap n -34.0 30.2 34.0 30.8

# ---------------------------------------------------------------------------
# Row C: first-stage loads, interdigitated
# ---------------------------------------------------------------------------

# F is the fixed load on vbn, C the CMFB-steered load on vcmn
proc loads {prefix y units} {
    set slots {-46.17 -35.91 -25.65 -15.39 -5.13 5.13 15.39 25.65 35.91 46.17}
    foreach unit $units x $slots {
        set name $prefix$x
        mos $name sg13_hv_nmos $x $y 10 4 2
        drop $name s -1.2 1.2
        if {[string index $unit 1] eq "p"} {
            drop $name d 1.6 4.0
        } else {
            drop $name d -4.0 -1.6
        }
        if {[string index $unit 0] eq "F"} { gate $name 1 } else { gate $name -1 }
    }
}

loads L 18 {Fp Cp Fn Fp Fn Fp Fn Fp Cn Fn}

rect m3 -51.0 19.6 51.0 22.0
rect m3 -51.0 16.8 51.0 19.2
rect m3 -51.0 14.0 51.0 16.4
rect m3 -50.7 22.9 50.7 23.6
rect m3 -50.7 12.4 50.7 13.1

# ---------------------------------------------------------------------------
# Row C2: row C with p and n swapped, so that both rows share one centroid
# ---------------------------------------------------------------------------

set raw 1
loads M 31.2 {Fn Cn Fp Fn Fp Fn Fp Fn Cp Fp}

rect m3 -51.0 32.8 51.0 35.2
rect m3 -51.0 30.0 51.0 32.4
rect m3 -51.0 27.2 51.0 29.6
rect m3 -51.0 36.1 51.0 36.8
rect m3 -40.5 25.6 40.5 26.3
tap p -58.5 37.5 58.5 38.1

# drvp, drvn, vss, vbn and vcmn into the row
v3 -39 32.8 35.2
v3  39 27.2 29.6
v3 -19 25.6 26.3
foreach x {-44 44} {
    trunk $x 24.6 38.1
    v3 $x 30.0 32.4
    stack $x 37.8
}
v3 17.5 36.1 36.8
set raw 0

# ---------------------------------------------------------------------------
# Row D: second-stage NMOS and the diode loads
# ---------------------------------------------------------------------------

mos MN2p    sg13_hv_nmos -52 3 10   1 8
mos MNsense sg13_hv_nmos -19 3 13.25 4 2
mos MNfix   sg13_hv_nmos   0 3 12.5  4 2
mos MNref   sg13_hv_nmos  19 3 13.25 4 2
mos MN2n    sg13_hv_nmos  52 3 10   1 8
foreach name {MN2p MNsense MNfix MNref MN2n} {
    drop $name d {*}$upper
    drop $name s {*}$lower
    gate $name 1
}

rect m3 -66.5  3.6 -46.2  6.6
rect m3 -58.0  7.9 -38.5  9.9
rect m3  46.2  3.6  66.5  6.6
rect m3  38.5  7.9  58.0  9.9
# the wider MNsense and MNref put their gate vias up to 10.0 um
foreach {x top} {-19 10.3 0 9.9 19 10.3} {
    rect m3 [expr {$x - 4.8}] 3.6 [expr {$x + 4.8}] 6.6
    rect m3 [expr {$x - 4.8}] 7.9 [expr {$x + 4.8}] $top
}
rect m3 -58.0 -0.6 58.0 2.4

tap p -58.5 24.3 58.5 24.9
tap p -58.5 11.1 58.5 11.7
tap p -58.5 -4.9 58.5 -4.3

# ---------------------------------------------------------------------------
# Resistor bank: sense, reference and degeneration rppd in series units
# ---------------------------------------------------------------------------

# Row y, length, then the net at each head or a jumper to the row below.
# Every rppd is drawn without the contact bar (bar 0), as the kit's rule CntB.h1 needs.
set bank {
    -8.0  116  outp  jump
    -10.5 116  vcm   -
    -13.0 116  jump  vcm
    -15.5 116  -     outn
    -18.0 116  vdd   jump
    -20.5 116  jump  -
    -23.0 116  vref  jump
    -25.5 116  vrefb -
    -28.0 77.5 sources jump
    -30.5 77.5 sourcer -
}
foreach {y l left right} $bank {
    getcell [kitcell rppd w 1 l $l bar 0 guard 0] 90 child 0 0 parent 0 [Y $y]
    set end [expr {$l / 2.0 + 0.24}]
    foreach net [list $left $right] x [list -$end $end] {
        if {$net eq "jump"} {
            rect m1 [expr {$x - 0.15}] [expr {$y - 2.5}] [expr {$x + 0.15}] $y
        } elseif {$net ne "-"} {
            head $x $y
        }
    }
}

# ---------------------------------------------------------------------------
# Miller capacitors, nulling resistors and sense capacitors
# ---------------------------------------------------------------------------

foreach side {-1 1} {
    set cc [kitcell cap_cmim w 37 l 37]
    getcell $cc child 0 0 parent [expr {$side * 88.9}] [Y 78]
    getcell [kitcell rppd w 2 l 15 bar 0 guard 0] child 0 0 \
        parent [expr {$side * 90}] [Y 34.765]
    getcell [kitcell cap_cmim w 12 l 12] child 0 0 \
        parent [expr {$side * 75}] [Y -15]
}

# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------

# vdd
foreach side {-1 1} {
    set x [expr {$side * 64}]
    trunk $x -18.6 113.4
    stack $x 106.5
    stack $x 81.0
    v3 $x 110.4 113.4
    v3 $x 96.4 99.4
    v3 $x 83.9 86.9
}

# vss
foreach side {-1 1} {
    set x [expr {$side * 44}]
    trunk $x -26.0 25.0
    stack $x 24.6
    stack $x 11.4
    stack $x -4.6
    v3 $x 16.8 19.2
    v3 $x -0.6 2.4
}

# tail
trunk 0 30.2 117.6
foreach y {114 100 87.5} { v3 0 [expr {$y + 0.6}] [expr {$y + 3.6}] }
v3 0 48.8 51.2
v3 0 36.3 38.7
stack 0 56.7
stack 0 30.5

# oap and oan
foreach side {-1 1} {
    set x [expr {$side * 66}]
    trunk $x 3.6 103.6
    foreach y {100 87.5 3} { v3 $x [expr {$y + 0.6}] [expr {$y + 3.6}] }
    set edge [expr {$side * 69.8}]
    rect m5 $edge 78 [expr {$side * 65.3}] 82
    rect via4 [expr {$x - 0.4}] 78.2 [expr {$x + 0.4}] 81.8
}

# drvp and drvn
foreach side {-1 1} {
    set x [expr {$side * 39}]
    trunk $x 7.9 54.0
    v3 $x 7.9 9.9
    v3 $x 26.6 27.4
    if {$side < 0} {
        v3 $x 51.6 54.0
        v3 $x 33.5 35.9
        v3 $x 19.6 22.0
    } else {
        v3 $x 46.0 48.4
        v3 $x 39.1 41.5
        v3 $x 14.0 16.4
    }
    rect m3 [expr {$side * 90.3}] 26.6 [expr {$side * 38.5}] 27.4
    head [expr {$side * 90}] 27.025
}

# sump and sumn
trunk -36.5 31.6 55.6
v3 -36.5 54.9 55.6
v3 -36.5 31.6 32.6
trunk 36.5 31.6 55.6
v3 36.5 42.4 45.1

# zerop and zeron, up to the top plates on TopMetal1
foreach side {-1 1} {
    set x [expr {$side * 90}]
    head $x 42.505
    foreach {layer half} {m3 0.8 via3 0.5 m4 0.8 via4 0.5 m5 1.0 via5 0.6} {
        square $layer $x 42.83 $half
    }
    rect m6 [expr {$x - 1.2}] 41.33 [expr {$x + 1.2}] 62.0
}

# sources, sourcer and the well ties of the error pair
foreach side {-1 1} {
    set x [expr {$side * 14.5}]
    trunk $x [expr {$side < 0 ? -28.6 : -31.1}] 103.6
    v3 $x 100.6 103.6
    v3 $x 68.6 71.6
    stack $x 74.5
}
rect m3 -39.4 -28.3 -14.0 -27.7
v3 -14.5 -28.3 -27.7
rect m3 -39.4 -30.8 15.0 -30.2
v3 14.5 -30.8 -30.2

# vcmn: error pair drain, CMFB load gates and the diode MNsense
trunk -19 3.6 67.4
foreach {y1 y2} {64.4 67.4 12.4 13.1 7.9 9.9 3.6 6.6} { v3 -19 $y1 $y2 }

# dref: MPrefcm drain into the diode MNref
trunk 19 3.6 67.4
foreach {y1 y2} {64.4 67.4 7.9 9.9 3.6 6.6} { v3 19 $y1 $y2 }

# vbn: MPfix drain, fixed-load gates and the diode MNfix
trunk 17.5 22.9 91.1
v3 17.5 88.1 91.1
v3 17.5 22.9 23.6
trunk 0 3.6 23.6
foreach {y1 y2} {22.9 23.6 7.9 9.9 3.6 6.6} { v3 0 $y1 $y2 }

# vcm and vref from the bank to the error pair gates
trunk -21 -13.3 63.2
v3 -21 62.4 63.2
trunk 21 -23.3 63.2
v3 21 62.4 63.2

# vcm, vdd and vref at the bank
rect m3 -58.6 -10.8 -20.5 -10.2
v3 -21 -10.8 -10.2
rect m3 -21.5 -13.3 58.6 -12.7
v3 -21 -13.3 -12.7
rect m3 -64.5 -18.3 -57.9 -17.7
v3 -64 -18.3 -17.7
rect m3 -58.6 -23.3 21.5 -22.7
v3 21 -23.3 -22.7

# outp, outn and the sense capacitors
foreach {side y net} {-1 -8.0 outp 1 -15.5 outn} {
    set end [expr {$side * 58.24}]
    set x [expr {$side * 66.5}]
    rect m3 [expr {$end - $side * 0.35}] [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    foreach {layer half} {m3 0.3 via3 0.2 m4 0.8 via4 0.5 m5 1.0 via5 0.6} {
        square $layer $x $y $half
    }
    rect m6 [expr {$x - $side * 1.2}] [expr {$y - 2.0}] [expr {$side * 71}] [expr {$y + 1.2}]
    pin $net m3 [expr {($end + $x) / 2.0}] $y
}
foreach {side y} {-1 -10.5 1 -13.0} {
    set end [expr {$side * 58.24}]
    set x [expr {$side * 67.0}]
    set plate [expr {$side * 68.4}]
    set far [expr {$side * 68.9}]
    set near [expr {$side * 66.5}]
    rect m3 $end [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    rect m4 $far [expr {$y - 0.5}] $near [expr {$y + 0.5}]
    rect m5 $far [expr {$y - 0.6}] $near [expr {$y + 0.6}]
    rect via4 [expr {$plate + $side * 0.1}] [expr {$y - 0.3}] [expr {$x - $side * 0.1}] [expr {$y + 0.3}]
}

# ---------------------------------------------------------------------------
# Power-down switches
# ---------------------------------------------------------------------------

# drvp, drvn and vbn clamps in row D, gates on enb in metal5
set enb {}
foreach {x side strap} {-36.5 1 -38.5  36.5 -1 38.5  9.5 1 4.8} {
    lappend enb [clamp sg13_hv_nmos $x 5.2 1 $side]
    rect m3 [expr {$x - 0.3}] 5.4 [expr {$x + 0.3}] 9.9
    rect m3 $strap 7.9 $x 9.9
    rect m3 [expr {$x - 0.3}] 2.4 [expr {$x + 0.3}] 5.0
}
foreach x $enb {
    square via3 $x 5.2 0.2
    square via4 $x 5.2 0.2
}
rect m5 -35.55 4.95 35.55 5.45

# vbp clamp beside row A3, in the row A1 well
set gate [clamp sg13_hv_pmos -34 116 2 1]
rect nwell -37.0 107.5 -26.5 119.0
rect m3 -34.3 116.2 -33.7 121.6
rect m3 -34.3 118.9 -31.0 121.6
rect m3 -34.3 113.4 -33.7 115.8

# divider switch under the bank. No substrate tap lies within 20 um of it
# (LU.b), so it gets its own.
mos MNdiv sg13_hv_nmos -56 -30 5 0.5 2
drop MNdiv d 0.3 2.0
drop MNdiv s -2.0 -0.3
gate MNdiv -1
tap p -60.0 -32.5 -59.4 -27.5
stack -59.7 -30.6
rect m3 -58.6 -29.7 -54.8 -28.0
rect m3 -58.6 -28.0 -57.9 -25.2
rect m3 -60.0 -32.0 -43.5 -30.3
trunk -44 -32.0 -26.0
v3 -44 -32.0 -30.3

# en from the divider switch up to the vbp clamp. The trunk runs at
# x = -8, where it crosses the drvp and drvn straps alike.
rect m3 -56.7 -32.97 -7.7 -32.47
v3 -8 -32.97 -32.47
trunk -8 -32.97 108.8
v3 -8 108.2 108.8
rect m3 [expr {$gate - 0.3}] 108.2 -7.7 108.8
v3 $gate 108.2 108.8
trunk $gate 108.2 116.2
square via3 $gate 116 0.2

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

pin vdd  m4 -64 105
pin vss  m4 -44 -20
pin sump m4 -36.5 50
pin sumn m4 36.5 50
pin oap  m4 -66 60
pin oan  m4 66 60
pin iref m3 -40 93.7
pin en   m4 -8 70
pin enb  m5 0 5.2

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/elbamp_core.gds
quit -noprompt
