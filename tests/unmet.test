# unmet: the one list of unmet figures (tests/cases/unmet.tcl) is well formed, consistent with the spec tables, printed
# by the runner before its last line, and honest about what is not built. The comparison of each CI judgement with
# the list is in the tests that judge: lna.test (uwb_lna pre-layout), bias.test (lna_bias pre-layout), layout.test
# (both blocks after extraction).
source [file join [file dirname [info script]] common.tcl]

test unmet-rows {every row names its block's spec check (or says what is to be built), with a reason} -body {
    set bad {}
    foreach r [unmet::load] {
        if {[dict get $r what] eq "" && [unmet::spec_row [dict get $r block] [dict get $r check]] eq ""} { lappend bad "[dict get $r block] [dict get $r check]: no such spec check" }
    }
    list [llength [unmet::load]] $bad
} -result {5 {}}
test unmet-measured-fails {a row of a measured miss records a figure that does miss its limit (else it is no miss)} -body {
    set bad {}
    foreach r [unmet::load] {
        if {[dict get $r stage] ni {pre-layout post-layout}} continue
        lassign [unmet::spec_row [dict get $r block] [dict get $r check]] sr c
        lassign [dict get $r measured] v pt
        if {$v eq "" || $pt eq "" || [lindex [spec::judge $c $v] 0]} { lappend bad [dict get $r check] }
    }
    set bad
} -result {}
test unmet-brief-items {the brief's next release is on the list until built: band selection C/D, 200-run yield, second tile} -body {
    lsort [lmap r [unmet::load] { if {[dict get $r stage] ne "not built" || [dict get $r what] eq ""} continue; dict get $r check }]
} -result {band_select_cd second_tile yield_200}
test unmet-not-built {no row marked not built exists in the project (when one does, take its row off)} -body {
    set built {}
    foreach r [unmet::load] { if {[dict get $r built] ne "" && [unmet::built $r]} { lappend built [dict get $r check] } }
    set built
} -result {}
test unmet-not-built-detected {the not-built tests see an item once it exists: a second design using lna_bias, a yield target, a design with bands} -body {
    set d [tmpdir unmet-built]
    file copy $::root/designs/uwb_lna $::root/designs/lna_bias $d
    file mkdir $d/rx2; util::spit $d/rx2/design.tcl "top rx2\nuses {lna_bias}\nbands {C D}\n"
    set ::env(AGBENCH_DESIGNS) $d
    set out {}
    foreach r [unmet::load] { if {[dict get $r built] ne ""} { lappend out [dict get $r check] [unmet::built $r] } }
    unset ::env(AGBENCH_DESIGNS)
    lappend out [unmet::make_target test] [unmet::make_target yield]
} -result {band_select_cd 1 yield_200 0 second_tile 1 1 0}
test unmet-expected {the checks each CI judgement must show as not passing, from the list} -body {
    list [unmet::expected uwb_lna pre] [unmet::expected uwb_lna post] [unmet::expected lna_bias pre] [unmet::expected lna_bias post]
} -result {{} {iip3_dbm s11_max_db} {} {}}
test unmet-malformed {a malformed row is a clear error naming it} -body {
    set f [file join [tmpdir unmet-bad] unmet.tcl]
    set out {}
    foreach t {{unmet uwb_lna later s11_max_db -reason x} {unmet uwb_lna post-layout s11_max_db}
               {unmet uwb_lna "not built" x -what thing -reason y} {unmet uwb_lna "not in CI" s11_max_db -reason y}} {
        util::spit $f $t
        catch {unmet::load $f} err
        lappend out [regexp {^malformed list of unmet figures} $err]
    }
    list $out [string match "*stage 'later' is not one of*" [catch {util::spit $f [lindex {{unmet uwb_lna later s11_max_db -reason x}} 0]; unmet::load $f} e; set e]]
} -result {{1 1 1 1} 1}

# the runner: the list printed before the last line; a top-level error and a skipped test count as failures
proc runner {file} {
    set b [tmpdir runner-[file rootname $file]]
    set rc [catch {exec env AGBENCH_BUILD=$b tclsh $::root/tests/all.tcl -testdir $::root/tests/cases/alltcl -file $file 2>@1} out]
    set lines [lsearch -all -inline -not -exact [split [string trim $out] \n] "child process exited abnormally"]
    list $rc [lindex $lines end] [expr {[lsearch -glob $lines "UNMET FIGURES (5 rows*"] >= 0 && [lsearch -glob $lines "UNMET FIGURES*"] < [llength $lines] - 1}]
}
test unmet-printed {the runner prints the list of unmet figures, then "N passed, N failed" as its last line} -body {
    runner ok.test
} -result {0 {1 passed, 0 failed} 1}
test unmet-runner-file-error {a test file that errors at top level counts as failed} -body {
    runner toperror.test
} -result {1 {1 passed, 1 failed} 1}
test unmet-runner-skipped {a skipped test (a missing tool) counts as failed} -body {
    runner skipped.test
} -result {1 {1 passed, 1 failed} 1}
cleanupTests
