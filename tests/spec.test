source [file join [file dirname [info script]] common.tcl]
foreach b {uwb_lna lna_bias} {
    test spec-fixed-$b "the limits in force of $b are those fixed at the first milestone" -body {
        string equal [spec::record $b] [util::slurp $::root/tests/cases/spec_fixed_$b.txt]
    } -result 1
    test spec-reasons-$b "a limit that differs from the brief carries a reason" -body {
        set bad {}
        foreach r [spec::load $b] {
            if {[dict get $r checks] ne [dict get $r brief_checks] && [string trim [dict get $r reason]] eq ""} { lappend bad [dict get $r id] }
        }
        set bad
    } -result {}
}
test spec-brief-rows {every row of the brief's table is in uwb_lna's spec, with the brief's figure} -body {
    set rows [spec::load uwb_lna]
    set want {
        {P_DC} {6 mW or less}  {S21} {10 dB or more, ripple 3 dB or less}  {S11} {-10 dB or less}  {S22} {-10 dB or less}
        {S12} {-25 dB or less}  {NF50} {4.5 dB or less}  {IIP3} {-8 dBm or more}  {K} {above 1}
        {Body current at 85 C} {5 uA or less}  {Bias-current spread over Monte Carlo} {5 % (3 sigma) or less}
        {Core area without pads} {0.40 mm2 or less}
    }
    set missing {}
    foreach {fig brief} $want {
        set ok 0
        foreach r $rows { if {[dict get $r figure] eq $fig && [dict get $r brief] eq $brief} { set ok 1 } }
        if {!$ok} { lappend missing $fig }
    }
    list [llength $rows] $missing
} -result {11 {}}
test spec-table-prints-brief {the checker prints the brief's figure beside the limit in force} -body {
    set ev [spec::evaluate [spec::load uwb_lna] {nf50_max_db {4.7 ss/85C}} {noise}]
    set t [spec::table $ev 1]
    list [regexp {nf50\s+nf50_max_db\s+<= 4.5\s+4.5 dB or less\s+4.7\s+-0.2\s+FAIL\s+ss/85C} $t] [spec::failed $ev]
} -result {1 1}
test spec-missing-figure-fails {a figure that no bench measured fails its row; a row whose bench did not run is MISSING} -body {
    set ev [spec::evaluate [spec::load uwb_lna] {} {sp}]
    list [llength $ev] [spec::failed $ev] [dict get [lindex $ev 0] note] [dict get [lindex $ev 6] status] [dict get [lindex $ev 6] note]
} -result {12 1 {figure pdc_mw missing from the bench output} MISSING {(bench noise did not run)}}
test spec-malformed {a malformed spec table is a clear error} -body {
    set d [tmpdir spec]; file mkdir $d/bad
    util::spit $d/bad/spec.tcl "row x -checks {{a <> 1}}\n"
    set ::env(AGBENCH_DESIGNS) $d
    catch {spec::load bad} err
    unset ::env(AGBENCH_DESIGNS)
    set err
} -match glob -result {malformed spec table*check 'a <> 1' is not*}
cleanupTests
