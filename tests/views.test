# views: xschem symbol, Verilog-A model of uwb_lna (fit, OpenVAF, ngspice) against the transistor level, LEF hook
source [file join [file dirname [info script]] common.tcl]
source $::root/lib/views.tcl
# no constraints: a missing xschem or OpenVAF fails these tests (views::* names the missing tool)

test views-symbol-pins {the symbol carries the top subckt's pins in subckt order} -body {
    set d [tmpdir views-sym]
    set out {}
    foreach b {uwb_lna lna_bias} {
        lassign [views::top_pins $b] sub pins
        set f [views::symbol $b $d/$b.sym]
        set t [util::slurp $f]
        lappend out [expr {[views::sym_pins $f] eq $pins}] [regexp {K \{type=subcircuit\nformat="@name @pinlist [^"]+"\ntemplate="name=x1"} $t]
    }
    set out
} -result {1 1 1 1}
test views-symbol-tiny {a design's own .subckt line is read (tests/cases tiny)} -body {
    set env(AGBENCH_DESIGNS) $::root/tests/cases/designs
    set d [tmpdir views-tiny]
    set r [views::sym_pins [views::symbol tiny $d/tiny.sym]]
    unset env(AGBENCH_DESIGNS)
    set r
} -result {VDD GND OUT}
test views-symbol-xschem {xschem loads the symbol and netlists one instance with every pin} -body {
    set d [tmpdir views-xs]
    set f [views::symbol uwb_lna $d/uwb_lna.sym]
    set line [views::xschem_check $f $d/xs]
    lassign [views::top_pins uwb_lna] sub pins
    list [expr {[llength $line] == [llength $pins] + 2}] [expr {[lindex $line end] eq $sub}]
} -result {1 1}
test views-lsq {least squares recovers an exact fit} -body {
    set rows {}; set rhs {}
    foreach x {0 1 2 3 4} { lappend rows [list 1.0 $x [expr {$x*$x}]]; lappend rhs [list [expr {2 - 3*$x + 0.5*$x*$x}]] }
    lmap v [lindex [views::lsq $rows $rhs] 0] {format %.6f $v}
} -result {2.000000 -3.000000 0.500000}
test views-s2y {S -> y -> S round trip} -body {
    set s {{0.3 -0.2} {0.01 0.02} {-2.5 1.1} {0.2 0.4}}
    set back [views::y2s [views::s2y $s]]
    set err 0.0
    foreach a $s b $back { set err [expr {max($err, [views::cabs [views::csub $a $b]])}] }
    expr {$err < 1e-12}
} -result 1
test views-compare-can-fail {a model 1.5 dB off in S21 fails the comparison} -body {
    set f {3.1e9 5e9 10.6e9}
    set tl [list $f [dict create s11 {-12 -20 -13} s21 {11 13 11} s12 {-40 -35 -27} s22 {-13 -17 -19}]]
    set va [list $f [dict create s11 {-12 -20 -13} s21 {12.5 14.5 12.5} s12 {-40 -35 -27} s22 {-13 -17 -19}]]
    set nf [list $f {4.5 3.5 3.0}]
    set c [views::compare $tl $nf $va $nf]
    list [dict get $c ok] [dict get $c s21 ok] [dict get $c s11 ok] [dict get $c nf50 ok]
} -result {0 0 1 1}
test views-compare-s11-relaxed {S11 2 dB off passes only where the transistor level is below -10 dB} -body {
    set f {3.1e9 5e9 10.6e9}
    set base [dict create s21 {11 13 11} s12 {-40 -35 -27} s22 {-13 -17 -19}]
    set nf [list $f {4.5 3.5 3.0}]
    set a [views::compare [list $f [dict merge $base {s11 {-12 -20 -13}}]] $nf [list $f [dict merge $base {s11 {-10.5 -18.5 -11.5}}]] $nf]
    set b [views::compare [list $f [dict merge $base {s11 {-9 -20 -13}}]] $nf [list $f [dict merge $base {s11 {-7.5 -18.5 -11.5}}]] $nf]
    list [dict get $a s11 ok] [dict get $b s11 ok]
} -result {1 0}

# the model: fresh tt/27 transistor-level sp + noise, fit, OpenVAF, va_sp.cir in ngspice, held within tolerance:
# S21 1 dB; S11, S22 1 dB (2 dB where the transistor level is below -10 dB); NF50 1 dB; over 3.1-10.6 GHz
# views_model: the model flow run once per test run (the first of these tests to need it runs it), so each passes alone
proc views_model {} {
    if {![info exists ::views_cmp]} {
        set ::views_dir [tmpdir views-model]
        set ::views_cmp [views::model uwb_lna $::views_dir]
    }
    return $::views_cmp
}
test views-model {the compiled Verilog-A model matches the transistor-level S and NF50 within tolerance} -body {
    set c [views_model]
    puts "views-model:\n[views::table $c]"
    list [dict get $c ok] [dict get $c s21 ok] [dict get $c s11 ok] [dict get $c s22 ok] [dict get $c nf50 ok]
} -result {1 1 1 1 1}
test views-va-nodes {every internal node of the generated model is used (unused nodes crash ngspice, see notes Q7)} -body {
    views_model
    set t [util::slurp $::views_dir/uwb_lna.va]
    set unused {}
    foreach line [regexp -all -inline -line {^\s*electrical\s+[^;]+;} $t] {
        foreach n [split [string trim [regsub {^\s*electrical\s+} [string trimright $line {;}] {}]] {, }] {
            if {$n eq ""} continue
            if {[regexp -all "\\m$n\\M" $t] < 3} { lappend unused $n }
        }
    }
    # the compiled model is a shared object (OSDI), not an empty or stale file
    set fh [open [dict get $::views_cmp osdi] rb]; set magic [read $fh 4]; close $fh
    list [expr {[llength [dict get $::views_cmp fit poles]] == 2*$views::npairs}] $unused [expr {$magic eq "\x7fELF"}]
} -result {1 {} 1}
test views-va-report {views.md states the tolerance and the measured comparison} -body {
    views_model
    set t [util::slurp $::views_dir/views.md]
    # the CSV holds both levels on the in-band grid (3.1-10.6 GHz at 0.1 GHz: 76 rows), each S21 pair within 1 dB
    lassign [plot::csv $::views_dir/views_compare.csv] names rows
    set worst [tcl::mathfunc::max {*}[lmap r $rows { expr {abs([lindex $r 3] - [lindex $r 4])} }]]
    list [regexp {S21 within 1.0 dB} $t] [regexp {\| s21 +\| [0-9.]+ } $t] [regexp {\| nf50 +\| [0-9.]+ } $t] \
        [lrange $names 3 4] [llength $rows] [expr {$worst <= 1.0}]
} -result {1 1 1 {s21_tl_db s21_va_db} 76 1}
test views-lef-hook {without a layout the LEF hook says so plainly} -body {
    set d [tmpdir views-lef]
    set env(AGBENCH_BUILD) $d
    set r [views::lef uwb_lna]
    unset env(AGBENCH_BUILD)
    string match "LEF: not yet available (no layout in *" $r
} -result 1
cleanupTests
