# tile: block layouts from the netlist + a placement description, drawn by our own Magic Tcl.
#
#   agbench tile <block>      -> build/tile/<block>-N/<block>.gds (+ .mag; a fresh folder each run), area report; 0/1
#
# Data in:  designs/<block>/<block>.spice   device sizes (w, l, ng; rppd w l; cap_cmim w l) per instance
#           designs/uwb_lna/spirals.tcl     spiral geometry
#           designs/<block>/place.tcl       rows of instance names / groups (see designs/uwb_lna/place.tcl)
# Two halves: tile::cmd runs in tclsh (writes a driver, runs Magic, post-steps, DRC/LVS if asked);
# the rest (tile::build ...) runs inside Magic, where the leaf procs return their boxes and pins.
#
# Routing scheme (simple, checkable): every device pin is lifted by a via stack to Metal4 and runs as a
# vertical Metal4 stub to a horizontal Metal3 trunk of its net in the channel below/above its row
# (one track per net per channel). Nets that touch several channels, and block ports, get a vertical
# Metal4 spine left of the rows; spines of ports reach the block's bottom and top edge, where the port
# labels sit (the parent cell connects there). Substrate terminals (rppd, spiral sub) are not routed:
# they are the substrate, tied to GND by the p+ guard rings.

namespace eval tile {
    variable home [file dirname [file dirname [file normalize [info script]]]]
    variable sp_track 0.6     ;# um between Metal3 tracks (M3.b 0.21; margin for wide-metal rules)
    variable sp_spine 0.8     ;# um between Metal4 spines
    variable w_narrow 1.0     ;# um trunk/spine width of signal nets
    variable w_wide 4.0       ;# um trunk/spine width of nets listed as wide in place.tcl
    variable stub 0.30        ;# um Metal4 stub width of small device pins
}

# ---------------------------------------------------------------------------------------------------
# netlist and placement (plain Tcl: usable from tclsh and from Magic)
# ---------------------------------------------------------------------------------------------------

# SI value -> um (for lengths) ; "5u" -> 5.0, "130n" -> 0.13, "2" -> 2 (plain numbers: counts)
proc tile::um {v} {
    if {[regexp -nocase {^([-+0-9.eE]+)(meg|[munpfk])?$} $v -> n s]} {
        set m [dict get {"" 1e6 u 1 n 1e-3 p 1e-6 m 1e3 k 1e9 f 1e-9 meg 1e12} [string tolower $s]]
        if {$s eq ""} { return [expr {double($n)}] }
        return [expr {double($n) * $m}]
    }
    error "tile: cannot read value '$v'"
}

# read_netlist: dict subckt -> {pins {..} insts {{name nodes model params} ...}}
proc tile::read_netlist {file} {
    set in [open $file]; set text [read $in]; close $in
    set text [regsub -all {\n\+} $text " "]
    set subs [dict create]; set cur ""
    foreach line [split $text \n] {
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        set l [regsub -all {\s*=\s*} $l =]
        set words [regexp -all -inline {\S+} $l]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            set cur [lindex $words 1]
            dict set subs $cur [dict create pins [lrange $words 2 end] insts {}]
            continue
        }
        if {[string match -nocase .ends* $l]} { set cur ""; continue }
        if {$cur eq "" || [string index $l 0] ni {x X}} continue
        set nodes {}; set params [dict create]
        foreach w [lrange $words 1 end] {
            if {[string match *=* $w]} { lassign [split $w =] k v; dict set params [string tolower $k] $v } else { lappend nodes $w }
        }
        set model [lindex $nodes end]
        dict with subs $cur { lappend insts [list [lindex $words 0] [lrange $nodes 0 end-1] $model $params] }
    }
    return $subs
}

proc tile::read_place {file} {
    set place {}
    source $file
    return $place
}

proc tile::read_spirals {file} {
    set spirals [dict create]
    if {[file exists $file]} { source $file }
    return $spirals
}

# ---------------------------------------------------------------------------------------------------
# Magic side: leaves, terminals, placement, routing
# ---------------------------------------------------------------------------------------------------
proc tile::g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc tile::r {layer x0 y0 x1 y1} {
    box [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    paint $layer
}
proc tile::tag {v} { return [string map {. p - m} [format %g $v]] }

# pin rectangle of a leaf cell: {layer x0 y0 x1 y1}
proc tile::pinrect {cell pin} {
    set e [lsearch -inline -index 0 $::leaf::pins($cell) $pin]
    if {$e eq ""} { error "tile: cell $cell has no pin $pin" }
    return [lindex $e 1]
}

# a point via stack from metal level a to b (1..4) at x y: 0.30 x 0.50 pads (M2-M4 min area 0.144)
proc tile::stack_paint {x y a b} {
    set out {}
    set x0 [expr {$x-0.15}]; set x1 [expr {$x+0.15}]; set y0 [expr {$y-0.25}]; set y1 [expr {$y+0.25}]
    for {set m $a} {$m <= $b} {incr m} { lappend out [list metal$m $x0 $y0 $x1 $y1] }
    for {set m $a} {$m < $b} {incr m} {
        lappend out [list via$m $x0 [expr {$y0+0.1}] $x1 [expr {$y1-0.1}]]
    }
    return $out
}

# rectangles {x0 y0 x1 y1} closer than gap um (gap 0: overlapping)
proc tile::near {a b gap} {
    lassign $a ax0 ay0 ax1 ay1; lassign $b bx0 by0 bx1 by1
    expr {$ax0 < $bx1 + $gap && $bx0 < $ax1 + $gap && $ay0 < $by1 + $gap && $by0 < $ay1 + $gap}
}

# TopMetal1 rectangle {net x0 y0 x1 y1} clear of the others (same form): none closer than TM1.b (1.64 um) without
# touching it; near but apart is a space (other net) or a notch (same net), overlapping the same net is one shape
proc tile::tm1_clear {t others} {
    set n [lindex $t 0]; set r [lrange $t 1 end]
    foreach o $others {
        set q [lrange $o 1 end]
        if {[near $r $q 1.7] && !([lindex $o 0] eq $n && [near $r $q 0])} { return 0 }
    }
    return 1
}

# space (um) between two channel tracks, each {top width}: TopMetal2 tracks keep TM2.b / TM2.bR
proc tile::tmspace {a b} {
    variable sp_track
    lassign $a ta wa; lassign $b tb wb
    if {!$ta && !$tb} { return $sp_track }
    if {$ta && $tb && ($wa > 5.0 || $wb > 5.0)} { return 5.1 }
    return 2.1
}

# build (once) the leaf cell of an instance; return dict: cell bbox terms paint
#   terms: list of {net x y side width} in cell coordinates (x y = start of the Metal4 stub)
#   paint: list of {layer x0 y0 x1 y1} drawn in the parent over the instance (escapes, stacks)
proc tile::leaf_for {inst spirals blocks {face down} {merge 1}} {
    variable stub
    variable built
    variable escaped
    lassign $inst name nodes model params
    set terms {}; set paint {}
    # face up: every terminal escapes upward (rows below a shared channel); cells get a _u suffix
    set sfx [expr {$face eq "up" ? "_u" : ""}]
    switch -glob -- $model {
        sg13_lv_nmos - sg13_lv_pmos {
            set ng [expr {[dict exists $params ng] ? int([dict get $params ng]) : 1}]
            set w [expr {[um [dict get $params w]] / $ng}]
            set l [um [dict get $params l]]
            # m=k parallel copies and merged identical instances: drawn as one finger array (ng = sum)
            set mm [expr {[dict exists $params m] ? int(round([um [dict get $params m]])) : 1}]
            set ng [expr {$ng * $merge * $mm}]
            set kind [expr {$model eq "sg13_lv_nmos" ? "nmos" : "pmos"}]
            if {$kind eq "pmos" && $face eq "up"} { error "tile: instance $name: face up is drawn for NMOS only" }
            # bar: S/D strap height of a group (place.tcl `bar um`), default 0.40
            variable bars
            set bar [expr {[info exists bars] && [dict exists $bars $name] ? [dict get $bars $name] : 0.40}]
            # tie: gap from the device to its p+ tie ring (group option `tie um`, default 0.40)
            variable ties
            set tie [expr {[info exists ties] && [dict exists $ties $name] ? [dict get $ties $name] : 0.40}]
            set cell ${kind}_w[tag $w]_l[tag $l]_nf$ng[expr {$bar != 0.40 ? "_b[tag $bar]" : ""}][expr {$tie != 0.40 ? "_t[tag $tie]" : ""}]$sfx
            if {![info exists built($cell)]} {
                set built($cell) [expr {$kind eq "nmos" ? [leaf::nmos_iso $cell $w $l $ng $tie 1.0 2.0 $bar] : [leaf::pmos $cell $w $l $ng]}]
            }
            lassign $nodes nD nG nS nB
            lassign [pinrect $cell S] - sx0 sy0 sx1 sy1
            lassign [pinrect $cell D] - dx0 dy0 dx1 dy1
            lassign [pinrect $cell G] - gx0 gy0 gx1 gy1
            lassign [pinrect $cell B] - bx0 by0 bx1 by1
            set xs0 [expr {$sx0 + 0.13}]; set xe [expr {$sx1 - 0.13}]; set xo [expr {$dx1 - 0.13}]
            # gate: Metal1 bar extended over the first source contact column, Via1 there (between D strips)
            # (pad from the bar's bottom edge upward: below it the S fingers are 0.22 um away)
            set gy [expr {$gy0 + 0.25}]
            lappend paint [list metal1 [expr {$xs0-0.15}] $gy0 [expr {$gx0+0.01}] $gy1]
            lappend paint [list metal1 [expr {$xs0-0.15}] $gy0 [expr {$xs0+0.15}] [expr {$gy0+0.5}]]
            lappend paint {*}[stack_paint $xs0 $gy 1 4]
            lappend terms [list $nG $xs0 $gy up $stub]
            set dy [expr {($dy0+$dy1)/2.0}]
            set sy [expr {($sy0+$sy1)/2.0}]
            set span [expr {$dx1 - $sx0}]
            if {$face eq "up" && $span >= 6.0} {
                # wide array: S and D lifted along a band of their straps (Via rows), broad Metal4 stubs up
                set a0 [expr {$sx0 + 0.30*$span}]; set a1 [expr {$sx0 + 0.56*$span}]
                # the D band's stub at most 5 um wide: wider Metal4 over the array and up the channel was more C on the
                # drain (M1/M2 D bands 7/11 um; 5 um: S21 min +0.15 dB, measured) for ohms the drain hardly feels
                set b1 [expr {$dx1 - 0.05}]; set b0 [expr {max($sx0 + 0.64*$span, $b1 - 5.0)}]
                # group option `dbot 1`: the drain takes the bottom strap (the cell's S pin), away from the gate bar:
                # the top strap's Metal2 fingers run up past the gate bar and its straps, Miller C on a drain but
                # gate-source C on a source. S escapes on the middle band, D on the right one, from either strap
                variable dbots
                set dbot [expr {[info exists dbots] && $name in $dbots}]
                lassign [expr {$dbot ? [list $sy $dy $a0 $a1] : [list $dy $sy $b0 $b1]}] ydn ysn t0 t1
                foreach m {metal3 metal4} { lappend paint [list $m $t0 $dy0 $t1 $dy1] }
                foreach v {via2 via3} { lappend paint [list $v $t0 [expr {$dy0+0.05}] $t1 [expr {$dy1-0.05}]] }
                # bottom strap stacked Metal2-Metal4 over its whole length (via rows): the far fingers see no ohms of a
                # single Metal1 strap (measured: several ohm in series with S1/S2). The top strap stays Metal2 (lifted
                # on its band only): a Metal3 D strap beside the gate's Metal3 strap added 7 fF of G-D coupling
                # (M2 array) and cost 0.23 dB of S21 with every unit at its own subnodes in the extraction
                foreach m {metal2 metal3 metal4} { lappend paint [list $m $sx0 $sy0 $sx1 $sy1] }
                foreach v {via1 via2 via3} { lappend paint [list $v [expr {$sx0+0.05}] [expr {$sy0+0.05}] [expr {$sx1-0.05}] [expr {$sy1-0.05}]] }
                # gate: a Via1+Via2 at every source column (between the drain fingers) onto a Metal3 strap along
                # the whole gate bar, lifted to Metal4 left of the source band by a via field (measured before:
                # about 39 ohm of single vias and Metal1 bar in series with the gate)
                set gb0 [expr {$gy0 - 0.30}]; set gb1 [expr {$gy1 + 0.05}]
                set nscol [expr {$ng/2 + 1}]
                set spitch [expr {($sx1 - $sx0 - 0.26) / ($nscol - 1)}]
                set gcols {}
                # (a source column beyond the gate bar's end, the last one of an even finger count, is left out)
                for {set cx [expr {$sx0 + 0.13}]} {$cx < $sx1} {set cx [expr {$cx + $spitch}]} { if {$cx + 0.15 <= $gx1} { lappend gcols $cx } }
                # group option `gstep k`: a gate via column at every k-th column only; each column's Metal2 pad sits between
                # the top strap's fingers (M2, k=2: its gate-to-top-strap C 14.5 -> 11.1 fF in the cell alone); more gate ohms
                variable gsteps
                if {[info exists gsteps] && [dict exists $gsteps $name]} {
                    set k [dict get $gsteps $name]
                    set gcols [lmap cx $gcols {expr {[incr gi] % $k == 1 || $k == 1 ? $cx : [continue]}}]
                    unset gi
                }
                foreach cx $gcols {
                    lappend paint [list metal2 [expr {$cx-0.13}] $gb0 [expr {$cx+0.13}] $gb1]
                    lappend paint [list via1 [expr {$cx-0.10}] [expr {$gy0+0.03}] [expr {$cx+0.10}] [expr {$gy1-0.03}]]
                    lappend paint [list via2 [expr {$cx-0.10}] [expr {$gy0+0.03}] [expr {$cx+0.10}] [expr {$gy1-0.03}]]
                }
                lappend paint [list metal3 [expr {[lindex $gcols 0]-0.13}] $gb0 [expr {[lindex $gcols end]+0.13}] $gb1]
                set gx1 [expr {$a0 - 0.45}]
                lappend paint [list metal4 [expr {$xs0-0.15}] $gb0 $gx1 $gb1]
                lappend paint [list via3 [expr {$xs0-0.10}] [expr {$gb0+0.05}] [expr {$gx1-0.05}] [expr {$gb1-0.05}]]
                set terms [list [list $nG [expr {($xs0-0.15+$gx1)/2}] [expr {($gb0+$gb1)/2}] up [expr {$gx1-$xs0+0.15}]]]
                lappend terms [list $nS [expr {($a0+$a1)/2}] $ysn up [expr {$a1-$a0}]]
                lappend terms [list $nD [expr {($b0+$b1)/2}] $ydn up [expr {$b1-$b0}]]
            } else {
                lappend paint {*}[stack_paint $xo $dy 2 4]
                lappend terms [list $nD $xo $dy up $stub]
                if {$face eq "up"} {
                    set xm [expr {($xs0 + $xo)/2.0}]
                    lappend paint {*}[stack_paint $xm $sy 1 4]
                    lappend terms [list $nS $xm $sy up $stub]
                } else {
                    lappend paint {*}[stack_paint $xe $sy 1 4]
                    lappend terms [list $nS $xe $sy down $stub]
                }
            }
            if {$face eq "up"} {
                # body: the p+ tie ring's top side, left end; NWell ring: its top band, left part
                lassign $built($cell) ox0 oy0 ox1 oy1
                set rx0 [expr {$bx0 - 0.02}]; set ry1 [expr {$oy1 - 3.0}]
                set bxc [expr {$rx0 + 0.15}]; set byc [expr {$ry1 - 0.15}]
                lappend paint {*}[stack_paint $bxc $byc 1 4]
                lappend terms [list $nB $bxc $byc up $stub]
                set nxc [expr {$ox0 + 1.0}]; set nyc [expr {$oy1 - 1.0}]
                lappend paint {*}[stack_paint $nxc $nyc 1 4]
                lappend terms [list VDD $nxc $nyc up $stub]
            } else {
                set bxc [expr {($bx0+$bx1)/2.0}]; set byc [expr {($by0+$by1)/2.0}]
                lappend paint {*}[stack_paint $bxc $byc 1 4]
                lappend terms [list $nB $bxc $byc down $stub]
                if {$kind eq "nmos"} {
                    # NWell ring of the isolated p-well: VDD (the net named VDD of this block)
                    lassign [pinrect $cell NW] - nx0 ny0 nx1 ny1
                    set nxc [expr {($nx0+$nx1)/2.0}]; set nyc [expr {($ny0+$ny1)/2.0}]
                    lappend paint {*}[stack_paint $nxc $nyc 1 4]
                    lappend terms [list VDD $nxc $nyc down $stub]
                }
            }
            set bb $built($cell)
        }
        rppd {
            set w [um [dict get $params w]]; set l [um [dict get $params l]]
            lassign $nodes nA nB nSub
            variable kelvin
            if {[info exists kelvin] && $face eq "up" && $w >= 1.0 && [dict exists $kelvin $nA] && [dict get $kelvin $nA] eq $name} {
                return [rppd_kelvin $name $w $l $nA $nB $nSub]
            }
            set cell rppd_w[tag $w]_l[tag $l]$sfx
            if {![info exists built($cell)]} { set built($cell) [leaf::rppd $cell $w $l] }
            # both ends go to the channel on the face side: the near head straight, the far head by a Metal2
            # jog over the tie ring to a stack 0.6 um left of the cell (a chain of resistors stays in one
            # channel); the tie ring (third terminal, substrate) is wired to its net in metal at the far corner
            lassign $built($cell) cx0 cy0 cx1 cy1
            set near [expr {$face eq "up" ? "A" : "B"}]; set far [expr {$face eq "up" ? "B" : "A"}]
            set nnear [expr {$face eq "up" ? $nA : $nB}]; set nfar [expr {$face eq "up" ? $nB : $nA}]
            lassign [pinrect $cell $near] - x0 y0 x1 y1
            set xc [expr {($x0+$x1)/2.0}]; set yc [expr {($y0+$y1)/2.0}]
            # a short, very wide resistor (w >= 12 um, e.g. a gate damping resistor) takes its far head up beside the
            # near head's stub, with a via field over that part of the head (measured with the jog: 12.5 ohm of head
            # strip in series with a 7 ohm resistor)
            set split [expr {$face eq "up" && $w >= 12.0}]
            if {$split} {
                set sx0 [expr {$xc - 4.0}]; set sx1 [expr {$xc + 4.0}]
                foreach m {metal1 metal2 metal3} { lappend paint [list $m $x0 [expr {$yc-0.25}] $x1 [expr {$yc+0.25}]] }
                foreach v {via1 via2} { lappend paint [list $v $x0 [expr {$yc-0.15}] $x1 [expr {$yc+0.15}]] }
                lappend paint [list metal4 $sx0 [expr {$yc-0.25}] $sx1 [expr {$yc+0.25}]] [list via3 $sx0 [expr {$yc-0.15}] $sx1 [expr {$yc+0.15}]]
                lappend terms [list $nnear $xc $yc $face 8.0]
            } elseif {$face eq "up" && $w >= 1.0} {
                # wide head (a low-ohmic resistor, e.g. a sense resistor): via rows across the whole head,
                # so the wiring adds no ohms of single vias in series with it
                foreach m {metal1 metal2 metal3 metal4} { lappend paint [list $m $x0 [expr {$yc-0.25}] $x1 [expr {$yc+0.25}]] }
                foreach v {via1 via2 via3} { lappend paint [list $v $x0 [expr {$yc-0.15}] $x1 [expr {$yc+0.15}]] }
                # the stub at most 8 um wide: a wider Metal4 line takes the wide-metal spacing (M4.f) to its neighbours
                lappend terms [list $nnear $xc $yc $face [expr {min($x1-$x0, 8.0)}]]
            } else {
                lappend paint {*}[stack_paint $xc $yc 1 4]
                lappend terms [list $nnear $xc $yc $face $stub]
            }
            lassign [pinrect $cell $far] - x0 y0 x1 y1
            set xc [expr {($x0+$x1)/2.0}]; set yc [expr {($y0+$y1)/2.0}]
            set xl [expr {$cx0 - 0.6}]
            set hw 0.15
            if {$split} {
                # far head: via field Metal1-Metal4 over its part left of the near head's stub, its own stub up there
                set fx1 [expr {$sx0 - 1.0}]
                foreach m {metal1 metal2 metal3 metal4} { lappend paint [list $m $x0 [expr {$yc-0.25}] $fx1 [expr {$yc+0.25}]] }
                foreach v {via1 via2 via3} { lappend paint [list $v $x0 [expr {$yc-0.15}] $fx1 [expr {$yc+0.15}]] }
                foreach m {metal1 metal2} { lappend paint [list $m $fx1 [expr {$yc-0.25}] $x1 [expr {$yc+0.25}]] }
                lappend paint [list via1 $fx1 [expr {$yc-0.15}] $x1 [expr {$yc+0.15}]]
                lappend terms [list $nfar [expr {($x0 + $fx1)/2.0}] $yc $face [expr {min($fx1 - $x0, 8.0)}]]
                set bb [list $cx0 $cy0 $cx1 $cy1]
            } elseif {$face eq "up" && $w >= 1.0} {
                # wide head: via rows across the head, a 1 um via column at the jog's end
                set hw 0.5
                foreach m {metal1 metal2} { lappend paint [list $m $x0 [expr {$yc-0.25}] $x1 [expr {$yc+0.25}]] }
                lappend paint [list via1 $x0 [expr {$yc-0.15}] $x1 [expr {$yc+0.15}]]
                foreach m {metal2 metal3 metal4} { lappend paint [list $m [expr {$xl-$hw}] [expr {$yc-0.25}] [expr {$xl+$hw}] [expr {$yc+0.25}]] }
                foreach v {via2 via3} { lappend paint [list $v [expr {$xl-$hw}] [expr {$yc-0.15}] [expr {$xl+$hw}] [expr {$yc+0.15}]] }
            } else {
                lappend paint {*}[stack_paint $xc $yc 1 2]
                lappend paint {*}[stack_paint $xl $yc 2 4]
            }
            if {!$split} {
                lappend paint [list metal2 [expr {$xl-$hw}] [expr {$yc-0.25}] $xc [expr {$yc+0.25}]]
                lappend terms [list $nfar $xl $yc $face [expr {2*$hw}]]
                set bb [list [expr {$xl-$hw-0.2}] $cy0 $cx1 $cy1]
            }
            if {$nSub ne ""} {
                set ys [expr {$face eq "up" ? $cy1 - 0.15 : $cy0 + 0.15}]
                set xsb [expr {$cx1 - 0.15}]
                lappend paint {*}[stack_paint $xsb $ys 1 4]
                lappend terms [list $nSub $xsb $ys $face $stub]
            }
        }
        cap_cmim {
            set w [um [dict get $params w]]; set l [um [dict get $params l]]
            set cell cmim_w[tag $w]_l[tag $l]$sfx
            if {![info exists built($cell)]} { set built($cell) [leaf::cmim $cell $w $l] }
            lassign $nodes nP nM
            # both plates escape on the face side: MINUS as a Metal5 strip (left), PLUS as a TopMetal1 strip
            # (right) with TopVia1 to a Metal5 pad, each with Via4 to Metal4; vias >= 2.5 um from the MIM.
            set a [expr {min(8.0, ($w + 1.2) / 3.0)}]
            set m0 -0.6; set m1 [expr {-0.6 + $a}]
            set p1 [expr {$w - 0.2}]; set p0 [expr {$p1 - $a}]
            if {$face eq "up"} {
                set ye [expr {$l + 4.6}]; set yp [expr {$ye - 1.5}]
                lappend paint [list metal5 $m0 [expr {$l+0.6}] $m1 $ye] [list metal6 $p0 [expr {$l-1.0}] $p1 $ye]
            } else {
                set yp -4.6; set ye -4.6
                lappend paint [list metal5 $m0 $yp $m1 -0.6] [list metal6 $p0 $yp $p1 1.0]
            }
            set yq [expr {$yp + 1.5}]
            lappend paint [list metal4 $m0 $yp $m1 $yq]
            lappend paint [list via4 [expr {$m0+0.05}] [expr {$yp+0.05}] [expr {$m1-0.05}] [expr {$yq-0.05}]]
            lappend terms [list $nM [expr {($m0+$m1)/2}] [expr {$yp+0.75}] $face $a]
            lappend paint [list metal5 $p0 $yp $p1 $yq] [list metal4 $p0 $yp $p1 $yq]
            lappend paint [list via4 [expr {$p0+0.05}] [expr {$yp+0.05}] [expr {$p1-0.05}] [expr {$yq-0.05}]]
            lappend paint [list via5 [expr {$p0+0.35}] [expr {$yp+0.35}] [expr {$p1-0.35}] [expr {$yq-0.35}]]
            lappend terms [list $nP [expr {($p0+$p1)/2}] [expr {$yp+0.75}] $face $a]
            lassign $built($cell) x0 y0 x1 y1
            set bb [expr {$face eq "up" ? [list $x0 $y0 $x1 $ye] : [list $x0 $ye $x1 $y1]}]
            # place.tcl `flipx`: the cap mirrored left-right (PLUS escapes on the left), so each plate faces its net
            variable flipx
            if {[info exists flipx] && $name in $flipx} { lassign [mirrored $cell $bb $paint $terms] cell bb paint terms }
        }
        spiral_* {
            set s [string range $model 7 end]
            if {![dict exists $spirals $s]} { error "tile: spiral $s (instance $name) is not in spirals.tcl" }
            set g [dict get $spirals $s]
            set cell spiral_$s
            set geo [spiral::geometry [dict get $g shape] [dict get $g turns] [dict get $g width] [dict get $g spacing] [dict get $g din]]
            if {![info exists built($cell)]} {
                spiral::draw $cell $geo
                set built($cell) [lmap v [dict get $geo bbox] {expr {$v / 1000.0}}]
            }
            if {$face eq "up"} { error "tile: spiral $name: leads face down only (put it in a face-down row)" }
            lassign $nodes nA nB
            foreach {p n} [list padA $nA padB $nB] {
                lassign [lmap v [dict get $geo $p] {expr {$v / 1000.0}}] x0 y0 x1 y1
                # TopMetal2 lead pad -> TopVia2, TopVia1, Via4 stacked -> Metal4
                lappend paint [list via6 $x0 $y0 $x1 $y1] [list metal5 $x0 $y0 $x1 $y1] [list metal4 $x0 $y0 $x1 $y1]
                lappend paint [list via5 [expr {$x0+0.35}] [expr {$y0+0.35}] [expr {$x1-0.35}] [expr {$y1-0.35}]]
                lappend paint [list via4 [expr {$x0+0.05}] [expr {$y0+0.05}] [expr {$x1-0.05}] [expr {$y1-0.05}]]
                lappend terms [list $n [expr {($x0+$x1)/2}] [expr {($y0+$y1)/2}] down [expr {$x1-$x0}]]
            }
            set bb $built($cell)
        }
        default {
            if {![dict exists $blocks $model]} { error "tile: instance $name: model $model is neither a kit device nor a block built here" }
            set cell $model
            set info [dict get $blocks $model]
            set bb [dict get $info bbox]
            lassign $bb bx0 by0 bx1 by1
            set pins [dict get $info pins]
            foreach pn [dict get $info ports] n $nodes {
                if {![dict exists $pins $pn]} continue
                lassign [dict get $pins $pn] xc wd
                # the spine of port pn reaches the bottom edge: the parent connects from the channel below
                lappend terms [list $n $xc $by0 down $wd edge]
            }
        }
    }
    # The escapes are painted into the leaf cell itself, once: paint in a parent over a leaf's contacts
    # makes Magic regenerate those contacts in the parent (measured: 0.6 um wide Cont shapes, CntB.a).
    if {$paint ne {} && ![info exists escaped($cell)]} {
        set escaped($cell) 1
        load $cell
        foreach p $paint { r {*}$p }
        save $cell
    }
    return [dict create cell $cell bbox $bb terms $terms paint {}]
}

# a leaf placed mirrored left-right in a wrapper cell <cell>_h (the escapes painted into the leaf first); returns
# {cell bbox paint terms} of the wrapper. Not for spirals: the LVS deck numbers an inductor's terminals from left
# to right (measured: a mirrored Ls1 or Ld1 mismatched)
proc tile::mirrored {cell bb paint terms} {
    variable built; variable escaped
    if {![info exists escaped($cell)]} {
        set escaped($cell) 1
        load $cell
        foreach p $paint { r {*}$p }
        save $cell
    }
    lassign $bb x0 y0 x1 y1
    set w ${cell}_h
    if {![info exists built($w)]} {
        leaf::start $w
        box 0 0 0 0
        getcell $cell h child 0 0 parent 0 0
        leaf::finish $w
        set built($w) [list [expr {-$x1}] $y0 [expr {-$x0}] $y1]
    }
    set out [lmap t $terms { lassign $t n x y side wd; list $n [expr {-$x}] $y $side $wd }]
    return [list $w $built($w) {} $out]
}

# rppd sense resistor with Kelvin pins (place.tcl `kelvin {netA inst netB inst}`), face up only.
# The supply current enters at head A from the block's bottom edge through a wide Metal5+TopMetal1 strap
# (the port pin of netA), and the port pin of netB is a current-free Metal3 tap on head B; the current
# paths to the channel (A to its trunk, B to the load) are outside the sensed loop. Tie ring 2 um away so
# the head metal can carry via fields (measured before: 4 ohm of via rows on each 0.5 um head strip).
proc tile::rppd_kelvin {name w l nA nB nSub} {
    variable built; variable escaped; variable stub
    set cell rppd_w[tag $w]_l[tag $l]_k
    if {![info exists built($cell)]} { set built($cell) [leaf::rppd $cell $w $l 1 2.0] }
    lassign $built($cell) cx0 cy0 cx1 cy1
    lassign [pinrect $cell A] - ax0 ay0 ax1 ay1
    lassign [pinrect $cell B] - bx0 by0 bx1 by1
    set paint {}; set terms {}; set kel {}
    # head A: Metal1..Metal5 field 1.4 um beyond the head (away from B), via fields Via1..Via4
    set ya0 $ay0; set ya1 [expr {$ay1 + 1.4}]
    foreach m {metal1 metal2 metal3 metal4 metal5} { lappend paint [list $m $ax0 $ya0 $ax1 $ya1] }
    foreach v {via1 via2 via3 via4} { lappend paint [list $v [expr {$ax0+0.05}] [expr {$ya0+0.05}] [expr {$ax1-0.05}] [expr {$ya1-0.05}]] }
    lappend terms [list $nA [expr {($ax0+$ax1)/2}] [expr {($ya0+$ya1)/2}] up [expr {$ax1-$ax0}]]
    # head B: Metal1+Metal2 field 1.4 um below the head, Metal2 jog left over the tie ring to a Metal2-4 via column
    set yb0 [expr {$by0 - 1.4}]; set yb1 $by1
    foreach m {metal1 metal2} { lappend paint [list $m $bx0 $yb0 $bx1 $yb1] }
    lappend paint [list via1 [expr {$bx0+0.05}] [expr {$yb0+0.05}] [expr {$bx1-0.05}] [expr {$yb1-0.05}]]
    # (the jog carries Ld2's current into head B: 4 um wide, a 2 um jog was 1.3 ohm of Metal4 stub in series)
    set xl [expr {$cx0 - 2.2}]; set hw 2.0
    lappend paint [list metal2 [expr {$xl-$hw}] $yb0 $bx0 $yb1]
    foreach m {metal3 metal4} { lappend paint [list $m [expr {$xl-$hw}] $yb0 [expr {$xl+$hw}] $yb1] }
    foreach v {via2 via3} { lappend paint [list $v [expr {$xl-$hw+0.05}] [expr {$yb0+0.05}] [expr {$xl+$hw-0.05}] [expr {$yb1-0.05}]] }
    lappend terms [list $nB $xl [expr {($yb0+$yb1)/2}] up [expr {2*$hw}]]
    # sense tap of B: Via2 onto a 0.6 um Metal3 strap at the head's right end, away from the jog the current
    # leaves by (measured with the tap at the left end: 1.8 ohm of head metal inside the sensed loop)
    set sx [expr {$bx1 - 0.5}]
    lappend paint [list metal3 [expr {$sx-0.3}] $yb0 [expr {$sx+0.3}] $yb1]
    lappend paint [list via2 [expr {$sx-0.25}] [expr {$yb0+0.05}] [expr {$sx+0.25}] [expr {$yb1-0.05}]]
    lappend kel [list $nB metal3 $sx $yb0 0.6]
    # A's supply strap: Metal5 (+TopMetal1) from head A's field down to the block edge, 2 um beyond the cell
    # each side; its left 1.4 um stay clear of the sense tap's pad at the bottom edge
    lappend kel [list $nA metal5 [expr {($cx0 + $cx1)/2}] $ya1 [expr {$cx1 - $cx0 + 4.0}] [expr {$sx + 0.9}] right]
    if {$nSub ne ""} {
        set ys [expr {$cy1 - 0.15}]; set xsb [expr {$cx1 - 0.15}]
        lappend paint {*}[stack_paint $xsb $ys 1 4]
        lappend terms [list $nSub $xsb $ys up $stub]
    }
    if {![info exists escaped($cell)]} {
        set escaped($cell) 1
        load $cell
        foreach p $paint { r {*}$p }
        save $cell
    }
    set bb [list [expr {$xl-$hw-0.2}] $cy0 $cx1 $cy1]
    return [dict create cell $cell bbox $bb terms $terms paint {} kel $kel]
}

# build one block cell from netlist subckt `sub`, placement `place`. blocks: already built sub-blocks.
# Returns dict bbox ports pins (pins: port -> {x width} of its spine) and stats.
proc tile::build_block {sub subckt place spirals blocks wide} {
    variable sp_track; variable sp_spine; variable w_narrow; variable w_wide
    variable bars [dict create]   ;# instance -> S/D strap height (group option `bar`)
    variable dbots {}             ;# instances whose drain takes the bottom strap (group option `dbot 1`)
    variable gsteps [dict create] ;# instance -> gate via column step (group option `gstep`)
    variable ties [dict create]   ;# instance -> gap to its tie ring (group option `tie`)
    variable flipx [expr {[dict exists $place flipx] ? [dict get $place flipx] : {}}]   ;# caps mirrored left-right
    # thick nets (place.tcl `thick`, RF currents): trunks doubled on Metal2, stubs across the channel stacked
    # Metal4+Metal5(+TopMetal1 where 1.64 um wide or more). Vias only in patches at the ends: Magic's extresist
    # gives a contact area the lower metal's ohms, so a full-length via field would hide the upper metal.
    set thick [expr {[dict exists $place thick] ? [dict get $place thick] : {}}]
    # top nets (place.tcl `top`): trunks on TopMetal2 (11 mohm/sq, 3.2 aF/um2 to substrate, against Metal2's 88
    # and 18), reached from each stub through a TopMetal1 patch (TopVia1, TopVia2 fields)
    set topnets [expr {[dict exists $place top] ? [dict get $place top] : {}}]
    set insts [dict get $subckt insts]
    set ports [dict get $subckt pins]
    # kelvin {netA inst netB inst}: the sense resistor inst carries the port pins of both its nets
    variable kelvin [expr {[dict exists $place kelvin] ? [dict get $place kelvin] : {}}]
    set byname [dict create]
    foreach i $insts { dict set byname [lindex $i 0] $i }
    # rows: expand globs, collect unplaced instances into an extra row (reported)
    set rows {}; set placed {}
    foreach row [dict get $place rows] {
        set items {}
        foreach it $row {
            if {[lindex $it 0] eq "group"} {
                set names {}
                foreach pat [lindex $it 2] {
                    set m [lsort -dictionary [lsearch -all -inline -glob [dict keys $byname] $pat]]
                    if {$m eq ""} { puts "TILE $sub: warning: group [lindex $it 1]: no instance matches $pat" }
                    foreach n $m { if {$n ni $names} { lappend names $n } }
                }
                set names [lmap n $names {expr {$n in $placed ? [continue] : $n}}]
                lappend placed {*}$names
                if {[llength $names]} { lappend items [list group [lindex $it 1] $names {*}[lrange $it 3 end]] }
            } elseif {[lindex $it 0] eq "skip"} {
                # {skip um}: free space in the row (keeps a device under the spiral it connects to)
                lappend items $it
            } else {
                # a plain item may be a glob: every not yet placed instance it matches, in name order
                set m [lsort -dictionary [lsearch -all -inline -glob [dict keys $byname] $it]]
                if {$m eq ""} { puts "TILE $sub: warning: $it in place.tcl matches no instance (skipped)"; continue }
                foreach n $m {
                    if {$n in $placed} continue
                    lappend placed $n
                    lappend items [list inst $n]
                }
            }
        }
        lappend rows $items
    }
    set extra {}
    foreach n [dict keys $byname] { if {$n ni $placed} { lappend extra [list inst $n] } }
    if {[llength $extra]} {
        puts "TILE $sub: warning: not in place.tcl, put in an extra top row: [join [lmap e $extra {lindex $e 1}]]"
        lappend rows $extra
    }
    # row faces (place.tcl `faces`, one per row, default down): a face-up row escapes every terminal to
    # the channel above it. Groups with `merge 1`: identical parallel MOS instances drawn as one finger
    # array (LVS and the extractor split it back into the schematic's instances by finger count).
    set faces [expr {[dict exists $place faces] ? [dict get $place faces] : {}}]
    set rowface [dict create]; set mergen [dict create]
    set ri 0; set rows2 {}
    foreach row $rows {
        set f [lindex $faces $ri]; if {$f eq ""} { set f down }
        set items {}
        foreach it $row {
            if {[lindex $it 0] eq "group"} {
                set names [lindex $it 2]
                set opt [dict create merge 0]
                foreach {k v} [lrange $it 3 end] { dict set opt $k $v }
                if {[dict exists $opt bar]} { foreach n $names { dict set bars $n [dict get $opt bar] } }
                if {[dict exists $opt dbot] && [dict get $opt dbot]} { lappend dbots {*}$names }
                if {[dict exists $opt gstep]} { foreach n $names { dict set gsteps $n [dict get $opt gstep] } }
                if {[dict exists $opt tie]} { foreach n $names { dict set ties $n [dict get $opt tie] } }
                if {[dict get $opt merge] && [llength $names] > 1} {
                    set i0 [dict get $byname [lindex $names 0]]
                    foreach n $names {
                        set i [dict get $byname $n]
                        if {[lrange $i 1 end] ne [lrange $i0 1 end]} { error "tile: group [lindex $it 1]: $n differs from [lindex $names 0] (nets or sizes); cannot merge" }
                    }
                    dict set mergen [lindex $names 0] [llength $names]
                    set it [lreplace $it 2 2 [lrange $names 0 0]]
                    set names [lrange $names 0 0]
                }
                foreach n $names { dict set rowface $n $f }
            } elseif {[lindex $it 0] eq "inst"} {
                dict set rowface [lindex $it 1] $f
            }
            lappend items $it
        }
        lappend rows2 $items
        incr ri
    }
    set rows $rows2
    # leaves first (each leaf proc switches the edit cell)
    set L [dict create]
    foreach n [dict keys $rowface] {
        set mg [expr {[dict exists $mergen $n] ? [dict get $mergen $n] : 1}]
        dict set L $n [leaf_for [dict get $byname $n] $spirals $blocks [dict get $rowface $n] $mg]
    }
    set gap [expr {[dict exists $place gap] ? [dict get $place gap] : 2.0}]
    # x placement: items left to right; a group is a row of abutted instances inside a p+ guard ring
    set objs {}     ;# {name cell dx dy(row-relative) terms paint}
    set rings {}    ;# {row x0 y0 x1 y1 (row-relative clear box)}
    set movable {}  ;# {obj term xmin xmax}: ring GND stacks that may slide along the ring's side
    set rowh {}; set rowbot {}
    set terms {}    ;# {net x yrel row side width edge?}
    set ri 0
    foreach row $rows {
        set x 0.0; set h 0.0
        set marks {}
        foreach it $row {
            lappend marks [list [llength $objs] [llength $terms] [llength $rings]]
            if {[lindex $it 0] eq "skip"} {
                set x [expr {$x + [lindex $it 1]}]
                lset marks end [linsert [lindex $marks end] end $h]
            } elseif {[lindex $it 0] eq "inst"} {
                set n [lindex $it 1]; set lf [dict get $L $n]
                lassign [dict get $lf bbox] x0 y0 x1 y1
                set dx [expr {$x - $x0}]; set dy [expr {-$y0}]
                lappend objs [list $n [dict get $lf cell] $dx $dy $ri [dict get $lf paint]]
                foreach t [dict get $lf terms] {
                    lassign $t net tx ty side wd ed
                    lappend terms [list $net [expr {$tx+$dx}] [expr {$ty+$dy}] $ri $side $wd $ed]
                }
                set x [expr {$x + ($x1-$x0) + [expr {[string match spiral_* [dict get $lf cell]] ? max($gap, 10.0) : $gap}]}]
                set h [expr {max($h, $y1-$y0)}]
                lset marks end [linsert [lindex $marks end] end [expr {$y1-$y0}]]
            } else {
                lassign $it - gname names
                set opt [dict create ring p rgap 0.5 pitch 0]
                foreach {k v} [lrange $it 3 end] { dict set opt $k $v }
                set t [leaf::ring_band p]
                set rg [dict get $opt rgap]
                set gx0 [expr {$x + $t}]; set x [expr {$gx0 + $rg}]
                set gh 0.0
                foreach n $names {
                    set lf [dict get $L $n]
                    lassign [dict get $lf bbox] x0 y0 x1 y1
                    set gh [expr {max($gh, $y1-$y0)}]
                }
                foreach n $names {
                    set lf [dict get $L $n]
                    lassign [dict get $lf bbox] x0 y0 x1 y1
                    set dx [expr {$x - $x0}]; set dy [expr {$t + $rg - $y0}]
                    lappend objs [list $n [dict get $lf cell] $dx $dy $ri [dict get $lf paint]]
                    foreach tt [dict get $lf terms] {
                        lassign $tt net tx ty side wd
                        lappend terms [list $net [expr {$tx+$dx}] [expr {$ty+$dy}] $ri $side $wd]
                    }
                    set x [expr {$x + ($x1-$x0)}]
                }
                set x [expr {$x + $rg}]
                set cy1 [expr {$t + 2*$rg + $gh}]
                if {[dict get $opt ring] ne "none"} {
                    lappend rings [list $ri $gx0 $t $x $cy1]
                    # the ring is the substrate tie of the group: GND, lifted on its left side (top corner
                    # in a face-up row)
                    set gxc [expr {$gx0 - $t/2.0}]
                    set rf [lindex $faces $ri]
                    set gyc [expr {$rf eq "up" ? $cy1 + $t/2.0 : $t + $rg + 1.0}]
                    lappend movable [list [llength $objs] [llength $terms] [expr {$gx0 - $t/2.0}] [expr {$x + $t/2.0}]]
                    lappend objs [list ring_$gname "" 0 0 $ri [stack_paint $gxc $gyc 1 4]]
                    lappend terms [list GND $gxc $gyc $ri [expr {$rf eq "up" ? "up" : "down"}] [variable stub; set stub]]
                }
                set h [expr {max($h, $cy1 + $t)}]
                lset marks end [linsert [lindex $marks end] end [expr {$cy1 + $t}]]
                set x [expr {$x + $t + $gap}]
            }
        }
        # a face-up row hangs from its top edge (short stubs up to the channel)
        if {[lindex $faces $ri] eq "up"} {
            lappend marks [list [llength $objs] [llength $terms] [llength $rings] 0]
            for {set k 0} {$k < [llength $marks] - 1} {incr k} {
                lassign [lindex $marks $k] o0 t0 r0 ih
                lassign [lindex $marks $k+1] o1 t1 r1
                set sh [expr {$h - $ih}]
                for {set j $o0} {$j < $o1} {incr j} { lset objs $j 3 [expr {[lindex $objs $j 3] + $sh}] }
                for {set j $t0} {$j < $t1} {incr j} { lset terms $j 2 [expr {[lindex $terms $j 2] + $sh}] }
                for {set j $r0} {$j < $r1} {incr j} {
                    lset rings $j 2 [expr {[lindex $rings $j 2] + $sh}]; lset rings $j 4 [expr {[lindex $rings $j 4] + $sh}]
                }
            }
        }
        lappend rowh $h
        incr ri
    }
    set nrow [llength $rows]
    # a ring's GND stack may sit anywhere on the ring's side: slide it right (1 um steps) until its stub is clear
    # of the other nets' stubs that come from the far side of the same channel (spiral leads, measured conflicts)
    foreach mv $movable {
        lassign $mv oi ti xa xb
        lassign [lindex $terms $ti] net x y row side wd
        set c [expr {$side eq "down" ? $row : $row + 1}]
        for {set nx $x} {$nx <= $xb - 0.3} {set nx [expr {$nx + 1.0}]} {
            set clear 1
            foreach t $terms {
                lassign $t n2 x2 y2 r2 s2 w2
                if {$n2 eq $net || [expr {$s2 eq "down" ? $r2 : $r2 + 1}] != $c} continue
                if {abs($nx - $x2) < ($wd + $w2)/2.0 + 0.6} { set clear 0; break }
            }
            if {$clear} break
        }
        if {$nx == $x} continue
        lset terms $ti 1 $nx
        lset objs $oi 5 [lmap r [lindex $objs $oi 5] {
            lassign $r l a b c d; list $l [expr {$a + $nx - $x}] $b [expr {$c + $nx - $x}] $d }]
    }
    # channels: channel c lies below row c (c = 0..nrow, channel nrow above the top row)
    set netw [dict create]
    foreach t $terms { lassign $t net; dict set netw $net [expr {$net in $wide ? $w_wide : $w_narrow}] }
    foreach p $ports { if {![dict exists $netw $p]} { dict set netw $p [expr {$p in $wide ? $w_wide : $w_narrow}] } }
    # explicit widths (um) per net override: place.tcl `widths {net um ...}`
    if {[dict exists $place widths]} { dict for {n wv} [dict get $place widths] { if {[dict exists $netw $n]} { dict set netw $n $wv } } }
    set chnets [dict create]
    foreach t $terms {
        lassign $t net x y row side
        set c [expr {$side eq "down" ? $row : $row + 1}]
        dict lappend chnets $c $net
    }
    # nets that need a spine: ports, and nets in more than one channel
    set netch [dict create]
    dict for {c ns} $chnets { foreach n [lsort -unique $ns] { dict lappend netch $n $c } }
    set spines {}
    foreach p $ports { if {![dict exists $kelvin $p]} { lappend spines $p } }
    dict for {n cs} $netch { if {[llength $cs] > 1 && $n ni $spines} { lappend spines $n } }
    # right edge of the placed cells (spines of nets in place.tcl `right` go beyond it)
    set xright 0.0
    foreach t $terms { set xright [expr {max($xright, [lindex $t 1] + [lindex $t 5])}] }
    foreach o $objs {
        lassign $o n cell dx dy row
        if {$cell ne ""} {
            set lf [dict get $L $n]; lassign [dict get $lf bbox] x0 y0 x1 y1
            set xright [expr {max($xright, $x1 + $dx)}]
        }
    }
    foreach rg $rings { set xright [expr {max($xright, [lindex $rg 3] + 0.5)}] }
    set xright [expr {$xright + 1.0}]
    set rspines [expr {[dict exists $place right] ? [dict get $place right] : {}}]
    set spinex [dict create]
    # spines at a given x (place.tcl `spinex {net x}`: a gap left free in the rows, e.g. GND between its loads)
    set xspines [expr {[dict exists $place spinex] ? [dict get $place spinex] : {}}]
    dict for {n xv} $xspines {
        if {$n ni $spines} continue
        dict set spinex $n $xv
        # the gap must be free: a spine over a placed cell would short it (LVS would say so, later and less plainly)
        set hw [expr {[dict get $netw $n]/2.0 + 0.5}]
        set ctop [tcl::mathfunc::max {*}[dict get $netch $n]]
        foreach o $objs {
            lassign $o on cell dx dy orow
            # the spine climbs from the bottom edge through the rows below its highest channel
            if {$cell eq "" || $orow >= $ctop} continue
            lassign [dict get [dict get $L $on] bbox] bx0 - bx1
            if {$xv - $hw < $bx1 + $dx && $bx0 + $dx < $xv + $hw} {
                error "tile: spinex $n at x=$xv um crosses $on (x [format %.1f [expr {$bx0+$dx}]]..[format %.1f [expr {$bx1+$dx}]]); move it into a free gap of the rows"
            }
        }
    }
    set rx [expr {$xright + 1.0}]
    foreach n $spines {
        if {$n ni $rspines || [dict exists $xspines $n]} continue
        set wd [dict get $netw $n]
        dict set spinex $n [expr {$rx + $wd/2.0}]
        set rx [expr {$rx + $wd + $sp_spine}]
    }
    if {$rx > $xright + 1.0} { set xright [expr {$rx + 0.2}] }
    # spine columns left of x = 0
    set sx [expr {-2.0}]
    foreach n $spines {
        if {$n in $rspines || [dict exists $xspines $n]} continue
        set wd [dict get $netw $n]
        dict set spinex $n [expr {$sx - $wd/2.0}]
        set sx [expr {$sx - $wd - $sp_spine}]
    }
    set xleft [expr {$sx - 1.0}]
    # track order per channel: nets reached only from above on top, only from below at the bottom
    set tracks [dict create]; set chh [dict create]
    for {set c 0} {$c <= $nrow} {incr c} {
        set ns [expr {[dict exists $chnets $c] ? [lsort -unique [dict get $chnets $c]] : {}}]
        set rank [dict create]
        foreach n $ns {
            set up 0; set dn 0
            foreach t $terms {
                lassign $t net x y row side
                if {$net ne $n} continue
                if {$side eq "down" && $row == $c} { set dn 1 }
                if {$side eq "up" && $row + 1 == $c} { set up 1 }
            }
            dict set rank $n [expr {$dn && !$up ? 2 : ($up && !$dn ? 0 : 1)}]
        }
        # within a rank the wide nets first: narrower ones then share their tracks (a lower channel)
        set ns [lsort -command [list apply {{r w a b} {
            set d [expr {[dict get $r $a] - [dict get $r $b]}]
            expr {$d != 0 ? $d : ([dict get $w $b] > [dict get $w $a]) - ([dict get $w $a] > [dict get $w $b])}
        }} $rank $netw] $ns]
        # pack nets into tracks: a net shares a track with nets whose x-spans (plus 2 um) do not overlap.
        # Two stacks from the channel floor: TopMetal2 trunks (place.tcl `top`) and Metal3 trunks lie on
        # different layers, so they share the channel's height.
        set tl {}; set ymax 0.0
        foreach stack [list [lmap n $ns {expr {$n in $topnets ? $n : [continue]}}] [lmap n $ns {expr {$n ni $topnets ? $n : [continue]}}]] {
            set trk {}   ;# list of {width spans nets}
            foreach n $stack {
                set xs [net_xs $terms $n $c $spinex $netw]
                # (a TopMetal2 trunk runs 2 um past its end stubs, so their patches sit wholly on it: TM2.b 2.0 to the next)
                set mg [expr {$n in $topnets ? 3.5 : 1.0}]
                set a [expr {[tcl::mathfunc::min {*}$xs] - $mg}]; set b [expr {[tcl::mathfunc::max {*}$xs] + $mg}]
                set wd [dict get $netw $n]
                set done 0
                for {set k 0} {$k < [llength $trk]} {incr k} {
                    lassign [lindex $trk $k] tw spans tn
                    # share only with nets no wider and of the same rank (keeps the top/bottom order)
                    if {$wd > $tw || [dict get $rank [lindex $tn 0]] != [dict get $rank $n]} continue
                    set free 1
                    foreach {p q} $spans { if {$a < $q && $p < $b} { set free 0; break } }
                    if {$free} { lset trk $k [list $tw [concat $spans $a $b] [concat $tn $n]]; set done 1; break }
                }
                if {!$done} { lappend trk [list $wd [list $a $b] [list $n]] }
            }
            # TopMetal2 tracks keep TM2.b (2.0 um) to their neighbours, TM2.bR (5.0 um) next to a line wider
            # than 5 um, and the same to the spirals of the row above
            # (the channel floor counts as a Metal3 track)
            set y 0.0; set prev {0 0}
            foreach tr $trk {
                lassign $tr wd spans tn
                set cur [list [expr {[lindex $tn 0] in $topnets}] $wd]
                set y [expr {$y + [tmspace $prev $cur]}]
                foreach n $tn { lappend tl $n [expr {$y + $wd/2.0}] }
                set y [expr {$y + $wd}]
                set prev $cur
            }
            set y [expr {$y + ([lindex $prev 0] ? 5.1 : $sp_track)}]
            set ymax [expr {max($ymax, $y)}]
        }
        set y $ymax
        dict set tracks $c $tl
        dict set chh $c [expr {max($y, 2.0)}]
    }
    # y placement
    set y 0.0; set chy [dict create]; set rowy {}
    for {set c 0} {$c <= $nrow} {incr c} {
        dict set chy $c $y
        set y [expr {$y + [dict get $chh $c]}]
        if {$c < $nrow} { lappend rowy $y; set y [expr {$y + [lindex $rowh $c]}] }
    }
    set ytop $y
    puts "TILE $sub: row heights [lmap h $rowh {format %.1f $h}], channel heights [lmap c [dict keys $chh] {format %.1f [dict get $chh $c]}], [llength $spines] spines"

    # ---- draw
    leaf::start $sub
    foreach o $objs {
        lassign $o n cell dx dy row paint
        set oy [expr {[lindex $rowy $row] + $dy}]
        if {$cell ne ""} { leaf::place $cell $dx $oy }
        if {[info exists ::env(TILE_DEBUG)]} { puts [format "TILE-OBJ %s %s %s x %.1f y %.1f" $sub $n $cell $dx $oy] }
        foreach p $paint {
            lassign $p layer x0 y0 x1 y1
            r $layer [expr {$x0+$dx}] [expr {$y0+$oy}] [expr {$x1+$dx}] [expr {$y1+$oy}]
        }
    }
    # Kelvin straps of the sense resistor (see rppd_kelvin): port pins at the block's bottom edge
    set kpins [dict create]; set tm1obst {}
    foreach o $objs {
        lassign $o n cell dx dy row
        if {$cell eq "" || ![dict exists [dict get $L $n] kel]} continue
        set oy [expr {[lindex $rowy $row] + $dy}]
        foreach k [dict get [dict get $L $n] kel] {
            lassign $k net layer x yt wd xc side
            set x [expr {$x + $dx}]; set yt [expr {$yt + $oy}]
            set x0 [expr {$x - $wd/2}]; set x1 [expr {$x + $wd/2}]
            if {$layer eq "metal3"} {
                # current-free sense tap: Metal3 down to the edge, Via3 onto a Metal4 pin pad
                r metal3 $x0 0.0 $x1 $yt
                r metal4 $x0 0.0 $x1 1.0
                r via3 [expr {$x0+0.05}] 0.05 [expr {$x1-0.05}] 0.95
                box [g $x0]um 0um [g $x1]um 0.5um
                label $net FreeSans 0.3 0 0 0 c metal4
                port make
                dict set kpins $net [list $x $wd]
            } else {
                # supply strap: Metal5 with TopMetal1 on it (TopVia1 fields at both ends), Via4 field onto a
                # Metal4 pin pad at the edge, clear of the sense pad on its left
                # pad: the strap's part left of the sense pad (xc = its right edge + clearance, taken as a left
                # bound of a pad that must stay clear): pad = strap left edge .. sense pad - 0.9 um
                set xc [expr {$xc + $dx - 1.8}]
                r metal5 $x0 0.0 $x1 $yt
                r metal6 $x0 0.0 $x1 $yt
                lappend tm1obst [list $net $x0 0.0 $x1 $yt]
                r via5 [expr {$x0+0.5}] [expr {$yt-4.0}] [expr {$x1-0.5}] [expr {$yt-0.5}]
                r via5 [expr {$x0+0.5}] 2.5 [expr {$x1-0.5}] 6.0
                r metal4 $x0 0.0 $xc 2.0
                r via4 [expr {$x0+0.05}] 0.05 [expr {$xc-0.05}] 1.95
                box [g $x0]um 0um [g $xc]um 0.5um
                label $net FreeSans 0.3 0 0 0 c metal4
                port make
                dict set kpins $net [list [expr {($x0 + $xc)/2}] [expr {$xc - $x0}]]
            }
        }
    }
    foreach rg $rings {
        lassign $rg row x0 y0 x1 y1
        set ry [lindex $rowy $row]
        # p+ tie ring painted flat in the block (no contacts of a sub-cell under the GND stack)
        set t [leaf::ring_band p]
        leaf::ptie_ring [expr {$x0-$t}] [expr {$y0+$ry-$t}] [expr {$x1+$t}] [expr {$y1+$ry+$t}]
    }
    # trunks: per channel, per net, from its leftmost to rightmost stub (to the spine when it has one)
    set trunk [dict create]; set toptr [dict create]
    dict for {c tl} $tracks {
        foreach {n ty} $tl {
            set ty [expr {$ty + [dict get $chy $c]}]
            set xs [net_xs $terms $n $c $spinex $netw]
            set wd [dict get $netw $n]
            set xa [tcl::mathfunc::min {*}$xs]; set xb [tcl::mathfunc::max {*}$xs]
            if {$n in $topnets} {
                # drawn once its stubs are known (TopMetal2 trunks, below)
                dict set toptr $c,$n [list [expr {$xa - 2.0}] [expr {$xb + 2.0}] $ty $wd]
            } else {
                r metal3 $xa [expr {$ty-$wd/2}] $xb [expr {$ty+$wd/2}]
            }
            if {$n in $thick && $n ni $topnets} {
                r metal2 $xa [expr {$ty-$wd/2}] $xb [expr {$ty+$wd/2}]
                foreach xv [lsort -real -unique [concat $xa $xb $xs]] {
                    set v0 [expr {max($xa, $xv-1.0)}]; set v1 [expr {min($xb, $xv+1.0)}]
                    if {$v1 - $v0 >= 0.4} { r via2 $v0 [expr {$ty-$wd/2+0.05}] $v1 [expr {$ty+$wd/2-0.05}] }
                }
            }
            dict set trunk $c,$n $ty
            if {[info exists ::env(TILE_DEBUG)]} { puts [format "TILE-TRUNK %s ch%d %-6s %8.1f .. %8.1f w %.1f y %.1f" $sub $c $n $xa $xb $wd [expr {$ty - [dict get $chy $c]}]] }
            # internal nets carry their schematic name (a plain label, not a port): the extracted
            # netlist keeps it (benches probe e.g. xbias.vp)
            if {$n ni $ports && ![info exists named($n)]} {
                set named($n) 1
                set lx [expr {min($xa + 0.5, ($xa + $xb)/2.0)}]
                box [g [expr {$lx-0.1}]]um [g [expr {$ty-0.1}]]um [g [expr {$lx+0.1}]]um [g [expr {$ty+0.1}]]um
                label $n FreeSans 0.3 0 0 0 c [expr {$n in $topnets ? "metal7" : "metal3"}]
            }
        }
    }
    # stubs (Metal4) from each terminal to its trunk, Via3 onto the trunk
    set stubs {}; set tm1 {}; set m5s {}; set tm1done {}; set toppts [dict create]
    foreach t $terms {
        lassign $t net x y row side wd edge
        set c [expr {$side eq "down" ? $row : $row + 1}]
        set yy [expr {$y + [lindex $rowy $row]}]
        if {$edge eq "edge"} { set yy [expr {$yy + ($side eq "down" ? 0.5 : -0.5)}] }
        set ty [dict get $trunk $c,$net]
        set tw [dict get $netw $net]
        set ya [expr {min($yy, $ty - $tw/2)}]; set yb [expr {max($yy, $ty + $tw/2)}]
        r metal4 [expr {$x-$wd/2}] $ya [expr {$x+$wd/2}] $yb
        if {$net in $topnets} {
            dict lappend toppts $c,$net [list $x $wd 0]
        } else {
            r via3 [expr {$x-$wd/2}] [expr {$ty-$tw/2}] [expr {$x+$wd/2}] [expr {$ty+$tw/2}]
        }
        if {$net in $thick && $wd >= 0.6} {
            # the part inside the channel: from the row edge to the far side of the trunk
            set c0 [dict get $chy $c]; set c1 [expr {$c0 + [dict get $chh $c]}]
            set sa [expr {max($ya, $c0)}]; set sb [expr {min($yb, $c1)}]
            # a terminal deep in a face-up row (a MOS band): Metal5 down to it as well (over the device, no Metal5 there)
            if {$side eq "up" && $ya < $c0 - 5.0} { set sa $ya }
            if {$sb - $sa >= 3.0} {
                set x0 [expr {$x-$wd/2}]; set x1 [expr {$x+$wd/2}]
                r metal5 $x0 $sa $x1 $sb
                lappend m5s [list $net $x0 $sa $x1 $sb]
                # via patches of a third of the strip, up to 3 um: Via4 is 9 ohm a cut, a 1 um patch of a 4 um
                # stub (18 cuts) was 0.5 ohm at each end
                set vp [expr {min(3.0, ($sb - $sa)/3.0)}]
                r via4 $x0 $sa $x1 [expr {$sa+$vp}]; r via4 $x0 [expr {$sb-$vp}] $x1 $sb
                # TopMetal1 inset 0.9 um from the stub's sides: neighbouring stubs sit 0.45 um apart (TM1.b 1.64); full
                # length, so it meets the TopMetal1 of its own cap plate or lead pad at the row edge without a notch
                # at the far side of the channel it keeps TM1.b to the other row's TopMetal1 (lead pads, cap plates)
                set ta [expr {$side eq "down" ? max($sa, $c0 + 1.7) : $sa}]
                set tb [expr {$side eq "up" ? min($sb, $c1 - 1.7) : $sb}]
                if {$wd >= 3.5 && $tb - $ta >= 3.0} { lappend tm1 [list $net [expr {$x0+0.9}] $ta [expr {$x1-0.9}] $tb] }
            }
        }
        lappend stubs [list $net [expr {$x-$wd/2}] $ya [expr {$x+$wd/2}] $yb]
    }
    # TopMetal1 of thick stubs, left out where another stub's (or a Kelvin strap's) lies closer than TM1.b (1.64 um)
    # without touching it
    foreach t $tm1 {
        lassign $t n t0 u0 t1 u1
        if {![tm1_clear $t [concat $tm1 $tm1obst]]} continue
        r metal6 $t0 $u0 $t1 $u1
        lappend tm1done $t
        # TopVia1 patches at both ends, a third of the strip up to 3 um (2.2 ohm a cut)
        set vp [expr {min(3.45, 0.45 + ($u1 - $u0)/3.0)}]
        r via5 [expr {$t0+0.45}] [expr {$u0+0.45}] [expr {$t1-0.45}] [expr {$u0+$vp}]
        r via5 [expr {$t0+0.45}] [expr {$u1-$vp}] [expr {$t1-0.45}] [expr {$u1-0.45}]
    }
    # TopMetal2 trunks (place.tcl `top`): each stub and spine reaches the trunk through a TopMetal1 patch over the
    # trunk (its own TopMetal1 strip where it has one), a Metal5 pad where it has no Metal5 yet, and Via4, TopVia1,
    # TopVia2 fields. A patch closer than TM1.b to another net's TopMetal1 (or a pad closer than M5.b to another
    # net's Metal5) cannot be drawn: an error naming the net.
    dict for {cn tr} $toptr {
        lassign [split $cn ,] c n
        lassign $tr xa xb ty tw
        set pts [expr {[dict exists $toppts $cn] ? [dict get $toppts $cn] : {}}]
        # (a spine of a top net outside the rows is TopMetal2 itself and meets the trunk directly)
        if {$n in $spines && [dict exists $xspines $n]} { lappend pts [list [dict get $spinex $n] [dict get $netw $n] [expr {$n in $thick}]] }
        set u0 [expr {$ty-$tw/2}]; set u1 [expr {$ty+$tw/2}]
        set done {}
        foreach pt $pts {
            lassign $pt x wd spm5
            set m5 $spm5
            foreach o $m5s {
                lassign $o m o0 v0 o1 v1
                if {$m eq $n && $o0 <= $x && $x <= $o1 && $v0 <= $u0 && $u1 <= $v1} { set m5 1 }
            }
            # patch candidates, widest first (TopVia2 is 1.1 ohm a cut, 1.96 um pitch): 4 um or the stub's width,
            # the stub's own TopMetal1 strip, the 1.9 um minimum
            set cands [list [list [expr {$x - max(2.0, $wd/2)}] [expr {$x + max(2.0, $wd/2)}]]]
            foreach o $tm1done {
                lassign $o m o0 v0 o1 v1
                if {$m eq $n && $o0 < $x && $x < $o1 && $v0 <= $u0 && $u1 <= $v1 && $o1 - $o0 >= 1.9} { lappend cands [list $o0 $o1] }
            }
            lappend cands [list [expr {$x - 0.95}] [expr {$x + 0.95}]]
            set ok 0
            foreach cd $cands {
                lassign $cd px0 px1
                # (a wider patch over the net's own strip is one shape, no notch)
                set ok [tm1_clear [list $n $px0 $u0 $px1 $u1] [concat $tm1done $done $tm1obst]]
                if {$ok && (!$m5 || $px1 - $px0 > $wd)} {
                    # a Metal5 pad (no Metal5 strip here, or the patch wider than it) keeps M5.b to other nets' Metal5
                    foreach o $m5s {
                        if {[lindex $o 0] ne $n && [near [list $px0 $u0 $px1 $u1] [lrange $o 1 end] 0.25]} { set ok 0; break }
                    }
                }
                if {$ok} break
            }
            if {!$ok} continue
            lappend done [list $n $px0 $u0 $px1 $u1]
            r metal6 $px0 $u0 $px1 $u1
            r via6 $px0 $u0 $px1 $u1
            if {!$m5 || $px1 - $px0 > $wd} {
                r metal5 $px0 $u0 $px1 $u1
                lappend m5s [list $n $px0 $u0 $px1 $u1]
                r via4 [expr {$x-$wd/2}] $u0 [expr {$x+$wd/2}] $u1
            }
            set m50 $px0; set m51 $px1
            if {$m5 && $px1 - $px0 <= $wd} { set m50 [expr {max($px0, $x-$wd/2)}]; set m51 [expr {min($px1, $x+$wd/2)}] }
            if {$m51 - $m50 >= 1.32} { r via5 [expr {$m50+0.45}] [expr {$u0+0.45}] [expr {$m51-0.45}] [expr {$u1-0.45}] }
        }
        set tm1done [concat $tm1done $done]
        r metal7 $xa $u0 $xb $u1
        if {[llength $done] < [llength $pts]} {
            # Metal3 under a TopMetal2 trunk would short the Metal3 trunks that share the channel's height
            error "tile: $sub: net $n (place.tcl `top`), channel $c: [expr {[llength $pts] - [llength $done]}] of [llength $pts] stubs cannot reach TopMetal2 (a TopMetal1 patch would sit closer than TM1.b to another net's TopMetal1, or its Metal5 pad closer than M5.b to another net's Metal5); leave $n out of `top`"
        }
    }
    # spines and via3 onto their trunks; ports: full height, labelled at both ends
    set pins [dict create]
    foreach n $spines {
        set xc [dict get $spinex $n]; set wd [dict get $netw $n]
        set ys {}
        dict for {k ty} $trunk { if {[lindex [split $k ,] 1] eq $n} { lappend ys $ty } }
        # port spines reach the block's bottom edge, where the parent connects (no run to the top edge)
        if {$n in $ports} { lappend ys 0.0 }
        set y0 [tcl::mathfunc::min {*}$ys]; set y1 [tcl::mathfunc::max {*}$ys]
        if {$n ni $ports} { set y0 [expr {$y0 - $wd/2}]; set y1 [expr {$y1 + $wd/2}] }
        # a top net's spine outside the rows: TopMetal2 (its port pad at the bottom edge stacked down to Metal4)
        set tm2sp [expr {$n in $topnets && ![dict exists $xspines $n]}]
        if {$tm2sp} {
            r metal7 [expr {$xc-$wd/2}] $y0 [expr {$xc+$wd/2}] [expr {$y1 + ($n in $ports ? $wd/2 : 0)}]
            if {$n in $ports} {
                foreach m {metal4 metal5 metal6 via6} { r $m [expr {$xc-$wd/2}] 0.0 [expr {$xc+$wd/2}] 4.0 }
                r via4 [expr {$xc-$wd/2+0.05}] 0.05 [expr {$xc+$wd/2-0.05}] 3.95
                r via5 [expr {$xc-$wd/2+0.45}] 0.45 [expr {$xc+$wd/2-0.45}] 3.55
            }
        } else {
            r metal4 [expr {$xc-$wd/2}] $y0 [expr {$xc+$wd/2}] $y1
        }
        if {$n in $thick && [dict exists $xspines $n] && $y1 - $y0 > 6.0} {
            # a spine inside the rows (spinex) of a thick net: Metal5 on it, Via4 patches at its ends
            r metal5 [expr {$xc-$wd/2}] $y0 [expr {$xc+$wd/2}] $y1
            r via4 [expr {$xc-$wd/2+0.05}] [expr {$y0+0.05}] [expr {$xc+$wd/2-0.05}] [expr {$y0+2.0}]
            r via4 [expr {$xc-$wd/2+0.05}] [expr {$y1-2.0}] [expr {$xc+$wd/2-0.05}] [expr {$y1-0.05}]
            # and TopMetal1 through the rows (TopVia1 fields at its ends), kept 1.7 um below the channel it feeds
            set fl {}
            dict for {k ty} $trunk { lassign [split $k ,] kc kn; if {$kn eq $n} { lappend fl [dict get $chy $kc] } }
            set t1 [expr {[tcl::mathfunc::min {*}$fl] - 1.7}]
            if {$t1 - $y0 > 10.0 && $wd >= 3.0} {
                r metal6 [expr {$xc-$wd/2+0.9}] $y0 [expr {$xc+$wd/2-0.9}] $t1
                r via5 [expr {$xc-$wd/2+1.35}] [expr {$y0+0.45}] [expr {$xc+$wd/2-1.35}] [expr {$y0+3.45}]
                r via5 [expr {$xc-$wd/2+1.35}] [expr {$t1-3.45}] [expr {$xc+$wd/2-1.35}] [expr {$t1-0.45}]
            }
        }
        dict for {k ty} $trunk {
            if {[dict exists $toptr $k]} continue
            if {[lindex [split $k ,] 1] eq $n} { r via3 [expr {$xc-$wd/2}] [expr {$ty-$wd/2}] [expr {$xc+$wd/2}] [expr {$ty+$wd/2}] }
        }
        if {!$tm2sp} { lappend stubs [list $n [expr {$xc-$wd/2}] $y0 [expr {$xc+$wd/2}] $y1] }
        if {$n in $ports} {
            r metal4 [expr {$xc-$wd/2}] 0.0 [expr {$xc+$wd/2}] 0.5
            label $n FreeSans 0.3 0 0 0 c metal4
            port make
            dict set pins $n [list $xc $wd]
        }
    }
    # Metal4 conflicts between different nets (the router's own check; DRC is the final word)
    set conflicts 0
    for {set i 0} {$i < [llength $stubs]} {incr i} {
        lassign [lindex $stubs $i] na ax0 ay0 ax1 ay1
        for {set j [expr {$i+1}]} {$j < [llength $stubs]} {incr j} {
            lassign [lindex $stubs $j] nb bx0 by0 bx1 by1
            if {$na eq $nb} continue
            if {[near [list $ax0 $ay0 $ax1 $ay1] [list $bx0 $by0 $bx1 $by1] 0.205]} {
                incr conflicts
                if {$conflicts <= 10} { puts [format "TILE %s: Metal4 conflict %s / %s near x=%.2f y=%.2f (%s) / (%s)" $sub $na $nb $ax0 $ay0 [lrange [lindex $stubs $i] 1 end] [lrange [lindex $stubs $j] 1 end]] }
            }
        }
    }
    dict for {n v} $kpins { dict set pins $n $v }
    leaf::finish $sub
    set bbox [list $xleft 0.0 $xright $ytop]
    return [dict create bbox $bbox ports $ports pins $pins conflicts $conflicts rows $nrow]
}

# all cells to build for a design, in order: cells of the designs it `uses`, then its own.
# Returns a list of {design cell celldict}.
proc tile::cells_of {block} {
    variable home
    set place [read_place [file join [tile::designs] $block place.tcl]]
    set out {}
    if {[dict exists $place uses]} { foreach d [dict get $place uses] { lappend out {*}[cells_of $d] } }
    dict for {c cd} [dict get $place cells] { lappend out [list $block $c $cd] }
    return $out
}

# the subckt to draw for cell c: from the merged netlists; a cell with `compose` (instance model ...)
# whose netlist lacks one of those models is synthesized: ports `ports`, nets joined by pin name.
proc tile::subckt_for {c cd nets} {
    set have [expr {[dict exists $nets $c] ? [lmap i [dict get [dict get $nets $c] insts] {lindex $i 2}] : {}}]
    if {[dict exists $cd compose]} {
        set missing 0
        foreach {i m} [dict get $cd compose] { if {$m ni $have} { set missing 1 } }
        if {$missing} {
            set insts {}
            foreach {i m} [dict get $cd compose] {
                lappend insts [list $i [dict get [dict get $nets $m] pins] $m {}]
            }
            puts "TILE $c: netlist has no [join [dict values [dict get $cd compose]] { + }] instance set: top synthesized (pins joined by name)"
            return [dict create pins [dict get $cd ports] insts $insts synthesized 1]
        }
    }
    if {![dict exists $nets $c]} { error "tile: subckt $c is in no netlist" }
    return [dict get $nets $c]
}

# the block netlists of a design: <d>.spice and, where it exists, the top that wraps it (<d>_top.spice)
proc tile::design_netlists {d} {
    variable home
    set out [list [file join [tile::designs] $d $d.spice]]
    if {[file exists [file join [tile::designs] $d ${d}_top.spice]]} { lappend out [file join [tile::designs] $d ${d}_top.spice] }
    return $out
}
proc tile::all_netlists {block} {
    variable home
    set nets [dict create]
    set seen {}
    foreach e [cells_of $block] {
        set d [lindex $e 0]
        if {$d in $seen} continue
        lappend seen $d
        foreach f [design_netlists $d] { set nets [dict merge $nets [read_netlist $f]] }
    }
    return $nets
}

# Magic entry: build every cell of the block into outdir; writes <block>.gds; returns the top cell name
proc tile::build {block outdir} {
    variable home
    uplevel #0 [list source [file join $home cells leaf.tcl]]
    uplevel #0 [list source [file join $home cells pmos.tcl]]
    uplevel #0 [list source [file join $home cells spiral.tcl]]
    file mkdir $outdir
    cd $outdir
    set spirals [read_spirals [file join [tile::designs] uwb_lna spirals.tcl]]
    set nets [all_netlists $block]
    set blocks [dict create]
    set rep {}
    foreach e [cells_of $block] {
        lassign $e d c cd
        set subckt [subckt_for $c $cd $nets]
        set wide [expr {[dict exists $cd wide] ? [dict get $cd wide] : {}}]
        set t0 [::tcl::clock::milliseconds]
        if {[dict exists $cd script]} {
            # a hand floorplan (place.tcl `script file`): the design's own Magic Tcl draws the cell, proc floor::build
            uplevel #0 [list source [file join [tile::designs] $d [dict get $cd script]]]
            set info [floor::build $c $subckt $cd $spirals $blocks]
        } else {
            set info [build_block $c $subckt $cd $spirals $blocks $wide]
        }
        dict set blocks $c $info
        lassign [dict get $info bbox] x0 y0 x1 y1
        set line [format "TILE-BLOCK %s %.2f x %.2f um = %.4f mm2 (m4 conflicts %d, %d ms)" $c \
            [expr {$x1-$x0}] [expr {$y1-$y0}] [expr {($x1-$x0)*($y1-$y0)*1e-6}] [dict get $info conflicts] \
            [expr {[::tcl::clock::milliseconds]-$t0}]]
        puts $line
        lappend rep $line
        set top $c
    }
    load $top
    writeall force
    # No hierarchical fix-up shapes: over leaf cells the parent carries Metal4/Via3 only, and the
    # fix-ups re-draw the leaves' contact rings in the parent as wide Cont shapes (measured: CntB.a).
    cif *hier write disable
    gds write $top.gds
    set f [open $top.tile w]; puts $f [join $rep \n]; close $f
    return $top
}

# ---------------------------------------------------------------------------------------------------
# tclsh side: agbench tile <block> [-check 0|1] [-png 0|1]
# ---------------------------------------------------------------------------------------------------

# LVS netlist of the block: signoff::lvs_netlist of every design file it uses; a synthesized top
# (see subckt_for) replaces the netlist's own subckt of that name.
proc tile::lvs_cdl {block} {
    variable home
    set nets [all_netlists $block]
    set text "* LVS netlist of $block for agbench tile\n"
    set drop {}; set add ""
    foreach e [cells_of $block] {
        lassign $e d c cd
        set s [subckt_for $c $cd $nets]
        if {[dict exists $s synthesized]} {
            lappend drop $c
            append add ".subckt $c [join [dict get $s pins]]\n"
            foreach i [dict get $s insts] { append add "[lindex $i 0] [join [lindex $i 1]] [lindex $i 2]\n" }
            append add ".ends $c\n"
        }
    }
    set spirals [read_spirals [file join [tile::designs] uwb_lna spirals.tcl]]
    set seen {}
    foreach e [cells_of $block] {
        set d [lindex $e 0]
        if {$d in $seen} continue
        lappend seen $d
        set skip 0
        foreach l [split [join [lmap f [design_netlists $d] {signoff::lvs_netlist $f $spirals}] \n] \n] {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> n] && $n in $drop} { set skip 1 }
            if {!$skip} { append text $l\n }
            if {$skip && [regexp -nocase {^\.ends} $l]} { set skip 0 }
        }
    }
    return $text$add
}

# designs folder: $AGBENCH_DESIGNS (a fault's copy) or the repository's designs/ (read in Magic too)
proc tile::designs {} {
    variable home
    if {[info exists ::env(AGBENCH_DESIGNS)]} { return $::env(AGBENCH_DESIGNS) }
    return [file join $home designs]
}

proc tile::cmd {argv} {
    if {[llength $argv] < 1} { util::fail "usage: agbench tile <design> \[-check 0|1\] \[-png 0|1\]" }
    set block [lindex $argv 0]
    set opts [util::options [lrange $argv 1 end] {check 1 png 0} tile]
    return [dict get [run $block [dict get $opts check] [dict get $opts png]] rc]
}

# run: build the block's layout in a fresh folder build/tile/<block>-N (never shared with another worker), judge its
# area, check it when asked; returns a dict: rc dir top gds (gds "" when the build failed)
proc tile::run {block check png} {
    variable home
    util::design_dir $block
    if {![file exists [file join [tile::designs] $block place.tcl]]} { util::fail "design '$block' has no place.tcl" }
    set magic [util::need_tool magic]
    set py [pdk::python]
    set out [util::fresh_dir [file join [util::build] tile] $block]
    set top [lindex [cells_of $block] end 1]
    set gds [file join $out $top.gds]
    set drv [file join $out run_magic.tcl]
    util::spit $drv "source [file join $home lib tile.tcl]\nif {\[catch {tile::build $block $out} e\]} { puts \"TILE-ERROR \$e\"; puts \$::errorInfo }\nquit -noprompt\n"
    set t0 [clock milliseconds]
    catch {exec $magic -dnull -noconsole -rcfile [pdk::magicrc] $drv 2>@1} log
    util::spit [file join $out magic.log] $log
    foreach l [split $log \n] { if {[string match TILE* $l]} { puts $l } }
    if {[string match *TILE-ERROR* $log] || ![file exists $gds]} {
        puts "TILE $block: build failed (see $out/magic.log)"
        return [dict create rc 1 dir $out top $top gds ""]
    }
    exec $py [file join $home flow fix_polyres.py] $gds
    catch {exec $py [file join $home flow spiral_marks.py] $gds}
    util::spit [file join $out $top.cdl] [lvs_cdl $block]
    puts [format "TILE %s: built %s in %.1f s" $block $gds [expr {([clock milliseconds]-$t0)/1000.0}]]
    set area [areas $block $top $gds $out $py]
    util::save_result $block tile [dict create top $top areas [dict get $area all] core_area_mm2 [dict get $area top] gds $gds dir $out \
        figures [dict create core_area_mm2 [dict get $area top]] point "layout bbox" status ok when [util::now]]
    set rc [judge $block [dict get $area top]]
    if {$check} {
        set chk [check $block $gds $top $out $py]
        set rc [expr {$rc || [dict get $chk drc_errors] != 0 || [dict get $chk lvs] ne "match"}]
    }
    if {$png} { catch {png $block $gds $top} r; puts $r }
    return [dict create rc $rc dir $out top $top gds $gds]
}

# areas: bounding box per cell of the design from the GDS itself (no pads); the brief's area row reads the top
proc tile::areas {block top gds out py} {
    set apy [file join $out area.py]
    util::spit $apy "import klayout.db as db, sys\nly = db.Layout(); ly.read(sys.argv\[1\])\nfor c in ly.each_cell():\n    b = c.dbbox()\n    print(c.name, b.width(), b.height())\n"
    set areas [dict create]
    foreach line [split [exec $py $apy $gds] \n] {
        lassign $line name w h
        if {$name in [lmap c [cells_of $block] {lindex $c 1}]} { dict set areas $name [list $w $h [expr {$w*$h*1e-6}]] }
    }
    dict for {n a} $areas { puts [format "TILE AREA %-14s %8.2f x %8.2f um = %.4f mm2" $n {*}$a] }
    return [dict create all $areas top [lindex [dict get $areas $top] 2]]
}

# judge: the block's area rows (bench tile) against the measured bounding box; 1 when one fails
proc tile::judge {block area} {
    set rows [spec::of_bench [spec::load $block] tile]
    if {![llength $rows]} { return 0 }
    set ev [spec::evaluate $rows [dict create core_area_mm2 [list $area "layout bbox"]] tile]
    puts [spec::table $ev]
    return [spec::failed $ev]
}
# check: the kit's full KLayout DRC (no density) on the block GDS and KLayout LVS on a flat copy
# net_xs: x extents in channel c of net n's stubs, and of its spine where it has one
proc tile::net_xs {terms n c spinex netw} {
    set xs {}
    foreach t $terms {
        lassign $t net x y row side wd
        set tc [expr {$side eq "down" ? $row : $row + 1}]
        if {$net eq $n && $tc == $c} { lappend xs [expr {$x - $wd/2.0}] [expr {$x + $wd/2.0}] }
    }
    if {[dict exists $spinex $n]} { lappend xs [expr {[dict get $spinex $n] - [dict get $netw $n]/2.0}] }
    return $xs
}

proc tile::check {block gds top out py {what {drc lvs}}} {
    variable home
    set ::env(PYTHON_EXE) $py
    set drc_text "DRC not run"; set nrules 0; set nerr 0
    if {"drc" in $what} {
        set d [tile::drc $gds $top [file join $out drc]]; puts [dict get $d text]
        set drc_text [dict get $d text]; set nrules [dict get $d rules]; set nerr [dict get $d errors]
    }
        # LVS on a flat copy: the kit deck extracts a spiral inside a sub-block in the top cell (measured),
        # which breaks a hierarchical compare; the schematic's subckts are flattened to match.
        set flat [file join $out ${top}_flat.gds]
        # Labels of the leaf and sub-block cells are dropped (they would rename the top nets), except the
        # inductor recognition texts (27/*, 63/0), which stay in the spiral core cells.
        set fpy [file join $out flatten.py]
        util::spit $fpy {import klayout.db as db, sys
ly = db.Layout(); ly.read(sys.argv[1]); top = ly.cell(sys.argv[3])
ports = set(sys.argv[4].split(',')) if len(sys.argv) > 4 else None
for c in ly.each_cell():
    if c.cell_index() == top.cell_index():
        # the top's plain net labels (internal nets, for extraction) stay out of LVS: with them the
        # compare mispaired the symmetric rppd strings of lna_bias (measured); only port labels are kept
        if ports is None:
            continue
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.layer == 27 or (info.layer, info.datatype) == (63, 0):
            continue
        for sh in list(c.shapes(li).each()):
            if sh.is_text() and not (c.cell_index() == top.cell_index() and sh.text_string in ports):
                c.shapes(li).erase(sh)
# flatten everything but the spiral cores (<name>_ind): their LA/LB texts must stay in a sub-cell
keep = lambda c: c.name.endswith('_ind')
while True:
    insts = [i for i in top.each_inst() if not keep(ly.cell(i.cell_index))]
    if not insts:
        break
    for i in insts:
        i.flatten(1)
used = set(i.cell_index for i in top.each_inst())
for x in [x for x in ly.each_cell() if x.cell_index() != top.cell_index() and x.cell_index() not in used]:
    x.delete()
ly.write(sys.argv[2])
}
        set cdl [util::slurp [file join $out $top.cdl]]
        set tports {}
        if {[regexp -line -nocase "^\\.subckt\\s+$top\\s+(.*)$" $cdl -> pl]} { set tports [lsearch -all -inline -not -glob $pl *=*] }
        exec $py $fpy $gds $flat $top [join $tports ,]
        set l [tile::lvs $flat [file join $out $top.cdl] $top [file join $out lvs]]; set r [dict get $l text]; puts $r
        return [dict create drc_rules $nrules drc_errors $nerr drc_text $drc_text lvs [dict get $l lvs] lvs_text $r flat $flat]
    }

# drc: flow/drc.sh on one GDS, read as tile::check reads it (tests/gates_layout.test runs the gate through here);
# errors -1 when drc.sh printed no count (a crash never reads as clean); rc is drc.sh's exit status
proc tile::drc {gds top dir} {
    variable home
    set rc [util::status [catch {exec sh [file join $home flow drc.sh] $gds $top $dir} r opts] $opts]
    if {![regexp {(\d+) rules checked, (\d+) errors} $r -> nrules nerr]} { set nrules 0; set nerr -1 }
    return [dict create rules $nrules errors $nerr text $r rc $rc]
}

# lvs: flow/lvs.sh on one GDS and CDL; "match" only on lvs.sh's ": match" line, anything else is "mismatch"
proc tile::lvs {gds cdl top dir} {
    variable home
    set rc [util::status [catch {exec sh [file join $home flow lvs.sh] $gds $cdl $top $dir} r opts] $opts]
    return [dict create lvs [expr {[regexp {: match} $r] ? "match" : "mismatch"}] text $r rc $rc]
}

# PNG view of the layout, rendered by KLayout in batch (pya LayoutView), saved beside the design
proc tile::png {block gds top} {
    variable home
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set png [file join [tile::designs] $block layout.png]
    set scr [file join [file dirname $gds] png.py]
    util::spit $scr [string map [list @GDS@ $gds @PNG@ $png @TOP@ $top @LYP@ [file join $pdk ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]] {
import pya, os
v = pya.LayoutView()
v.load_layout("@GDS@", 0)
if os.path.exists("@LYP@"):
    v.load_layer_props("@LYP@")
v.max_hier()
v.zoom_fit()
v.save_image("@PNG@", 900, 700)
print("TILE png @PNG@")
}]
    set ::env(KLAYOUT_PATH) [file join $pdk ihp-sg13g2 libs.tech klayout]
    return [exec klayout -zz -r $scr 2>@1]
}
