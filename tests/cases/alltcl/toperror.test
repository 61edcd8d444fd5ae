# a test file that errors at top level after one passing test: tests/all.tcl must count it as a failure
package require tcltest
namespace import -force ::tcltest::*
test toperror-1 {passes} {expr {1 + 1}} 2
error "a test file broken at top level"
