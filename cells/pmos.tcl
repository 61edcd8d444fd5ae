# pmos.tcl -- hand-drawn finger PMOS leaf (sg13_lv_pmos) in its own NWell, in the style of leaf::nmos_iso.
# Source after cells/leaf.tcl (uses leaf::rect/ring/pin/start/finish). Dimensions in um.
#   leaf::pmos name w l nf    w per finger; pins D (Metal2 strap above), G (Metal1 bar above the active),
#                             S (Metal1 strap below), B (n+ tap ring in the NWell, Metal1, left side)
# The n+ tap ring doubles as the latch-up guard of the PMOS (LU.a: every P+ in NWell within 20 um of a tie).

proc leaf::pmos {name w l nf {tie_gap 0.40}} {
    variable cnt; variable cnt_act; variable cnt_gate; variable cnt_poly
    variable m1_end; variable gat_ext
    start $name
    set xa1 [leaf::fingers pdiff $w $l $nf]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$sde + $k*$p - $cnt_gate - $cnt/2.0}]
        lappend xs $cx
        rect pdiffc [expr {$cx-$cnt/2}] $cnt_act [expr {$cx+$cnt/2}] [expr {$w-$cnt_act}]
        if {$k % 2 == 0} {
            rect metal1 [expr {$cx-0.13}] $sbar0 [expr {$cx+0.13}] [expr {$w-$cnt_act+$m1_end}]
        } else {
            # narrow fingers: Metal1 reaches below the active for the M1.d area (0.09 um2)
            set my0 [expr {min($cnt_act-$m1_end, $w-$cnt_act+$m1_end-0.36)}]
            rect metal1 [expr {$cx-0.13}] $my0 [expr {$cx+0.13}] [expr {$w-$cnt_act+$m1_end}]
            # Via1 over the whole finger Metal1 (>= 0.36 um tall even on narrow fingers, so a cut fits)
            rect via1 [expr {$cx-0.10}] $my0 [expr {$cx+0.10}] [expr {$w-$cnt_act+$m1_end}]
            rect metal2 [expr {$cx-0.13}] $my0 [expr {$cx+0.13}] $dbar1
        }
    }
    set sx0 [expr {[lindex $xs 0]-0.13}] ; set sx1 [expr {[lindex $xs end]-0.13+0.26}]
    set evenlast [lindex $xs [expr {$nf - ($nf % 2)}]]
    pin S metal1 $sx0 $sbar0 [expr {$evenlast+0.13}] $sbar1
    set dx0 [expr {[lindex $xs 1]-0.13}] ; set oddlast [lindex $xs [expr {$nf - 1 + ($nf % 2)}]]
    pin D metal2 $dx0 $dbar0 [expr {$oddlast+0.13}] $dbar1
    pin G metal1 [expr {$bx0+$cnt_poly-$m1_end}] $gm0 [expr {$bx1-$cnt_poly+$m1_end}] $gm1
    set ix0 [expr {min(0.0, $sx0, $bx0)}] ; set ix1 [expr {max($xa1, $sx1, $bx1)}]
    set iy0 $sbar0 ; set iy1 $dbar1
    # n+ tap ring (B): active 0.30, contact 0.16, Metal1 0.26; NWell 0.24 beyond it (NW.e).
    set t 0.30
    set rx0 [expr {$ix0 - $tie_gap - $t}] ; set ry0 [expr {$iy0 - $tie_gap - $t}]
    set rx1 [expr {$ix1 + $tie_gap + $t}] ; set ry1 [expr {$iy1 + $tie_gap + $t}]
    ring nsd $rx0 $ry0 $rx1 $ry1 $t
    ring nsc [expr {$rx0+0.07}] [expr {$ry0+0.07}] [expr {$rx1-0.07}] [expr {$ry1-0.07}] 0.16
    ring metal1 [expr {$rx0+0.02}] [expr {$ry0+0.02}] [expr {$rx1-0.02}] [expr {$ry1-0.02}] 0.26
    pin B metal1 [expr {$rx0+0.02}] [expr {($ry0+$ry1)/2-0.2}] [expr {$rx0+0.28}] [expr {($ry0+$ry1)/2+0.2}]
    set ox0 [expr {$rx0-0.24}] ; set oy0 [expr {$ry0-0.24}] ; set ox1 [expr {$rx1+0.24}] ; set oy1 [expr {$ry1+0.24}]
    rect nwell $ox0 $oy0 $ox1 $oy1
    finish $name
    return [list $ox0 $oy0 $ox1 $oy1]
}
