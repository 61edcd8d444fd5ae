# shared by the tests: load agbench's library and run the command line as a user would
package require tcltest
namespace import -force ::tcltest::*
set ::root [file dirname [file dirname [file normalize [info script]]]]
foreach f {util spec brief plot bench run corners mc hand handcmd init spiral signoff budget extract tile fault views datasheet} { source $::root/lib/$f.tcl }
source $::root/pdk/ihp-sg13g2.tcl
set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
pdk::init
# agb: run bin/agbench, return {exitcode output}
proc agb {args} {
    set rc [catch {exec tclsh $::root/bin/agbench {*}$args 2>@1} out opts]
    set code 0
    if {$rc} { set ec [dict get $opts -errorcode]; set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}] }
    return [list $code $out]
}
proc tmpdir {stem} { set d [file join $::root build test-$stem-[pid]]; file delete -force $d; file mkdir $d; return $d }
# known/failing: the measured spec misses listed in tests/cases/known_failing.tcl, and those of a result
proc known {block stage} {
    set out {}
    foreach line [split [util::slurp $::root/tests/cases/known_failing.tcl] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        lassign $line b s c
        if {$b eq $block && $s eq $stage} { lappend out $c }
    }
    lsort $out
}
proc failing {res} {
    set out {}
    foreach e [dict get $res evaluation] { if {[dict get $e status] ne "PASS"} { lappend out [lindex [dict get $e check] 0] } }
    lsort -unique $out
}
