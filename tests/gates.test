# gates: every spec check of both blocks just inside and just past its limit, on each side, through the code the real
# runs use (corners::judge for the PVT grid, run::report for one bench and the Monte Carlo, tile::judge for the area);
# the views tolerances at their edges. The layout gates (DRC count, LVS, guard ring) are in gates_layout.test.
source [file join [file dirname [info script]] common.tcl]

# step: "just past" a limit, a thousandth of the limit (at least 0.001): 5 -> 5.005, 0.40 -> 0.401, -10 -> -10.01
proc step {lim} { expr {max(abs($lim), 1.0) * 0.001} }
# verdict: the status corners::judge gives check c of block when its figure is v at one point (all benches ran)
proc verdict {block c v} {
    set bs [lsort -unique [lmap r [spec::load $block] {dict get $r bench}]]
    foreach e [corners::judge $block [dict create tt/27C [dict create [spec::fig $c] $v]] $bs {} pre] {
        if {[dict get $e check] eq $c} { return [dict get $e status] }
    }
    return "no such check"
}
# edges: {value expected-status ...} just inside and just past each side of check c (both signs for |figure|)
proc edges {c} {
    lassign $c fig op lim
    set d [step $lim]
    switch -- $op {
        <= { set out [list $lim PASS [expr {$lim + $d}] FAIL] }
        <  { set out [list [expr {$lim - $d}] PASS $lim FAIL] }
        >= { set out [list $lim PASS [expr {$lim - $d}] FAIL] }
        >  { set out [list [expr {$lim + $d}] PASS $lim FAIL] }
    }
    if {[string match |*| $fig]} { foreach {v s} $out { lappend out [expr {-$v}] $s } }
    return $out
}

foreach block {uwb_lna lna_bias} {
    foreach r [spec::load $block] {
        foreach c [dict get $r checks] {
            test gate-$block-[dict get $r id]-[spec::fig $c]-[string map {< lt > gt = e} [lindex $c 1]] \
                "$block row [dict get $r id]: $c holds just inside its limit and fails just past it" -body {
                set bad {}
                foreach {v want} [edges $c] {
                    set got [verdict $block $c $v]
                    if {$got ne $want} { lappend bad "$v: $got, expected $want" }
                }
                set bad
            } -result {}
        }
    }
}

# the issue's own numbers, through the same path
test gate-k-strict {K at exactly 1.0 fails its strict "above 1"; 1.001 passes} -body {
    list [verdict uwb_lna {k_min > 1} 1.0] [verdict uwb_lna {k_min > 1} 1.001]
} -result {FAIL PASS}
test gate-body-current-magnitude {a body current of -6 uA fails (magnitude), -5 uA passes, +5.01 fails} -body {
    set out {}
    foreach b {uwb_lna lna_bias} { lappend out [verdict $b {|ibody85_ua| <= 5} -6] [verdict $b {|ibody85_ua| <= 5} -5] [verdict $b {|ibody85_ua| <= 5} 5.01] }
    set out
} -result {FAIL PASS FAIL FAIL PASS FAIL}
test gate-phase-margin {servo phase margin 45.0 degrees passes, 44.99 fails} -body {
    list [verdict lna_bias {pm_deg >= 45} 45.0] [verdict lna_bias {pm_deg >= 45} 44.99]
} -result {PASS FAIL}
test gate-startup {start-up: 4.99 % deviation passes, 5.00 % fails; waking in 0.99 us passes, 1.00 us fails} -body {
    list [verdict lna_bias {startup_dev_pct < 5} 4.99] [verdict lna_bias {startup_dev_pct < 5} 5.0] \
         [verdict lna_bias {startup_wake_us < 1} 0.99] [verdict lna_bias {startup_wake_us < 1} 1.0]
} -result {PASS FAIL PASS FAIL}

# worst case over points: the least margin binds, on each side of a two-sided row; min is never taken for max
proc judge_points {block pts} {
    set bs [lsort -unique [lmap r [spec::load $block] {dict get $r bench}]]
    set out {}
    foreach e [corners::judge $block $pts $bs {} pre] {
        if {[dict get $e value] ne ""} { lappend out [list [dict get $e check] [dict get $e status] [dict get $e value] [dict get $e corner]] }
    }
    set out
}
test gate-worst-two-sided {VBS 0.44 V at one point and 0.55 V at another fails the lower side, bound at that point} -body {
    judge_points lna_bias {a {vbs_v 0.44} b {vbs_v 0.55}}
} -result {{{vbs_v >= 0.45} FAIL 0.44 a} {{vbs_v <= 0.6} PASS 0.55 b}}
test gate-worst-sides {S21 min binds at its lowest point, S11 at its highest, P_DC at its largest, |I_body| at its largest magnitude} -body {
    judge_points uwb_lna {a {s21_min_db 10.5 s11_max_db -12 pdc_mw 5.9 ibody85_ua -6} b {s21_min_db 9.99 s11_max_db -9.99 pdc_mw 6.01 ibody85_ua 4}}
} -result {{{pdc_mw <= 6} FAIL 6.01 b} {{s21_min_db >= 10} FAIL 9.99 b} {{s11_max_db <= -10} FAIL -9.99 b} {{|ibody85_ua| <= 5} FAIL -6 a}}

test gate-missing-bench {a row whose bench did not run (and no stored result) is MISSING and fails} -body {
    set ::env(AGBENCH_BUILD) [tmpdir gates-nobuild]
    set ev [corners::judge uwb_lna {tt/27C {pdc_mw 5}} {sp} {} pre]
    unset ::env(AGBENCH_BUILD)
    set st [dict create]
    foreach e $ev { dict set st [dict get $e row] [dict get $e status] }
    list [dict get $st pdc] [dict get $st nf50] [dict get $st bias] [dict get $st area] [spec::failed $ev] \
        [lsearch -inline -glob [lmap e $ev {dict get $e note}] "*mc of lna_bias did not run*"]
} -result {PASS MISSING MISSING MISSING 1 {(bench mc of lna_bias did not run)}}

test gate-stored-post {a post-layout judgement reads only post-layout stage results (mc-post), never the schematic's Monte Carlo} -body {
    set ::env(AGBENCH_BUILD) [tmpdir gates-stored]
    util::save_result lna_bias mc [dict create figures {id_spread_pct 3.9} point "mc 10 runs seed 11" status ok when now]
    util::save_result uwb_lna tile [dict create figures {core_area_mm2 0.3319} point "layout bbox" status ok when now]
    set pre [corners::judge uwb_lna {} {} {} pre]
    set post [corners::judge uwb_lna {} {} {} post]
    util::save_result uwb_lna mc-post [dict create figures {id_spread_pct 5.01} point "mc 10 runs seed 11, extracted" status ok when now]
    set post2 [corners::judge uwb_lna {} {} {} post]
    unset ::env(AGBENCH_BUILD)
    set pick {{ev row} { foreach e $ev { if {[dict get $e row] eq $row} { return [dict get $e status] } } }}
    list [apply $pick $pre bias] [apply $pick $pre area] [apply $pick $post bias] [apply $pick $post area] [apply $pick $post2 bias]
} -result {PASS PASS MISSING PASS FAIL}

# the other stages' gates through their own code
test gate-mc-spread {Monte Carlo spread 5.00 % passes, 5.01 % fails (run::report, the path agbench mc takes)} -body {
    set a [run::report lna_bias mc [dict create status ok figures {id_spread_pct 5.00} errors {}] "mc 10 runs seed 11"]
    set b [run::report lna_bias mc [dict create status ok figures {id_spread_pct 5.01} errors {}] "mc 10 runs seed 11"]
    set c [run::report lna_bias mc [dict create status crash figures {id_spread_pct 1.0} errors {boom}] "mc 10 runs seed 11"]
    list $a $b $c
} -result {0 1 1}
test gate-area {core area 0.400 mm2 passes, 0.401 fails (tile::judge, the path agbench tile takes)} -body {
    list [tile::judge uwb_lna 0.400] [tile::judge uwb_lna 0.401]
} -result {0 1}

# the Verilog-A view's tolerances (views::compare): S21 1 dB; S11/S22 1 dB, 2 dB where the transistor level is below
# -10 dB; NF50 1 dB. Each key just inside and just past, the others exact.
proc vcase {key err {tl -12}} {
    set f {3.1e9 5e9 10.6e9}
    set base [dict create s11 [list $tl $tl $tl] s21 {11 13 11} s12 {-40 -35 -27} s22 [list $tl $tl $tl]]
    set nf {4.5 3.5 3.0}
    set va $base; set nfv $nf
    if {$key eq "nf50"} { set nfv [lmap x $nf {expr {$x + $err}}] } else { dict set va $key [lmap x [dict get $base $key] {expr {$x + $err}}] }
    set c [views::compare [list $f $base] [list $f $nf] [list $f $va] [list $f $nfv]]
    list [dict get $c $key ok] [dict get $c ok]
}
test gate-views-tolerance {views: each tolerance just inside passes, just past fails, both signs} -body {
    set out {}
    foreach {key tl lim} {s21 -12 1.0 s11 -12 2.0 s11 -8 1.0 s22 -12 2.0 s22 -8 1.0 nf50 -12 1.0} {
        foreach e [list [expr {$lim - 0.01}] [expr {$lim + 0.01}] [expr {-$lim + 0.01}] [expr {-$lim - 0.01}]] { lappend out [vcase $key $e $tl] }
    }
    set out
} -result [lrepeat 6 {1 1} {0 0} {1 1} {0 0}]
test gate-views-boundary {views: at exactly -10 dB the transistor level is not below -10: the 1 dB tolerance holds} -body {
    list [vcase s11 1.5 -10.0] [vcase s11 1.5 -10.01]
} -result {{0 0} {1 1}}
cleanupTests
