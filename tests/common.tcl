# shared by the tests: load agbench's library and run the command line as a user would
package require tcltest
namespace import -force ::tcltest::*
set ::root [file dirname [file dirname [file normalize [info script]]]]
# a mark of when this test run began (the first file to load this makes it, under build/): tests/zz_tree.test lists
# the files of the checkout written after it (find -newer: the file system's own time stamps, finer than a second)
if {![info exists ::test_mark]} {
    set ::test_mark [file join $::root build test-start-[pid]]
    file mkdir [file dirname $::test_mark]; close [open $::test_mark w]
}
foreach f {util spec unmet brief plot bench run corners mc hand handcmd init spiral signoff budget extract tile fault views datasheet} { source $::root/lib/$f.tcl }
source $::root/pdk/ihp-sg13g2.tcl
set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
pdk::init
# agb: run bin/agbench, return {exitcode output}
proc agb {args} {
    set code [util::status [catch {exec tclsh $::root/bin/agbench {*}$args 2>@1} out opts] $opts]
    return [list $code $out]
}
proc tmpdir {stem} { set d [file join $::root build test-$stem-[pid]]; file delete -force $d; file mkdir $d; return $d }
# failing: the checks of a stored judgement that do not pass (figure names), to hold against the list of unmet
# figures (unmet::expected block pre|post): an unlisted failure, or a listed check that passes, fails the test
proc failing {res} {
    set out {}
    foreach e [dict get $res evaluation] { if {[dict get $e status] ne "PASS"} { lappend out [spec::fig [dict get $e check]] } }
    lsort -unique $out
}
# stale: the list's figure of each measured miss of `block` at layout stage beside the judgement CI just made: the
# same point, and the same value to 0.05 dB (deterministic runs): a stale figure on the list fails
proc stale {block layout res} {
    set out {}
    foreach r [unmet::load] {
        if {[dict get $r block] ne $block || [dict get $r stage] ne "$layout-layout"} continue
        lassign [dict get $r measured] v pt
        foreach e [dict get $res evaluation] {
            if {[spec::fig [dict get $e check]] ne [dict get $r check]} continue
            if {[dict get $e corner] ne $pt || abs([dict get $e value] - $v) > 0.05} {
                lappend out "[dict get $r check]: listed $v at $pt, measured [dict get $e value] at [dict get $e corner]"
            }
        }
    }
    return $out
}
# need: the stored result key of block, made by the command line args when this build holds none (or, for a tile,
# when its GDS is gone): a test makes what it needs, so each file passes alone and in any order
proc need {block key args} {
    set r [util::load_result $block $key]
    if {$r eq "" || ($key eq "tile" && ![file exists [dict get $r gds]])} {
        lassign [agb {*}$args] rc out
        set r [util::load_result $block $key]
        if {$r eq ""} { error "need $block $key: `agbench [join $args]` stored no result (exit $rc):\n[string range $out end-600 end]" }
    }
    return $r
}
