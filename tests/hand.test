source [file join [file dirname [info script]] common.tcl]
set fh [open $::root/tests/cases/hand_cases.tcl]; set cases [read $fh]; close $fh
set n 0
foreach line [split $cases \n] {
    if {[string match #* $line] || [string trim $line] eq ""} continue
    lassign $line p a want
    incr n
    test hand-formula-$n "$p $a" -body {
        set got [$p {*}$a]
        set ok 1
        foreach g $got w $want { if {abs($g - $w) > 1e-4*max(abs($w),1e-12)} { set ok 0 } }
        list $ok $got
    } -match glob -result {1 *}
}
test hand-cases-count {every hand case was run} { expr {$n >= 11} } 1
test hand-si {SI suffixes read as SPICE does} { lmap v {2u 130n 1.5meg 10} {format %g [hand::si $v]} } {2e-06 1.3e-07 1.5e+06 10}
test hand-netlist {device widths of split instances add up} -body {
    set insts [hand::instances $::root/tests/cases/split_nmos.spice]
    set d [hand::device $insts XM1]
    list [format %.3g [dict get $d w]] [dict get $d ng] [dict get $d count]
} -result {3.6e-05 18 3}
test hand-netlist-missing {a missing device is a clear error} -body {
    hand::device [hand::instances $::root/tests/cases/split_nmos.spice] XM9
} -returnCodes error -result {the netlist has no sg13_lv_nmos instance named XM9*}
test hand-op-one-thread {the hand analysis's kit operating point runs ngspice with one thread, in a fresh folder} -body {
    set ::env(AGBENCH_BUILD) [tmpdir hand-op]
    hand::analyse uwb_lna tt 27
    set runs [glob -type d $::env(AGBENCH_BUILD)/runs/hand/op-tt-*]
    set one [lmap r $runs { regexp -line {^set num_threads=1$} [util::slurp $r/.spiceinit] }]
    unset ::env(AGBENCH_BUILD)
    list [llength $runs] $one
} -result {1 1}
cleanupTests
