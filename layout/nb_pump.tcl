# ---------------------------------------------------------------------------
# nb_pump.tcl: pump core layout from the kit generators
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/nb_pump.tcl

# ---------------------------------------------------------------------------
# Device sizes (um)
# ---------------------------------------------------------------------------
# B-side devices of a stage take the size of their A-side twin.
#      name     W     L    nf
set sizes {
       MN1      5     0.5  1
       MLA      1     0.5  1
       MP1      10    0.5  3
       MWA      6     0.5  1
       MWO      3     0.5  1
       MWG      3     0.5  1
       MSA      2     0.5  1
       MSO      6     0.5  1
       MSN      1     0.5  1
       MPA      0.42  1    1
       MPB      0.42  4    1
       MKA      2     0.5  1
       MCG      4     2    1
       MCH      4     2    1
       MNC      0.42  1    1
       MNE      0.42  8    1
       MNEB     0.42  2    1
       MO       12    0.5  1
       MOPA     0.42  1    1
       MOPB     0.42  8    1
       MOC      0.42  1    1
       MOE      0.42  8    1
       MOEB     0.42  2    1
       MOCG     4     2    1
       MOCH     4     2    1
       INVP     0.84  0.15 1
       INVN     0.42  0.15 1
       NORP     1.68  0.15 1
       NORN     0.42  0.15 1
       DLYP     0.42  10   1
       DLYN     0.42  10   1
}

# MIM capacitors, W and L
set caps {
       CA       35    35
       CP       16    16
       CN       9     9
       CK       3.5   3.5
       COK      4     4
       CD       10    10
}

set out build/layout
file mkdir $out

foreach {name w l nf} $sizes { set size($name) [list $w $l $nf] }
foreach {name w l} $caps { set capsize($name) [list $w $l] }
foreach {a b} {MN1 MN2 MLA MLB MP1 MP2 MWA MWB MSA MSB MKA MKB} { set size($b) $size($a) }

# ---------------------------------------------------------------------------
# Drawing primitives
# ---------------------------------------------------------------------------
proc on_grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# One via1, via2 or via3 (an array where w or h allows) with its pads. The
# metal1 pad of via1 is stretched along y only, so that a stub 0.44 um away
# (1.8 V source and drain pitch) keeps its spacing.
proc via {kind x y {w 0} {h 0}} {
    array set cut {via1 0.26 via2 0.28 via3 0.32}
    array set pad {
        via1 {m1 0.0 0.06 m2 0.06 0.03}
        via2 {m2 0.05 0.05 m3 0.05 0.05}
        via3 {m3 0.04 0.04 m4 0.04 0.04}
    }
    if {$w < $cut($kind)} { set w $cut($kind) }
    if {$h < $cut($kind)} { set h $cut($kind) }
    foreach {layer dx dy} $pad($kind) {
        rect $layer [expr {$x - $w / 2.0 - $dx}] [expr {$y - $h / 2.0 - $dy}] \
                    [expr {$x + $w / 2.0 + $dx}] [expr {$y + $h / 2.0 + $dy}]
    }
    rect $kind [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Place an instance so that its bounding box centre lands on x, y, and
# return the box in um
proc put {inst x y} {
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    set dx [expr {round($x * 200) - ($x1 + $x2) / 2}]
    set dy [expr {round($y * 200) - ($y1 + $y2) / 2}]
    move e ${dx}i
    move n ${dy}i
    select clear
    return [list [expr {($x1 + $dx) / 200.0}] [expr {($y1 + $dy) / 200.0}] \
                 [expr {($x2 + $dx) / 200.0}] [expr {($y2 + $dy) / 200.0}]]
}

# ---------------------------------------------------------------------------
# Channels of horizontal metal2 tracks, joined by metal3 risers
# ---------------------------------------------------------------------------
# Each channel lists its nets bottom up at a fixed pitch. A track is drawn
# from the leftmost to the rightmost point that reaches it.
set pitch 0.8
set stubs {}

proc channel {name y0 nets} {
    global track span pitch
    set y $y0
    foreach net $nets {
        set track($name,$net) $y
        set y [expr {$y + $pitch}]
    }
    return $y
}

proc reach {chan net x} {
    global span
    lappend span($chan,$net) $x
}

# Metal1 stub from (x, y) to the net's track in a channel. Stubs are drawn
# with the tracks, so a channel may be placed after the rows that use it.
proc stub {chan net x y} {
    global stubs
    if {$net ne "-"} { lappend stubs [list $chan $net $x $y] }
}

# Metal3 riser at x through every track of the net between ylo and yhi
proc riser {net x {ylo ""} {yhi ""} {w 0.5}} {
    global track
    set ys {}
    foreach key [array names track *,$net] { lappend ys $track($key) }
    set ys [lsort -real $ys]
    if {$ylo eq ""} { set ylo [lindex $ys 0] }
    if {$yhi eq ""} { set yhi [lindex $ys end] }
    rect m3 [expr {$x - $w / 2.0}] [expr {$ylo - 0.25}] [expr {$x + $w / 2.0}] [expr {$yhi + 0.25}]
    foreach key [array names track *,$net] {
        set y $track($key)
        if {$y >= $ylo && $y <= $yhi} {
            via via2 $x $y
            reach [lindex [split $key ,] 0] $net $x
        }
    }
}

proc tracks {} {
    global track span stubs
    foreach item $stubs {
        lassign $item chan net x y
        set ty $track($chan,$net)
        rect m1 [expr {$x - 0.115}] [expr {min($y, $ty)}] [expr {$x + 0.115}] [expr {max($y, $ty)}]
        via via1 $x $ty
        reach $chan $net $x
    }
    foreach key [array names span] {
        set xs [lsort -real $span($key)]
        set y $track($key)
        rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
        if {[llength $xs] < 2} { puts "warning: track $key has one point" }
    }
    array unset track
    array unset span
    set stubs {}
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# A MOS is drawn with its gate contact on top, or turned upside down when
# flip is set. Its diffusion runs from y to y + W, centred on x. Source and
# drain contacts drop into channel sd, the gate into channel gate. nets is
# {S G D}, S on the left contact; more fingers alternate S and D. A diode
# joins its gate to D on the right contact.
proc width {type name} {
    global size
    lassign $size($name) w l nf
    set wide [expr {$nf * ($l + 0.29) + 0.29}]
    if {[string match p* $type]} { set wide [expr {$wide + 0.36}] }
    return $wide
}

proc mos {name type key x y flip sd gate nets {diode 0}} {
    global size
    lassign $size($key) w l nf
    lassign $nets s g d
    set pfet [string match p* $type]
    set edge [expr {$pfet ? 0.31 : 0.13}]
    set pad  [expr {$pfet ? {0.205 0.435} : {0.16 0.39}}]

    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf m 1 \
        topc 1 botc 0 guard 0
    select cell $name
    if {$flip} { upsidedown }
    lassign [box values] x1 y1 x2 y2
    set height [expr {($y2 - $y1) / 200.0}]
    if {$flip} {
        set bbox [put $name $x [expr {$y + $w + $edge - $height / 2.0}]]
        set p0 [expr {$y - [lindex $pad 1]}]
        set p1 [expr {$y - [lindex $pad 0]}]
    } else {
        set bbox [put $name $x [expr {$y - $edge + $height / 2.0}]]
        set p0 [expr {$y + $w + [lindex $pad 0]}]
        set p1 [expr {$y + $w + [lindex $pad 1]}]
    }

    set step [expr {$l + 0.29}]
    set mid [expr {$y + $w / 2.0}]
    for {set j 0} {$j <= $nf} {incr j} {
        set cx [expr {$x + ($j - $nf / 2.0) * $step}]
        stub $sd [expr {$j % 2 ? $d : $s}] $cx $mid
    }

    set first [expr {$x - ($nf - 1) / 2.0 * $step}]
    set last  [expr {$x + ($nf - 1) / 2.0 * $step}]
    if {$nf > 1} { rect m1 [expr {$first - 0.115}] $p0 [expr {$last + 0.115}] $p1 }
    if {$diode} {
        set cx [expr {$x + $nf / 2.0 * $step}]
        set inner [expr {$flip ? $y + 0.3 : $y + $w - 0.3}]
        rect m1 $x [expr {min($inner, $p0)}] [expr {$cx + 0.115}] [expr {max($inner, $p1)}]
    } else {
        stub $gate $g $x [expr {($p0 + $p1) / 2.0}]
    }
    return $bbox
}

proc inflate {box d} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]]
}

proc union {args} {
    set boxes [lassign $args first]
    lassign $first x1 y1 x2 y2
    foreach b $boxes {
        lassign $b a1 b1 a2 b2
        set x1 [expr {min($x1, $a1)}]; set y1 [expr {min($y1, $b1)}]
        set x2 [expr {max($x2, $a2)}]; set y2 [expr {max($y2, $b2)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# MIM capacitor centred on x, y; mirrored ones have the bottom plate
# contact on their left. Returns the plate box {x1 y1 x2 y2} and the
# x of the top plate centre. The generator clamps a side to 30 um, so its
# limit is lifted for the 35 um pump capacitors. Neither DRC deck has a
# maximum size for a MIM capacitor.
proc mim {name key x y {mirror 0}} {
    global capsize
    lassign $capsize($key) w l
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l \
        wmax [expr {$w + 1}] lmax [expr {$l + 1}]
    if {$mirror} { select cell $name; sideways }
    put $name $x $y
    set top [expr {$mirror ? $x + 0.73 : $x - 0.73}]
    return [list [expr {$x - $w / 2.0 - 0.93}] [expr {$y - $l / 2.0 - 0.2}] \
                 [expr {$x + $w / 2.0 + 0.93}] [expr {$y + $l / 2.0 + 0.2}] $top]
}

# Metal4 strap from a top plate up to y, with via3 onto the net's riser
proc topstrap {plate y {w 1.0}} {
    lassign $plate x1 y1 x2 y2 top
    rect m4 [expr {$top - $w / 2.0}] [expr {$y2 - 1.0}] [expr {$top + $w / 2.0}] [expr {$y + 0.25}]
    via via3 $top $y
}

# Metal3 strap from a bottom plate down to y
proc bottomstrap {plate y x w} {
    lassign $plate x1 y1 x2 y2
    rect m3 [expr {$x - $w / 2.0}] $y [expr {$x + $w / 2.0}] [expr {$y1 + 0.5}]
}

# ---------------------------------------------------------------------------
# Wells and guard rings
# ---------------------------------------------------------------------------
# The kit procedures draw each ring on the box edges in local interconnect.
# A tap puts an mcon pad on the ring at x and drops to the net's track.
proc ringtap {chan net x y} {
    rect m1 [expr {$x - 0.31}] [expr {$y - 0.115}] [expr {$x + 0.31}] [expr {$y + 0.115}]
    box [on_grid [expr {$x - 0.25}]]um [on_grid [expr {$y - 0.085}]]um \
        [on_grid [expr {$x + 0.25}]]um [on_grid [expr {$y + 0.085}]]um
    paint mcon
    stub $chan $net $x $y
}

proc ring {kind box} {
    lassign $box x1 y1 x2 y2
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    switch $kind {
        n   { sky130::mvnwell_draw }
        p   { sky130::mvsubconn_guard_draw }
        lvn { sky130::nwell_draw }
        lvp { sky130::subconn_guard_draw }
        dnw { sky130::mvdeep_nwell_draw; return [inflate $box 0.03] }
    }
    return $box
}

# Centres for boxes of the given widths laid side by side from x with a gap
proc lay {x gap widths} {
    set centres {}
    foreach w $widths {
        lappend centres [expr {$x + $w / 2.0}]
        set x [expr {$x + $w + $gap}]
    }
    return $centres
}

proc span {widths gap} {
    set total [expr {-$gap}]
    foreach w $widths { set total [expr {$total + $w + $gap}] }
    return $total
}

# ---------------------------------------------------------------------------
# Ladder row
# ---------------------------------------------------------------------------
# Two cascodes on their own p-wells inside one deep n-well on net deep,
# centred on axis, with a substrate switch on each side and diode clamps on
# their own n-wells further out. Gates turn down to C0, drains and sources
# go up to C1. Returns the top of the row.
proc ladders {axis y deep pair switches left right} {
    foreach {name key nets net} $pair side {-1 1} {
        set x [expr {$axis + $side * (1.2 + [width n $key] / 2.0 + 0.6)}]
        set well($name) [ring p [inflate [mos $name nfet_g5v0d10v5 $key $x $y 1 C1 C0 $nets] 0.6]]
        set tap($name) $net
    }
    set dnw [ring dnw [inflate [union $well([lindex $pair 0]) $well([lindex $pair 4])] 1.63]]
    lassign $dnw x1 y1 x2 y2
    rect nwell [expr {$axis - 0.6}] $y1 [expr {$axis + 0.6}] $y2
    ringtap C0 $deep $axis $y1

    # Substrate rings 2 um outside the deep n-well's own n-well ring, clamp
    # n-wells 1.5 um from a substrate ring and 2 um from each other
    set left_edge [expr {$x1 - 0.03 - 2.55}]
    set right_edge [expr {$x2 + 0.03 + 2.55}]
    foreach {name key nets} $switches side {-1 1} {
        set half [expr {[width n $key] / 2.0 + 0.6}]
        set x [expr {$side < 0 ? $left_edge - $half : $right_edge + $half}]
        set well($name) [ring p [inflate [mos $name nfet_g5v0d10v5 $key $x $y 1 C1 C0 $nets] 0.6]]
        set tap($name) VSS
        if {$side < 0} {
            set left_edge [expr {$x - $half - 1.915}]
        } else {
            set right_edge [expr {$x + $half + 1.915}]
        }
    }
    foreach {name key nets net} $left {
        set half [expr {[width p $key] / 2.0 + 0.6}]
        set x [expr {$left_edge - $half}]
        set well($name) [ring n [inflate [mos $name pfet_g5v0d10v5 $key $x $y 1 C1 C0 $nets 1] 0.6]]
        set tap($name) $net
        set left_edge [expr {$x - $half - 2.83}]
    }
    foreach {name key nets net} $right {
        set half [expr {[width p $key] / 2.0 + 0.6}]
        set x [expr {$right_edge + $half}]
        set well($name) [ring n [inflate [mos $name pfet_g5v0d10v5 $key $x $y 1 C1 C0 $nets 1] 0.6]]
        set tap($name) $net
        set right_edge [expr {$x + $half + 2.83}]
    }

    set top $y2
    foreach name [array names well] {
        lassign $well($name) x1 y1 x2 y2
        ringtap C1 $tap($name) [expr {($x1 + $x2) / 2.0}] $y2
        set top [expr {max($top, $y2)}]
    }
    return $top
}

# ---------------------------------------------------------------------------
# Pump stage
# ---------------------------------------------------------------------------
# Pins leave the stage on metal3 at y = 0 and on the metal2 line along its
# top edge. stagepin(NAME) lists their x, and stagesize holds the width and
# the height of that line.
proc draw_stage {} {
    global capsize stagepin stagesize
    cellname create nb_stage
    load nb_stage
    array unset stagepin

    # ------------------------------------------------------------ capacitors
    # The pump capacitors sit at the bottom either side of a gap that the
    # pins run through. The gate-boost and kick capacitors sit on a band
    # above them and reach the gap on metal2 at jog(GPA) and jog(PHB).
    foreach key {CA CP CN CK} {
        lassign $capsize($key) w l
        set plate($key) [expr {$w + 1.86}]
        set tall($key)  [expr {$l + 0.4}]
    }
    # Nine pins at 1 um pitch in the gap, 1.3 um clear of each plate
    set gap 14.0
    set axis [expr {2.0 + $plate(CA) + $gap / 2.0}]
    set x [expr {$axis - $gap / 2.0 - $plate(CA) / 2.0}]
    set y [expr {2.0 + $tall(CA) / 2.0}]
    set cap(CAA) [mim CAA CA $x $y]
    set cap(CAB) [mim CAB CA [expr {2 * $axis - $x}] $y 1]
    set jog(GPA) [expr {2.0 + $tall(CA) + 1.6}]
    set jog(PHB) [expr {$jog(GPA) + 1.0}]
    set band [expr {$jog(PHB) + 1.6}]

    set right [expr {$axis - $plate(CK) / 2.0 - 6.0}]
    foreach key {CN CP} {
        set centre($key) [expr {$right - $plate($key) / 2.0}]
        set right [expr {$right - $plate($key) - 2.0}]
    }
    set captop [expr {$band + max($tall(CP), $tall(CN), $tall(CK))}]
    foreach key {CP CN} {
        set y [expr {$band + $tall($key) / 2.0}]
        set cap(${key}A) [mim ${key}A $key $centre($key) $y]
        set cap(${key}B) [mim ${key}B $key [expr {2 * $axis - $centre($key)}] $y 1]
    }
    set cap(CK) [mim CK CK $axis [expr {$band + $tall(CK) / 2.0}]]
    set strap [expr {$captop + 1.6}]
    set mirror(x) [expr {2 * $axis}]

    # Top plates of the pump capacitors are strapped up beside the band
    set outer [expr {($right + 2.0) - ($axis - $gap / 2.0 - $plate(CA) + 0.4)}]
    if {$outer < 1.6} { error "the gate-boost band is wider than the pump capacitors" }
    lset cap(CAA) 4 [expr {$right + 2.0 - $outer / 2.0}]
    lset cap(CAB) 4 [expr {2 * $axis - [lindex $cap(CAA) 4]}]

    # ------------------------------------------------------------ ladders and clamps
    set c1 [channel C0 [expr {$captop + 2.4}] {CLOSE OPEN CAS}]
    set y [expr {$c1 + 2.8}]
    set y2 [ladders $axis $y CAS {MNC MNC {g CAS x} x MNCB MNC {gb CAS xb} xb} \
        {MNE MNE {x CLOSE VSS} MNEB MNEB {VSS OPEN xb}} \
        {MCG3 MCG {g2 g g} g2 MCG2 MCG {g1 g2 g2} g1} \
        {MCH2 MCH {gb1 gb gb} gb1 MCH1 MCH {VOUT gb1 gb1} VOUT}]

    # ------------------------------------------------------------ switch well
    set c2 [channel C1 [expr {$y2 + 0.7}] {x xb VSS g gb g1 g2 gb1 VOUT a b w VIN pga pgb nga ngb}]
    set y [expr {$c2 + 1.3 + 0.31}]
    set middle {MCG1 MCG {w g1 g1} MPA MPA {w gb g} MWO MWO {VOUT VIN w}
                MWG MWG {VOUT g w} MSO MSO {VOUT g VIN} MPB MPB {w g gb}}
    set sides  {MKA MKA {pga pgb VOUT} MKB MKA {VOUT pga pgb}
                MSA MSA {a g VIN}      MSB MSA {VIN g b}
                MWA MWA {a pga w}      MWB MWA {w pgb b}
                MP1 MP1 {a pga VOUT}   MP2 MP1 {VOUT pgb b}
                MSNA MSN {nga g VIN}   MSNB MSN {VIN g ngb}}
    set widths {}
    foreach {name key nets} $middle { lappend widths [width p $key] }
    set x [expr {$axis - [span $widths 1.0] / 2.0}]
    set boxes {}
    foreach {name key nets} $middle cx [lay $x 1.0 $widths] {
        lappend boxes [mos $name pfet_g5v0d10v5 $key $cx $y 0 C1 C2 $nets [string match MCG* $name]]
    }
    set edge [expr {[span $widths 1.0] / 2.0 + 1.0}]
    foreach {a key anets b - bnets} $sides {
        set half [expr {[width p $key] / 2.0}]
        set dx [expr {$edge + $half}]
        lappend boxes [mos $a pfet_g5v0d10v5 $key [expr {$axis - $dx}] $y 0 C1 C2 $anets]
        lappend boxes [mos $b pfet_g5v0d10v5 $key [expr {$axis + $dx}] $y 0 C1 C2 $bnets]
        set edge [expr {$edge + 2 * $half + 1.0}]
    }
    lassign [inflate [union {*}$boxes] 0.6] x1 y1 x2 y2
    set w [ring n [list [expr {$x1 - 1.6}] $y1 [expr {$x2 + 1.6}] $y2]]
    lassign $w x1 y1 x2 y2
    ringtap C1 w [expr {$x1 + 0.8}] $y1
    ringtap C1 w [expr {$x2 - 0.8}] $y1

    # ------------------------------------------------------------ pump pair well
    # The deep n-well keeps 4.5 um from the switch n-well below it.
    set c3 [channel C2 [expr {$y2 + 0.7}] {pga pgb g gb VIN a b nga ngb}]
    set dnwbottom [expr {max($c3 + 0.7, $y2 + 0.415 + 4.5) + 0.03}]
    set y [expr {$dnwbottom + 1.63 + 0.6 + 0.13}]
    set boxes {}
    set step [expr {[width n MN1] / 2.0 + [width n MLA] / 2.0 + 1.0}]
    set inner [expr {[width n MLA] / 2.0 + 1.0}]
    foreach {name key nets dx} [list MLA MLA {nga ngb VIN} -$inner MLB MLA {VIN nga ngb} $inner \
            MN1 MN1 {a nga VIN} [expr {-$inner - $step}] MN2 MN1 {VIN ngb b} [expr {$inner + $step}]] {
        lappend boxes [mos $name nfet_g5v0d10v5 $key [expr {$axis + $dx}] $y 0 C2 C3 $nets]
    }
    lassign [inflate [union {*}$boxes] 0.6] x1 y1 x2 y2
    set pw [ring p [list [expr {$x1 - 1.6}] $y1 [expr {$x2 + 1.6}] $y2]]
    set vin [ring dnw [inflate $pw 1.63]]
    ringtap C2 VIN [expr {[lindex $pw 0] + 0.8}] [lindex $pw 1]
    ringtap C2 VIN [expr {[lindex $pw 2] - 0.8}] [lindex $pw 1]
    ringtap C2 VIN [expr {[lindex $vin 0] + 0.8}] [lindex $vin 1]
    set c4 [channel C3 [expr {[lindex $vin 3] + 0.7}] {nga ngb}]

    # ------------------------------------------------------------ risers
    set top [expr {$c4 + 0.8}]
    foreach {net key} {a CAA pga CPA nga CNA gb CK ngb CNB pgb CPB b CAB} {
        set x [lindex $cap($key) 4]
        topstrap $cap($key) $strap
        riser $net $x $strap "" [expr {$net in {a b} ? 0.8 : 0.5}]
    }
    foreach {net dx} {VSS -5.4 CLOSE -4.4 OPEN 4.4 CAS 5.4} {
        set x [expr {$axis + $dx}]
        riser $net $x 0.0
        lappend stagepin($net) $x
    }
    riser g [expr {$axis + 1.2}]
    riser VIN [expr {$axis - 36.0}] "" $top
    riser VOUT [expr {$axis + 36.0}] "" $top
    tracks

    # ------------------------------------------------------------ pins
    rect m2 0.0 [expr {$top - 0.5}] [expr {$axis - 35.5}] [expr {$top + 0.5}]
    rect m2 [expr {$axis + 35.5}] [expr {$top - 0.5}] $mirror(x) [expr {$top + 0.5}]
    via via2 [expr {$axis - 36.0}] $top 0.28 0.6
    via via2 [expr {$axis + 36.0}] $top 0.28 0.6
    foreach {key net w} {CAA PHA 4.0 CAB PHB 4.0 CK CLOSE 1.0} {
        lassign $cap($key) x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        bottomstrap $cap($key) 0.0 $x $w
        lappend stagepin($net) $x
        set stagepin($net,$x) $w
    }
    foreach {key net dx y} [list CPA GPA -3.0 $jog(GPA) CNA PHB -2.0 $jog(PHB) \
                                CNB PHA 2.0 $jog(PHB) CPB GPB 3.0 $jog(GPA)] {
        lassign $cap($key) x1 y1 x2 y2
        set from [expr {($x1 + $x2) / 2.0}]
        set to [expr {$axis + $dx}]
        bottomstrap $cap($key) [expr {$y - 0.25}] $from 0.5
        via via2 $from $y
        rect m2 [expr {min($from, $to) - 0.2}] [expr {$y - 0.2}] [expr {max($from, $to) + 0.2}] [expr {$y + 0.2}]
        via via2 $to $y
        rect m3 [expr {$to - 0.25}] 0.0 [expr {$to + 0.25}] [expr {$y + 0.25}]
        lappend stagepin($net) $to
    }
    set stagesize(width) $mirror(x)
    set stagesize(top) $top

}

# ---------------------------------------------------------------------------
# Output switch
# ---------------------------------------------------------------------------
# VOUT leaves on the metal2 line at height top, the other pins on metal3 at
# y = 0; switchpin(NAME) lists their x and switchpin(width) is the width.
proc draw_switch {top} {
    global capsize switchpin
    cellname create nb_pump_switch
    load nb_pump_switch
    array unset switchpin

    foreach net {VDD VSS close_o open_o v2} x {2.0 3.2 4.4 5.6 6.8} { set riser($net) $x }
    foreach net {go VOUT gob} x {9.0 10.2 12.0} { set riser($net) $x }
    lassign $capsize(COK) w l
    set kick [mim COK COK [expr {$riser(gob) + 0.73}] [expr {2.0 + ($l + 0.4) / 2.0}]]
    set captop [expr {2.4 + $l}]
    set axis 50.0

    set c1 [channel C0 [expr {$captop + 2.4}] {close_o open_o v2}]
    set y2 [ladders $axis [expr {$c1 + 2.8}] v2 \
        {MOC MOC {go v2 xo} xo MOCB MOC {gob v2 xob} xob} \
        {MOE MOE {xo close_o VSS} MOEB MOEB {VSS open_o xob}} \
        {MOCG3 MOCG {go2 go go} go2 MOCG2 MOCG {go1 go2 go2} go1} \
        {MOCH2 MOCH {gob1 gob gob} gob1}]

    set c2 [channel C1 [expr {$y2 + 0.7}] {xo xob VSS go gob go1 go2 gob1 VOUT VDD}]
    set y [expr {$c2 + 1.3 + 0.31}]
    set row {MOCG1 MOCG {VOUT go1 go1} MOPA MOPA {go gob VOUT} MO MO {VDD go VOUT}
             MOPB MOPB {gob go VOUT} MOCH1 MOCH {VOUT gob1 gob1}}
    set widths {}
    foreach {name key nets} $row { lappend widths [width p $key] }
    set x [expr {$axis - [span $widths 1.0] / 2.0}]
    set boxes {}
    foreach {name key nets} $row cx [lay $x 1.0 $widths] {
        lappend boxes [mos $name pfet_g5v0d10v5 $key $cx $y 0 C1 C2 $nets [string match MOC* $name]]
    }
    lassign [inflate [union {*}$boxes] 0.6] x1 y1 x2 y2
    set well [ring n [list [expr {$x1 - 1.6}] $y1 [expr {$x2 + 1.6}] $y2]]
    lassign $well x1 y1 x2 y2
    ringtap C1 VOUT [expr {$x1 + 0.8}] $y1
    ringtap C1 VOUT [expr {$x2 - 0.8}] $y1
    channel C2 [expr {$y2 + 0.7}] {go gob}

    foreach net {VDD VSS close_o open_o v2} {
        riser $net $riser($net) 0.0
        lappend switchpin($net) $riser($net)
    }
    topstrap $kick [expr {$captop + 1.6}]
    riser gob $riser(gob) [expr {$captop + 1.6}]
    riser go $riser(go)
    riser VOUT $riser(VOUT) "" $top
    tracks

    rect m2 0.0 [expr {$top - 0.5}] [expr {$riser(VOUT) + 0.5}] [expr {$top + 0.5}]
    via via2 $riser(VOUT) $top 0.28 0.6
    lassign $kick x1 y1 x2 y2
    bottomstrap $kick 0.0 [expr {($x1 + $x2) / 2.0}] 1.0
    lappend switchpin(close_o) [expr {($x1 + $x2) / 2.0}]
    set switchpin(close_o,[expr {($x1 + $x2) / 2.0}]) 1.0
    select top cell
    set switchpin(width) [expr {[lindex [box values] 2] / 200.0}]
    select clear
}

# ---------------------------------------------------------------------------
# Command logic
# ---------------------------------------------------------------------------
# 1.8 V gates in two rows: PMOS on a VDD n-well with its gates turned down,
# NMOS on the substrate with its gates up, one gate channel between them.
# Every pin leaves on metal3 at y = 0; logicpin(NAME) lists their x.
proc draw_logic {} {
    global capsize logicpin
    cellname create nb_pump_logic
    load nb_pump_logic
    array unset logicpin

    set outer {VDD VSS PRE_N PRE_O PDIS close open close_o open_o}
    set inner {pren_b dn2 dn3 preo_b do2 do3}
    set x 2.0
    foreach net [concat $outer $inner] {
        set riser($net) $x
        set x [expr {$x + 1.2}]
    }

    #       P       N       size    P nets              N nets
    set columns {
        IPNP    IPNN    INV     {VDD PRE_N pren_b}     {pren_b PRE_N VSS}
        NCLPA   NCLNA   NOR     {VDD pren_b ncl_m}     {close pren_b VSS}
        NCLPB   NCLNB   NOR     {ncl_m PDIS close}     {VSS PDIS close}
        IPD1P   IPD1N   DLY     {VDD PRE_N dn1}        {dn1 PRE_N VSS}
        IPD2P   IPD2N   INV     {VDD dn1 dn2}          {dn2 dn1 VSS}
        IPD3P   IPD3N   INV     {VDD dn2 dn3}          {dn3 dn2 VSS}
        NOPPA   NOPNA   NOR     {VDD PRE_N nop_m}      {open PRE_N VSS}
        NOPPB   NOPNB   NOR     {nop_m dn3 open}       {VSS dn3 open}
        IPO1P   IPO1N   INV     {VDD PRE_O preo_b}     {preo_b PRE_O VSS}
        IPO2P   IPO2N   INV     {VDD preo_b close_o}   {close_o preo_b VSS}
        IOD1P   IOD1N   DLY     {VDD PRE_O do1}        {do1 PRE_O VSS}
        IOD2P   IOD2N   INV     {VDD do1 do2}          {do2 do1 VSS}
        IOD3P   IOD3N   INV     {VDD do2 do3}          {do3 do2 VSS}
        NOOPA   NOONA   NOR     {VDD PRE_O noo_m}      {open_o PRE_O VSS}
        NOOPB   NOONB   NOR     {noo_m do3 open_o}     {VSS do3 open_o}
    }
    set widths {}
    foreach {p n kind pnets nnets} $columns {
        lappend widths [expr {max([width p ${kind}P], [width n ${kind}N])}]
    }
    set left [expr {$x + 2.0}]
    set centres [lay $left 1.0 $widths]
    set right [expr {$left + [span $widths 1.0]}]

    # ------------------------------------------------------------ delay loads
    lassign $capsize(CD) w l
    set y [expr {2.0 + ($l + 0.4) / 2.0}]
    set load(dn1) [mim CDN CD [expr {$left + ($w + 1.86) / 2.0}] $y]
    set load(do1) [mim CDO CD [expr {$left + 1.5 * ($w + 1.86) + 2.0}] $y]
    set captop [expr {2.4 + $l}]
    foreach net {dn1 do1} { set riser($net) [lindex $load($net) 4] }

    # ------------------------------------------------------------ rows
    set c1 [channel CN [expr {$captop + 2.4}] {VSS pren_b close dn1 dn2 dn3 open preo_b close_o do1 do2 do3 open_o}]
    set y [expr {$c1 + 1.93}]
    set boxes {}
    foreach {p n kind pnets nnets} $columns cx $centres {
        lappend boxes [mos $n nfet_01v8 ${kind}N $cx $y 0 CN CG $nnets]
    }
    lassign [inflate [union {*}$boxes] 0.6] x1 y1 x2 y2
    set ring [ring lvp [list [expr {$x1 - 1.6}] $y1 [expr {$x2 + 1.6}] $y2]]
    lassign $ring x1 y1 x2 y2
    ringtap CN VSS [expr {$x1 + 0.8}] $y1
    ringtap CN VSS [expr {$x2 - 0.8}] $y1

    set c2 [channel CG [expr {$y2 + 0.9}] {PRE_N pren_b PDIS dn1 dn2 dn3 PRE_O preo_b do1 do2 do3}]
    set y [expr {$c2 + 2.0}]
    set boxes {}
    foreach {p n kind pnets nnets} $columns cx $centres {
        lappend boxes [mos $p pfet_01v8 ${kind}P $cx $y 1 CP CG $pnets]
    }
    lassign [inflate [union {*}$boxes] 0.6] x1 y1 x2 y2
    set ring [ring lvn [list [expr {$x1 - 1.6}] $y1 [expr {$x2 + 1.6}] $y2]]
    lassign $ring x1 y1 x2 y2
    channel CP [expr {$y2 + 1.2}] {VDD pren_b ncl_m close dn1 dn2 dn3 nop_m open preo_b close_o do1 do2 do3 noo_m open_o}
    ringtap CP VDD [expr {$x1 + 0.8}] $y2
    ringtap CP VDD [expr {$x2 - 0.8}] $y2

    # ------------------------------------------------------------ risers
    foreach net $outer {
        riser $net $riser($net) 0.0
        lappend logicpin($net) $riser($net)
    }
    foreach net $inner { riser $net $riser($net) }
    foreach net {dn1 do1} {
        topstrap $load($net) [expr {$captop + 1.6}]
        riser $net $riser($net) [expr {$captop + 1.6}]
        lassign $load($net) x1 y1 x2 y2
        bottomstrap $load($net) 0.0 [expr {($x1 + $x2) / 2.0}] 2.0
        lappend logicpin(VSS) [expr {($x1 + $x2) / 2.0}]
        set logicpin(VSS,[expr {($x1 + $x2) / 2.0}]) 2.0
    }
    tracks
}

# ---------------------------------------------------------------------------
# Pump core
# ---------------------------------------------------------------------------
# Stages x1 to x4 in chain order, then the output switch and the command
# logic. The row lines run under them on metal2 and every pin drops onto
# its line on metal3.
proc draw_core {} {
    global stagesize stagepin switchpin logicpin
    draw_stage
    set top $stagesize(top)
    set step $stagesize(width)
    draw_switch $top
    draw_logic
    cellname create nb_pump
    load nb_pump

    set switchx [expr {4 * $step}]
    set logicx [expr {$switchx + $switchpin(width) + 4.0}]
    foreach k {1 2 3 4} { getcell nb_stage child 0 0 parent [expr {($k - 1) * $step}]um 0um }
    getcell nb_pump_switch child 0 0 parent ${switchx}um 0um
    getcell nb_pump_logic child 0 0 parent ${logicx}um 0um

    # ------------------------------------------------------------ row lines
    #            net      width
    set lines {
                 PH1      3.0
                 PH2      3.0
                 GP1      2.0
                 GP2      2.0
                 close    1.0
                 open     1.0
                 VSS      2.0
                 VDD      2.0
                 v1       1.0
                 v2       1.0
                 close_o  1.0
                 open_o   1.0
    }
    set y -2.0
    foreach {net w} $lines {
        set line($net) [expr {$y - $w / 2.0}]
        set wide($net) $w
        set y [expr {$y - $w - 1.0}]
    }
    set bottom $y

    # Pins: {net x width} in core coordinates
    set pins {}
    foreach k {1 2 3 4} {
        set x0 [expr {($k - 1) * $step}]
        set odd [expr {$k % 2}]
        set map [list PHA [expr {$odd ? "PH1" : "PH2"}] PHB [expr {$odd ? "PH2" : "PH1"}] \
                      GPA [expr {$odd ? "GP1" : "GP2"}] GPB [expr {$odd ? "GP2" : "GP1"}] \
                      CLOSE close OPEN open VSS VSS CAS [lindex {VDD VDD v1 v2} [expr {$k - 1}]]]
        foreach {name net} $map {
            foreach x $stagepin($name) {
                set w 0.5
                if {[info exists stagepin($name,$x)]} { set w $stagepin($name,$x) }
                lappend pins [list $net [expr {$x0 + $x}] $w]
            }
        }
    }
    foreach {cell x0} [list switchpin $switchx logicpin $logicx] {
        array set cellpin [array get $cell]
        foreach net [array names cellpin] {
            if {[string match *,* $net] || $net eq "width"} continue
            foreach x $cellpin($net) {
                set w 0.5
                if {[info exists cellpin($net,$x)]} { set w $cellpin($net,$x) }
                lappend pins [list $net [expr {$x0 + $x}] $w]
            }
        }
        array unset cellpin
    }

    # Chain taps: x1 input from VDD, v1 and v2 down to their lines
    rect m2 -3.0 [expr {$top - 0.5}] 0.0 [expr {$top + 0.5}]
    lappend pins [list VDD -2.5 0.5 $top] [list v1 $step 0.5 $top] [list v2 [expr {2 * $step}] 0.5 $top]

    foreach pin $pins {
        lassign $pin net x w from
        if {$from eq ""} { set from 0.0 }
        if {[info exists line($net)]} {
            set y $line($net)
            rect m3 [expr {$x - $w / 2.0}] [expr {$y - $wide($net) / 2.0 + 0.1}] [expr {$x + $w / 2.0}] $from
            via via2 $x $y [expr {$w - 0.1}] [expr {$wide($net) - 0.3}]
            lappend reach($net) $x
        } else {
            rect m3 [expr {$x - $w / 2.0}] [expr {$bottom - 1.0}] [expr {$x + $w / 2.0}] $from
            set ports($net) [list [expr {$x - $w / 2.0}] [expr {$bottom - 1.0}] [expr {$x + $w / 2.0}] [expr {$bottom - 0.4}]]
        }
        if {$from ne "0.0"} { via via2 $x $from 0.28 0.6 }
    }
    foreach net [array names reach] {
        set xs [lsort -real $reach($net)]
        set x1 [expr {[lindex $xs 0] - 2.0}]
        if {$net in {PH1 PH2 GP1 GP2 VDD VSS}} { set x1 -6.0 }
        set y $line($net)
        rect m2 $x1 [expr {$y - $wide($net) / 2.0}] [expr {[lindex $xs end] + 2.0}] [expr {$y + $wide($net) / 2.0}]
        set ports($net) [list $x1 [expr {$y - $wide($net) / 2.0}] [expr {$x1 + 1.0}] [expr {$y + $wide($net) / 2.0}]]
    }
    set ports(VOUT) [list [expr {$switchx + 1.0}] [expr {$top - 0.5}] [expr {$switchx + 2.0}] [expr {$top + 0.5}]]

    # ------------------------------------------------------------ ports
    foreach net {VDD VSS PH1 PH2 GP1 GP2 PRE_N PRE_O PDIS VOUT} {
        lassign $ports($net) x1 y1 x2 y2
        box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
        set layer [expr {$net in {PRE_N PRE_O PDIS} ? "metal3" : "metal2"}]
        label $net c $layer
        port make
    }
}

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------
draw_core
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "nb_pump: %.2f x %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
gds write $out/nb_pump.gds
quit -noprompt
