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
    rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.1 0 0 0 c $layer
    port make
}

# Open (or create) cell name as the edit cell and clear it.
proc leaf::start {name} {
    load $name -quiet
    # Clear whatever an earlier run left in the cell.
    box -1000um -1000um 1000um 1000um
    erase *
    erase labels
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
proc leaf::nmos_iso {name w l nf {tie_gap 0.40} {pw_gap 1.0} {nw_ring 2.0}} {
    variable cnt; variable cnt_act; variable cnt_gate; variable cnt_poly
    variable m1_end; variable gat_ext
    start $name
    set sd  [expr {$cnt + 2*$cnt_gate}]          ;# inner S/D region between gates
    set sde [expr {$cnt_act + $cnt + $cnt_gate}] ;# end S/D region
    set p   [expr {$l + $sd}]                    ;# finger pitch
    set xa1 [expr {2*$sde + $nf*$l + ($nf-1)*$sd}]
    # Active with gates (Magic turns poly over ndiff into the nmos type).
    rect ndiff 0 0 $xa1 $w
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
    # S/D contacts. Metal1 fingers 0.26 wide; S reach down to the S bar, D carry Via1.
    set sbar1 [expr {-$gat_ext - 0.25}] ; set sbar0 [expr {$sbar1 - 0.40}]
    set dbar0 [expr {$gm1 + 0.30}]      ; set dbar1 [expr {$dbar0 + 0.40}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$sde + $k*$p - $cnt_gate - $cnt/2.0}]
        lappend xs $cx
        rect ndiffc [expr {$cx-$cnt/2}] $cnt_act [expr {$cx+$cnt/2}] [expr {$w-$cnt_act}]
        if {$k % 2 == 0} {
            rect metal1 [expr {$cx-0.13}] $sbar0 [expr {$cx+0.13}] [expr {$w-$cnt_act+$m1_end}]
        } else {
            rect metal1 [expr {$cx-0.13}] [expr {$cnt_act-$m1_end}] [expr {$cx+0.13}] [expr {$w-$cnt_act+$m1_end}]
            rect via1 [expr {$cx-0.10}] [expr {$cnt_act}] [expr {$cx+0.10}] [expr {$w-$cnt_act}]
            rect metal2 [expr {$cx-0.13}] [expr {$cnt_act-$m1_end}] [expr {$cx+0.13}] $dbar1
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
proc leaf::ptie_ring {x0 y0 x1 y1 {pinname ""}} {
    ring psd $x0 $y0 $x1 $y1 0.30
    ring psc [expr {$x0+0.07}] [expr {$y0+0.07}] [expr {$x1-0.07}] [expr {$y1-0.07}] 0.16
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
proc leaf::rppd {name w l {tie 1} {tie_gap 0.50}} {
    start $name
    set hd 0.43
    rect ppolyres 0 0 $w $l
    rect poly 0 -$hd $w 0
    rect poly 0 $l $w [expr {$l+$hd}]
    set bars {}
    foreach {y0 y1} [list [expr {-$hd+0.07}] [expr {-$hd+0.23}] [expr {$l+0.20}] [expr {$l+0.36}]] {
        rect polycont 0.07 $y0 [expr {$w-0.07}] $y1
        lappend bars [list 0.07 $y0 [expr {$w-0.07}] $y1]
    }
    # Mark both head contacts as bar contacts (ContBar) for Magic's GDS output. The hint
    # rectangles are in lambda (0.01 um); Magic keeps them in memory only (not in the .mag).
    set hint {}
    foreach b $bars { foreach v $b { lappend hint [expr {round($v/0.01)}] } }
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
        ptie_ring {*}$bb SUB
    }
    finish $name
    return $bb
}
