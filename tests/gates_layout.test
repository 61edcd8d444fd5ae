source [file join [file dirname [info script]] common.tcl]
# gates_layout.test -- every layout gate of agbench just inside its limit (passes) and just past it (fails), through
# the code the real run uses: flow/drc.sh read by tile::drc (tile::check's DRC step), flow/lvs.sh read by tile::lvs
# (tile::check's LVS step), and signoff::guard (flow/guard_check.py). Every check asserts the exact count or
# match/mismatch and the exit status, so a crash or a missing result fails the test. Everything is written under build/.

namespace eval gl {
    variable py [pdk::python]   ;# a Python with klayout.db; also exported as PYTHON_EXE for the kit runners
    variable cases [file join $::root tests cases]
    variable built [dict create]
}
# magic: run a Magic Tcl script with the kit's rc file (extra env pairs first); its log is returned
# (run inside a build folder: Magic saves the .mag files of what it draws in its working folder)
proc gl::magic {envs script args} {
    set here [pwd]
    cd [tmpdir gates-magic]
    set rc [catch {exec env {*}[lmap {k v} $envs {string cat $k = $v}] [util::need_tool magic] -dnull -noconsole \
        -rcfile [pdk::magicrc] $script {*}$args 2>@1} out opts]
    cd $here
    return -options $opts $out
}
# built: the cells a test reads, drawn once per run (leaves, spirals, guard); an error if a GDS is missing
proc gl::built {what} {
    variable built
    if {[dict exists $built $what]} { return [dict get $built $what] }
    set d [tmpdir gates-$what]
    switch -- $what {
        leaves  { gl::magic {} $::root/cells/build_leaves.tcl $d; set want {nmos_iso_w2p5_nf4 nmos_iso_in_pring rppd_w2_l10 rsil_w0p5_l3 cmim_10x10} }
        spirals { gl::magic [list SPIRAL_SET test SPIRAL_OUT $d] $::root/cells/build_spirals.tcl; set want {sq2} }
        guard   { gl::magic {} $gl::cases/guard/nmos_in_ring.tcl $d; set want {guard_nmos} }
    }
    foreach c $want { if {![file exists $d/$c.gds]} { error "gates_layout: $what build wrote no $c.gds in $d" } }
    dict set built $what $d
    return $d
}
# with_env: run script with env vars set, put them back afterwards (the stand-in PYTHON_EXE must not leak)
proc gl::with_env {pairs script} {
    set old {}
    foreach {k v} $pairs {
        lappend old $k [expr {[info exists ::env($k)] ? [list 1 $::env($k)] : {0 {}}}]
        set ::env($k) $v
    }
    try { uplevel 1 $script } finally {
        foreach {k o} $old { if {[lindex $o 0]} { set ::env($k) [lindex $o 1] } else { unset -nocomplain ::env($k) } }
    }
}
# drc_db: flow/drc.sh with the stand-in python that hands back a crafted result database, read by tile::drc
proc gl::drc_db {lyrdb stem} {
    variable py; variable cases
    set d [tmpdir $stem]
    set r [gl::with_env [list PYTHON_EXE $cases/drc/lyrdb_python.sh AGBENCH_TEST_LYRDB $cases/drc/$lyrdb AGBENCH_REAL_PYTHON $py] {
        tile::drc $d/gate.gds gate $d
    }]
    # the database drc.sh counted is the one the stand-in put there under run_drc.py's name
    dict set r db [file exists $d/gate_gate_full.lyrdb]
    return $r
}
# lvs: flow/lvs.sh on a built cell against a CDL, read by tile::lvs; {exit-status match|mismatch}
proc gl::lvs {gds cdl top stem} {
    set r [tile::lvs $gds $cdl $top [tmpdir $stem]]
    list [dict get $r rc] [dict get $r lvs]
}
# guard: signoff::guard on a GDS; with cut ("side" or a slit height in nm) on a copy opened by open_side.py
proc gl::guard {gds top {cut ""}} {
    variable py; variable cases
    if {$cut ne ""} {
        set open [file join [tmpdir guard-$top-$cut] ${top}_open.gds]
        set L [join [lmap n {Activ pSD} {string cat $n : [join [dict get $::pdk::layers $n] /]}] ,]
        exec $py $cases/guard/open_side.py $gds $top $open $L {*}[expr {$cut eq "side" ? "" : $cut}]
        set gds $open
    }
    signoff::guard $gds $top
}

# ---- 1. DRC count gate: flow/drc.sh counts the result database itself; exit 0 only at 0 items ----
test drc-count-clean {DRC gate: a hand-written result database with 0 items reads as clean through flow/drc.sh (exit 0, "0 errors", tile::drc errors 0)} -body {
    set r [gl::drc_db clean_report.xml gates-drc-clean]
    list [dict get $r rc] [dict get $r rules] [dict get $r errors] [dict get $r db] \
        [regexp -line {^DRC gate: 2 rules checked, 0 errors$} [dict get $r text]] [regexp -all -line {^  \S+: \d+ } [dict get $r text]]
} -result {0 2 0 1 1 0}
test drc-count-one {DRC gate: the same database with exactly 1 item (TM2.b) reads as 1 error through flow/drc.sh (exit 1), named with its rule} -body {
    set r [gl::drc_db one_error_report.xml gates-drc-one]
    list [dict get $r rc] [dict get $r rules] [dict get $r errors] [dict get $r db] \
        [regexp -line {^DRC gate: 2 rules checked, 1 errors$} [dict get $r text]] \
        [regexp -line {^  TM2\.b: 1 \(first in gate: edge-pair: } [dict get $r text]] [regexp -all -line {^  \S+: \d+ } [dict get $r text]]
} -result {1 2 1 1 1 1 1}
# The kit deck's TM2.b is 2.00 um (rule_decks/sg13g2_tech_default.json TM2_b, a euclidian space check: less than
# 2.00 is flagged). One full-deck run (about 20 s) on one cell with a pair at 2.000 um and one at 1.995 um: the
# count is exactly 1 and its edge pair is the 1.995 um pair at y 30..40 (measured the same as two separate runs:
# 2.000 alone 0 errors, exit 0; 1.995 alone 1 error, exit 1).
test drc-tm2-space {DRC gate on the kit deck: TopMetal2 bars exactly 2.000 um apart (TM2.b) give no error, one 5 nm step closer give exactly 1 TM2.b error} -body {
    set d [tmpdir gates-tm2]
    exec $gl::py $gl::cases/drc/tm2_pair.py $d/tm2_pair.gds
    set r [tile::drc $d/tm2_pair.gds tm2_pair $d/drc]
    list [dict get $r rc] [dict get $r errors] [expr {[dict get $r rules] > 800}] [regexp -all -line {^  \S+: \d+ } [dict get $r text]] \
        [regexp -line {^  TM2\.b: 1 \(first in tm2_pair: edge-pair: \(4\.995,30;4\.995,40\)\|\(3,40;3,30\)\)$} [dict get $r text]]
} -result {1 1 1 1 1}

# ---- 2. LVS gate: flow/lvs.sh, "match" only on its ": match" line ----
# MOS: the deck sets no tolerance for sg13_lv_nmos, so KLayout's default applies (about 1e-6 of the mean; measured
# on this leaf: W=10.000005u matches, W=10.00002u and W=10.005u mismatch): one 5 nm grid step of W is caught.
test lvs-mos-exact {LVS gate: leaf nmos_iso_w2p5_nf4 against its exact CDL (W=10u) matches} -body {
    gl::lvs [gl::built leaves]/nmos_iso_w2p5_nf4.gds $gl::cases/leaves/nmos_iso_w2p5_nf4.cdl nmos_iso_w2p5_nf4 gates-lvs-mos
} -result {0 match}
test lvs-mos-w-step {LVS gate: the same leaf against a CDL with W one 5 nm step off (10.005u) mismatches} -body {
    gl::lvs [gl::built leaves]/nmos_iso_w2p5_nf4.gds $gl::cases/lvs/nmos_iso_w2p5_nf4_w10005.cdl nmos_iso_w2p5_nf4 gates-lvs-mosw
} -result {1 mismatch}
test lvs-mos-swap-gd {LVS gate: the same leaf against a CDL with the device's gate and drain nets swapped mismatches} -body {
    gl::lvs [gl::built leaves]/nmos_iso_w2p5_nf4.gds $gl::cases/lvs/nmos_iso_w2p5_nf4_swap_gd.cdl nmos_iso_w2p5_nf4 gates-lvs-swap
} -result {1 mismatch}
# Resistors and MIM caps: the deck compares w and l exactly too (measured: one 5 nm step mismatches); each leaf matches
# its exact CDL and mismatches one step off
foreach {cell v what} {rppd_w2_l10 l10005 "rppd l 10.005u for 10u" rsil_w0p5_l3 l3005 "rsil l 3.005u for 3u"
                       cmim_10x10 w10005 "cap_cmim w 10.005u for 10u"} {
    test lvs-$cell-exact "LVS gate: leaf $cell against its exact CDL matches" -body {
        gl::lvs [gl::built leaves]/$cell.gds $gl::cases/leaves/$cell.cdl $cell gates-lvs-$cell
    } -result {0 match}
    test lvs-$cell-step "LVS gate: leaf $cell against a CDL one 5 nm step off ($what) mismatches" -body {
        gl::lvs [gl::built leaves]/$cell.gds $gl::cases/lvs/${cell}_$v.cdl $cell gates-lvs-$cell-$v
    } -result {1 mismatch}
}
# Inductor: rule_decks/custom_devices.lvs gives w, s, d a relative tolerance of 0.05, and KLayout takes it of the
# mean of the two values (|a-b| <= 0.05*(a+b)/2), so against the drawn w=10u the band is 9.5122u..10.5128u,
# -4.88 % .. +5.13 %, not +-5 %: measured 10.51u (+5.1 %) match, 10.515u mismatch, 9.515u match, 9.51u (-4.9 %) mismatch.
test lvs-ind-w-up-4.9pct {LVS gate: spiral sq2 (w=10u drawn) against a CDL with w 4.9 % high (10.49u) matches} -body {
    gl::lvs [gl::built spirals]/sq2.gds $gl::cases/lvs/sq2_w_plus4p9.cdl sq2 gates-lvs-ind1
} -result {0 match}
test lvs-ind-w-up-5.1pct {LVS gate: sq2 with w 5.1 % high (10.51u) still matches: the deck's 5 % is of the mean, the upper limit is 10.5128u} -body {
    gl::lvs [gl::built spirals]/sq2.gds $gl::cases/lvs/sq2_w_plus5p1.cdl sq2 gates-lvs-ind2
} -result {0 match}
test lvs-ind-w-up-5.15pct {LVS gate: sq2 with w 5.15 % high (10.515u), one 5 nm step past the upper limit, mismatches} -body {
    gl::lvs [gl::built spirals]/sq2.gds $gl::cases/lvs/sq2_w_plus5p15.cdl sq2 gates-lvs-ind3
} -result {1 mismatch}
test lvs-ind-w-down-4.85pct {LVS gate: sq2 with w 4.85 % low (9.515u), just inside the lower limit 9.5122u, matches} -body {
    gl::lvs [gl::built spirals]/sq2.gds $gl::cases/lvs/sq2_w_minus4p85.cdl sq2 gates-lvs-ind4
} -result {0 match}
test lvs-ind-w-down-4.9pct {LVS gate: sq2 with w 4.9 % low (9.51u), one 5 nm step past the lower limit, mismatches} -body {
    gl::lvs [gl::built spirals]/sq2.gds $gl::cases/lvs/sq2_w_minus4p9.cdl sq2 gates-lvs-ind5
} -result {1 mismatch}

# ---- 3. Guard-ring gate: signoff::guard (flow/guard_check.py) ----
test guard-closed {guard gate: a plain 2-finger NMOS in a closed tiled p+ ring (own Magic drawing) gives 0 errors} -body {
    set r [gl::guard [gl::built guard]/guard_nmos.gds guard_nmos]
    list [dict get $r errors] [regexp {GUARD guard_nmos: 2 NMOS gates, 0 isolated wells, 0 errors} [dict get $r text]]
} -result {0 1}
test guard-side-open {guard gate: the same ring with its left side's Activ/pSD removed gives one error per gate, naming it} -body {
    set r [gl::guard [gl::built guard]/guard_nmos.gds guard_nmos side]
    list [dict get $r errors] [regexp -all -line {^GUARD-ERROR NMOS gate at \([-0-9.]+, [-0-9.]+\) um is not inside a closed p\+ guard ring$} [dict get $r text]]
} -result {2 2}
test guard-slit {guard gate: a slit of one 5 nm grid step across the ring's left side opens it: one error per gate} -body {
    set r [gl::guard [gl::built guard]/guard_nmos.gds guard_nmos 5]
    list [dict get $r errors] [regexp -all -line {^GUARD-ERROR NMOS gate at \([-0-9.]+, [-0-9.]+\) um is not inside a closed p\+ guard ring$} [dict get $r text]]
} -result {2 2}
test guard-iso-closed {guard gate: leaf nmos_iso_in_pring (isolated NMOS in its body tie ring, NWell ring and a closed p+ substrate ring) gives 0 errors} -body {
    set r [gl::guard [gl::built leaves]/nmos_iso_in_pring.gds nmos_iso_in_pring]
    list [dict get $r errors] [regexp {GUARD nmos_iso_in_pring: 4 NMOS gates, 1 isolated wells, 0 errors} [dict get $r text]]
} -result {0 1}
# The gates keep their closed body tie ring inside the isolated well, so opening the outer ring names the well, not them.
test guard-iso-side-open {guard gate: nmos_iso_in_pring with the outer p+ ring's left side removed gives exactly 1 error, the isolated well} -body {
    set r [gl::guard [gl::built leaves]/nmos_iso_in_pring.gds nmos_iso_in_pring side]
    list [dict get $r errors] [regexp -all -line {^GUARD-ERROR isolated well at \([-0-9.]+, [-0-9.]+\) um has no closed p\+ guard ring around it$} [dict get $r text]] \
        [regexp -all {NMOS gate at} [dict get $r text]]
} -result {1 1 0}
cleanupTests
