# fault: plant a fault into a copy of the design under build/ (never into the sources), run the checks that
# should catch it, and pass only when they fail as expected.
namespace eval fault {
    # name -> {what, where it is planted, the benches to run, the rows that must fail}
    variable faults {
        m1_w_half {
            what "M1 width halved (every XM1_* instance)" where netlist
            mutate {fault::scale_param uwb_lna.spice {^XM1_} w 0.5}
            benches {sp} rows {s21 s11}
        }
        vbs_short_vdd {
            what "VBS net shorted to the supply" where netlist
            mutate {fault::short_net VBS VDD}
            benches {fbb} rows {ibody}
        }
        rfb_open       { what "Rfb opened in the layout" where layout }
        spiral_turn_removed { what "one spiral turn removed" where layout }
        tm2_spacing_cut { what "a TopMetal2 spacing cut" where layout }
        guard_ring_missing { what "a missing guard ring" where layout }
    }
}

proc fault::cmd {argv} {
    variable faults
    if {[llength $argv] < 2} { util::fail "usage: agbench fault <design> <fault> | -list" }
    lassign $argv block name
    util::design_dir $block
    if {$name eq "-list"} {
        dict for {n f} $faults { puts [format "%-20s %-8s %s" $n [dict get $f where] [dict get $f what]] }
        return 0
    }
    if {![dict exists $faults $name]} { util::fail "unknown fault '$name'; faults: [join [dict keys $faults] {, }]" }
    set f [dict get $faults $name]
    if {[dict get $f where] ne "netlist"} { util::fail "fault '$name' is planted in the layout, which needs `agbench signoff` (issue #6); not built yet, nothing was run" 4 }
    return [plant $block $name $f]
}

# plant: copy designs/ to a fresh folder, mutate the copy, run the benches there, expect the rows to fail
proc fault::plant {block name f} {
    set root [util::fresh_dir [file join [util::build] faults] $name]
    file copy [util::designs_dir] [file join $root designs]
    set saved [expr {[info exists ::env(AGBENCH_DESIGNS)] ? $::env(AGBENCH_DESIGNS) : ""}]
    set ::env(AGBENCH_DESIGNS) [file join $root designs]
    set ::fault::dir [file join $root designs $block]
    puts "agbench fault $block $name: [dict get $f what] (copy in $root)"
    {*}[dict get $f mutate]
    set design [util::design $block]
    set figs [dict create]; set crashed {}
    foreach b [dict get $f benches] {
        lassign [bench::run_one $design $b tt 27 [dict create files {} csparam {short 1}]] run res
        if {[dict get $res status] ne "ok"} { lappend crashed $b }
        dict for {k v} [dict get $res figures] { dict set figs $k [list $v tt/27C] }
    }
    if {$saved eq ""} { unset ::env(AGBENCH_DESIGNS) } else { set ::env(AGBENCH_DESIGNS) $saved }
    set ev [spec::evaluate [spec::load_file [file join $root designs $block spec.tcl]] $figs [dict get $f benches] $crashed]
    puts [spec::table $ev]
    set caught {}; set missed {}
    foreach row [dict get $f rows] {
        set failed 0
        foreach r $ev { if {[dict get $r row] eq $row && [dict get $r status] ne "PASS"} { set failed 1 } }
        if {$failed} { lappend caught $row } else { lappend missed $row }
    }
    if {[llength $crashed]} { puts "note: the faulty copy crashed the simulation in [join $crashed ,]" }
    if {[llength $missed]} { puts "FAULT NOT CAUGHT: rows [join $missed ,] still pass"; return 1 }
    puts "CAUGHT: rows [join $caught ,] fail as expected"
    return 0
}

# mutations, applied to the copy in $::fault::dir
proc fault::edit {file script} {
    set p [file join $::fault::dir $file]
    set t [util::slurp $p]
    set n [uplevel 1 [list apply [list {t} $script] $t]]
    lassign $n new count
    if {$count == 0} { util::fail "fault could not be planted: nothing matched in $file" 3 }
    util::spit $p $new
    puts "planted in $file: $count change(s)"
}
proc fault::scale_param {file re param factor} {
    edit $file [format {
        set out {}; set n 0
        foreach line [split $t \n] {
            if {[regexp {%s} $line] && [regexp {\m%s=([0-9.]+)u} $line -> v]} {
                regsub {\m%s=[0-9.]+u} $line "%s=[expr {$v*%s}]u" line; incr n
            }
            lappend out $line
        }
        list [join $out \n] $n
    } $re $param $param $param $factor]
}
# short_net: in every netlist of the copy, the net `a` becomes `b` on instance lines and in the benches
proc fault::short_net {a b} {
    set n 0
    foreach f [concat [glob -nocomplain $::fault::dir/*.spice] [glob -nocomplain $::fault::dir/benches/*.cir]] {
        set t [util::slurp $f]
        set c [regsub -all -nocase "(\\s)${a}(?=\\s)" $t "\\1$b" t]
        # a bench source that drove the net now sits across the supply: drop it, the short wins
        set out {}
        foreach line [split $t \n] {
            if {[regexp -nocase "^(V\\S+)\\s+$b\\s+0\\s" $line -> vname] && ![string equal -nocase $vname V$b] && ![string equal -nocase $vname $b]} {
                set line "* $vname removed by the fault: its net is shorted to $b"
            }
            lappend out $line
        }
        set t [join $out \n]
        if {$c} { util::spit $f $t; incr n $c }
    }
    if {!$n} { util::fail "fault could not be planted: net $a not found" 3 }
    puts "planted: net $a shorted to $b ($n places)"
}
