# test runner: every tests/*.test in one interpreter; then the list of unmet figures; last line "N passed, N failed",
# exit 1 on any failure. A test file that errors at top level, and a test skipped for a missing tool or a
# constraint, count as failures: nothing is skipped outside the list of unmet figures (tests/cases/unmet.tcl).
package require tcltest
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set log [file join [expr {[info exists env(AGBENCH_BUILD)] ? $env(AGBENCH_BUILD) : [file join $root build]}] tests.log]
file mkdir [file dirname $log]
file delete $log
set args $argv
# msec: each test's time in the log, so a slow CI run shows where its time went
tcltest::configure -testdir $here -singleproc 1 -outfile $log -errfile $log -verbose {body error msec} {*}$args
tcltest::runAllTests
set fh [open $log]; set text [read $fh]; close $fh
puts $text
foreach f {util spec unmet} { source [file join $root lib $f.tcl] }
if {[catch {puts [unmet::table]} err]} { puts "the list of unmet figures could not be read: $err"; set listbad 1 } else { set listbad 0 }
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failed]} {
    puts "0 passed, 1 failed"; exit 1
}
set ferr [regexp -all -line {^Test file error:} $text]
# a developer's -match/-skip selection skips by choice; otherwise a skipped test is a check that did not run
set chosen [expr {[lsearch -regexp $args {^-(match|skip)$}] >= 0}]
if {$ferr} { puts "$ferr test file(s) stopped with an error at top level: counted as failed" }
if {$skipped && !$chosen} { puts "$skipped test(s) skipped (a missing tool or constraint): counted as failed" }
set failed [expr {$failed + $ferr + $listbad + ($chosen ? 0 : $skipped)}]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
