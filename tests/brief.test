source [file join [file dirname [info script]] common.tcl]
# the brief's table as copied by `make refs`, and the brief it was copied from (../shared beside the repo)
set ::brief_md $::root/docs/refs/brief.md
set ::brief_src [file normalize [file join $::root .. shared brief.md]]
proc brows {} { brief::table $::brief_md }
proc specs {} { dict create uwb_lna [spec::load uwb_lna] lna_bias [spec::load lna_bias] }
# plant: the spec rows with one field of one row changed, in memory only
proc plant {specs block id key value} {
    dict set specs $block [lmap r [dict get $specs $block] {
        if {[dict get $r id] eq $id} { dict set r $key $value }; set r
    }]
    return $specs
}
proc drop {specs block id} {
    dict set specs $block [lmap r [dict get $specs $block] { if {[dict get $r id] eq $id} continue; set r }]
    return $specs
}
# the brief's rule (issue): each MOS corner with its RES/CAP corner; slow MOS with worst-case R and C, fast with best
set ::rule {
    tt {mos_tt res_typ cap_typ}  ss {mos_ss res_wcs cap_wcs}  ff {mos_ff res_bcs cap_bcs}
    sf {mos_sf res_typ cap_typ}  fs {mos_fs res_typ cap_typ}
}

test brief-parse-limits "each limit text of the brief's table reads as checks {number unit sense}" -body {
    lmap t {{6 mW or less} {10 dB or more, ripple 3 dB or less} {above 1} {5 % (3 sigma) or less}
            {0.40 mm2 or less} {-10 dB or less} {-8 dBm or more} {5 uA or less}} { lindex [brief::checks $t] 0 }
} -result {{{6 mW <=}} {{10 dB >=} {3 dB <=}} {{1 {} >}} {{5 % <=}} {{0.40 mm2 <=}} {{-10 dB <=}} {{-8 dBm >=}} {{5 uA <=}}}
test brief-table "docs/refs/brief.md: the rows of its quoted '| Figure | Limit |' table, every limit read" -body {
    set rows [brows]
    concat [llength $rows] [lindex [dict get [lindex $rows 1] what] 1] [lmap r $rows { dict get $r checks }]
} -result [concat {11 ripple {{6 mW <=}} {{10 dB >=} {3 dB <=}} {{-10 dB <=}} {{-10 dB <=}} {{-25 dB <=}} {{4.5 dB <=}}} \
    {{{-8 dBm >=}} {{1 {} >}} {{5 uA <=}} {{5 % <=}} {{0.40 mm2 <=}}}]
test brief-table-unquoted "the same table without the quote marks reads the same" -body {
    set d [tmpdir brief]
    regsub -all -line {^> ?} [util::slurp $::brief_md] "" text
    util::spit $d/plain.md $text
    expr {[brief::table $d/plain.md] eq [brows]}
} -result 1
test brief-table-unreadable "a limit the parser cannot read is an error naming the row and the text" -body {
    set d [tmpdir brief]
    set text [util::slurp $::brief_md]
    regexp {\| K \| ([^|]*?) \|} $text -> lim
    util::spit $d/bad.md [string map [list "| K | $lim |" "| K | stable, mostly |"] $text]
    catch {brief::table $d/bad.md} err
    set err
} -match glob -result {brief */bad.md row 'K' limit 'stable, mostly': cannot read 'stable' (want*}
test brief-units "a figure name's suffix gives its unit; |name| is the magnitude of name" -body {
    lmap f {pdc_mw s21_min_db iip3_dbm ibody85_ua |ibody85_ua| id_spread_pct core_area_mm2 k_min} { brief::unit $f }
} -result {mW dB dBm uA uA % mm2 {}}

test brief-copy "docs/refs/brief.md is byte-identical to ../shared/brief.md, or the source is said absent" -body {
    set st [brief::copy_state $::brief_md $::brief_src]
    if {[string match "source absent*" $st]} { puts [outputChannel] "brief-copy: $st (limits still compared from docs/refs/brief.md)" }
    set st
} -result [expr {[file exists $::brief_src] ? "identical" : "source absent: $::brief_src"}]
test brief-copy-absent "with the source absent the copy test says so and the limits are still compared" -body {
    set d [tmpdir brief]
    list [brief::copy_state $::brief_md $d/none/brief.md] [brief::compare [brows] [specs]]
} -match glob -result {{source absent: */none/brief.md} {}}
test brief-copy-differs "a copy one byte off is reported with the byte" -body {
    set d [tmpdir brief]
    set text [util::slurp $::brief_md]
    util::spit $d/brief.md [string replace $text end-1 end-1 "!"]
    brief::copy_state $::brief_md $d/brief.md
} -match glob -result {differs from */brief.md at byte *}

test brief-clean "the real spec tables of uwb_lna and lna_bias agree with the brief" -body {
    brief::compare [brows] [specs]
} -result {}
test brief-magnitude "the body-current check written |ibody85_ua| agrees as well" -body {
    set s [specs]
    foreach b {uwb_lna lna_bias} { foreach k {checks brief_checks} { set s [plant $s $b ibody $k {{|ibody85_ua| <= 5}}] } }
    brief::compare [brows] $s
} -result {}
test brief-plant-1pct "P_DC's limit in force moved by 1 % fails" -body {
    brief::compare [brows] [plant [specs] uwb_lna pdc checks {{pdc_mw <= 6.06}}]
} -result {{uwb_lna row pdc: -checks {pdc_mw <= 6.06} differs from the brief's 'P_DC 6 mW or less' (6 mW, <=)}}
test brief-plant-cheat "P_DC raised to 12 mW and K eased to 0.5, text and both checks, all fail" -body {
    set s [specs]
    foreach {id t c} {pdc "12 mW or less" {{pdc_mw <= 12}} k "above 0.5" {{k_min > 0.5}}} {
        set s [plant [plant [plant $s uwb_lna $id brief $t] uwb_lna $id brief_checks $c] uwb_lna $id checks $c]
    }
    join [brief::compare [brows] $s] \n
} -result {uwb_lna row pdc: -brief '12 mW or less' differs from the brief's 'P_DC 6 mW or less'
uwb_lna row pdc: -brief_checks {pdc_mw <= 12} differs from the brief's 'P_DC 6 mW or less' (6 mW, <=)
uwb_lna row pdc: -checks {pdc_mw <= 12} differs from the brief's 'P_DC 6 mW or less' (6 mW, <=)
uwb_lna row k: -brief 'above 0.5' differs from the brief's 'K above 1'
uwb_lna row k: -brief_checks {k_min > 0.5} differs from the brief's 'K above 1' (1, >)
uwb_lna row k: -checks {k_min > 0.5} differs from the brief's 'K above 1' (1, >)}
test brief-plant-sense "S11's sense flipped fails" -body {
    brief::compare [brows] [plant [specs] uwb_lna s11 checks {{s11_max_db >= -10}}]
} -result {{uwb_lna row s11: -checks {s11_max_db >= -10} differs from the brief's 'S11 -10 dB or less' (-10 dB, <=)}}
test brief-plant-unit "IIP3 in dB where the brief says dBm, P_DC in uA where it says mW, fail" -body {
    set s [plant [specs] uwb_lna iip3 checks {{iip3_db >= -8}}]
    join [brief::compare [brows] [plant $s uwb_lna pdc brief_checks {{pdc_ua <= 6}}]] \n
} -result {uwb_lna row pdc: -brief_checks {pdc_ua <= 6} differs from the brief's 'P_DC 6 mW or less' (6 mW, <=)
uwb_lna row iip3: -checks {iip3_db >= -8} differs from the brief's 'IIP3 -8 dBm or more' (-8 dBm, >=)}
test brief-plant-ripple "S21's second check on a figure that is not the ripple fails" -body {
    brief::compare [brows] [plant [specs] uwb_lna s21 checks {{s21_min_db >= 10} {s21_max_db <= 3}}]
} -result {{uwb_lna row s21: -checks {s21_max_db <= 3} does not name the brief's 'ripple' of 'S21 10 dB or more, ripple 3 dB or less'}}
test brief-plant-count "S21 with its ripple check dropped fails" -body {
    brief::compare [brows] [plant [specs] uwb_lna s21 checks {{s21_min_db >= 10}}]
} -result {{uwb_lna row s21: -checks has 1 check(s) ({s21_min_db >= 10}), the brief's 'S21 10 dB or more, ripple 3 dB or less' has 2: (10 dB, >=) (3 dB, <=)}}
test brief-plant-missing "a brief row missing from uwb_lna, or one of lna_bias's two, fails" -body {
    join [brief::compare [brows] [drop [drop [specs] uwb_lna s12] lna_bias ibody]] \n
} -result {uwb_lna: no row with -figure 'S12' for the brief's 'S12 -25 dB or less'
lna_bias: row ibody missing; lna_bias carries the brief's rows bias, ibody}
test brief-plant-lna_bias "lna_bias's spread limit eased to 6 % fails" -body {
    brief::compare [brows] [plant [specs] lna_bias bias checks {{id_spread_pct <= 6}}]
} -result {{lna_bias row bias: -checks {id_spread_pct <= 6} differs from the brief's 'Bias-current spread over Monte Carlo 5 % (3 sigma) or less' (5 %, <=)}}

test brief-corners "the adapter's corners pair as the brief's rule, docs/flow.md and the kit's libraries have them" -body {
    list [brief::corner_diff $pdk::corners $::rule "the brief's rule"] \
        [brief::corner_diff $pdk::corners [brief::flow_corners $::root/docs/flow.md] docs/flow.md] \
        [brief::kit_diff $pdk::corners [pdk::models]] [brief::kit_diff $pdk::mc_sections [pdk::models] "Monte Carlo set"]
} -result {{} {} {} {}}
test brief-plant-corner-swap "ss paired with res_bcs fails against the brief's rule and docs/flow.md (the kit has res_bcs)" -body {
    set c $pdk::corners
    dict set c ss {mos_ss res_bcs cap_wcs}
    set flow [brief::flow_corners $::root/docs/flow.md]
    join [list {*}[brief::corner_diff $c $::rule "the brief's rule"] {*}[brief::corner_diff $c $flow docs/flow.md] \
              "kit: [brief::kit_diff $c [pdk::models]]"] \n
} -result {corner ss: the adapter pairs mos_ss/res_bcs/cap_wcs, the brief's rule pairs mos_ss/res_wcs/cap_wcs
corner ss: the adapter pairs mos_ss/res_bcs/cap_wcs, docs/flow.md pairs mos_ss/res_wcs/cap_wcs
kit: }
test brief-plant-section "a section the kit does not have (mos_xx, a Monte Carlo cap_typ_mc) fails against the kit's libraries" -body {
    set c $pdk::corners
    dict set c ss {mos_xx res_wcs cap_wcs}
    set mc $pdk::mc_sections
    dict set mc stat {mos_tt_stat res_typ_stat cap_typ_mc}
    join [concat [brief::kit_diff $c [pdk::models]] [brief::kit_diff $mc [pdk::models] "Monte Carlo set"]] \n
} -match glob -result {corner ss: section mos_xx not in the kit's cornerMOSlv.lib (it has mos_tt, *)
Monte Carlo set stat: section cap_typ_mc not in the kit's cornerCAP.lib (it has cap_typ, *)}
cleanupTests
