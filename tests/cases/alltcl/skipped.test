# a test skipped for a constraint (as a missing tool once did): tests/all.tcl must count it as a failure
package require tcltest
namespace import -force ::tcltest::*
testConstraint nosuchtool 0
test skipped-1 {needs a tool that is missing} -constraints nosuchtool -body {expr 1} -result 1
test skipped-2 {passes} {expr {1 + 1}} 2
cleanupTests
