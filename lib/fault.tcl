# fault: plant a fault into a copy of the design under build/ (never into the sources), run the checks that
# should catch it, and pass only when they fail as expected.
namespace eval fault {
    # name -> what, the mutation of the design copy (netlist and/or the layout drawn from it), the benches
    # whose rows must fail, and the layout checks that must fail (lvs: layout drawn from the mutated copy
    # against the true schematic; drc; guard). gds: a post-step planted into the drawn GDS.
    # spiral_turn_removed works on Lg1 (the input series spiral): a turn less fails S11 at all 15 points and S21 at
    # the five 85 C points, each where the good block passes (measured on the session-5 design; Ld1 now fails S11 only,
    # Ld2 and Lg2 S21 only)
    variable faults {
        m1_w_half {
            what "M1 width halved (every XM1 instance, netlist and layout)"
            mutate {fault::scale_param uwb_lna.spice {^XM1} w 0.5}
            benches {sp} rows {s21 s11} layout {lvs}
        }
        vbs_short_vdd {
            what "VBS net shorted to the supply (top netlist, benches and layout)"
            mutate {fault::short_net VBS VDD {uwb_lna_top.spice benches/*.cir}}
            benches {fbb} rows {ibody} layout {lvs}
        }
        rfb_open {
            what "Rfb opened: its feedback-side terminal left unconnected (layout and netlist)"
            mutate {fault::open_pin uwb_lna.spice XRfb 2}
            benches {sp} rows {s11} layout {lvs}
        }
        spiral_turn_removed {
            what "one turn removed from spiral Lg1 (layout, and its pi model)"
            mutate {fault::spiral_turns Lg1 -1}
            benches {sp} rows {s11 s21} layout {lvs}
        }
        tm2_spacing_cut {
            what "a TopMetal2 bar 1.5 um beside a spiral (TM2.b = 2.0 um)"
            gds tm2_spacing_cut benches {} rows {} layout {drc} drc_rule TM2.b
        }
        guard_ring_missing {
            what "the outer p+ guard ring of an NMOS group removed"
            gds guard_ring_missing benches {} rows {} layout {guard}
        }
    }
}

proc fault::cmd {argv} {
    variable faults
    if {[llength $argv] < 2} { util::fail "usage: agbench fault <design> <fault> | -list | -mutants ?-n 5? ?-seed 1?" }
    lassign $argv block name
    util::design_dir $block
    if {$name eq "-mutants"} {
        set o [util::options [lrange $argv 2 end] {n 5 seed 1} "fault -mutants"]
        return [mutants $block [mc::posint n [dict get $o n] 100] [mc::posint seed [dict get $o seed] 2147483647]]
    }
    if {$name eq "-list"} {
        dict for {n f} $faults { puts [format "%-20s %-22s %s" $n "[join [dict get $f layout] ,][expr {[llength [dict get $f rows]] ? " + rows [join [dict get $f rows] ,]" : ""}]" [dict get $f what]] }
        return 0
    }
    if {![dict exists $faults $name]} { util::fail "unknown fault '$name'; faults: [join [dict keys $faults] {, }]" }
    return [plant $block $name [dict get $faults $name]]
}

# plant: copy designs/ to a fresh folder, mutate the copy, run the benches there and draw the layout from it;
# the layout is checked against the TRUE schematic. Passes (0) only when every expected check fails.
proc fault::plant {block name f} {
    set root [util::fresh_dir [file join [util::build] faults] $name]
    file copy [util::designs_dir] [file join $root designs]
    set ::fault::dir [file join $root designs $block]
    puts "agbench fault $block $name: [dict get $f what] (copy in $root)"
    with_designs [file join $root designs] {
        if {[dict exists $f mutate]} { {*}[dict get $f mutate] }
        set design [util::design $block]
        # the spec is judged at all 15 PVT points (short forms; the faults' benches are sp and fbb, seconds each)
        set jobs {}
        foreach b [dict get $f benches] { foreach c [pdk::corner_names] { foreach t {-40 27 85} {
            lappend jobs [list $b $c $t] [list $b $c $t [dict create files {} csparam {short 1}]]
        } } }
        lassign [run_points $design $jobs] perpoint crashed
        set figs [spec::worst [spec::load $block] $perpoint]
    }
    set caught {}; set missed {}
    if {[llength [dict get $f benches]]} {
        # the rows of the benches the fault runs (the others are not measured on the faulty copy)
        set rows [lmap r [spec::load_file [file join $root designs $block spec.tcl]] { if {[dict get $r bench] ni [dict get $f benches]} continue; set r }]
        set ev [spec::evaluate $rows $figs [dict get $f benches] $crashed]
        puts [spec::table $ev 1]
        # a row catches the fault only at a point where the good block passes it: a row the good block already
        # misses somewhere (a measured miss) cannot count there
        puts "the good block at the same points (for comparison):"
        lassign [run_points [util::design $block] $jobs] goodpoint goodcrashed
        foreach row [dict get $f rows] {
            set at {}
            dict for {pt figs_f} $perpoint {
                set bad [row_fails $rows $row $figs_f [dict get $f benches] $crashed]
                set good [expr {[dict exists $goodpoint $pt] && ![row_fails $rows $row [dict get $goodpoint $pt] [dict get $f benches] $goodcrashed]}]
                if {$bad && $good} { lappend at $pt }
            }
            if {[llength $at]} { lappend caught "row $row"; puts "  row $row: fails at [join $at {, }], where the good block passes" } else { lappend missed "row $row" }
        }
        if {[llength $crashed]} { puts "note: the faulty copy crashed the simulation in [join $crashed ,]" }
    }
    if {[llength [dict get $f layout]]} {
        lassign [layout_checks $block $name $f $root] c m
        lappend caught {*}$c; lappend missed {*}$m
    }
    if {[llength $missed]} { puts "FAULT NOT CAUGHT by: [join $missed {, }]"; return 1 }
    puts "CAUGHT by: [join $caught {, }]"
    return 0
}

# run_points: run bench jobs, return {perpoint crashed} (bench::per_point)
proc fault::run_points {design jobs} {
    return [bench::per_point [bench::run_many $design $jobs [corners::ncpu]]]
}

# row_fails: does spec row `row` fail on the figures of one point
proc fault::row_fails {rows row figs benches crashed} {
    foreach r [spec::evaluate $rows $figs $benches $crashed] {
        if {[dict get $r row] eq $row && [dict get $r status] ne "PASS"} { return 1 }
    }
    return 0
}

# with_designs: run script with AGBENCH_DESIGNS pointing at the fault's copy, restored afterwards
proc fault::with_designs {dir script} {
    set saved [expr {[info exists ::env(AGBENCH_DESIGNS)] ? $::env(AGBENCH_DESIGNS) : ""}]
    set ::env(AGBENCH_DESIGNS) $dir
    set rc [catch {uplevel 1 $script} r o]
    if {$saved eq ""} { unset ::env(AGBENCH_DESIGNS) } else { set ::env(AGBENCH_DESIGNS) $saved }
    return -options $o $r
}

# layout_checks: draw the layout from the copy, plant a GDS post-step if any, run the checks that must fail
proc fault::layout_checks {block name f root} {
    set py [pdk::python]
    set saved [expr {[info exists ::env(AGBENCH_BUILD)] ? $::env(AGBENCH_BUILD) : ""}]
    set ::env(AGBENCH_BUILD) [file join $root build]
    set lay [with_designs [file join $root designs] { tile::run $block 0 0 }]
    if {$saved eq ""} { unset ::env(AGBENCH_BUILD) } else { set ::env(AGBENCH_BUILD) $saved }
    if {[dict get $lay rc] != 0} { util::fail "fault $name: the faulty layout did not build" 3 }
    set out [dict get $lay dir]; set top [dict get $lay top]; set gds [dict get $lay gds]
    if {[dict exists $f gds]} {
        set L [join [lmap n {Activ GatPoly pSD NWell nBuLay TopMetal2} {string cat $n : [join [dict get $::pdk::layers $n] /]}] ,]
        set planted [file join $out ${top}_fault.gds]
        puts [exec [util::need_tool klayout] -b -r [file join [util::home] flow plant_fault.py] -rd gds=$gds -rd out=$planted -rd top=$top -rd mode=[dict get $f gds] -rd layers=$L 2>@1]
        file rename -force $planted $gds
    }
    # the schematic the layout must match is the true one, not the mutated copy
    util::spit [file join $out $top.cdl] [tile::lvs_cdl $block]
    set caught {}; set missed {}
    foreach chk [dict get $f layout] {
        switch -- $chk {
            drc - lvs {
                set r [tile::check $block $gds $top $out $py $chk]
                # drc: the fault's own rule must fire (not merely any error already present)
                if {$chk eq "drc"} { set bad [regexp "[dict get $f drc_rule]: \\d+" [dict get $r drc_text]] } else { set bad [expr {[dict get $r lvs] ne "match"}] }
            }
            guard { set r [signoff::guard $gds $top]; puts [dict get $r text]; set bad [expr {[dict get $r errors] != 0}] }
        }
        if {$bad} { lappend caught $chk } else { lappend missed $chk }
    }
    return [list $caught $missed]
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
# (files: globs in the design copy where the net is a net of the top level; subckt pin lists stay as drawn)
proc fault::short_net {a b {files {*.spice benches/*.cir}}} {
    set n 0
    foreach f [concat {*}[lmap g $files {glob -nocomplain [file join $::fault::dir $g]}]] {
        # only the netlist part is rewired; the control block keeps its own names
        set parts [split [string map {.control \x01} [util::slurp $f]] \x01]
        set t [lindex $parts 0]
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
        if {[llength $parts] > 1} { append t .control [join [lrange $parts 1 end] .control] }
        if {$c} { util::spit $f $t; incr n $c }
    }
    if {!$n} { util::fail "fault could not be planted: net $a not found" 3 }
    puts "planted: net $a shorted to $b ($n places)"
}
# open_pin: the n-th node of instance inst gets a net of its own (the pin is left unconnected)
proc fault::open_pin {file inst n} {
    edit $file [format {
        set out {}; set c 0
        foreach line [split $t \n] {
            set w [regexp -all -inline {\S+} $line]
            if {[string equal -nocase [lindex $w 0] %s]} { lset w %d [lindex $w %d]_OPEN; set line [join $w]; incr c }
            lappend out $line
        }
        list [join $out \n] $c
    } $inst $n $n]
}
# spiral_turns: change one spiral's turn count in the copy's spirals.tcl and regenerate its pi models
proc fault::spiral_turns {name delta} {
    set f [file join $::fault::dir spirals.tcl]
    set i [interp create -safe]; $i eval [util::slurp $f]; set sp [$i eval {set spirals}]; interp delete $i
    if {![dict exists $sp $name]} { util::fail "fault could not be planted: no spiral $name in spirals.tcl" 3 }
    set g [dict get $sp $name]
    dict set g turns [expr {[dict get $g turns] + $delta}]
    if {[dict get $g turns] < 1} { util::fail "fault could not be planted: spiral $name would keep [dict get $g turns] turns (a spiral needs one turn or more)" 3 }
    util::spit $f "[util::slurp $f]\n# planted fault: $name turns changed by $delta\ndict set spirals $name {$g}\n"
    spiral::write_spice $f [file join $::fault::dir spirals.spice]
    puts "planted: spiral $name now [dict get $g turns] turns"
}

# mutants: seeded random layout mutants (a device mis-sized, a pin opened, two pins of a device shorted),
# each drawn by the tiler and held against the true schematic in LVS; reports the fraction caught
proc fault::mutants {block n seed} {
    expr {srand($seed)}
    set net [file join [util::design_dir $block] $block.spice]
    set insts [lmap i [hand::instances $net] { if {[lindex $i 1] in {sg13_lv_nmos rppd rsil cap_cmim}} { set i } else continue }]
    set caught 0; set survivors {}
    for {set k 1} {$k <= $n} {incr k} {
        lassign [lindex $insts [expr {int(rand()*[llength $insts])}]] name model params nodes
        set kind [lindex {size open short} [expr {int(rand()*3)}]]
        switch -- $kind {
            size  { set p [expr {[dict exists $params w] ? "w" : "l"}]; set mut [list fault::scale_param $block.spice "^$name\\s" $p 0.7]; set what "$name $p x0.7" }
            open  { set pin [expr {1 + int(rand()*2)}]; set mut [list fault::open_pin $block.spice $name $pin]; set what "$name pin $pin opened" }
            short { set mut [list fault::short_pins $block.spice $name]; set what "$name pins 1 and 2 shorted" }
        }
        puts "mutant $k of $n (seed $seed): $what"
        set f [dict create what $what mutate $mut benches {} rows {} layout {lvs}]
        if {[catch {plant $block mutant$k $f} rc]} { set rc 1; lappend survivors "$what: could not be planted ($rc)"; continue }
        if {$rc == 0} { incr caught } else { lappend survivors "$what: LVS still matches" }
    }
    puts [format "MUTANTS %s: %d of %d caught (%.0f %%), seed %d" $block $caught $n [expr {100.0*$caught/$n}] $seed]
    foreach s $survivors { puts "  survivor: $s" }
    util::save_result $block mutants [dict create n $n seed $seed caught $caught survivors $survivors]
    return 0
}
# short_pins: the second node of the instance is joined to its first (both terminals on one net)
proc fault::short_pins {file inst} {
    edit $file [format {
        set out {}; set c 0
        foreach line [split $t \n] {
            set w [regexp -all -inline {\S+} $line]
            if {[string equal -nocase [lindex $w 0] %s]} { lset w 2 [lindex $w 1]; set line [join $w]; incr c }
            lappend out $line
        }
        list [join $out \n] $c
    } $inst]
}
