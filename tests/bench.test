source [file join [file dirname [info script]] common.tcl]
set env(AGBENCH_DESIGNS) $::root/tests/cases/designs
test bench-run-tiny {a kit-model deck runs in a fresh folder and its figures are held against the spec} -body {
    lassign [agb run op tiny] rc out
    list $rc [regexp {vout\s+vout_v\s+>= 0.55\s+0.55 V or more\s+0.6\s} $out] [string match "*RESULT: PASS*" $out]
} -result {0 1 1}
test bench-fresh-folders {two runs write into two fresh folders} -body {
    lassign [agb run op tiny] rc1 out1; lassign [agb run op tiny] rc2 out2
    regexp {run folder: (\S+)} $out1 -> d1; regexp {run folder: (\S+)} $out2 -> d2
    # each folder has the kit's .spiceinit forced to one thread and the deck with its corner lines rewritten
    list [expr {$d1 ne $d2}] [regexp -line {^set num_threads=1$} [util::slurp $d1/.spiceinit]] [regexp -line {^\.lib cornerMOSlv\.lib mos_tt$} [util::slurp $d2/op.cir]]
} -result {1 1 1}
test bench-atomic-folders {eight workers asking at the same moment for a run folder of one name each get their own} -body {
    set d [tmpdir atomic]
    util::spit $d/ask.tcl "source [list $::root/lib/util.tcl]\nputs \[util::fresh_dir [list $d/runs] op-tt-27\]\n"
    set pipes [lmap k {1 2 3 4 5 6 7 8} { open "|[list [info nameofexecutable] $d/ask.tcl]" r }]
    set got [lmap p $pipes { set l [string trim [read $p]]; close $p; set l }]
    list [llength [lsort -unique $got]] [llength [glob -type d $d/runs/*]]
} -result {8 8}
test bench-corner-rewrite {the corner lines are rewritten, once each} -body {
    set t [bench::rewrite [util::slurp $::root/tests/cases/designs/tiny/benches/op.cir] {mos_ss res_wcs cap_wcs} 85 {} x]
    list [regexp -line {^\.lib cornerMOSlv\.lib mos_ss$} $t] [regexp -line {^\.lib cornerRES\.lib res_wcs$} $t] [regexp -line {^\.temp 85$} $t]
} -result {1 1 1}
test bench-ss-fails {a figure out of limit fails the row and exits 1 (res_wcs raises R)} -body {
    lassign [agb run op tiny -corner ss -temp 85] rc out
    list $rc [regexp {rtot\s+rtot_kohm\s+<= 2.8.*FAIL} $out]
} -result {1 1}
test bench-malformed {a deck without its corner line is a clear error} -body {
    bench::rewrite "* no corners\n.temp 27\n" {mos_tt res_typ cap_typ} 27 {} deck.cir
} -returnCodes error -match glob -result {malformed bench deck.cir: expected one line matching*cornerMOSlv*found 0}
test bench-crash {a simulator error is reported as a crash and fails, never a pass} -body {
    lassign [agb run crash tiny] rc out
    list $rc [string match "*SIMULATION CRASHED*" $out] [string match "*RESULT: FAIL*" $out]
} -result {1 1 1}
test bench-missing-figure {a figure the deck did not print fails its row} -body {
    lassign [agb run nofig tiny] rc out
    list $rc [string match "*figure never_printed missing*" $out]
} -result {1 1}
test bench-parse {parse: AGB lines, errors and exit status} -body {
    set r [bench::parse "AGB a 1.5\nAGB b nan_text\nError: no such vector x\n" 0]
    list [dict get $r status] [dict get $r figures] [llength [dict get $r errors]]
} -result {ok {a 1.5} 2}
test corners-grid {corners runs every point in parallel with progress and names the binding point} -body {
    lassign [agb corners tiny -corners tt,ss -temp -40,85 -benches op] rc out
    list $rc [regexp -all {\[\d/4\] op} $out] [regexp {rtot\s+rtot_kohm\s+<= 2.8\s+\S+ kohm or less\s+2.9\d*\s+\S+\s+FAIL\s+ss/85C} $out]
} -result {1 4 1}
test corners-bad-corner {an unknown corner in the list is a clear error} -body {
    lassign [agb corners tiny -corners tt,xx] rc out; list $rc [string match "*unknown corner 'xx'*" $out]
} -result {2 1}
unset env(AGBENCH_DESIGNS)
cleanupTests
