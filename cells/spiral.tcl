# spiral.tcl -- agbench's own spiral inductor on TopMetal2 (IHP SG13G2), drawn in Magic.
#
#   spiral_cell name shape turns width spacing din     draws cells <name> (ports A, B) and <name>_ind
#   spiral_bbox shape turns width spacing din          {x0 y0 x1 y1} of <name> in um (origin = spiral centre)
#   spiral_remove_turn name shape turns width spacing din      fault: innermost turn removed, same footprint
#   spiral_spacing_cut name shape turns width spacing din ?gap? fault: TopMetal2 bar <gap> um from the outer turn
#
# shape square|octagon, turns integer >= 1 (1 only for the removed-turn fault of a 2-turn spiral), width/spacing/din in um (din = inner diameter across flats).
# The outer extent is D = din + 2(turns-1)spacing + 2 turns width, as the KLayout LVS deck computes d back.
#
# Layout (all in <name>_ind, marker IND 27/0 from Magic type `inductor`):
#  - each turn is ONE separate TopMetal2 (metal7) polygon: the deck counts nr_r from the polygons;
#    successive turns are joined by a TopMetal1 (metal6) bridge under a cut in the right arm, TopVia2 pads;
#  - lead A is the outer turn's left arm run down, jogged 2 um inwards, through the marker's bottom edge;
#  - the inner end drops on TopMetal1 under the turns and leaves as lead B 2 um inside the right edge.
#    The deck takes d from the extent edges that neither touch a port nor touch an edge that does: with
#    both ports on the bottom edge only, just the top edge (= outer extent D) is left. A port touching a
#    side edge too leaves nothing and the deck reports d=0 (measured).
#    d = D - 2(n-1)s - 2nw then equals din;
#  - octagon: vertices on the 5 nm grid, 45 degree edges exact (diagonal width/space rounded UP to the grid).
# IND pins 27/2, texts LA/LB 27/25 and `inductor2` on 63/0 are written by flow/spiral_marks.py after GDS write.
#
# Geometry is computed in integer nanometres (all multiples of 5 nm, Magic's internal grid).

namespace eval spiral {
    variable cut_min 2000   ;# TM2.b: the cut in a turn is at least 2 um (and never below the spacing)
    variable lead_drop 2000 ;# lead B TM1 below the underpass run, so the pin band holds the lead only
    variable margin 2000    ;# marker beyond the metal on left/right/top
    variable jog 2000       ;# leads inset from the outer extent: ports may touch the bottom edge only
    variable lead_out 10000 ;# lead run below the marker: the via pad to the lower metals fills it (cuts, not ohms)
}

proc spiral::nm {um} { return [expr {int(round($um * 1000.0))}] }
proc spiral::snap5 {v} { return [expr {int(round($v / 5.0)) * 5}] }
proc spiral::ceil5 {v} { return [expr {int(ceil($v / 5.0 - 1e-9)) * 5}] }
proc spiral::um {v} { return [format %.3fum [expr {$v / 1000.0}]] }

# Intersection of lines a*x + b*y = c (a, b in -1..1); integer nm result.
proc spiral::cross {l1 l2} {
    lassign $l1 a1 b1 c1
    lassign $l2 a2 b2 c2
    set det [expr {$a1 * $b2 - $a2 * $b1}]
    if {$det == 0} { error "spiral: parallel tracks $l1 $l2" }
    set x [expr {($c1 * $b2 - $c2 * $b1) / double($det)}]
    set y [expr {($a1 * $c2 - $a2 * $c1) / double($det)}]
    if {$x != round($x) || $y != round($y) || int(round($x)) % 5 || int(round($y)) % 5} {
        error "spiral: vertex off the 5 nm grid ($x, $y)"
    }
    return [list [expr {int(round($x))}] [expr {int(round($y))}]]
}

# Polygon of a constant-width track: tracks = list of {outer_line inner_line}, ends = cut lines.
proc spiral::track_polygon {start tracks end} {
    set outer [list [cross $start [lindex $tracks 0 0]]]
    set inner [list [cross $start [lindex $tracks 0 1]]]
    for {set i 1} {$i < [llength $tracks]} {incr i} {
        lappend outer [cross [lindex $tracks [expr {$i-1}] 0] [lindex $tracks $i 0]]
        lappend inner [cross [lindex $tracks [expr {$i-1}] 1] [lindex $tracks $i 1]]
    }
    lappend outer [cross [lindex $tracks end 0] $end]
    lappend inner [cross [lindex $tracks end 1] $end]
    return [concat $outer [lreverse $inner]]
}

# Full geometry in nm: dict with tm2 (polygons), tm1 (rects), via (rects), marker, bbox, leads, params.
proc spiral::geometry {shape turns width spacing din} {
    variable cut_min; variable lead_drop; variable margin; variable jog; variable lead_out
    if {$shape ni {square octagon}} { error "spiral: shape must be square or octagon, not $shape" }
    if {$turns != int($turns) || $turns < 1} { error "spiral: turns must be an integer >= 1 (got $turns)" }
    set n [expr {int($turns)}]
    set W [nm $width]; set S [nm $spacing]; set Din [nm $din]
    if {$W % 5 || $S % 5 || $Din % 10} { error "spiral: width/spacing on 5 nm, din on 10 nm grid please" }
    if {$W < 2000 || $S < 2000} { error "spiral: TM2.a/TM2.b need width, spacing >= 2 um" }
    set P [expr {$W + $S}]
    set H [expr {$Din / 2 + ($n - 1) * $S + $n * $W}]   ;# half outer extent
    set oct [expr {$shape eq "octagon"}]
    # diagonal width/space measured along x+y (sqrt2 larger), rounded up so they never fall below w, s
    set Wd [ceil5 [expr {$W * sqrt(2.0)}]]
    set Sd [ceil5 [expr {$S * sqrt(2.0)}]]
    set Pd [expr {$Wd + $Sd}]
    set K0 [snap5 [expr {$H * (1.0 + tan(acos(-1) / 8.0))}]]  ;# regular octagon for the outer turn
    set half_c [ceil5 [expr {max($S, $cut_min) / 2.0}]]
    set e $W                                                  ;# via pad length along the track
    # ring k lines: {a b c}, outer then inner
    for {set k 0} {$k < $n} {incr k} {
        set h [expr {$H - $k * $P}]
        set K [expr {$K0 - $k * $Pd}]
        set Kc [expr {$K - [snap5 [expr {$Pd / 2.0}]]}]
        set r($k,L)  [list [list 1 0 [expr {-$h}]] [list 1 0 [expr {-$h + $W}]]]
        set r($k,TL) [list [list -1 1 $K] [list -1 1 [expr {$K - $Wd}]]]
        set r($k,T)  [list [list 0 1 $h] [list 0 1 [expr {$h - $W}]]]
        set r($k,TR) [list [list 1 1 $K] [list 1 1 [expr {$K - $Wd}]]]
        set r($k,R)  [list [list 1 0 $h] [list 1 0 [expr {$h - $W}]]]
        set r($k,BR) [list [list 1 -1 $K] [list 1 -1 [expr {$K - $Wd}]]]
        set r($k,B)  [list [list 0 1 [expr {-$h}]] [list 0 1 [expr {-$h + $W}]]]
        set r($k,C)  [list [list -1 -1 $Kc] [list -1 -1 [expr {$Kc - $Wd}]]]
        set hk($k) $h; set kk($k) $K; set kc($k) $Kc
        # half length of the straight part of the right arm (inner edge): pads must sit there
        set straight($k) [expr {$oct ? ($K - $Wd) - ($h - $W) : $h - $W}]
    }
    for {set k 0} {$k < $n - 1} {incr k} {
        if {$half_c + $e > $straight($k)} {
            error "spiral: turn $k right arm too short for the cut and via pads (din too small)"
        }
    }
    set side [expr {$oct ? {L TL T TR R} : {L T R}}]
    set down [expr {$oct ? {R BR B C} : {R B}}]
    set tail [expr {$oct ? {R BR B} : {R B}}]
    # vertical levels below the spiral
    set yu_top [expr {-$H - $S}]          ;# top of the TM1 underpass run
    set yu [expr {$yu_top - $W}]
    set ym [expr {$yu - $lead_drop}]     ;# marker bottom edge, lead ports sit here
    set yo [expr {$ym - $W - $lead_out}] ;# lead ends (outside the marker)
    # inner end: clear of the left arm (square) or the last connector (octagon) by the spacing
    set m [expr {$n - 1}]
    if {$oct} {
        if {$m > 0} {
            set xe [expr {max(-(($kk($m) - $Wd) - ($hk($m) - $W)), $hk($m) - $kc([expr {$m-1}]) + $Wd + $Sd)}]
        } else {
            set xe [expr {-$H + $W + $S}]   ;# single turn: one spacing from its own lead, so the deck reads s
        }
        if {$xe + $W > ($kk($m) - $Wd) - ($hk($m) - $W)} { error "spiral: inner turn too short for the end pad" }
    } else {
        set xe [expr {-$hk($m) + $W + $S}]
    }
    set tm2 {}
    # turn 0: lead A (outer left arm run down to yo), round to the cut in its right arm
    set tr {}
    foreach s $side { lappend tr $r(0,$s) }
    if {$n > 1} {
        lappend tm2 [track_polygon [list 0 1 $yu] $tr [list 0 1 $half_c]]
    } else {
        foreach s [lrange $tail 1 end] { lappend tr $r(0,$s) }
        lappend tm2 [track_polygon [list 0 1 $yu] $tr [list 1 0 $xe]]
    }
    # lead A jogs right below the spiral, so its port does not touch the left edge of the extent
    set leadA [list [expr {-$H + $jog}] $yo [expr {-$H + $jog + $W}] $yu_top]
    # turns 1..n-1: from the cut below in turn j-1's right arm round to the cut in turn j's right arm
    for {set j 1} {$j < $n} {incr j} {
        set i [expr {$j - 1}]
        set tr {}
        foreach s $down { lappend tr $r($i,$s) }
        foreach s $side { lappend tr $r($j,$s) }
        if {$j < $n - 1} {
            set end [list 0 1 $half_c]
        } else {
            foreach s [lrange $tail 1 end] { lappend tr $r($j,$s) }
            set end [list 1 0 $xe]
        }
        lappend tm2 [track_polygon [list 0 1 [expr {-$half_c}]] $tr $end]
    }
    set tm1 {}; set via {}
    for {set k 0} {$k < $n - 1} {incr k} {
        set x0 [expr {$hk($k) - $W}]; set x1 $hk($k)
        lappend tm1 [list $x0 [expr {-$half_c - $e}] $x1 [expr {$half_c + $e}]]
        lappend via [list $x0 $half_c $x1 [expr {$half_c + $e}]]
        lappend via [list $x0 [expr {-$half_c - $e}] $x1 [expr {-$half_c}]]
    }
    # inner end pad, underpass down, run right, lead B down to the marker edge; TM1->TM2 outside
    lappend via [list $xe [expr {-$hk($m)}] [expr {$xe + $W}] [expr {-$hk($m) + $W}]]
    lappend tm1 [list $xe $yu [expr {$xe + $W}] [expr {-$hk($m) + $W}]]
    set xb1 [expr {$H - $jog}]; set xb0 [expr {$xb1 - $W}]
    lappend tm1 [list $xe $yu $xb1 $yu_top]
    lappend tm1 [list $xb0 [expr {$ym - $W}] $xb1 $yu_top]
    lappend via [list $xb0 [expr {$ym - $W}] $xb1 $ym]
    set leadB [list $xb0 $yo $xb1 [expr {$ym - $W}]]
    set marker [list [expr {-$H - $margin}] $ym [expr {$H + $margin}] [expr {$H + $margin}]]
    set bbox [list [expr {-$H - $margin}] $yo [expr {$H + $margin}] [expr {$H + $margin}]]
    return [dict create tm2 $tm2 tm1 $tm1 via $via leadA $leadA leadB $leadB marker $marker bbox $bbox \
        padA [list [expr {-$H + $jog}] $yo [expr {-$H + $jog + $W}] [expr {$ym - $W - 1700}]] \
        padB [list $xb0 $yo $xb1 [expr {$ym - $W - 1700}]] \
        H $H D [expr {2 * $H}] n $n]
}

proc spiral_bbox {shape turns width spacing din} {
    set b [dict get [spiral::geometry $shape $turns $width $spacing $din] bbox]
    return [lmap v $b {expr {$v / 1000.0}}]
}

proc spiral::paint_rect {layer r} {
    lassign $r x0 y0 x1 y1
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Port: a TopMetal2 patch in this cell under the label, so Magic sees the port (notes 1: labels over
# sub-cell metal do not connect).
proc spiral::pin {name r} {
    paint_rect metal7 $r
    label $name FreeSans 1 0 0 0 c metal7
    port make
}

# Draw <name>_ind (spiral + marker) and <name> (instance + ports A, B); extra = list of extra TM2 rects (nm)
proc spiral::draw {name g {extra {}}} {
    set core ${name}_ind
    load $core -silent
    select top cell; erase *
    box 0 0 0 0
    foreach poly [dict get $g tm2] {
        set c {}
        foreach pt $poly { lappend c [um [lindex $pt 0]] [um [lindex $pt 1]] }
        polygon metal7 {*}$c
    }
    paint_rect metal7 [dict get $g leadA]
    paint_rect metal7 [dict get $g leadB]
    foreach rr [dict get $g tm1] { paint_rect metal6 $rr }
    foreach rr [dict get $g via] { paint_rect via6 $rr }
    paint_rect inductor [dict get $g marker]
    save $core
    load $name -silent
    select top cell; erase *
    box 0 0 0 0
    getcell $core child 0 0 parent 0 0
    pin A [dict get $g padA]
    pin B [dict get $g padB]
    foreach rr $extra { paint_rect metal7 $rr }
    save $name
}

proc spiral_cell {name shape turns width spacing din} {
    spiral::draw $name [spiral::geometry $shape $turns $width $spacing $din]
}

# Planted fault `spiral_turn_removed`: innermost turn left out, outer extent kept (din grows by 2(w+s)).
proc spiral_remove_turn {name shape turns width spacing din} {
    set din2 [expr {$din + 2.0 * ($width + $spacing)}]
    spiral::draw $name [spiral::geometry $shape [expr {$turns - 1}] $width $spacing $din2]
}

# Planted fault `spacing cut`: a TopMetal2 bar <gap> um right of the outer turn (TM2.b = 2 um).
proc spiral_spacing_cut {name shape turns width spacing din {gap 1.5}} {
    set g [spiral::geometry $shape $turns $width $spacing $din]
    set H [dict get $g H]
    set x0 [expr {$H + [spiral::nm $gap]}]
    spiral::draw $name $g [list [list $x0 -10000 [expr {$x0 + 2000}] 10000]]
}
