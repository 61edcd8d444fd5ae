source [file join [file dirname [info script]] common.tcl]
test lvsnet-prefixes {kit devices get the M/R/C/L prefixes KLayout LVS needs; rfmode is dropped} -body {
    set t [signoff::lvs_netlist $::root/tests/cases/split_nmos.spice {}]
    list [regexp -line {^MM1_1 OUT IN GND B sg13_lv_nmos w=12u l=0.13u ng=6$} $t] [regexp -line {^MM1_3 OUT IN GND B sg13_lv_nmos w=12u l=0.13u ng=6$} $t] \
         [regexp -line {^RR1 IN OUT GND rppd w=2u l=10u$} $t] [string match *rfmode* $t]
} -result {1 1 1 0}
test lvsnet-spiral {a spiral instance becomes an inductor device with the geometry of spirals.tcl} -body {
    set f [file join [tmpdir lvsnet] s.spice]
    util::spit $f ".subckt s A B G\nXLg2 A B G spiral_Lg2\n.ends s\n"
    signoff::lvs_netlist $f {Lg2 {shape octagon turns 3 width 6 spacing 2 din 60}}
} -match glob -result {*LLg2 A B G inductor w=6u s=2u d=60u nr_r=3*}
test lvsnet-malformed {a line that is no X-line is a clear error} -body {
    set f [file join [tmpdir lvsnet2] bad.spice]
    util::spit $f ".subckt s A B\nR1 A B 50\n.ends\n"
    signoff::lvs_netlist $f {}
} -returnCodes error -match glob -result {malformed netlist bad.spice: 'R1 A B 50' is not an X-line*}
test extract-decouple {extraction: extresist's coupling copies on the subnodes are replaced by each net's own substrate C (spread by the copies' weights); coupling caps stay} -body {
    set cs {{C1 A B 40f} {C2 A GND 8f} {C3 B GND 2f} {C4 A.n0 GND 30f} {C5 A.n1 GND 10f} {C6 B.n0 GND 40f}}
    set out [extract::decouple $cs $::root/tests/cases/extract/decouple/two_nets_res.txt fixed]
    set sum [dict create]
    foreach c $out {
        lassign $c - a b v
        if {$b eq "GND"} { dict set sum [extract::base $a] [expr {([dict exists $sum [extract::base $a]] ? [dict get $sum [extract::base $a]] : 0) + [extract::num $v]}] }
    }
    list [lsearch -inline -index 0 $out C1] [format %.3g [dict get $sum A]] [format %.3g [dict get $sum B]] \
        [format %.3g [extract::num [lindex [lsearch -inline -index 0 $out C4] 3]]] [llength $out] [string match "2 nets*" $fixed]
} -result {{C1 A B 40f} 8e-15 2e-15 6e-15 4 1}
test budget-variant {loss budget: one net's wiring R to 1 mohm, or every C that touches it out; devices and other nets untouched} -body {
    set net "XM1 D.t0 G S B sg13_lv_nmos w=1u l=0.13u\nR0 D.t0 D.n1 9.0\nR1 G.t0 G.n2 4.5\nC1 D.n1 GND 2f\nC2 D.t0 G.n2 1f\nC3 G GND 3f"
    lassign [budget::variant $net R D] r nr
    lassign [budget::variant $net C D] c nc
    lassign [budget::variant $net R *] ra nra
    list [budget::nets $net] $nr [regexp -line {^R0 D.t0 D.n1 1m$} $r] [regexp -line {^R1 G.t0 G.n2 4.5$} $r] \
        $nc [regexp -all -line {^C} $c] [regexp -line {^C3 G GND 3f$} $c] [regexp -line {^XM1 } $c] $nra [regexp -all -line { 1m$} $ra]
} -result {{D G GND} 1 1 1 2 1 1 1 2 2}
test extract-probe-pads {extraction: nodes of the lead's net inside a spiral probe's pad merge into the probe terminal, the R between them goes; other nets and nodes outside the pad stay} -body {
    set lines {{XCp L.t0 ind_s_1_a cap_cmim w=1u l=1u} {R1 L.t0 L.n1 0.55} {R2 L.n1 L.n2 0.55} {R3 L.n2 L.n3 0.2}
        {R4 M.n0 M.n1 1.0} {C1 L.n1 GND 1f} {XM1 L.n2 G S B sg13_lv_nmos w=1u l=0.13u}}
    set tips [extract::probe_tips $lines {ind_s_1_a {s 1 a}}]
    set out [extract::probe_pads $lines [dict values $tips] $::root/tests/cases/extract/probe_pads/lead_res.txt n]
    list $tips $n [lsearch -all -inline -glob $out R*] [lsearch -inline -glob $out C1*] [lsearch -inline -glob $out XM1*]
} -result {{ind_s_1_a L.t0} 2 {{R3 L.t0 L.n3 0.2} {R4 M.n0 M.n1 1.0}} {C1 L.t0 GND 1f} {XM1 L.t0 G S B sg13_lv_nmos w=1u l=0.13u}}
# drc.sh retries a KLayout crash a counted number of times (AGBENCH_DRC_TRIES, 3), never a time limit: a crash one
# run short of the count still ends in the deck's real result; a crash in every run is a tool failure, never clean
proc drc_crash {stem crashes args} {
    set d [tmpdir $stem]
    set c $::root/tests/cases/drc
    set env [list PYTHON_EXE=$c/crash_python.sh AGBENCH_TEST_LYRDB=$c/clean_report.xml AGBENCH_REAL_PYTHON=[pdk::python] {*}$args]
    if {$crashes ne ""} { lappend env AGBENCH_TEST_CRASHES=$crashes }
    set rc [util::status [catch {exec env {*}$env sh $::root/flow/drc.sh $d/gate.gds gate $d} out opts] $opts]
    list $rc $out $d
}
test drc-crash {a KLayout crash in every one of the 3 runs is said each time and reported as a tool failure, never as clean} -body {
    lassign [drc_crash drccrash ""] rc out d
    list $rc [regexp -all {KLayout crashed \(status 11; see \S+drc.log.\d\), run \d of 3, running the deck once more} $out] \
        [string match "*crashed (status 11) in each of 3 runs*tool failure*" $out] [string match "*0 errors*" $out] \
        [lmap k {1 2 3} { string match "*exit status 11*" [util::slurp $d/drc.log.$k] }] [file exists $d/drc.log.4]
} -result {2 2 1 0 {1 1 1} 0}
test drc-crash-retried {2 crashes (one short of the 3 runs): the third run's result is read (clean, exit 0)} -body {
    lassign [drc_crash drccrash2 2] rc out d
    list $rc [regexp -all {running the deck once more} $out] [regexp {DRC gate: \d+ rules checked, 0 errors} $out] [string match "*tool failure*" $out]
} -result {0 2 1 0}
test drc-tries-one {AGBENCH_DRC_TRIES=1: one crash is a tool failure at once} -body {
    lassign [drc_crash drccrash3 1 AGBENCH_DRC_TRIES=1] rc out d
    list $rc [string match "*in each of 1 runs*tool failure*" $out] [file exists $d/drc.log.1]
} -result {2 1 1}
test drc-tries-bad {a run count that is no whole number 1 or more is named, exit 2} -body {
    lassign [drc_crash drccrash4 "" AGBENCH_DRC_TRIES=0] rc out d
    list $rc [string match "*bad AGBENCH_DRC_TRIES '0'; expected a whole number of runs, 1 or more*" $out]
} -result {2 1}
test no-seconds-limits {limits are counts: no time limit in seconds in flow/, lib/, tests/ or bin/ (the coreutils command, Tcl's after, a -time-out option)} -body {
    set hits {}
    set word [string cat time out]
    foreach f [concat [glob $::root/flow/* $::root/lib/*.tcl $::root/bin/*] [glob $::root/tests/*.test $::root/tests/*.tcl]] {
        set n 0
        foreach line [split [util::slurp $f] \n] {
            incr n
            if {[regexp "^\\s*#" $line]} continue
            # the command with a number of seconds, Tcl's `after ms` as a command, an option of that name
            if {[regexp "\\m$word\\s+(-\\S+\\s+)*\\S*\\d|(^|\[\\\[;\{\])\\s*after\\s+\\d|-$word\\M" $line]} { lappend hits "[file tail $f]:$n" }
        }
    }
    set hits
} -result {}
cleanupTests
