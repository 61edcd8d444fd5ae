# core_layout.tcl -- hand floorplan of uwb_lna_core in Magic Tcl (place.tcl `script core_layout.tcl`; sourced and
# run by lib/tile.tcl: floor::build returns what tile::build_block returns, so the top cell composes as before).
#
# Two tiers of spirals face a device strip (y = 0 .. HS):
#   top tier, leads down (tips at y = HS):        Lg1 | Ld1 | Cbyp
#   strip:        Cfb Rfb Rb1 | M1 | Cg2 | bias resistors | XRg2 | M2 | Rd
#   bottom tier, spirals flipped, leads up (tips at y = 0):  Cin | Ls1 | Lg2 | Cout | Ld2
# M1 sits under Ld1's D1 lead and Lg1's G1 lead with Ls1's S1 lead under its source; Cg2 beside M1's drain over
# Lg2's G2A lead; Lg2's G2R lead runs to XRg2 beside M2; M2 (flipped: drain down) over Cout with Ld2's D2 lead under
# its drain; S2 (bypassed by Cbyp, so its C costs nothing) is the one long strap, from M2 to Ld1's S2 lead and Cbyp.
# RF straps: TopMetal2 (with TopMetal1 where there is room) landing on via fields; no RF strap crosses another RF net.
# All lengths in um. Coordinates derive from the spiral geometry and the leaf boxes, so size changes still build.

namespace eval floor {
    variable HS 34.0      ;# strip height: bottom-tier lead tips at y = 0, top-tier tips at HS
    variable gap 10.0     ;# between spiral markers and their neighbours (TM2.bR margin, as the tiler keeps)
}

# paint a rectangle given by any two corners
proc floor::R {layer x0 y0 x1 y1} {
    variable ext
    lassign $ext a b c d
    set ext [list [expr {min($a,$x0,$x1)}] [expr {min($b,$y0,$y1)}] [expr {max($c,$x0,$x1)}] [expr {max($d,$y0,$y1)}]]
    tile::r $layer [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]
}
# metals a..b over a rectangle and the via fields between them (Magic places the cuts; TopVia1 inset for TM1.d)
proc floor::stack {x0 y0 x1 y1 a b} {
    for {set m $a} {$m <= $b} {incr m} { R metal$m $x0 $y0 $x1 $y1 }
    for {set m $a} {$m < $b} {incr m} {
        set i [dict get {1 0.05 2 0.05 3 0.05 4 0.05 5 0.45 6 0.0} $m]
        R via$m [expr {$x0+$i}] [expr {$y0+$i}] [expr {$x1-$i}] [expr {$y1-$i}]
    }
}
# point transform of a cell placed with Magic orientation o at (px, py) (measured: v flips y, 270 turns left)
proc floor::tp {o px py x y} {
    switch -- $o {
        n   { list [expr {$px+$x}] [expr {$py+$y}] }
        v   { list [expr {$px+$x}] [expr {$py-$y}] }
        h   { list [expr {$px-$x}] [expr {$py+$y}] }
        180 { list [expr {$px-$x}] [expr {$py-$y}] }
        90  { list [expr {$px+$y}] [expr {$py-$x}] }
        270 { list [expr {$px-$y}] [expr {$py+$x}] }
    }
}
proc floor::tr {o px py r} {
    lassign $r x0 y0 x1 y1
    lassign [tp $o $px $py $x0 $y0] a b
    lassign [tp $o $px $py $x1 $y1] c d
    list [expr {min($a,$c)}] [expr {min($b,$d)}] [expr {max($a,$c)}] [expr {max($b,$d)}]
}
# origin that puts the transformed box bb with its lower-left corner at (X, Y)
proc floor::org {bb o X Y} {
    lassign [tr $o 0 0 $bb] x0 y0
    list [tile::g [expr {$X - $x0}]] [tile::g [expr {$Y - $y0}]]
}
proc floor::place {c o px py} {
    box 0 0 0 0
    if {$o eq "n"} { getcell $c child 0 0 parent ${px}um ${py}um } else { getcell $c $o child 0 0 parent ${px}um ${py}um }
}
proc floor::cx {r} { expr {([lindex $r 0] + [lindex $r 2]) / 2.0} }
proc floor::cy {r} { expr {([lindex $r 1] + [lindex $r 3]) / 2.0} }

# spiral cell (drawn once): dict bbox padA padB (cell coordinates, um)
proc floor::spiral {spirals name} {
    variable sp
    if {[info exists sp($name)]} { return $sp($name) }
    set g [dict get $spirals $name]
    set geo [spiral::geometry [dict get $g shape] [dict get $g turns] [dict get $g width] [dict get $g spacing] [dict get $g din]]
    spiral::draw spiral_$name $geo
    set u {}
    foreach k {bbox padA padB marker} { dict set u $k [lmap v [dict get $geo $k] {expr {$v / 1000.0}}] }
    dict set u cell spiral_$name
    set sp($name) $u
    return $u
}

# rppd leaf with its head fields painted in the leaf (paint over a leaf's contacts in the parent makes Magic redraw them):
# dict cell bbox A B SUB (Metal4 rectangles, cell coordinates). tg: tie-ring gap; a wide gap lets the head fields
# reach 1.2 um beyond the head (more cuts, less head-strip ohms)
proc floor::rppd {w l {tg 0.5} {model rppd}} {
    variable rp
    set cell fp_${model}_w[tile::tag $w]_l[tile::tag $l]_g[tile::tag $tg]
    if {[info exists rp($cell)]} { return $rp($cell) }
    set bb [leaf::$model $cell $w $l 1 $tg]
    lassign [tile::pinrect $cell A] - ax0 ay0 ax1 ay1
    lassign [tile::pinrect $cell B] - bx0 by0 bx1 by1
    load $cell
    set out [dict create cell $cell bbox $bb]
    if {$w >= 1.0} {
        set e [expr {$tg >= 1.0 ? $tg - 0.6 : 0.12}]
        foreach {n y0 y1 x0 x1} [list A [expr {$ay0 - 0.12}] [expr {$ay1 + $e}] $ax0 $ax1 B [expr {$by0 - $e}] [expr {$by1 + 0.12}] $bx0 $bx1] {
            foreach m {metal1 metal2 metal3 metal4} { R $m $x0 $y0 $x1 $y1 }
            foreach v {via1 via2 via3} { R $v [expr {$x0+0.05}] [expr {$y0+0.05}] [expr {$x1-0.05}] [expr {$y1-0.05}] }
            dict set out $n [list $x0 $y0 $x1 $y1]
        }
    } else {
        foreach {n x y} [list A [expr {($ax0+$ax1)/2}] [expr {($ay0+$ay1)/2}] B [expr {($bx0+$bx1)/2}] [expr {($by0+$by1)/2}]] {
            foreach p [tile::stack_paint $x $y 1 4] { R {*}$p }
            dict set out $n [list [expr {$x-0.15}] [expr {$y-0.25}] [expr {$x+0.15}] [expr {$y+0.25}]]
        }
    }
    # tie ring (SUB, the substrate: GND) lifted at its upper right corner
    lassign $bb cx0 cy0 cx1 cy1
    set x [expr {$cx1 - 0.15}]; set y [expr {$cy1 - 0.35}]
    foreach p [tile::stack_paint $x $y 1 4] { R {*}$p }
    dict set out SUB [list [expr {$x-0.15}] [expr {$y-0.25}] [expr {$x+0.15}] [expr {$y+0.25}]]
    save $cell
    set rp($cell) $out
    return $out
}

# MIM leaf: dict cell bbox (MIM 0..w x 0..l, Metal5 bottom plate -0.6..w+1.6 x -0.6..l+0.6)
proc floor::cmim {w l} {
    variable cm
    set cell fp_cmim_w[tile::tag $w]_l[tile::tag $l]
    if {![info exists cm($cell)]} { set cm($cell) [dict create cell $cell bbox [leaf::cmim $cell $w $l] w $w l $l] }
    return $cm($cell)
}

# The connectivity this floorplan draws (uwb_lna.spice as designed, first two or four nodes per instance). A pin whose
# net in the netlist read differs (a planted fault, a mutant, a changed schematic) is left unconnected, so the layout
# follows the netlist it was drawn from and LVS against the true schematic sees the difference.
namespace eval floor {
    variable want {
        XCin_1 {G1A IN} XCin_2 {G1A IN} XLg1 {G1A G1} XCvg1 {VG1 GND} XCvbs1 {VBS GND} XRb1 {VG1 G1} XM1 {D1 G1 S1 VBS} XLs1 {GND S1}
        XRfb {D1 FB} XCfb {FB G1A} XLd1 {D1 S2} XCbyp {S2 GND} XCg2 {D1 G2A} XLg2 {G2A G2R} XRg2 {G2R G2} XRb2 {VDD G2}
        XRb3a {G2 RB3A} XRb3b {RB3A RB3B} XRb3c {RB3B GND} XM2 {D2 G2 S2 B2} XRb4 {VDD B2} XRb5 {B2 GND} XRd {VDD ISNS}
        XLd2 {D2 ISNS} XCout {D2 OUT}
    }
}
proc floor::ok {inst k} {
    variable want; variable nodes
    set w [lindex [dict get $want $inst] $k]
    set n [lindex [dict get $nodes $inst] $k]
    if {$w ne $n} { puts "FLOOR warning: $inst node [expr {$k+1}] is $n in the netlist, not $w: left unconnected" }
    expr {$w eq $n}
}
# y of a strap end over a spiral lead tip at yt: onto the pad when the lead's net is right, else 2 um short of it (dir +1 above)
proc floor::lead {inst k yt dir} { expr {[ok $inst $k] ? $yt + $dir*6.0 : $yt - $dir*2.0} }

# MOS leaf (tile::leaf_for, face up): Metal4 rectangles of the S strap (full length, Metal2-4), the D band (Metal3/4),
# the gate strip (Metal4 over the gate's Metal3 strap), the body and NWell-ring stacks; cell coordinates
proc floor::mos {lf} {
    set cell [dict get $lf cell]
    lassign [dict get $lf bbox] ox0 oy0 ox1 oy1
    lassign [tile::pinrect $cell S] - sx0 sy0 sx1 sy1
    lassign [tile::pinrect $cell D] - dx0 dy0 dx1 dy1
    lassign [tile::pinrect $cell G] - gx0 gy0 gx1 gy1
    lassign [tile::pinrect $cell B] - bx0 by0 bx1 by1
    set span [expr {$dx1 - $sx0}]
    set xs0 [expr {$sx0 + 0.13}]
    set a0 [expr {$sx0 + 0.30*$span}]
    set b0 [expr {$sx0 + 0.64*$span}]; set b1 [expr {$dx1 - 0.05}]
    set bxc [expr {$bx0 - 0.02 + 0.15}]; set byc [expr {$oy1 - 3.15}]
    set nxc [expr {$ox0 + 1.0}]; set nyc [expr {$oy1 - 1.0}]
    dict create cell $cell bbox [list $ox0 $oy0 $ox1 $oy1] S [list $sx0 $sy0 $sx1 $sy1] D [list $b0 $dy0 $b1 $dy1] \
        G [list [expr {$xs0-0.15}] [expr {$gy0-0.30}] [expr {$a0-0.45}] [expr {$gy1+0.05}]] \
        Gx [list [expr {$a0-0.45}] [expr {$gy0-0.30}] [expr {$b0-0.5}] [expr {$gy1+0.05}]] \
        B [list [expr {$bxc-0.15}] [expr {$byc-0.25}] [expr {$bxc+0.15}] [expr {$byc+0.25}]] \
        NW [list [expr {$nxc-0.15}] [expr {$nyc-0.25}] [expr {$nxc+0.15}] [expr {$nyc+0.25}]] \
        ring [list [expr {$ox0-0.8}] [expr {$oy0-0.8}] [expr {$ox1+0.8}] [expr {$oy1+0.8}]]
}

# a placed instance: {cell orient px py info} and its transformed rectangles
proc floor::at {name key} {
    variable P
    lassign $P($name) o px py info
    tr $o $px $py [dict get $info $key]
}
proc floor::put {name info o X Y} {
    variable P
    lassign [org [dict get $info bbox] $o $X $Y] px py
    place [dict get $info cell] $o $px $py
    set P($name) [list $o $px $py $info]
    return [at $name bbox]
}

proc floor::build {sub subckt place spirals blocks} {
    variable HS; variable gap; variable P; variable ext {0 0 0 0}
    array unset P
    set byname [dict create]
    foreach i [dict get $subckt insts] { dict set byname [lindex $i 0] $i }
    variable nodes [dict create]
    foreach i [dict get $subckt insts] { dict set nodes [lindex $i 0] [lindex $i 1] }
    # ---- leaves (each leaf proc switches the edit cell, so all are built before the block is opened)
    set tile::bars [dict create XM1 1.6 XM2 1.6]
    # the group options place.tcl gives the arrays (the rows tiler sets them from its groups; lna_bias, built before,
    # has reset them): tie rings 1.0 um away (less G/D C to the body), M2's gate vias at every third column
    set tile::ties [dict create XM1 1.0 XM2 1.0]
    set tile::gsteps [dict create XM2 3]
    set tile::dbots {}
    foreach m {XM1 XM2} { set I($m) [mos [tile::leaf_for [dict get $byname $m] $spirals $blocks up 1]] }
    foreach s {Lg1 Ls1 Ld1 Lg2 Ld2} { set I(XL$s) [spiral $spirals $s] }
    foreach c {XCin_1 XCin_2 XCfb XCg2 XCbyp XCout XCvg1 XCvbs1} {
        set p [lindex [dict get $byname $c] 3]
        set I($c) [cmim [tile::um [dict get $p w]] [tile::um [dict get $p l]]]
    }
    foreach r {XRb1 XRfb XRg2 XRb2 XRb3a XRb3b XRb3c XRb4 XRb5 XRd} {
        set p [lindex [dict get $byname $r] 3]
        # wide low-ohmic resistors (XRg2 in the gate, XRd the sense resistor) get wide head fields
        set tg [expr {$r in {XRg2 XRd} ? 2.2 : 0.5}]
        # (rsil: its ExtBlock, 0.2 um beyond the poly, stays 0.31 um from the tie ring's pSD, EXTB.c)
        set model [lindex [dict get $byname $r] 2]
        if {$model eq "rsil"} { set tg [expr {max($tg, 0.6)}] }
        set I($r) [rppd [tile::um [dict get $p w]] [tile::um [dict get $p l]] $tg $model]
    }
    leaf::start $sub
    set out [draw $sub [array get I] [dict get $subckt pins]]
    leaf::finish $sub
    return $out
}

proc floor::draw {sub Ilist ports} {
    variable HS; variable gap; variable P
    array set I $Ilist
    # ---- top tier: Lg1 | Ld1 | Cbyp, leads down to y = HS
    set bLg1 [put XLg1 $I(XLLg1) n 0 $HS]
    set bLd1 [put XLd1 $I(XLLd1) n [expr {[lindex $bLg1 2] + $gap}] $HS]
    # ---- M1 under Ld1's D1 lead (its drain band), ring bottom at y = 8
    set m1 $I(XM1)
    set xd1 [cx [at XLd1 padA]]
    lassign [dict get $m1 ring] - ry0
    lassign [org [dict get $m1 ring] n 0 8.0] - py
    set px [tile::g [expr {$xd1 - [cx [dict get $m1 D]]}]]
    place [dict get $m1 cell] n $px $py
    set P(XM1) [list n $px $py $m1]
    set rM1 [at XM1 ring]
    # ---- bottom tier (flipped): Ls1's S1 lead (B) under M1's source strap, Cin left of it with 20 um for the GND strap
    set sp $I(XLLs1)
    lassign [dict get $sp bbox] bx0 by0 bx1 by1
    set xs1 [cx [at XM1 S]]
    set X [expr {$xs1 - [cx [dict get $sp padB]] + $bx0}]
    set bLs1 [put XLs1 $sp v $X [expr {-($by1 - $by0)}]]
    set c $I(XCin_1)
    lassign [dict get $c bbox] cx0 cy0 cx1 cy1
    set X [expr {[lindex $bLs1 0] - 20.0 - ($cx1 - $cx0)}]
    set bCin1 [put XCin_1 $c n $X [expr {-2.0 - ($cy1 - $cy0)}]]
    set bCin2 [put XCin_2 $c n $X [expr {[lindex $bCin1 1] - 3.0 - ($cy1 - $cy0)}]]
    # ---- Cg2 right of M1 (MIM bottom at y = 6), Lg2's G2A lead (A) under it
    set c $I(XCg2)
    set bCg2 [put XCg2 $c n [expr {[lindex $rM1 2] + 4.0}] 5.4]
    set sp $I(XLLg2)
    lassign [dict get $sp bbox] bx0 by0 bx1 by1
    set X [expr {max([lindex $bLs1 2] + $gap, [cx $bCg2] - [cx [dict get $sp padA]] + $bx0)}]
    set bLg2 [put XLg2 $sp v $X [expr {-($by1 - $by0)}]]
    # ---- Cout right of Lg2 (top at y = -2), Ld2 right of Cout
    set c $I(XCout)
    lassign [dict get $c bbox] cx0 cy0 cx1 cy1
    set bCout [put XCout $c n [expr {[lindex $bLg2 2] + $gap}] [expr {-2.0 - ($cy1 - $cy0)}]]
    set sp $I(XLLd2)
    lassign [dict get $sp bbox] bx0 by0 bx1 by1
    set bLd2 [put XLd2 $sp v [expr {[lindex $bCout 2] + $gap}] [expr {-($by1 - $by0)}]]
    # ---- M2 flipped (drain band down) with its band's right end 1 um left of Ld2's D2 lead, ring bottom at y = 8
    set m2 $I(XM2)
    set xl [lindex [at XLd2 padA] 0]
    lassign [dict get $m2 ring] - ry0 - ry1
    set px [tile::g [expr {$xl - 1.0 - [lindex [dict get $m2 D] 2]}]]
    set py [tile::g [expr {8.0 + $ry1}]]
    place [dict get $m2 cell] v $px $py
    set P(XM2) [list v $px $py $m2]
    set rM2 [at XM2 ring]
    # ---- XRg2 turned (head A = G2R left, head B = G2 right) just left of M2's ring
    set r $I(XRg2)
    lassign [tr 270 0 0 [dict get $r bbox]] x0 y0 x1 y1
    set bRg2 [put XRg2 $r 270 [expr {[lindex $rM2 0] - 1.0 - ($x1 - $x0)}] 1.0]
    # ---- Cbyp right of Ld1 in the top tier
    set bCbyp [put XCbyp $I(XCbyp) n [expr {[lindex $bLd1 2] + $gap}] [expr {$HS + 2.0}]]
    # ---- Cvg1 below Cin, right-aligned 3 um inside it: its GND bridge to the strap stays short whatever Cin's size
    lassign [dict get $I(XCvg1) bbox] x0 y0 x1 y1
    set bCvg1 [put XCvg1 $I(XCvg1) n [expr {max([lindex $bCin2 0] + 6.0, [lindex $bCin2 2] - 3.0 - ($x1 - $x0))}] [expr {[lindex $bCin2 1] - 4.0 - ($y1 - $y0)}]]
    # ---- Cvbs1 in the strip between Cfb and Rb1, its bottom plate over the GND strap's top end (y 10), 2.5 um above it,
    # its top 2 um below the FB run (y 29): no plate under FB or G1A
    set bCvbs1 [put XCvbs1 $I(XCvbs1) n 31.4 11.9]
    # ---- strip, left part: Cfb, Rb1 and Rfb
    set bCfb [put XCfb $I(XCfb) n 14.0 14.0]
    # (Rfb turned along the top of M1's ring, its D1 head A 1 um short of M1's drain band, its FB head B to the left)
    lassign [tr 90 0 0 [dict get $I(XRfb) bbox]] x0 y0 x1 y1
    set bRfb [put XRfb $I(XRfb) 90 [expr {[lindex [at XM1 D] 0] - 1.0 - ($x1 - $x0)}] [expr {[lindex $rM1 3] + 1.0}]]
    set bRb1 [put XRb1 $I(XRb1) n [expr {[lindex $rM1 0] - 14.0}] 3.0]
    # ---- bias resistors (DC only) upright in the free corner above Cbyp
    set x [expr {[lindex $bCbyp 0] + 2.0}]
    set y0 [expr {[lindex $bCbyp 3] + 4.0}]
    # (flipped where the head a neighbour links to must sit at the bottom)
    foreach {r o} {XRb3b n XRb3c v XRb5 v XRb4 n} {
        set b [put $r $I($r) $o $x $y0]
        set x [expr {[lindex $b 2] + 3.0}]
    }
    # Rb3a turned, its G2 head (A) just above the top end of XRg2's head B, 2.5 um up (the VDD row runs in the gap),
    # down to 1.5 um to keep its tie ring 0.3 um below Ld1's IND marker (at 0.1 um the LVS deck dropped it, DRC silent)
    set gx [cx [at XRg2 B]]
    set hb [tr 270 0 0 [dict get $I(XRb3a) A]]
    lassign [tr 270 0 0 [dict get $I(XRb3a) bbox]] x0 y0 x1 y1
    set ym [lindex [at XLd1 marker] 1]
    set yr [expr {max([lindex $bRg2 3] + 1.5, min([lindex $bRg2 3] + 2.5, $ym - 0.3 - ($y1 - $y0)))}]
    set bRb3a [put XRb3a $I(XRb3a) 270 [expr {$gx - [cx $hb] + $x0}] $yr]
    if {[lindex $bRb3a 3] > $ym - 0.3} { puts "FLOOR warning: XRb3a within 0.3 um of Ld1's IND marker (XRg2 too tall): LVS may drop it" }
    # Rb2 turned in the same row left of Rb3a, G2 head (B) facing it: stacked on Rb3a it reached Ld1's IND marker
    lassign [tr 270 0 0 [dict get $I(XRb2) bbox]] x0 y0 x1 y1
    put XRb2 $I(XRb2) 270 [expr {[lindex $bRb3a 0] - 1.0 - ($x1 - $x0)}] [lindex $bRb3a 1]
    # ---- Rd at the bottom edge, flipped (VDD head A down onto the VDD pin, ISNS head B up), centred under the ISNS column
    # right of Ld2, its bottom level with the lowest cell (the bottom edge stays where it was). The LNA current runs up the
    # column to Ld2's lead outside the loop lna_bias regulates; with Rd up at Ld2's lead the 200 um supply strap down to
    # the pin was 0.87 ohm inside it (LNA current 9 % low after extraction, measured)
    set r $I(XRd)
    lassign [tr v 0 0 [dict get $r bbox]] x0 y0 x1 y1
    set ymin [expr {[ybot] + 22.0}]
    put XRd $r v [expr {[col] + 7.0 - ($x1 - $x0)/2.0}] $ymin
    foreach n [lsort [array names P]] { puts [format "FLOOR %-7s %s" $n [lmap v [at $n bbox] {format %.2f $v}]] }
    return [route $sub $ports]
}

# left edge of the 14 um ISNS column right of Ld2 (5.68 um clear of its box, as the supply strap sat before)
proc floor::col {} { expr {[lindex [at XLd2 bbox] 2] + 5.68} }

# MIM plate of a placed cap (parent coordinates)
proc floor::mim {name} {
    variable P
    lassign $P($name) o px py info
    tr $o $px $py [list 0 0 [dict get $info w] [dict get $info l]]
}

proc floor::route {sub ports} {
    variable HS; variable P
    set rM1 [at XM1 ring]; lassign $rM1 r1x0 r1y0 r1x1 r1y1
    set rM2 [at XM2 ring]; lassign $rM2 r2x0 r2y0 r2x1 r2y1
    # each NMOS array's isolated well in its own closed p+ substrate guard ring (GND), painted flat as the tiler does
    leaf::ptie_ring {*}$rM1
    leaf::ptie_ring {*}$rM2
    # ---------------- S1: M1's source strap (Via4 on its Metal4) down on Metal5, stacked to a TopMetal2 plate on Ls1's lead
    lassign [at XM1 S] x0 y0 x1 y1
    if {[ok XM1 2]} { R via4 [expr {$x0+0.05}] [expr {$y0+0.05}] [expr {$x1-0.05}] [expr {$y1-0.05}] }
    R metal5 $x0 1.0 $x1 $y1
    stack $x0 1.0 $x1 [expr {$r1y0 - 0.5}] 5 7
    lassign [at XLs1 padB] a0 - a1
    set yl [lead XLs1 1 0.0 -1]
    R metal7 [expr {min($x0,$a0)}] $yl [expr {max($x1,$a1)}] [expr {$r1y0 - 0.5}]
    R metal6 [expr {min($x0,$a0)}] $yl [expr {max($x1,$a1)}] [expr {$r1y0 - 0.5}]
    label_net S1 [expr {$x0+1}] 3.0 metal7
    # ---------------- D1: M1's drain band up (Metal5), stack above the ring, TopMetal2 to Ld1's lead and over Cg2's plate
    lassign [at XM1 D] dx0 dy0 dx1 dy1
    if {[ok XM1 0]} { R via4 [expr {$dx0+0.05}] [expr {$dy0+0.05}] [expr {$dx1-0.05}] [expr {$dy1-0.05}] }
    R metal5 $dx0 $dy0 $dx1 [expr {$r1y1 + 6.5}]
    stack $dx0 [expr {$r1y1 + 0.5}] $dx1 [expr {$r1y1 + 6.5}] 4 7
    lassign [mim XCg2] cx0 cy0 cx1 cy1
    set d1y0 [expr {$r1y1 + 0.5}]
    R metal7 $dx0 $d1y0 [expr {$cx0 + 14.0}] [lead XLd1 0 $HS 1]
    if {[ok XCg2 0]} { R via6 [expr {$cx0 + 0.3}] $d1y0 [expr {$cx0 + 13.5}] [expr {$cy1 - 0.3}] }
    label_net D1 [expr {$dx0+1}] [expr {$HS + 2.0}] metal7
    # Rfb's D1 head (A, right) on Metal4 into the stack
    lassign [at XRfb A] a0 b0 a1 b1
    if {[ok XRfb 0]} { R metal4 $a0 $b0 [expr {$dx0 + 0.5}] $b1 }
    # ---------------- G1: Lg1's lead down on TopMetal2 to a stack left of M1, Metal4 into the gate strip
    lassign [at XM1 G] gx0 gy0 gx1 gy1
    set gc [expr {($gy0+$gy1)/2.0}]
    set sx0 [expr {$r1x0 - 9.0}]; set sx1 [expr {$r1x0 - 1.0}]
    stack $sx0 [expr {$gc - 3.0}] $sx1 [expr {$gc + 3.0}] 4 7
    lassign [at XLg1 padB] l0 - l1
    R metal7 $sx0 [expr {$gc - 3.0}] [expr {max($sx1, $l1)}] [lead XLg1 1 $HS 1]
    if {[ok XM1 1]} { R metal4 $sx1 $gy0 [expr {$gx0 + 0.5}] $gy1 }
    # M1's gate strap lifted to Metal4 on to the drain band (the leaf lifts its left 30 %): the Metal3 run from the
    # feed to the far unit gates (where the extraction lumps them) roughly halves
    lassign [at XM1 Gx] ex0 ey0 ex1 ey1
    R metal4 $ex0 $ey0 $ex1 $ey1
    R via3 [expr {$ex0 + 0.5}] [expr {$ey0 + 0.05}] [expr {$ex1 - 0.05}] [expr {$ey1 - 0.05}]
    set ox0 [expr {$r1x0 + 0.8}]
    R metal4 $sx1 [expr {$gc - 3.0}] [expr {$ox0 + 2.7}] [expr {$gc + 1.5}]
    label_net G1 [expr {$sx0+1}] $gc metal7
    # Rb1's G1 head (B, bottom) on Metal4 to the stack
    lassign [at XRb1 B] a0 b0 a1 b1
    if {[ok XRb1 1]} {
        R metal4 $a0 $b0 [expr {$sx0 + 2.0}] $b1
        R metal4 [expr {$sx0 + 1.0}] $b0 [expr {$sx0 + 2.0}] [expr {$gc - 2.5}]
    }
    # ---------------- G1A: Lg1's lead down over both Cin plates (TopMetal2, TopVia2 fields), Cfb's bottom plate joined
    lassign [at XLg1 padA] l0 - l1
    set ga0 [expr {$l0 - 2.0}]; set ga1 [expr {$l1 + 2.0}]
    lassign [mim XCin_2] - c2y0
    R metal7 $ga0 [expr {$c2y0 + 2.0}] $ga1 [lead XLg1 0 $HS 1]
    foreach c {XCin_1 XCin_2} {
        lassign [mim $c] - y0 - y1
        if {[ok $c 0]} { R via6 $ga0 [expr {$y0 + 1.0}] $ga1 [expr {$y1 - 1.0}] }
    }
    label_net G1A [expr {$ga0+1}] [expr {$HS - 4.0}] metal7
    lassign [at XCfb bbox] fx0 fy0 fx1 fy1
    if {[ok XCfb 1]} { R metal5 $ga0 $fy0 $fx0 $fy1 }
    stack $ga0 $fy0 $ga1 $fy1 5 7
    # ---------------- G2A: Cg2's bottom plate down (Metal5), stacked to TopMetal2 on Lg2's lead
    lassign [at XCg2 bbox] bx0 by0 bx1 by1
    lassign [mim XCg2] cx0 cy0 cx1 cy1
    if {[ok XCg2 1]} { R metal5 $bx0 0.5 $cx1 $by0 }
    stack $bx0 0.5 $cx1 [expr {$cy0 - 1.7}] 5 7
    R metal7 $bx0 [expr {[ok XLg2 0] ? -6.0 : 0.5}] $cx1 [expr {$cy0 - 1.7}]
    label_net G2A [expr {$bx0+1}] 2.0 metal7
    # ---------------- G2R: Lg2's lead (B) stacked down to Metal4, a 1.5 um Metal4 line (about 2 ohm) into XRg2's head A.
    # The line's ohms add to XRg2's damping: with the TopMetal2 strap (1 ohm) the extracted block had K min 0.94 at
    # 17 GHz (ff/-40); wiring R x3 on G2R gave K 1.07 for 0.09 dB of S21 at tt/27 (measured on the extracted netlist)
    lassign [at XRg2 A] ax0 ay0 ax1 ay1
    lassign [at XLg2 padB] l0 - l1
    R metal7 $l0 [expr {[ok XLg2 1] ? -6.0 : 2.0}] [expr {$l1 + 2.0}] 5.0
    stack $l0 1.0 [expr {$l1 + 2.0}] 5.0 4 7
    R metal4 [expr {$l1 + 2.0}] [expr {$ay0 - 1.0}] [expr {[ok XRg2 0] ? $ax0 + 0.5 : $ax0 - 1.0}] [expr {$ay0 + 0.5}]
    label_net G2R [expr {$l0+1}] 2.0 metal7
    # ---------------- G2: XRg2's head B (right) on Metal4/Metal5 into M2's gate strip
    lassign [at XRg2 B] bx0 by0 bx1 by1
    lassign [at XM2 G] gx0 gy0 gx1 gy1
    set gc [expr {($gy0+$gy1)/2.0}]
    set ox0 [expr {$r2x0 + 0.8}]
    if {[ok XRg2 1]} {
        R via4 [expr {$bx0+0.05}] [expr {$by0+0.05}] [expr {$bx1-0.05}] [expr {$by1-0.05}]
        R metal5 $bx0 $by0 $bx1 $by1
        R metal4 $bx0 [expr {$gc - 1.5}] [expr {$ox0 + 2.7}] [expr {$gc + 3.0}]
        R metal5 $bx0 [expr {$gc - 1.5}] [expr {$ox0 + 2.7}] [expr {$gc + 3.0}]
        R via4 [expr {$ox0 + 0.5}] [expr {$gc - 1.45}] [expr {$ox0 + 2.65}] [expr {$gc + 2.95}]
        if {[ok XM2 1]} { R metal4 $bx0 $gy0 [expr {$gx0 + 0.5}] $gy1 }
    }
    label_net G2 [expr {$bx0 + 0.5}] [expr {$by1 - 1.0}] metal4
    # ---------------- S2: M2's source strap (top, M2 is flipped) up, TopMetal2 strap to Ld1's S2 lead and over Cbyp's plate
    lassign [at XM2 S] x0 y0 x1 y1
    if {[ok XM2 2]} { R via4 [expr {$x0+0.05}] [expr {$y0+0.05}] [expr {$x1-0.05}] [expr {$y1-0.05}] }
    R metal5 $x0 $y0 $x1 [expr {$r2y1 + 6.0}]
    stack $x0 [expr {$r2y1 + 0.5}] $x1 [expr {$r2y1 + 6.0}] 5 7
    lassign [mim XCbyp] cx0 cy0 cx1 cy1
    set okl [ok XLd1 1]
    R metal7 $x0 [expr {$r2y1 + 0.5}] [expr {$cx1 - 0.3}] [expr {$okl ? $HS : $HS - 2.0}]
    R metal7 [expr {$cx0 + 0.3}] [expr {$HS - 3.0}] [expr {$cx1 - 0.3}] [expr {$cy0 + 14.0}]
    if {[ok XCbyp 0]} { R via6 [expr {$cx0 + 0.3}] [expr {$cy0 + 0.3}] [expr {$cx1 - 0.3}] [expr {$cy0 + 14.0}] }
    lassign [at XLd1 padB] l0 - l1
    if {$okl} { R metal7 [expr {$l0 - 2.0}] [expr {$HS - 1.0}] [expr {$l1 + 2.0}] [expr {$HS + 6.0}] }
    label_net S2 [expr {$x1 + 2.0}] [expr {$HS - 2.0}] metal7
    # ---------------- D2: M2's drain band (bottom) down, stack below the ring, TopMetal2 to Ld2's lead and over Cout's plate
    lassign [at XM2 D] dx0 dy0 dx1 dy1
    if {[ok XM2 0]} { R via4 [expr {$dx0+0.05}] [expr {$dy0+0.05}] [expr {$dx1-0.05}] [expr {$dy1-0.05}] }
    R metal5 $dx0 0.5 $dx1 $dy1
    stack $dx0 0.5 $dx1 [expr {$r2y0 - 0.5}] 5 7
    lassign [at XLd2 padA] l0 - l1
    lassign [mim XCout] cx0 cy0 cx1 cy1
    set d2x0 [expr {$ax1 + 6.0}]
    if {[ok XLd2 0]} {
        R metal7 $d2x0 -12.0 [expr {$l1 + 2.0}] [expr {$r2y0 - 0.5}]
    } else {
        R metal7 $d2x0 -12.0 [expr {$l0 - 2.0}] [expr {$r2y0 - 0.5}]
        R metal7 $d2x0 2.0 [expr {$l1 + 2.0}] [expr {$r2y0 - 0.5}]
    }
    R metal7 [expr {$cx0 + 0.3}] -12.0 $d2x0 -2.5
    if {[ok XCout 0]} { R via6 [expr {$cx0 + 0.3}] -12.0 [expr {$cx1 - 0.3}] [expr {$cy1 - 0.3}] }
    label_net D2 [expr {$dx0+1}] 2.0 metal7
    # ---------------- ISNS: Rd's head B (top) up a TopMetal2/TopMetal1 column right of Ld2 to Ld2's lead (B)
    lassign [at XRd B] bx0 by0 bx1 by1
    lassign [at XRd bbox] rx0 ry0 rx1 ry1
    set vx0 [col]; set vx1 [expr {$vx0 + 14.0}]
    if {[ok XRd 1]} {
        R via4 [expr {$bx0+0.05}] [expr {$by0+0.05}] [expr {$bx1-0.05}] [expr {$by1-0.05}]
        R metal5 $bx0 $by0 $bx1 [expr {$ry1 + 4.5}]
    }
    stack $bx0 [expr {$ry1 + 0.5}] $bx1 [expr {$ry1 + 4.5}] 5 7
    set ct 4.6
    foreach m {metal6 metal7} {
        R $m [expr {min($bx0, $vx0)}] [expr {$ry1 + 0.5}] [expr {max($bx1, $vx1)}] [expr {$ry1 + 4.5}]
        R $m $vx0 [expr {$ry1 + 0.5}] $vx1 $ct
    }
    R via6 $vx0 [expr {$ct - 4.0}] $vx1 $ct
    lassign [at XLd2 padB] l0 - l1
    R metal7 $l0 [expr {[ok XLd2 1] ? -6.0 : 2.0}] $vx1 $ct
    # (no second ISNS label up here: Magic's resistance extraction put the port node at it, at Ld2's end of the column,
    # and the servo then sensed the column's ohms too, measured)
    # ---------------- VDD: Rd's head A (bottom) straight down to the pin on Metal4, Metal5 and TopMetal1 (under the GND strap)
    lassign [at XRd A] ax0 ay0 ax1 ay1
    set Y [ybot]
    # (Metal4/Metal5 9 um wide: 10 um would make them wide metal, 0.6 um from head B's field, which is 0.56 away: M4.f)
    set sx0 [expr {($ax0 + $ax1)/2 - 4.5}]; set sx1 [expr {$sx0 + 9.0}]
    R metal4 $sx0 $Y $sx1 $ay1
    if {[ok XRd 0]} { R via4 [expr {$ax0+0.05}] [expr {$ay0+0.05}] [expr {$ax1-0.05}] [expr {$ay1-0.05}] }
    R metal5 $sx0 [expr {$Y + 1.0}] $sx1 $ay1
    R via4 [expr {$sx0+0.05}] [expr {$Y + 1.05}] [expr {$sx1-0.05}] [expr {$Y + 2.95}]
    # Metal2/Metal3 too: the current enters head A's field sideways on every level, not through its via stack alone
    foreach m {metal2 metal3} { R $m $sx0 [expr {$Y + 1.0}] $sx1 $ay1 }
    foreach v {via2 via3} { R $v [expr {$sx0+0.05}] [expr {$Y + 1.05}] [expr {$sx1-0.05}] [expr {$ry0 - 0.55}] }
    R metal6 $sx0 [expr {$Y + 1.0}] $sx1 [expr {$ry0 - 0.5}]
    R via5 [expr {$sx0 + 0.45}] [expr {$Y + 1.45}] [expr {$sx1 - 0.45}] [expr {$ry0 - 0.95}]
    set pins [dict create]
    dict set pins VDD [pin VDD [expr {($sx0 + $sx1)/2}] 9.0 $Y]
    # ISNS Kelvin tap, current-free: off head B's Metal1 (just past the contacts: the via fields above carry the LNA
    # current; a Metal3 tap saw 0.56 ohm of them, measured), up to Metal3 inside the tie ring, down right of Rd to its pin
    set tx [expr {$rx1 + 1.0}]
    set yt [expr {($by0 + $by1)/2}]
    R metal1 [expr {[ok XRd 1] ? $bx1 - 0.3 : $bx1 + 0.4}] [expr {$yt - 0.15}] [expr {$bx1 + 1.0}] [expr {$yt + 0.15}]
    stack [expr {$bx1 + 0.7}] [expr {$yt - 0.3}] [expr {$bx1 + 1.3}] [expr {$yt + 0.3}] 1 3
    R metal3 [expr {$bx1 + 0.7}] [expr {$yt - 0.15}] [expr {$tx + 0.15}] [expr {$yt + 0.15}]
    R metal3 [expr {$tx - 0.15}] $Y [expr {$tx + 0.15}] [expr {$yt + 0.15}]
    R metal4 [expr {$tx - 0.15}] $Y [expr {$tx + 0.15}] [expr {$Y + 1.0}]
    R via3 [expr {$tx - 0.15}] [expr {$Y + 0.05}] [expr {$tx + 0.15}] [expr {$Y + 0.95}]
    dict set pins ISNS [pin ISNS $tx 0.3 $Y]
    # ---------------- GND: Ls1's ground lead (A) into a TopMetal2/TopMetal1 strap between Cin and Ls1, down to the pin,
    # along the bottom edge and up the right edge to Cbyp's bottom plate
    lassign [at XLs1 padA] l0 - l1
    lassign [at XCin_1 bbox] - - cinx1
    lassign [at XLs1 bbox] lsx0
    set gx0 [expr {$cinx1 + 2.0}]; set gx1 [expr {$lsx0 - 2.0}]
    R metal7 $gx0 [lead XLs1 0 0.0 -1] $l1 10.0
    R metal7 $gx0 $Y $gx1 10.0
    R metal6 $gx0 $Y $gx1 10.0
    R via6 $gx0 $Y $gx1 10.0
    # (right of the ISNS column and of Cbyp's bottom plate, whichever reaches further: a smaller Ld2 pulls the column in)
    set gr0 [expr {max($vx1, [lindex [at XCbyp bbox] 2]) + 4.0}]; set gr1 [expr {$gr0 + 14.0}]
    R metal7 $gx0 [expr {$Y + 4.0}] $gr1 [expr {$Y + 18.0}]
    lassign [at XCbyp bbox] bx0 by0 bx1 by1
    R metal7 $gr0 [expr {$Y + 4.0}] $gr1 $by1
    # (a bridge 26 um tall: metal wider than 30 um both ways must be slotted, Slt.c)
    R metal5 [expr {[ok XCbyp 1] ? $bx1 : $bx1 + 1.0}] $by0 [expr {$gr0 + 3.0}] [expr {$by0 + 26.0}]
    stack [expr {$bx1 + 2.5}] $by0 $gr1 [expr {$by0 + 26.0}] 5 7
    foreach m {metal4 metal5 metal6} { R $m $gx0 $Y $gx1 [expr {$Y + 4.0}] }
    R via4 [expr {$gx0 + 0.05}] [expr {$Y + 0.05}] [expr {$gx1 - 0.05}] [expr {$Y + 3.95}]
    R via5 [expr {$gx0 + 0.45}] [expr {$Y + 0.45}] [expr {$gx1 - 0.45}] [expr {$Y + 3.55}]
    dict set pins GND [pin GND [expr {($gx0 + $gx1)/2}] [expr {$gx1 - $gx0}] $Y]
    set ::floor::gnd [list $gx0 $gx1 $gr0 $gr1]
    # ---------------- IN and OUT: from the bottom edge of the Cin_2 / Cout bottom plate (Metal5) down on a TopMetal2 port
    # column (portcol) to the pin (IN: Cin_1's plate joined to Cin_2's across their gap), not the Metal5 columns beside
    # the plates (IN's ran the full height of both, 6.6 um wide): IN's C to substrate 68.6 -> 66.6 fF, measured
    lassign [at XCin_1 bbox] cx0 c1y0
    lassign [at XCin_2 bbox] - c2y0 - c2y1
    if {[ok XCin_1 1] && [ok XCin_2 1]} { R metal5 $cx0 [expr {$c2y1 - 0.6}] [expr {$cx0 + 5.0}] [expr {$c1y0 + 0.6}] }
    dict set pins IN [portcol IN $cx0 $c2y0 [ok XCin_2 1] $Y 0]
    # OUT passes under the GND strap along the bottom edge (TopMetal2, Y+4 .. Y+18) on Metal5 and TopMetal1
    lassign [at XCout bbox] cx0 cy0 cx1 cy1
    dict set pins OUT [portcol OUT $cx0 $cy0 [ok XCout 1] $Y 1]
    # ---------------- DC nets (thin wires)
    set pins [dict merge $pins [dcwires $Y]]
    lassign [bbox_all] x0 y0 x1 y1
    return [dict create bbox [list $x0 $Y $x1 $y1] ports $ports pins $pins conflicts 0 rows 1]
}

# lowest y of the block: below every placed cell, room for the GND strap along the bottom edge
proc floor::ybot {} {
    variable P
    set y 0.0
    foreach n [array names P] { set y [expr {min($y, [lindex [at $n bbox] 1])}] }
    return [tile::g [expr {$y - 22.0}]]
}
proc floor::bbox_all {} {
    variable P; variable ext
    lassign $ext x0 y0 x1 y1
    foreach n [array names P] {
        lassign [at $n bbox] a b c d
        set x0 [expr {min($x0,$a)}]; set y0 [expr {min($y0,$b)}]; set x1 [expr {max($x1,$c)}]; set y1 [expr {max($y1,$d)}]
    }
    list [tile::g $x0] [tile::g $y0] [tile::g $x1] [tile::g $y1]
}
# a plain label naming an internal net (the extracted netlist keeps it), not a port
proc floor::label_net {n x y layer} {
    box [tile::g [expr {$x-0.1}]]um [tile::g [expr {$y-0.1}]]um [tile::g [expr {$x+0.1}]]um [tile::g [expr {$y+0.1}]]um
    label $n FreeSans 0.3 0 0 0 c $layer
}
# port pin at the bottom edge: Metal4 pad 1 um tall, label; returns {x width} (the parent's stub meets it)
# (the label a small box at the pin's centre: Magic's resistance extraction puts the port node at the label's corner, and
# from the corner of a 16 um GND pin it counted 0.22 ohm of spreading into the via stack, measured)
proc floor::pin {n x wd y} {
    R metal4 [expr {$x - $wd/2}] $y [expr {$x + $wd/2}] [expr {$y + 1.0}]
    set h [expr {min(0.15, $wd/2)}]
    box [tile::g [expr {$x - $h}]]um [tile::g $y]um [tile::g [expr {$x + $h}]]um [tile::g [expr {$y + 0.5}]]um
    label $n FreeSans 0.3 0 0 0 c metal4
    port make
    return [list $x $wd]
}

# a port column wd um wide at x0: Metal5 out of a MIM bottom plate whose bbox bottom is yb (joined when ok), a stack to
# TopMetal2 below it (its TopMetal1 1.2 um below the plate's edge), TopMetal2 down to the pin stack (under5: the last
# 30 um on Metal5 and TopMetal1, under the GND strap along the bottom edge; on Metal5 alone 0.9 ohm of OUT's 2.2);
# returns the pin's {x width}. Via stacks are long (TopVia2 cuts are 1.1 ohm each in the extraction: 3 x 3 um stacks put
# 4 ohm in series with each port, S21 -0.4 dB; with 10 um TopVia2 fields the IN column was 1.25 ohm, now 30 um), and
# the column 5 um wide (3 um: IN 0.93, OUT 1.7 ohm; once S11 is spent, their ohms cost more S21 and NF than their C)
proc floor::portcol {n x0 yb ok Y under5 {wd 5.0}} {
    set x1 [expr {$x0 + $wd}]
    R metal5 $x0 [expr {$yb - 11.2}] $x1 [expr {$ok ? $yb + 0.6 : $yb - 1.0}]
    stack $x0 [expr {$yb - 11.2}] $x1 [expr {$yb - 1.2}] 5 7
    set t0 [expr {max($Y + 30.0, $yb - 31.2)}]
    stack $x0 $t0 $x1 [expr {$yb - 1.2}] 6 7
    if {$under5} {
        R metal7 $x0 [expr {$Y + 20.0}] $x1 [expr {$yb - 1.2}]
        stack $x0 [expr {$Y + 20.0}] $x1 [expr {$Y + 30.0}] 5 7
        stack $x0 $Y $x1 [expr {$Y + 30.0}] 5 6
        stack $x0 $Y $x1 [expr {$Y + 4.0}] 4 5
    } else {
        R metal7 $x0 $Y $x1 [expr {$yb - 1.2}]
        stack $x0 $Y $x1 [expr {$Y + 10.0}] 4 7
        stack $x0 $Y $x1 [expr {$Y + 30.0}] 6 7
    }
    pin $n [expr {$x0 + $wd/2}] $wd $Y
}

# Manhattan wire through points on one layer, width wd
proc floor::wire {layer wd pts} {
    set h [expr {$wd / 2.0}]
    foreach {x0 y0} [lrange $pts 0 end-2] {x1 y1} [lrange $pts 2 end] {
        if {$x1 eq ""} break
        R $layer [expr {min($x0,$x1)-$h}] [expr {min($y0,$y1)-$h}] [expr {max($x0,$x1)+$h}] [expr {max($y0,$y1)+$h}]
    }
}
# via2 square (Metal2 <-> Metal3 junction) centred at x y
proc floor::v2 {x y} { stack [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] 2 3 }
proc floor::pinstack {n x y a} {
    # a thin net's pin: its wire (metal a) stacked to the Metal4 pad at the bottom edge
    stack [expr {$x-0.3}] $y [expr {$x+0.3}] [expr {$y+1.0}] $a 4
    pin $n $x 0.6 $y
}

# DC nets: VBS, VG1, VDD, B2, FB, the bias string, tie rings to GND. Layers: Metal2 across, Metal3 up/down, where a
# crossing needs it; all away from the RF stacks (Metal4 and up) except FB (Metal4, a feedback net of its own)
proc floor::dcwires {Y} {
    variable HS
    set pins [dict create]
    lassign [at XM1 ring] r1x0 r1y0 r1x1 r1y1
    lassign [at XM2 ring] r2x0 r2y0 r2x1 r2y1
    lassign [at XCin_1 bbox] cinx0
    set xvbs [expr {$cinx0 - 14.0}]; set xvg1 [expr {$cinx0 - 11.0}]
    # VBS: M1's body stack up on Metal3, across on Metal2 above the strip's wires, down the left edge
    set b [at XM1 B]; set bx [cx $b]; set by [expr {[ok XM1 3] ? [cy $b] : [cy $b] + 1.5}]
    wire metal3 0.3 [list $bx $by $bx 33.55]
    v2 $bx 33.55
    wire metal2 0.3 [list $bx 33.55 $xvbs 33.55 $xvbs [expr {$Y + 0.5}]]
    dict set pins VBS [pinstack VBS $xvbs $Y 2]
    # VDD: M1's NWell ring up and right on Metal2 (y 32.9, yv past XRg2) to a column beside Cbyp, down to the sense resistor's stack
    set xb2 [expr {[lindex [at XLd1 bbox] 2] + 2.2}]; set xg2 [expr {$xb2 - 1.3}]; set xvd [expr {$xb2 + 1.7}]
    set nw [at XM1 NW]
    # XRg2's head fields carry Metal1-4 up to its top: the row steps up left of it into the gap below Rb3a (yv),
    # under Rb2's VDD head (A), which drops onto it
    lassign [at XRg2 bbox] qx0 - - qy1
    lassign [at XRb3a bbox] - qy2
    set h [at XRb2 A]
    set yv [expr {max(32.9, ($qy1 + $qy2)/2.0)}]; set xj [expr {min($qx0 - 1.0, [cx $h])}]
    wire metal2 0.3 [list [cx $nw] [cy $nw] [cx $nw] 32.9 $xj 32.9 $xj $yv $xvd $yv $xvd 6.0]
    wire metal2 0.3 [list [cx $h] [expr {[ok XRb2 0] ? [cy $h] : [cy $h] - 1.0}] [cx $h] $yv]
    # M2's NWell ring (bottom left, M2 is flipped) down to y 6 and across to the same column
    set nw [at XM2 NW]
    wire metal2 0.3 [list [cx $nw] [cy $nw] [cx $nw] 6.0 $xvd 6.0]
    # the column on to Rd's VDD head at the bottom edge: Metal2 on at y 6, Metal3 down the gap between Ld2 and Rd,
    # under Rd onto the supply strap (this wire feeds bias dividers and NWell rings only: microamps)
    set sx0 [expr {[cx [at XRd A]] - 4.5}]
    lassign [at XRd bbox] rx0 ry0
    set xl [expr {$rx0 - 1.7}]; set yb [expr {$ry0 - 1.5}]
    wire metal2 0.3 [list $xvd 6.0 $xl 6.0]
    v2 $xl 6.0
    wire metal3 0.3 [list $xl 6.0 $xl $yb [expr {$sx0 + 1.0}] $yb]
    stack [expr {$sx0 + 0.5}] [expr {$yb - 0.5}] [expr {$sx0 + 1.5}] [expr {$yb + 0.5}] 3 4
    # B2: M2's body stack down on Metal3, across on Metal2 (y 4.5), up the column on Metal3 to the bias string
    set b [at XM2 B]
    wire metal3 0.3 [list [cx $b] [expr {[ok XM2 3] ? [cy $b] : [cy $b] - 1.5}] [cx $b] 4.5]
    v2 [cx $b] 4.5
    wire metal2 0.3 [list [cx $b] 4.5 $xb2 4.5]
    v2 $xb2 4.5
    # G2 to the bias string: from the top end of XRg2's head B on Metal3, across on Metal2 (y 36.5)
    lassign [at XRg2 B] gx0 gy0 gx1 gy1
    set gxc [expr {($gx0+$gx1)/2}]
    set h2 [at XRb2 B]
    # (0.2 um: it passes 0.25 um from Rb3a's tie-ring stack, M3.b); then left to Rb2's G2 head
    if {[ok XRg2 1] && [ok XRb3a 0]} { wire metal3 0.2 [list $gxc [expr {$gy1 - 0.5}] $gxc [cy [at XRb3a A]]] }
    if {[ok XRg2 1] && [ok XRb2 1]} { wire metal3 0.2 [list $gxc [expr {$gy1 - 0.5}] $gxc [cy $h2] [cx $h2] [cy $h2]] }
    # RB3A: Rb3a's far head (B) across on Metal2 to the column beside Cbyp (Rb2's VDD head drops onto the VDD row)
    set h [at XRb3a B]
    wire metal2 0.3 [list [expr {[ok XRb3a 1] ? [cx $h] : [cx $h] + 1.0}] [cy $h] $xg2 [cy $h]]
    v2 $xg2 [cy $h]
    # their tie rings: Metal1 bridges, Rb3a's down onto XRg2's ring, Rb2's across onto Rb3a's along the bottom edge
    lassign [at XRb3a bbox] x0 y0 x1 y1
    lassign [at XRg2 bbox] - - - gy1t
    R metal1 [expr {$x0 + 0.5}] [expr {$gy1t - 0.3}] [expr {$x0 + 1.0}] [expr {$y0 + 0.3}]
    set xa0 $x0
    lassign [at XRb2 bbox] x0 y0 x1 y1
    R metal1 [expr {$x1 - 0.3}] $y0 [expr {$xa0 + 0.3}] [expr {$y0 + 0.26}]
    # VG1: Rb1's head A up on Metal3 (y 31), left to the VG1 column and down; Cvg1's top plate joins it
    set a [at XRb1 A]
    wire metal3 0.3 [list [cx $a] [expr {[ok XRb1 0] ? [cy $a] : [cy $a] + 1.5}] [cx $a] 31.0 $xvg1 31.0 $xvg1 [expr {$Y + 0.5}]]
    dict set pins VG1 [pinstack VG1 $xvg1 $Y 3]
    lassign [mim XCvg1] mx0 my0 mx1 my1
    R metal6 [expr {$mx1 - 4.0}] [expr {[ok XCvg1 0] ? $my1 - 1.0 : $my1 + 0.9}] [expr {$mx1 - 0.2}] [expr {$my1 + 3.0}]
    foreach m {metal5 metal4 metal3} { R $m [expr {$mx1 - 4.0}] [expr {$my1 + 0.9}] [expr {$mx1 - 0.2}] [expr {$my1 + 3.0}] }
    R via5 [expr {$mx1 - 3.55}] [expr {$my1 + 1.35}] [expr {$mx1 - 0.65}] [expr {$my1 + 2.55}]
    R via4 [expr {$mx1 - 3.95}] [expr {$my1 + 0.95}] [expr {$mx1 - 0.25}] [expr {$my1 + 2.95}]
    R via3 [expr {$mx1 - 3.95}] [expr {$my1 + 0.95}] [expr {$mx1 - 0.25}] [expr {$my1 + 2.95}]
    wire metal3 0.4 [list [expr {$mx1 - 2.0}] [expr {$my1 + 2.0}] $xvg1 [expr {$my1 + 2.0}]]
    # VBS: Cvbs1's top plate (TopMetal1 patch at its right end) on TopMetal1 at y 30.5 over Rb1 and the G1 strap to a
    # stack onto M1's body column (Metal3): the cap sits on the body's own node (on the VBS row at the cap's left end it
    # was 65 um of 0.3 um Metal2 away: NF -0.09 dB against -0.17 for the ideal local cap, measured)
    lassign [mim XCvbs1] mx0 my0 mx1 my1
    set bx [cx [at XM1 B]]
    R metal6 [expr {$mx1 - 4.0}] [expr {[ok XCvbs1 0] ? $my1 - 1.0 : $my1 + 0.9}] [expr {$mx1 - 2.0}] 32.5
    R metal6 [expr {$mx1 - 4.0}] 30.5 [expr {$bx + 1.0}] 32.5
    stack [expr {$bx - 1.0}] 30.5 [expr {$bx + 1.0}] 32.5 3 6
    lassign $::floor::gnd gx0 gx1
    lassign [at XCvbs1 bbox] - by0
    R metal5 [expr {$gx0 + 1.0}] 8.0 [expr {$gx1 - 1.0}] [expr {[ok XCvbs1 1] ? $by0 + 0.5 : $by0 - 1.0}]
    R via5 [expr {$gx0 + 1.45}] 8.45 [expr {$gx1 - 1.45}] 9.55
    # FB: Cfb's top plate escapes up (TopMetal1 strip, Metal5 pad), Metal4 at y 29 to Rfb's head B
    lassign [mim XCfb] mx0 my0 mx1 my1
    set p0 [expr {$mx1 - 3.9}]; set p1 [expr {$mx1 - 0.2}]
    R metal6 $p0 [expr {[ok XCfb 0] ? $my1 - 1.0 : $my1 + 2.6}] $p1 [expr {$my1 + 4.6}]
    R metal5 $p0 [expr {$my1 + 3.1}] $p1 [expr {$my1 + 4.6}]
    R metal4 $p0 [expr {$my1 + 3.1}] $p1 [expr {$my1 + 4.6}]
    R via5 [expr {$p0 + 0.45}] [expr {$my1 + 3.45}] [expr {$p1 - 0.45}] [expr {$my1 + 4.25}]
    R via4 [expr {$p0 + 0.05}] [expr {$my1 + 3.15}] [expr {$p1 - 0.05}] [expr {$my1 + 4.55}]
    set fy [expr {$my1 + 3.85}]
    set b [at XRfb B]
    # (an opened pin: the run stops 1 um left of Rfb's box; with M1's tie ring 1.0 um away Rfb sits 0.6 um higher and
    # its head B reaches the run's height, so stopping short above the head no longer left it open)
    if {[ok XRfb 1]} {
        wire metal4 0.4 [list [expr {($p0+$p1)/2}] $fy [cx $b] $fy [cx $b] [cy $b]]
        # the drop as wide as the head: a head ending just below the run left a 0.17 um Metal4 notch (M4.b)
        lassign $b hx0 - hx1 -
        R metal4 $hx0 [expr {min([cy $b], $fy - 0.2)}] $hx1 [expr {max([cy $b], $fy + 0.2)}]
    } else {
        wire metal4 0.4 [list [expr {($p0+$p1)/2}] $fy [expr {[lindex [at XRfb bbox] 0] - 1.0}] $fy]
    }
    label_net FB [cx $b] $fy metal4
    # ---- tie rings to GND: M1's group ring to the GND strap (Metal2, y r1y0+0.15), M2's ring to M1's (Metal2, y 2.5);
    # the resistors' rings bridged in Metal1 to the group ring beside them
    lassign $::floor::gnd gx0 gx1 gr0 gr1
    set yy [expr {$r1y0 + 0.15}]
    stack [expr {$r1x0}] [expr {$yy - 0.15}] [expr {$r1x0 + 0.3}] [expr {$yy + 0.35}] 1 2
    wire metal2 0.3 [list [expr {$r1x0 + 0.15}] $yy [expr {$gx1 - 1.5}] $yy]
    stack [expr {$gx1 - 3.0}] [expr {$yy - 1.0}] $gx1 [expr {$yy + 1.0}] 2 7
    stack [expr {$r1x1 - 0.3}] [expr {$yy - 0.15}] $r1x1 [expr {$yy + 0.35}] 1 2
    stack [expr {$r2x0}] [expr {$yy - 0.15}] [expr {$r2x0 + 0.3}] [expr {$yy + 0.35}] 1 2
    wire metal2 0.3 [list [expr {$r1x1 - 0.15}] $yy [expr {$r1x1 - 0.15}] 2.5 [expr {$r2x0 + 0.15}] 2.5 [expr {$r2x0 + 0.15}] $yy]
    lassign [at XRb1 bbox] x0 y0 x1 y1
    R metal1 [expr {$x1 - 0.3}] 5.0 [expr {$r1x0 + 0.3}] 5.5
    lassign [at XRfb bbox] x0 y0 x1 y1
    R metal1 [expr {$x0 + 1.0}] [expr {$r1y1 - 0.3}] [expr {$x0 + 1.5}] [expr {$y0 + 0.3}]
    lassign [at XRg2 bbox] x0 y0 x1 y1
    R metal1 [expr {$x1 - 0.3}] 15.0 [expr {$r2x0 + 0.3}] 15.5
    # Rd's ring: Metal2 right under the VDD strap to the GND strap
    set s [at XRd SUB]
    wire metal2 0.3 [list [cx $s] [cy $s] [expr {$gr0 + 2.0}] [cy $s]]
    stack $gr0 [expr {[cy $s] - 1.0}] [expr {$gr0 + 3.0}] [expr {[cy $s] + 1.0}] 2 7
    # Cvg1's bottom plate to the GND strap on Metal5
    # (a band at most 24 um tall: Metal5 wider than 30 um both ways must be slotted, Slt.c)
    lassign [at XCvg1 bbox] x0 y0 x1 y1
    set yc [expr {($y0 + $y1)/2}]; set y0 [expr {max($y0, $yc - 12.0)}]; set y1 [expr {min($y1, $yc + 12.0)}]
    R metal5 [expr {[ok XCvg1 1] ? $x1 : $x1 + 1.0}] $y0 [expr {$gx0 + 4.0}] $y1
    R via5 [expr {$gx0 + 0.45}] [expr {$y0 + 0.45}] [expr {$gx0 + 3.55}] [expr {$y1 - 0.45}]
    # ---- the bias string above Cbyp: heads out on Metal3 to Metal2 rows above and below it
    set ytop 0.0; set ybt 1e9
    foreach r {XRb3b XRb3c XRb5 XRb4} { lassign [at $r bbox] - y0 - y1; set ytop [expr {max($ytop, $y1)}]; set ybt [expr {min($ybt, $y0)}] }
    # row -> y: above (RB3A, GND, VDD), below (G2, RB3B, B2)
    set row [dict create RB3A [expr {$ytop + 1.0}] GNDt [expr {$ytop + 1.8}] VDD [expr {$ytop + 2.6}] \
        RB3B [expr {$ybt - 1.8}] B2 [expr {$ybt - 2.6}]]
    set xs [dict create]
    foreach {r h n} {XRb3b A RB3A XRb3b B RB3B XRb3c A RB3B XRb3c B GNDt
                     XRb5 A B2 XRb5 B GNDt XRb4 A VDD XRb4 B B2} {
        set hr [at $r $h]
        set ry [dict get $row $n]
        set y0 [expr {[ok $r [expr {$h eq "A" ? 0 : 1}]] ? [cy $hr] : [cy $hr] + ($ry > [cy $hr] ? 1.0 : -1.0)}]
        wire metal3 0.3 [list [cx $hr] $y0 [cx $hr] $ry]
        v2 [cx $hr] $ry
        dict lappend xs $n [cx $hr]
    }
    # tie rings (SUB stacks) to the GND row on top / a GND row just below it
    foreach r {XRb3b XRb3c XRb5 XRb4} {
        set sr [at $r SUB]
        set ry [expr {[cy $sr] > ($ytop + $ybt)/2 ? [dict get $row GNDt] : $ybt - 3.4}]
        wire metal3 0.3 [list [cx $sr] [cy $sr] [cx $sr] $ry]
        v2 [cx $sr] $ry
        if {$ry < $ybt} { dict lappend xs GNDb [cx $sr] } else { dict lappend xs GNDt [cx $sr] }
    }
    dict set row GNDb [expr {$ybt - 3.4}]
    # rows, joined to their column (x) or to the GND strap on the right
    dict lappend xs RB3A $xg2; dict lappend xs B2 $xb2; dict lappend xs VDD $xvd
    dict lappend xs GNDt [expr {$gr0 + 1.5}]; dict lappend xs GNDb [expr {$gr0 + 1.5}]
    dict for {n ys} $row {
        set l [lsort -real [dict get $xs $n]]
        wire metal2 0.3 [list [lindex $l 0] $ys [lindex $l end] $ys]
    }
    # the columns beside Cbyp: G2 and B2 on Metal3, VDD on Metal3 above the strip
    set h [at XRb3a B]
    wire metal3 0.3 [list $xg2 [cy $h] $xg2 [dict get $row RB3A]]
    v2 $xg2 [dict get $row RB3A]
    wire metal3 0.3 [list $xb2 4.5 $xb2 [dict get $row B2]]
    v2 $xb2 [dict get $row B2]
    v2 $xvd $yv
    wire metal3 0.3 [list $xvd $yv $xvd [dict get $row VDD]]
    v2 $xvd [dict get $row VDD]
    foreach n {GNDt GNDb} {
        stack $gr0 [expr {[dict get $row $n] - 1.0}] [expr {$gr0 + 3.0}] [expr {[dict get $row $n] + 1.0}] 2 7
    }
    # the GND strap on the right reaches the top GND row
    R metal7 $gr0 0.0 $gr1 [expr {[dict get $row GNDt] + 0.6}]
    return $pins
}
