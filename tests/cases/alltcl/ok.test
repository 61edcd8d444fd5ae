# a test file of one passing test: tests/all.tcl run on it must print the list of unmet figures before its last line
package require tcltest
namespace import -force ::tcltest::*
test ok-1 {passes} {expr {1 + 1}} 2
cleanupTests
