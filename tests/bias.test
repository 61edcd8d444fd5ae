source [file join [file dirname [info script]] common.tcl]
# lna_bias at the CI's three PVT points (the short form keeps every check of the full form: the 1 ms start-up ramp
# runs too) with its spread from a fixed-seed 10-run Monte Carlo; what does not pass is the list of unmet figures
test bias-ci-points {lna_bias: every row judged at tt/27, ss/85, ff/-40 and by the 10-run MC: what fails is the list of unmet figures} -body {
    lassign [agb mc lna_bias -runs 10 -seed 11] rc1
    lassign [agb corners lna_bias -points tt/27,ss/85,ff/-40 -benches op -short 1] rc out
    set res [util::load_result lna_bias corners]
    set want [unmet::expected lna_bias pre]
    # the slow ramp's deviation is in every short-form log (a number, never "not run")
    set slow [lmap r [dict values [dict get $res runs]] { regexp -nocase {slow_1ms [0-9.e+-]+ } [util::slurp $r/op.log] }]
    list $rc1 [regexp -all {\[\d/3\] op \S+ done} $out] [llength [dict get $res evaluation]] [expr {[failing $res] eq $want}] \
        [expr {$rc == ([llength $want] > 0)}] $slow [stale lna_bias pre $res] [failing $res]
} -match glob -result {0 3 8 1 1 {1 1 1} {} *}
test bias-mc-ci {short fixed-seed Monte Carlo: 10 runs, seed 11, held against the spread row} -body {
    lassign [agb mc lna_bias -runs 10 -seed 11] rc out
    list $rc [regexp {bias\s+id_spread_pct\s+<= 5\s+5 % \(3 sigma\) or less\s+[0-9.]+\s+[0-9.]+\s+PASS} $out] [regexp -all {run \d+ of 10} $out]
} -result {0 1 10}
test bias-mc-repro {the same seed gives the same numbers to the digit; another seed does not} -body {
    set a [lindex [agb mc lna_bias -runs 10 -seed 11] 1]
    set b [lindex [agb mc lna_bias -runs 10 -seed 11] 1]
    set c [lindex [agb mc lna_bias -runs 10 -seed 12] 1]
    regexp {id_spread_pct\s+<= 5\s+\S+ % \(3 sigma\) or less\s+(\S+)} $a -> va
    regexp {id_spread_pct\s+<= 5\s+\S+ % \(3 sigma\) or less\s+(\S+)} $b -> vb
    regexp {id_spread_pct\s+<= 5\s+\S+ % \(3 sigma\) or less\s+(\S+)} $c -> vc
    list [expr {$va eq $vb}] [expr {$va ne $vc}]
} -result {1 1}
foreach {n bad} {zero {-runs 0} negative {-runs -3} text {-runs many} seed {-seed x11}} {
    test bias-mc-bad-$n "a bad run count or seed is a clear error ($bad)" -body {
        lassign [agb mc lna_bias {*}$bad] rc out
        list $rc [regexp {bad (runs|seed) '[^']*'; expected a whole number} $out]
    } -result {2 1}
}
cleanupTests
