source [file join [file dirname [info script]] common.tcl]
# the block layouts and the sign-off flow on them (short-form benches at the CI's three PVT points)
test layout-tile-bias {lna_bias: own tiler, full-deck DRC clean, LVS match} -body {
    lassign [agb tile lna_bias] rc out
    list $rc [regexp {DRC lna_bias: (\d+) rules checked, 0 errors} $out -> n] [expr {$n > 800}] [string match "*LVS lna_bias: match*" $out]
} -result {0 1 1 1}
test layout-tile-lna {uwb_lna (core + bias): area reported against the brief's 0.40 mm2 row, LVS match} -body {
    lassign [agb tile uwb_lna] rc out
    list [regexp {TILE AREA uwb_lna\s+[0-9.]+ x\s+[0-9.]+ um = ([0-9.]+) mm2} $out -> a] [string match "*LVS uwb_lna: match*" $out]
} -result {1 1}
test layout-lef {Magic writes the LEF of the tiled block with its pins} -body {
    set r [views::lef uwb_lna]
    set lef [util::slurp $::root/designs/uwb_lna/uwb_lna.lef]
    list [string match "LEF: *uwb_lna.lef (4 pins*" $r] [regexp {PIN IN\M} $lef] [regexp {PIN OUT\M} $lef] [regexp {MACRO uwb_lna} $lef]
} -result {1 1 1 1}
# The two-tone bench on the extracted netlist (about 9000 wiring R) takes about 19 min per PVT point on this machine:
# CI signs off the other four benches after extraction; `make signoff` (the main job) runs all five.
test signoff-lna {signoff uwb_lna: DRC, LVS, guard, extraction; post-layout sp, noise, stab, fbb at the CI points, misses as listed; loss budget (all wiring R or C out gives S21 back) and pre/post curves} -body {
    lassign [agb signoff uwb_lna -short 1 -benches sp,noise,stab,fbb] rc out
    set md [util::slurp $::root/designs/uwb_lna/signoff.md]
    set post [util::load_result uwb_lna post]
    # the extracted M1 is the schematic's 42 contacted units, each at its own subnodes (the RF model's gate resistance is per instance)
    set pex [lindex [lsort -command {apply {{a b} {expr {[file mtime $a] - [file mtime $b]}}}} \
        [glob $::root/build/signoff/uwb_lna-*/ex_uwb_lna_core/uwb_lna_core_pex.spice]] end]
    list [regexp {SIGNOFF uwb_lna: (PASS|FAIL)} $out] [string match "*KLayout LVS*| match |*" $md] [string match "*guard-ring check | 0 errors*" $md] [expr {[failing $post] eq [known uwb_lna post]}] \
         [regexp -all {CRASH (?!iip3)} $out] [regexp {\| nf50 \| nf50_max_db .*\| [0-9.]+ \| [0-9.]+ \|} $md] \
         [llength [regexp -all -line -inline {^XM1_\d+ \S+ \S+ \S+ \S+ sg13_lv_nmos w=2.5u l=0.13u ng=1 .* rfmode=1} [util::slurp $pex]]] \
         [regexp {\| all nets \| \+([0-9.]+) \| \+([0-9.]+) \|} $md -> bR bC] [expr {$bR > 0.5 && $bC > 0.5}] \
         [file exists $::root/designs/uwb_lna/signoff_sp.svg]
} -result {1 1 1 1 0 1 42 1 1 1}
cleanupTests
