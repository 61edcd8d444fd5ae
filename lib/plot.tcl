# plot: small SVG plots written by hand (histograms, curves), so results come as pictures beside numbers
namespace eval plot {}

proc plot::histogram {file values title xlabel {nbins 12}} {
    set lo [tcl::mathfunc::min {*}$values]; set hi [tcl::mathfunc::max {*}$values]
    if {$hi == $lo} { set hi [expr {$lo + 1e-12 + abs($lo)*1e-6}] }
    set bins [lrepeat $nbins 0]
    foreach v $values {
        set i [expr {min($nbins-1, int(($v-$lo)/($hi-$lo)*$nbins))}]
        lset bins $i [expr {[lindex $bins $i]+1}]
    }
    set W 480; set H 300; set x0 60; set y0 250; set pw 400; set ph 200
    set top [tcl::mathfunc::max {*}$bins]
    set s "<svg xmlns='http://www.w3.org/2000/svg' width='$W' height='$H' font-family='sans-serif' font-size='11'>\n"
    append s "<rect width='$W' height='$H' fill='white'/>\n<text x='[expr {$W/2}]' y='20' text-anchor='middle' font-size='13'>$title</text>\n"
    set bw [expr {double($pw)/$nbins}]
    for {set i 0} {$i < $nbins} {incr i} {
        set h [expr {double([lindex $bins $i])/$top*$ph}]
        append s [format "<rect x='%.1f' y='%.1f' width='%.1f' height='%.1f' fill='#4a7ab8' stroke='black'/>\n" \
            [expr {$x0+$i*$bw}] [expr {$y0-$h}] $bw $h]
    }
    append s "<line x1='$x0' y1='$y0' x2='[expr {$x0+$pw}]' y2='$y0' stroke='black'/>\n<line x1='$x0' y1='$y0' x2='$x0' y2='[expr {$y0-$ph}]' stroke='black'/>\n"
    append s "<text x='$x0' y='[expr {$y0+15}]' text-anchor='middle'>[format %.4g $lo]</text>\n"
    append s "<text x='[expr {$x0+$pw}]' y='[expr {$y0+15}]' text-anchor='middle'>[format %.4g $hi]</text>\n"
    append s "<text x='[expr {$x0+$pw/2}]' y='[expr {$y0+35}]' text-anchor='middle'>$xlabel</text>\n"
    append s "<text x='[expr {$x0-8}]' y='[expr {$y0-$ph}]' text-anchor='end'>$top</text>\n<text x='[expr {$x0-8}]' y='$y0' text-anchor='end'>0</text>\n"
    append s "</svg>\n"
    util::spit $file $s
}

# curves: x list and named y lists on one linear frame; series = {name ys color ...}; hlines = {y label ...}
proc plot::curves {file title xlabel ylabel xs series {hlines {}}} {
    set W 600; set H 340; set x0 70; set y0 280; set pw 440; set ph 230
    set all {}
    foreach {n ys c} $series { lappend all {*}$ys }
    foreach {y l} $hlines { lappend all $y }
    set ylo [tcl::mathfunc::min {*}$all]; set yhi [tcl::mathfunc::max {*}$all]
    if {$yhi == $ylo} { set yhi [expr {$ylo+1}] }
    set xlo [tcl::mathfunc::min {*}$xs]; set xhi [tcl::mathfunc::max {*}$xs]
    if {$xhi == $xlo} { set xhi [expr {$xlo + 1}] }
    set X [list apply {{x xlo xhi x0 pw} {expr {$x0 + ($x-$xlo)/double($xhi-$xlo)*$pw}}}]
    set Y [list apply {{y ylo yhi y0 ph} {expr {$y0 - ($y-$ylo)/double($yhi-$ylo)*$ph}}}]
    set s "<svg xmlns='http://www.w3.org/2000/svg' width='$W' height='$H' font-family='sans-serif' font-size='11'>\n<rect width='$W' height='$H' fill='white'/>\n"
    append s "<text x='[expr {$W/2}]' y='20' text-anchor='middle' font-size='13'>$title</text>\n"
    append s "<rect x='$x0' y='[expr {$y0-$ph}]' width='$pw' height='$ph' fill='none' stroke='black'/>\n"
    foreach {y l} $hlines {
        set l [string map {& &amp; < &lt; > &gt;} $l]   ;# labels such as 'S11 <= -10' are text, not XML
        set yy [{*}$Y $y $ylo $yhi $y0 $ph]
        append s [format "<line x1='%d' y1='%.1f' x2='%d' y2='%.1f' stroke='gray' stroke-dasharray='4'/>\n<text x='%d' y='%.1f' fill='gray'>%s</text>\n" $x0 $yy [expr {$x0+$pw}] $yy [expr {$x0+4}] [expr {$yy-3}] $l]
    }
    set k 0
    foreach {n ys c} $series {
        set pts {}
        foreach x $xs y $ys { if {$y ne ""} { lappend pts [format %.1f,%.1f [{*}$X $x $xlo $xhi $x0 $pw] [{*}$Y $y $ylo $yhi $y0 $ph]] } }
        # a colour written as #rrggbb:dash draws the curve dashed (e.g. the post-layout one beside the schematic's)
        lassign [split $c :] col dash
        set da [expr {$dash ne "" ? " stroke-dasharray='6,3'" : ""}]
        append s "<polyline fill='none' stroke='$col' stroke-width='1.5'$da points='[join $pts { }]'/>\n"
        append s "<text x='[expr {$x0+$pw+5}]' y='[expr {$y0-$ph+14*$k+10}]' fill='$col'>$n</text>\n"
        incr k
    }
    foreach f {0 0.5 1} {
        set xv [expr {$xlo + $f*($xhi-$xlo)}]; set yv [expr {$ylo + $f*($yhi-$ylo)}]
        append s [format "<text x='%.1f' y='%d' text-anchor='middle'>%.4g</text>\n" [expr {$x0+$f*$pw}] [expr {$y0+15}] $xv]
        append s [format "<text x='%d' y='%.1f' text-anchor='end'>%.4g</text>\n" [expr {$x0-5}] [expr {$y0-$f*$ph+4}] $yv]
    }
    append s "<text x='[expr {$x0+$pw/2}]' y='[expr {$y0+32}]' text-anchor='middle'>$xlabel</text>\n"
    append s "<text x='15' y='[expr {$y0-$ph/2}]' transform='rotate(-90 15 [expr {$y0-$ph/2}])' text-anchor='middle'>$ylabel</text>\n</svg>\n"
    util::spit $file $s
}
# csv: reads a wrdata/CSV file (space or comma separated, header line of names) into {names rows}
proc plot::csv {file} {
    set lines [lmap l [split [string trim [util::slurp $file]] \n] {string trim $l}]
    set names [regexp -all -inline {[^\s,]+} [lindex $lines 0]]
    set rows {}
    foreach l [lrange $lines 1 end] { if {$l ne ""} { lappend rows [regexp -all -inline {[^\s,]+} $l] } }
    return [list $names $rows]
}
proc plot::column {table name} {
    lassign $table names rows
    set i [lsearch -exact $names $name]
    if {$i < 0} { util::fail "column '$name' not found; columns: [join $names {, }]" }
    return [lmap r $rows {lindex $r $i}]
}
