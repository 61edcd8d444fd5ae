# leaf.tcl -- hand-drawn leaf cells for IHP SG13G2, painted layer by layer in Magic.
# All dimensions are in micrometres (um). Each leaf proc creates (or clears) a Magic cell
# named <name>, draws it, labels its pins and saves it. Nothing here calls the kit's gencell.
# Source from a Magic session started with the kit's ihp-sg13g2.magicrc.

namespace eval leaf {
    # Design rules used below (um), from the SG13G2 layout rules / KLayout deck.
    variable cnt      0.16   ;# Cnt.a contact size
    variable cnt_act  0.07   ;# Cnt.c active encloses contact
    variable cnt_gate 0.11   ;# Cnt.f contact to gate spacing
    variable cnt_poly 0.07   ;# Cnt.d poly encloses contact
    variable m1_end   0.05   ;# M1.c1 Metal1 end-of-line enclosure of contact
    variable gat_ext  0.18   ;# Gat.c gate extension beyond active
    variable m1_space 0.18   ;# M1.b
    variable m2_space 0.21   ;# M2.b
    variable act_space 0.21  ;# Act.b
}

# Snap a value in um to the 5 nm grid (Magic internal unit with magscale 1 2).
proc leaf::g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

# Paint one layer over a rectangle given in um.
proc leaf::rect {layer x0 y0 x1 y1} {
    box [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    paint $layer
}

# Paint a rectangular ring: outer box x0 y0 x1 y1, ring width wd (um).
proc leaf::ring {layer x0 y0 x1 y1 wd} {
    rect $layer $x0 $y0 $x1 [expr {$y0 + $wd}]
    rect $layer $x0 [expr {$y1 - $wd}] $x1 $y1
    rect $layer $x0 $y0 [expr {$x0 + $wd}] $y1
    rect $layer [expr {$x1 - $wd}] $y0 $x1 $y1
}

# A labelled port: paints the layer under the label so the port connects (see notes section 1).
proc leaf::pin {name layer x0 y0 x1 y1} {
    variable pins
    variable cur
    lappend pins($cur) [list $name [list $layer $x0 $y0 $x1 $y1]]
    rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.1 0 0 0 c $layer
    port make
}

# Open (or create) cell name as the edit cell and clear it.
proc leaf::start {name} {
    variable pins
    variable cur $name
    load $name -quiet
    set pins($name) {}
    # Clear whatever an earlier run left in the cell (paint, labels, sub-cells).
    box -1000um -1000um 1000um 1000um
    select area
    delete
    select clear
}

# Make an existing cell the edit cell again (after drawing a sub-cell).
proc leaf::open {name} {
    variable cur $name
    load $name
}

# Place cell c in the edit cell at its own coordinates (no offset).
proc leaf::place {c {x 0} {y 0}} {
    box 0 0 0 0
    getcell $c child 0 0 parent [g $x]um [g $y]um
}

proc leaf::finish {name} {
    select clear
    save $name
}

# ---------------------------------------------------------------------------
# Isolated finger NMOS.
#   w  : finger width (um)    l : gate length (um)    nf : number of fingers
# Fingers are vertical (the width w runs along y). Contacts alternate S D S D ...
# S fingers are strapped in Metal1 below the device, D fingers go up by Via1 to a
# Metal2 strap above, the gates are joined by a poly bar above the active with a
# poly contact and a Metal1 bar (pin G). Around it: p+ tie ring (B) in the p-well,
# 1.0 um p-well gap, 2.0 um NWell ring with an n+ tap (NW), and nBuLay (dnwell)
# reaching 1.0 um into the NWell ring, so the p-well is isolated from the substrate.
# Returns the cell bounding box in um.
# ---------------------------------------------------------------------------
# fingers: diffusion `diff` with nf gates of length l over width w, the contacted poly gate bar above and its
# Metal1; the caller draws the S/D contacts. Sets sd sde p bx0 bx1 pb0 pb1 gm0 gm1 sbar0 sbar1 dbar0 dbar1 in the caller.
proc leaf::fingers {diff w l nf {bar 0.40}} {
    variable cnt; variable cnt_act; variable cnt_gate; variable cnt_poly
    variable m1_end; variable gat_ext
    upvar sd sd sde sde p p bx0 bx0 bx1 bx1 pb0 pb0 pb1 pb1 gm0 gm0 gm1 gm1 sbar0 sbar0 sbar1 sbar1 dbar0 dbar0 dbar1 dbar1
    set sd  [expr {$cnt + 2*$cnt_gate}]          ;# inner S/D region between gates
    set sde [expr {$cnt_act + $cnt + $cnt_gate}] ;# end S/D region
    set p   [expr {$l + $sd}]                    ;# finger pitch
    set xa1 [expr {2*$sde + $nf*$l + ($nf-1)*$sd}]
    rect $diff 0 0 $xa1 $w
    set pb0 [expr {$w + $gat_ext}]
    set pb1 [expr {$pb0 + $cnt + 2*$cnt_poly}]
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$sde + $i*$p}]
        rect poly $gx -$gat_ext [expr {$gx + $l}] $pb0
    }
    # Gate bar: poly over field above active, contacted along its length.
    set bx0 $sde ; set bx1 [expr {$sde + ($nf-1)*$p + $l}]
    if {$bx1 - $bx0 < 0.40} {
        set c [expr {($bx0 + $bx1)/2.0}] ; set bx0 [expr {$c-0.2}] ; set bx1 [expr {$c+0.2}]
    }
    rect poly $bx0 $pb0 $bx1 $pb1
    rect polycont [expr {$bx0+$cnt_poly}] [expr {$pb0+$cnt_poly}] [expr {$bx1-$cnt_poly}] [expr {$pb1-$cnt_poly}]
    set gm0 [expr {$pb0+$cnt_poly-$m1_end}] ; set gm1 [expr {$pb1-$cnt_poly+$m1_end}]
    rect metal1 [expr {$bx0+$cnt_poly-$m1_end}] $gm0 [expr {$bx1-$cnt_poly+$m1_end}] $gm1
    # bar: height of the S and D straps (um); an RF array takes more, so its via fields hold rows of cuts
    set sbar1 [expr {-$gat_ext - 0.25}] ; set sbar0 [expr {$sbar1 - $bar}]
    set dbar0 [expr {$gm1 + 0.30}]      ; set dbar1 [expr {$dbar0 + $bar}]
    return $xa1
}

proc leaf::nmos_iso {name w l nf {tie_gap 0.40} {pw_gap 1.0} {nw_ring 2.0} {bar 0.40}} {
    variable cnt; variable cnt_act; variable cnt_gate; variable cnt_poly
    variable m1_end; variable gat_ext
    start $name
    set xa1 [fingers ndiff $w $l $nf $bar]
    # S/D contacts. Metal1 fingers 0.26 wide; S reach down to the S bar, D carry Via1.
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$sde + $k*$p - $cnt_gate - $cnt/2.0}]
        lappend xs $cx
        rect ndiffc [expr {$cx-$cnt/2}] $cnt_act [expr {$cx+$cnt/2}] [expr {$w-$cnt_act}]
        # fingers as narrow as the rules allow (M1.c 0 beside a contact, V1.c 0.01 beside a Via1): the S-D and
        # G-D couplings of an array are mostly these fingers side by side
        if {$k % 2 == 0} {
            rect metal1 [expr {$cx-0.08}] $sbar0 [expr {$cx+0.08}] [expr {$w-$cnt_act+$m1_end}]
        } else {
            rect metal1 [expr {$cx-0.105}] [expr {$cnt_act-$m1_end}] [expr {$cx+0.105}] [expr {$w-$cnt_act+$m1_end}]
            rect via1 [expr {$cx-0.10}] [expr {$cnt_act}] [expr {$cx+0.10}] [expr {$w-$cnt_act}]
            rect metal2 [expr {$cx-0.105}] [expr {$cnt_act-$m1_end}] [expr {$cx+0.105}] $dbar1
        }
    }
    set sx0 [expr {[lindex $xs 0]-0.13}] ; set sx1 [expr {[lindex $xs end]-0.13+0.26}]
    set evenlast [lindex $xs [expr {$nf - ($nf % 2)}]]
    pin S metal1 $sx0 $sbar0 [expr {$evenlast+0.13}] $sbar1
    set dx0 [expr {[lindex $xs 1]-0.13}] ; set oddlast [lindex $xs [expr {$nf - 1 + ($nf % 2)}]]
    pin D metal2 $dx0 $dbar0 [expr {$oddlast+0.13}] $dbar1
    pin G metal1 [expr {$bx0+$cnt_poly-$m1_end}] $gm0 [expr {$bx1-$cnt_poly+$m1_end}] $gm1
    # Device extent (all layers) before the rings.
    set ix0 [expr {min(0.0, $sx0, $bx0)}] ; set ix1 [expr {max($xa1, $sx1, $bx1)}]
    set iy0 $sbar0 ; set iy1 $dbar1
    # p+ tie ring (B): active 0.30 wide, contact 0.16 centred, Metal1 0.26.
    set t 0.30
    set rx0 [expr {$ix0 - $tie_gap - $t}] ; set ry0 [expr {$iy0 - $tie_gap - $t}]
    set rx1 [expr {$ix1 + $tie_gap + $t}] ; set ry1 [expr {$iy1 + $tie_gap + $t}]
    ring psd $rx0 $ry0 $rx1 $ry1 $t
    ring psc [expr {$rx0+0.07}] [expr {$ry0+0.07}] [expr {$rx1-0.07}] [expr {$ry1-0.07}] 0.16
    ring metal1 [expr {$rx0+0.02}] [expr {$ry0+0.02}] [expr {$rx1-0.02}] [expr {$ry1-0.02}] 0.26
    pin B metal1 [expr {$rx0+0.02}] [expr {($ry0+$ry1)/2-0.2}] [expr {$rx0+0.28}] [expr {($ry0+$ry1)/2+0.2}]
    # Isolated p-well: everything inside the NWell ring.
    set nx0 [expr {$rx0 - $pw_gap}] ; set ny0 [expr {$ry0 - $pw_gap}]
    set nx1 [expr {$rx1 + $pw_gap}] ; set ny1 [expr {$ry1 + $pw_gap}]
    rect pwell $nx0 $ny0 $nx1 $ny1
    # NWell ring with n+ tap: nsc 0.6 centred, nsd and Metal1 0.07 larger.
    set ox0 [expr {$nx0-$nw_ring}] ; set oy0 [expr {$ny0-$nw_ring}]
    set ox1 [expr {$nx1+$nw_ring}] ; set oy1 [expr {$ny1+$nw_ring}]
    ring nwell $ox0 $oy0 $ox1 $oy1 $nw_ring
    set m [expr {($nw_ring - 0.6)/2.0}]
    ring nsd [expr {$ox0+$m-0.07}] [expr {$oy0+$m-0.07}] [expr {$ox1-$m+0.07}] [expr {$oy1-$m+0.07}] 0.74
    ring nsc [expr {$ox0+$m}] [expr {$oy0+$m}] [expr {$ox1-$m}] [expr {$oy1-$m}] 0.60
    ring metal1 [expr {$ox0+$m-0.07}] [expr {$oy0+$m-0.07}] [expr {$ox1-$m+0.07}] [expr {$oy1-$m+0.07}] 0.74
    set cy [expr {($oy0+$oy1)/2}]
    pin NW metal1 [expr {$ox0+$m-0.07}] [expr {$cy-0.3}] [expr {$ox0+$m+0.67}] [expr {$cy+0.3}]
    # nBuLay from the NWell inner edge out to 1.0 um inside the ring.
    rect dnwell [expr {$nx0-1.0}] [expr {$ny0-1.0}] [expr {$nx1+1.0}] [expr {$ny1+1.0}]
    finish $name
    return [list $ox0 $oy0 $ox1 $oy1]
}

# p+ substrate-tie ring (active 0.30, contact 0.16, Metal1 0.26) around the box x0 y0 x1 y1
# (outer edge of the ring); optional pin name on its left side.
#   bars 1: four separate contact strips, 0.36 um apart at the corners, so that the ring is
#   legal even when Magic writes its contacts as ContBar (cells carrying a CONTBAR hint).
proc leaf::ptie_ring {x0 y0 x1 y1 {pinname ""} {bars 0}} {
    ring psd $x0 $y0 $x1 $y1 0.30
    if {$bars} {
        set a [expr {$x0+0.07}] ; set b [expr {$x1-0.07}]
        rect psc $a [expr {$y0+0.07}] $b [expr {$y0+0.23}]
        rect psc $a [expr {$y1-0.23}] $b [expr {$y1-0.07}]
        rect psc $a [expr {$y0+0.59}] [expr {$a+0.16}] [expr {$y1-0.59}]
        rect psc [expr {$b-0.16}] [expr {$y0+0.59}] $b [expr {$y1-0.59}]
    } else {
        ring psc [expr {$x0+0.07}] [expr {$y0+0.07}] [expr {$x1-0.07}] [expr {$y1-0.07}] 0.16
    }
    ring metal1 [expr {$x0+0.02}] [expr {$y0+0.02}] [expr {$x1-0.02}] [expr {$y1-0.02}] 0.26
    if {$pinname ne ""} {
        set cy [expr {($y0+$y1)/2.0}]
        pin $pinname metal1 [expr {$x0+0.02}] [expr {$cy-0.2}] [expr {$x0+0.28}] [expr {$cy+0.2}]
    }
}

# ---------------------------------------------------------------------------
# rppd unit: p+ poly resistor, body w x l (um) along y, one contact-bar head at each end.
#   Head: poly 0.43 long = 0.20 contact-to-body + 0.16 ContBar + 0.07 poly enclosure.
#   Metal1 covers each ContBar by 0.05 on all sides (CntB.h1).
#   tie 1: p+ substrate tie ring around it, pin SUB (the resistor's third terminal).
# Pins: A (top head), B (bottom head), SUB. Run flow/fix_polyres.py on the written GDS.
# ---------------------------------------------------------------------------
proc leaf::rppd {name w l {tie 1} {tie_gap 0.50}} { polyres $name ppolyres $w $l $tie $tie_gap }
# rsil unit: the same drawing with a salicided n+ poly body (Magic nres: PolyRes and RES, no pSD and no SalBlock);
# the kit's rsil rules (Rsil.b RES to Cont 0.12, Rsil.d pSD to GatPoly 0.18) hold with the rppd head; the tie gap is
# 0.6 um (its ExtBlock, 0.2 um beyond the poly, must stay 0.31 um from the ring's pSD: EXTB.c; 0.5 um gave 4 errors)
proc leaf::rsil {name w l {tie 1} {tie_gap 0.60}} { polyres $name npolyres $w $l $tie $tie_gap }
proc leaf::polyres {name body w l tie tie_gap} {
    start $name
    set hd 0.43
    rect $body 0 0 $w $l
    rect poly 0 -$hd $w 0
    rect poly 0 $l $w [expr {$l+$hd}]
    set bars {}
    foreach {y0 y1} [list [expr {-$hd+0.07}] [expr {-$hd+0.23}] [expr {$l+0.20}] [expr {$l+0.36}]] {
        rect polycont 0.07 $y0 [expr {$w-0.07}] $y1
        lappend bars [list 0.07 $y0 [expr {$w-0.07}] $y1]
    }
    # Mark the head contacts as bar contacts (ContBar) for Magic's GDS output. Measured in
    # Magic 8.3.629: the hint values act in units of 0.02 um, are kept in memory only (not in
    # the .mag), and a rectangle over the top head alone was not honoured, so one rectangle
    # covers both heads and the body, 0.1-0.2 um beyond the poly (short of the tie ring).
    set hint {}
    foreach v [list -0.2 [expr {-$hd-0.1}] [expr {$w+0.2}] [expr {$l+$hd+0.1}]] {
        lappend hint [expr {round($v/0.02)}]
    }
    property MASKHINTS_CONTBAR [join $hint " "]
    lassign [lindex $bars 0] a b c d
    pin B metal1 [expr {$a-0.05}] [expr {$b-0.05}] [expr {$c+0.05}] [expr {$d+0.05}]
    lassign [lindex $bars 1] a b c d
    pin A metal1 [expr {$a-0.05}] [expr {$b-0.05}] [expr {$c+0.05}] [expr {$d+0.05}]
    set bb [list 0 -$hd $w [expr {$l+$hd}]]
    if {$tie} {
        set t [expr {$tie_gap + 0.30}]
        set bb [list [expr {-$t}] [expr {-$hd-$t}] [expr {$w+$t}] [expr {$l+$hd+$t}]]
        rect pwell {*}$bb
        ptie_ring {*}$bb SUB 1
    }
    finish $name
    return $bb
}

# ---------------------------------------------------------------------------
# cap_cmim unit: MIM plate w x l (um) between Metal5 (bottom, pin MINUS) and TopMetal1
# (top, pin PLUS, through the MIM via field). Metal5 encloses MIM by 0.6 um (Mim.c) and
# carries a 1.0 um tab on the right for MINUS; the MIM via field is inset 0.2 um.
# ---------------------------------------------------------------------------
proc leaf::cmim {name w l {tab 1.0}} {
    start $name
    rect metal5 -0.6 -0.6 [expr {$w+0.6+$tab}] [expr {$l+0.6}]
    rect mimcap 0 0 $w $l
    rect mimcc 0.2 0.2 [expr {$w-0.2}] [expr {$l-0.2}]
    # PLUS: label on the TopMetal1 that the via field implies (no extra paint over the contact).
    box [g [expr {$w/2.0-0.5}]]um [g [expr {$l/2.0-0.5}]]um [g [expr {$w/2.0+0.5}]]um [g [expr {$l/2.0+0.5}]]um
    label PLUS FreeSans 0.1 0 0 0 c metal6
    port make
    pin MINUS metal5 [expr {$w+0.6}] 0 [expr {$w+0.6+$tab}] $l
    finish $name
    return [list -0.6 -0.6 [expr {$w+0.6+$tab}] [expr {$l+0.6}]]
}

# ---------------------------------------------------------------------------
# Guard-ring leaves, for tiling. kind p = p+ substrate tie (psd, no well);
# kind n = n+ tap in its own NWell band (NWell 0.24 um beyond the n+ active, NW.e).
# Ring band width: p 0.30 um, n 0.78 um. Active and Metal1 are 0.30 wide, flush.
# Corners carry no contact, straights stop their contact strip 0.2 um short of each end,
# so abutted leaves never put two contacts closer than 0.4 um.
# ---------------------------------------------------------------------------
proc leaf::ring_band {kind} { return [expr {$kind eq "n" ? 0.78 : 0.30}] }

# Corner piece; which = ll lr ul ur names the ring corner it sits in (the n+ arms point
# toward the two neighbouring straights, so NWell keeps its 0.24 um enclosure).
proc leaf::ring_corner {name kind {which ll}} {
    start $name
    set t [ring_band $kind]
    set o [expr {$kind eq "n" ? 0.24 : 0.0}]
    set d [expr {$kind eq "n" ? "nsd" : "psd"}]
    if {$kind eq "n"} { rect nwell 0 0 $t $t }
    set fx [string match *r $which] ; set fy [string match u* $which]
    # arms drawn for the ll corner, then mirrored
    foreach {a0 b0 a1 b1} [list $o $o $t [expr {$o+0.30}]  $o $o [expr {$o+0.30}] $t] {
        if {$fx} { lassign [list [expr {$t-$a1}] [expr {$t-$a0}]] a0 a1 }
        if {$fy} { lassign [list [expr {$t-$b1}] [expr {$t-$b0}]] b0 b1 }
        rect $d $a0 $b0 $a1 $b1
        rect metal1 $a0 $b0 $a1 $b1
    }
    finish $name
    return [list 0 0 $t $t]
}

# Straight piece of length len (um): dir h runs along x, dir v along y.
proc leaf::ring_straight {name kind len {dir h}} {
    start $name
    set t [ring_band $kind]
    set o [expr {$kind eq "n" ? 0.24 : 0.0}]
    set d [expr {$kind eq "n" ? "nsd" : "psd"}]
    set c [expr {$kind eq "n" ? "nsc" : "psc"}]
    # rectangle helper in (along, across) coordinates
    set r [list apply {{dir layer a0 c0 a1 c1} {
        if {$dir eq "h"} { leaf::rect $layer $a0 $c0 $a1 $c1 } else { leaf::rect $layer $c0 $a0 $c1 $a1 }
    }} $dir]
    if {$kind eq "n"} { {*}$r nwell 0 0 $len $t }
    {*}$r $d 0 $o $len [expr {$o+0.30}]
    {*}$r metal1 0 $o $len [expr {$o+0.30}]
    {*}$r $c 0.20 [expr {$o+0.07}] [expr {$len-0.20}] [expr {$o+0.23}]
    finish $name
    return [expr {$dir eq "h" ? [list 0 0 $len $t] : [list 0 0 $t $len]}]
}

# Assemble a guard ring of kind p|n in the current edit cell around the clear area
# x0 y0 x1 y1 (um). Sides are tiled with straights of nominal length seg; a side is
# rounded up to a whole number of 0.01 um-grid pieces, so the clear area may grow by
# < n*0.01 um on the upper/right side. Optional pin: label on the left side's Metal1.
# Returns the outer box of the ring in um.
proc leaf::guard_ring {kind x0 y0 x1 y1 {pinname ""} {seg 2.0}} {
    variable cur
    set parent $cur
    set t [ring_band $kind]
    set pieces {}
    foreach {dir L} [list h [expr {$x1-$x0}] v [expr {$y1-$y0}]] {
        set n [expr {max(1, int(ceil($L/$seg - 1e-9)))}]
        set s [expr {ceil($L/$n/0.01 - 1e-9)*0.01}]
        set nm [format "ring_%s_%s_%03d" $kind $dir [expr {round($s*100)}]]
        if {[lsearch [cellname list allcells] $nm] < 0} { ring_straight $nm $kind $s $dir }
        lappend pieces $dir $n $s $nm
    }
    foreach w {ll lr ul ur} {
        set cn ring_${kind}_corner_$w
        if {[lsearch [cellname list allcells] $cn] < 0} { ring_corner $cn $kind $w }
    }
    open $parent
    lassign $pieces - nh sh cellh - nv sv cellv
    set X1 [expr {$x0 + $nh*$sh}] ; set Y1 [expr {$y0 + $nv*$sv}]
    set ox0 [expr {$x0-$t}] ; set oy0 [expr {$y0-$t}]
    foreach {w cx cy} [list ll $ox0 $oy0 lr $X1 $oy0 ul $ox0 $Y1 ur $X1 $Y1] {
        place ring_${kind}_corner_$w $cx $cy
    }
    for {set i 0} {$i < $nh} {incr i} {
        place $cellh [expr {$x0+$i*$sh}] $oy0
        place $cellh [expr {$x0+$i*$sh}] $Y1
    }
    for {set i 0} {$i < $nv} {incr i} {
        place $cellv $ox0 [expr {$y0+$i*$sv}]
        place $cellv $X1 [expr {$y0+$i*$sv}]
    }
    if {$pinname ne ""} {
        set o [expr {$kind eq "n" ? 0.24 : 0.0}]
        set cy [expr {($y0+$Y1)/2.0}]
        pin $pinname metal1 [expr {$ox0+$o}] [expr {$cy-0.2}] [expr {$ox0+$o+0.30}] [expr {$cy+0.2}]
    }
    return [list $ox0 $oy0 [expr {$X1+$t}] [expr {$Y1+$t}]]
}
