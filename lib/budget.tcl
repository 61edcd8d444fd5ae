# budget: where the layout costs the figure. One extracted net at a time, its wiring R set to 1 mohm or its
# parasitic C taken out, the block's budget bench re-run at one PVT point: the dB each net gives back. A designer
# reads this table before moving a wire; it is what the tile and place.tcl should be changed for.
namespace eval budget {}

# nets: the net names of an extracted netlist (Magic writes subnodes as NET.tN / NET.nN)
proc budget::nets {text} {
    set nets {}
    foreach line [split $text \n] {
        if {![regexp {^[RC]\S*\s+(\S+)\s+(\S+)\s} $line -> a b]} continue
        foreach n [list $a $b] { dict set nets [lindex [split $n .] 0] 1 }
    }
    return [lsort [dict keys $nets]]
}

# variant: the netlist with the wiring R of net (or of every net: *) set to 1 mohm (what = R), or every parasitic
# C that touches it taken out (what = C). Device lines (X...) are never touched. Returns {text count}.
proc budget::variant {text what net} {
    set out {}; set n 0
    foreach line [split $text \n] {
        if {[regexp {^([RC]\S*)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $line -> name a b val rest] && [string index $name 0] eq $what} {
            set hit [expr {$net eq "*" || [lindex [split $a .] 0] eq $net || [lindex [split $b .] 0] eq $net}]
            if {$hit} {
                incr n
                if {$what eq "C"} continue
                set line "$name $a $b 1m$rest"
            }
        }
        lappend out $line
    }
    return [list [join $out \n] $n]
}

# run: block's own extracted netlist (in files, named <block>.spice) varied net by net at point {corner temp};
# bench and figure from design.tcl `budget {bench figure}`. Returns the Markdown section, "" if the design has none.
proc budget::run {design files pt short} {
    if {![dict exists $design budget]} { return "" }
    lassign [dict get $design budget] bench fig
    set block [dict get $design name]
    set mine [lsearch -inline -glob $files */$block.spice]
    if {$mine eq ""} { util::fail "budget $block: no extracted $block.spice among [join $files {, }]" }
    set others [lsearch -all -inline -not -exact $files $mine]
    set text [util::slurp $mine]
    lassign $pt c t
    set dir [util::fresh_dir [file join [util::build] budget] $block]
    set jobs [list [list $bench base * $c $t] [list $bench $c $t [dict create files $files csparam [dict create short $short]]]]
    set tags {}
    foreach net [concat * [nets $text]] {
        foreach what {R C} {
            lassign [variant $text $what $net] v n
            if {$n == 0} continue
            set tag [expr {$net eq "*" ? "all" : $net}]-$what
            set f [file join $dir $tag $block.spice]
            util::spit $f $v
            lappend tags [list $net $what $n]
            lappend jobs [list $bench $what $net $c $t] [list $bench $c $t [dict create files [concat [list $f] $others] csparam [dict create short $short]]]
        }
    }
    puts "== budget $block: $fig at $c/${t}C, [expr {[llength $jobs]/2}] runs (each net's R to 1 mohm, or its C out)"
    set res [bench::run_many $design $jobs [corners::ncpu] budget::progress]
    set val [dict create]
    dict for {key r} $res {
        lassign $key b what net
        if {[dict get $r status] ne "ok" || ![dict exists $r figures $fig]} {
            util::fail "budget $block: the $b run with $net $what changed crashed or gave no $fig ([dict get $r run])" 3
        }
        dict set val $what,$net [dict get $r figures $fig]
    }
    set base [dict get $val base,*]
    set rows {}
    foreach net [nets $text] {
        set dr [expr {[dict exists $val R,$net] ? [dict get $val R,$net] - $base : 0.0}]
        set dc [expr {[dict exists $val C,$net] ? [dict get $val C,$net] - $base : 0.0}]
        lappend rows [list $net $dr $dc [expr {max(abs($dr), abs($dc))}]]
    }
    set rows [lsort -real -decreasing -index 3 $rows]
    set md "\n## Layout loss budget of $block ($fig at $c/${t}C[expr {$short ? ", short form" : ""}])\n\n"
    append md "After extraction $fig is [format %.2f $base]. Each row: the change of $fig when that net's wiring R is set to\n"
    append md "1 mohm, or its parasitic C (to ground and coupling) is taken out, all else as extracted.\n\n"
    append md "| Net | R to 1 mohm | C out |\n|---|---|---|\n"
    append md [format "| all nets | %+.2f | %+.2f |\n" [expr {[dict get $val R,*] - $base}] [expr {[dict get $val C,*] - $base}]]
    foreach r $rows {
        lassign $r net dr dc big
        if {$big < 0.05} continue
        append md [format "| %s | %+.2f | %+.2f |\n" $net $dr $dc]
    }
    append md "\nThe GND row's C is every net's capacitance to the substrate. Nets whose change is below 0.05 dB both ways\nare left out; the rows do not add up (they interact).\n"
    util::spit [file join $dir budget.md] $md
    return $md
}
proc budget::progress {key res k n} {
    if {$k % 10 == 0 || $k == $n} { puts "  \[$k/$n\] budget runs done"; flush stdout }
    if {[dict get $res status] ne "ok"} { puts "  CRASH budget run [lrange $key 1 2] ([dict get $res run])" }
}
