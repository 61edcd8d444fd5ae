# zbb: our own ZBB-vs-FBB run (benches/zbb.cir) behind the datasheet's comparison with the paper's claim that zero
# body bias needs more power for the same S21 and NF. Comparison only: the run never marks pass/fail, but the
# figures must be numbers and the reported ZBB point must really sit at the FBB S21 and NF.
source [file join [file dirname [info script]] common.tcl]

# tolerance of "equal S21 and NF": the deck bisects VG1 to the lowest value with S21 >= FBB and NF <= FBB
set ::ztol 0.05

test zbb-run-short {agbench run zbb uwb_lna (short form) stores numbers, and ZBB meets the FBB S21/NF within 0.05 dB} -body {
    lassign [agb run zbb uwb_lna -short 1] rc out
    set z [util::load_result uwb_lna zbb]
    set f [dict get $z figures]
    set nums 1
    foreach k {pdc_fbb_mw s21_fbb_db nf_fbb_db pdc_zbb_mw s21_zbb_db nf_zbb_db vg1_zbb_v pdc_ratio zbb_met} {
        if {![dict exists $f $k] || ![string is double -strict [dict get $f $k]]} { set nums 0; puts "figure $k missing or not a number" }
    }
    set ds [expr {[dict get $f s21_zbb_db] - [dict get $f s21_fbb_db]}]
    set dn [expr {[dict get $f nf_zbb_db] - [dict get $f nf_fbb_db]}]
    # equal S21: within the tolerance both ways; NF: not worse than FBB by more than the tolerance
    set cond [expr {[dict get $f zbb_met] == 1 && abs($ds) <= $::ztol && $dn <= $::ztol}]
    set power [expr {[dict get $f pdc_fbb_mw] > 0 && [dict get $f pdc_zbb_mw] > 0 \
        && abs([dict get $f pdc_ratio] - [dict get $f pdc_zbb_mw]/[dict get $f pdc_fbb_mw]) < 1e-3}]
    list $rc [string match "*comparison only*" $out] [dict get $z short] $nums $cond $power \
        [expr {[llength [lindex [plot::csv [file join [dict get $z run] zbb.csv]] 1]] > 0}]
} -result {0 1 1 1 1 1 1}

test zbb-datasheet-section {the datasheet section prints our stored figures and writes the sweep CSV and plot} -body {
    need uwb_lna zbb run zbb uwb_lna -short 1
    set d [tmpdir zbb-ds]
    set md [datasheet::zbb uwb_lna $d]
    set f [dict get [util::load_result uwb_lna zbb] figures]
    list [string match "*| FBB | * | [util::fmt [dict get $f pdc_fbb_mw]] |*" $md] \
        [string match "*| ZBB | * | [util::fmt [dict get $f pdc_zbb_mw]] |*" $md] \
        [expr {[regexp -all {<polyline} [util::slurp $d/zbb.svg]] > 0}] [llength [lindex [plot::csv $d/zbb.csv] 1]]
} -match glob -result {1 1 1 [1-9]*}

test zbb-datasheet-missing {no stored run: the section says missing, never a number} -body {
    set ::env(AGBENCH_BUILD) [tmpdir zbb-nobuild]
    set md [datasheet::zbb uwb_lna [tmpdir zbb-ds2]]
    unset ::env(AGBENCH_BUILD)
    list [string match "*missing (no run of `agbench run zbb uwb_lna`)*" $md] [regexp {\| ZBB \|} $md]
} -result {1 0}

cleanupTests
