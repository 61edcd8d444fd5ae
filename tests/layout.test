source [file join [file dirname [info script]] common.tcl]
# the block layouts and the sign-off flow on them (short-form benches at the CI's three PVT points)
test layout-tile-lna {uwb_lna (core + bias): the area row judged on the layout's bounding box, 0.40 mm2 or less} -body {
    lassign [agb tile uwb_lna -check 0] rc out
    regexp {TILE AREA uwb_lna\s+[0-9.]+ x\s+[0-9.]+ um = ([0-9.]+) mm2} $out -> a
    list $rc [expr {$a <= 0.40}] [regexp {area\s+core_area_mm2\s+<= 0.40\s+0.40 mm2 or less\s+[0-9.]+\s+[0-9.]+\s+PASS} $out]
} -result {0 1 1}
test layout-tile-fresh {two layout builds of one block go to two folders; neither deletes the other's GDS} -body {
    set a [tile::run lna_bias 0 0]; set b [tile::run lna_bias 0 0]
    list [expr {[dict get $a dir] ne [dict get $b dir]}] [file exists [dict get $a gds]] [file exists [dict get $b gds]] \
        [expr {[dict get [util::load_result lna_bias tile] dir] eq [dict get $b dir]}]
} -result {1 1 1 1}
test layout-lef {Magic writes the LEF of the tiled block with its pins (into a test folder: the committed LEF is make's)} -body {
    need uwb_lna tile tile uwb_lna -check 0
    set d [tmpdir layout-lef]
    set r [views::lef uwb_lna $d]
    set lef [util::slurp $d/uwb_lna.lef]
    list [string match "LEF: *uwb_lna.lef (4 pins*" $r] [regexp {PIN IN\M} $lef] [regexp {PIN OUT\M} $lef] [regexp {MACRO uwb_lna} $lef]
} -result {1 1 1 1}
# signoff: DRC count 0 on the kit's full deck, LVS match, guard ring 0, then every spec row judged before and after
# extraction (Monte Carlo on the extracted cells too); what fails after extraction is exactly the list of unmet figures.
# The report stays in the run folder (-publish 0): a test never rewrites the committed signoff.md.
proc signoff_run {block args} {
    lassign [agb signoff $block -short 1 -publish 0 {*}$args] rc out
    regexp {report: (\S+)} $out -> md
    list $rc $out [util::slurp $md] [file dirname $md]
}
test signoff-bias {signoff lna_bias: DRC 0 errors (full deck), LVS match, guard 0; after extraction the rows fail as listed} -body {
    lassign [signoff_run lna_bias] rc out md dir
    set pre [util::load_result lna_bias pre]; set post [util::load_result lna_bias post]
    set want [unmet::expected lna_bias post]
    list [regexp {DRC lna_bias: (\d+) rules checked, 0 errors} $out -> n] [expr {$n > 800}] [string match "*LVS lna_bias: match*" $out] \
        [regexp {GUARD lna_bias: \d+ NMOS gates, \d+ isolated wells, 0 errors} $out] \
        [expr {[failing $pre] eq [unmet::expected lna_bias pre]}] [expr {[failing $post] eq $want}] \
        [regexp -all {CRASH} $out] [expr {$rc == ([llength $want] > 0)}] [regexp "SIGNOFF lna_bias: [expr {[llength $want] ? "FAIL" : "PASS"}]" $out] \
        [regexp {\| bias \| id_spread_pct \| [^|]+ \| <= 5 \| [0-9.]+ \| [0-9.]+ \|} $md] [stale lna_bias post $post]
} -result {1 1 1 1 1 1 0 1 1 1 {}}
# The two-tone bench on the extracted netlist (about 9000 wiring R) takes about 19 min per PVT point on this machine:
# CI signs off the other four benches after extraction (post-layout IIP3 is a "not in CI" row of the list);
# `make signoff` (the main job) runs all five.
test signoff-lna {signoff uwb_lna: DRC 0, LVS match, guard 0, area 0.40 mm2 or less; after extraction sp, noise, stab, fbb and the MC at the CI points fail as listed; loss budget and pre/post curves} -body {
    lassign [signoff_run uwb_lna -benches sp,noise,stab,fbb] rc out md dir
    set pre [util::load_result uwb_lna pre]; set post [util::load_result uwb_lna post]
    set want [unmet::expected uwb_lna post]
    set area missing
    foreach e [dict get $post evaluation] { if {[dict get $e row] eq "area"} { set area [list [dict get $e status] [expr {[dict get $e value] <= 0.40}]] } }
    # the extracted M1 is the schematic's 42 contacted units, each at its own subnodes (the RF model's gate resistance is per instance)
    set pex [lindex [lsort -command {apply {{a b} {expr {[file mtime $a] - [file mtime $b]}}}} \
        [glob $::root/build/signoff/uwb_lna-*/ex_uwb_lna_core/uwb_lna_core_pex.spice]] end]
    # the overlay holds both curves (pre solid, post dashed) of S21, S11 and S22
    set svg [util::slurp $dir/signoff_sp.svg]
    list [regexp {DRC uwb_lna: \d+ rules checked, 0 errors} $out] [string match "*LVS uwb_lna: match*" $out] [regexp {GUARD uwb_lna: .* 0 errors} $out] \
         $area [expr {[failing $post] eq $want}] [expr {[failing $pre] eq [lsort [concat [unmet::expected uwb_lna pre] iip3_dbm]]}] \
         [regexp -all {CRASH} $out] [expr {$rc == ([llength $want] > 0)}] [regexp "SIGNOFF uwb_lna: [expr {[llength $want] ? "FAIL" : "PASS"}]" $out] \
         [regexp {\| nf50 \| nf50_max_db .*\| [0-9.]+ \| [0-9.]+ \|} $md] \
         [llength [regexp -all -line -inline {^XM1_\d+ \S+ \S+ \S+ \S+ sg13_lv_nmos w=2.5u l=0.13u ng=1 .* rfmode=1} [util::slurp $pex]]] \
         [regexp {\| all nets \| \+([0-9.]+) \| \+([0-9.]+) \|} $md -> bR bC] [expr {$bR > 0.5 && $bC > 0.5}] \
         [regexp -all {<polyline} $svg] [regexp -all {stroke-dasharray='6,3'} $svg] [stale uwb_lna post $post] [failing $post]
} -match glob -result {1 1 1 {PASS 1} 1 1 0 1 1 1 42 1 1 6 3 {} *}
cleanupTests
