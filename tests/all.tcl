# test runner: every tests/*.test in one interpreter; last line "N passed, N failed", exit 1 on any failure
package require tcltest
set here [file dirname [file normalize [info script]]]
set log [file join [expr {[info exists env(AGBENCH_BUILD)] ? $env(AGBENCH_BUILD) : [file join [file dirname $here] build]}] tests.log]
file mkdir [file dirname $log]
file delete $log
set args $argv
tcltest::configure -testdir $here -singleproc 1 -outfile $log -errfile $log {*}$args
tcltest::runAllTests
set fh [open $log]; set text [read $fh]; close $fh
puts $text
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failed]} {
    puts "0 passed, 1 failed"; exit 1
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
