# views: hand-over views of a block -- xschem symbol, Verilog-A gain/match/noise model (OpenVAF), LEF hook.
#   agbench views <block>  -> designs/<block>/<block>.sym ; for a block with sp and noise benches also
#   designs/<block>/<block>.va (fitted to a fresh tt/27 run), build/views/<block>/<block>.osdi, and the
#   model-against-transistor comparison (exit 1 when out of tolerance).
namespace eval views {
    variable z0 50.0
    variable k_boltz 1.380649e-23
    variable t0 290.0
    # tolerances of the model against the transistor level over the band (dB)
    variable tol {s21 1.0 s11 1.0 s22 1.0 s11_low 2.0 s22_low 2.0 low_below -10.0 nf50 1.0}
    variable band {3.1e9 10.6e9}
    # number of complex pole pairs shared by the four admittances
    variable npairs 5
}

# ---------------------------------------------------------------- symbol
# top_pins: {subckt-name pins} of the block's top subckt, read from designs/<block>/*.spice.
# The top name comes from design.tcl; while the top wrapper has not landed, <top>_core stands in (said so).
proc views::top_pins {block} {
    set design [util::design $block]
    set top [dict get $design top]
    set found {}
    foreach want [list $top ${top}_core] {
        foreach f [lsort [glob -nocomplain [file join [dict get $design dir] *.spice]]] {
            # join continuation lines, then look for the .subckt line
            set text [regsub -all {\n\+} [util::slurp $f] { }]
            foreach line [split $text \n] {
                if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest] && $name eq $want} {
                    set pins {}
                    foreach w $rest { if {[string first = $w] >= 0} break; lappend pins $w }
                    set found [list $name $pins $f]
                    break
                }
            }
            if {$found ne ""} break
        }
        if {$found ne ""} break
    }
    if {$found eq ""} { util::fail "design '$block': no '.subckt $top' in [dict get $design dir]/*.spice (top from design.tcl)" }
    return $found
}

# pin_dir: direction of a pin from its name (inputs left, outputs right, supplies and bias on top/bottom)
proc views::pin_dir {pin} {
    set p [string toupper $pin]
    if {[regexp {^(IN|INP|INN|RFIN|VIN.*)$} $p]} { return in }
    if {[regexp {^(OUT|OUTP|OUTN|RFOUT|VOUT.*)$} $p]} { return out }
    return inout
}

# symbol: writes designs/<block>/<block>.sym (or outfile); returns the file name
proc views::symbol {block {outfile {}}} {
    lassign [top_pins $block] sub pins
    if {$outfile eq ""} { set outfile [file join [util::design_dir $block] $block.sym] }
    set left {}; set right {}
    foreach p $pins {
        switch [pin_dir $p] { in { lappend left $p } out { lappend right $p } default {
            # supplies and ground on the left under the inputs, bias/sense pins on the right under the outputs
            if {[regexp -nocase {^(VDD|VCC|VSS|GND|AVDD|AVSS)$} $p]} { lappend left $p } else { lappend right $p }
        } }
    }
    set n [expr {max([llength $left], [llength $right])}]
    # 20-unit pin pitch (xschem grid 10), box 160 wide
    set h [expr {20*$n + 20}]
    set y0 [expr {-$h/2}]
    set fmt [expr {$sub eq [file tail [file rootname $outfile]] ? "@name @pinlist @symname" : "@name @pinlist $sub"}]
    set s "v {xschem version=3.4.7 file_version=1.2}\n"
    append s "G {}\nK {type=subcircuit\nformat=\"$fmt\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
    append s "L 4 -80 $y0 80 $y0 {}\nL 4 -80 [expr {-$y0}] 80 [expr {-$y0}] {}\n"
    append s "L 4 -80 $y0 -80 [expr {-$y0}] {}\nL 4 80 $y0 80 [expr {-$y0}] {}\n"
    # pins are written in subckt order: xschem's @pinlist follows the order of the B 5 boxes in the file
    set place [dict create]
    set i 0
    foreach p $left { dict set place $p [list -1 [expr {$y0 + 20 + 20*$i}]]; incr i }
    set i 0
    foreach p $right { dict set place $p [list 1 [expr {$y0 + 20 + 20*$i}]]; incr i }
    foreach p $pins {
        lassign [dict get $place $p] side y
        set xp [expr {100*$side}]; set xb [expr {80*$side}]
        append s "L 7 [expr {min($xp,$xb)}] $y [expr {max($xp,$xb)}] $y {}\n"
        append s [format "B 5 %g %g %g %g {name=%s dir=%s}\n" [expr {$xp-2.5}] [expr {$y-2.5}] [expr {$xp+2.5}] [expr {$y+2.5}] $p [pin_dir $p]]
        append s "T {$p} [expr {75*$side}] [expr {$y-6}] 0 [expr {$side > 0}] 0.2 0.2 {}\n"
    }
    append s "T {@symname} -75 [expr {$y0-20}] 0 0 0.25 0.25 {}\nT {@name} 75 [expr {$y0-20}] 0 1 0.2 0.2 {}\n"
    util::spit $outfile $s
    return $outfile
}

# sym_pins: the pin names of an xschem .sym in file order (used by the test and the xschem check)
proc views::sym_pins {file} {
    set pins {}
    foreach line [split [util::slurp $file] \n] {
        if {[regexp {^B 5 \S+ \S+ \S+ \S+ \{.*name=(\S+).*\}} $line -> p]} { lappend pins $p }
    }
    return $pins
}

# xschem_check: netlist a one-instance schematic of the symbol with xschem in batch; returns the instance line
proc views::xschem_check {symfile dir} {
    set xs [util::need_tool xschem]
    file mkdir $dir
    set sym [file normalize $symfile]
    # unconnected pins get xschem's own net names; the check is that the instance line carries every pin
    set s "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append s "C {$sym} 0 0 0 0 {name=x1}\n"
    set sch [file join $dir views_check.sch]
    util::spit $sch $s
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    set here [pwd]; cd $dir
    catch {exec $xs -q -x -n -s --rcfile $rc -o $dir $sch </dev/null 2>@1} log
    cd $here
    set net [file join $dir views_check.spice]
    if {![file exists $net]} { util::fail "xschem did not netlist $sch: $log" 1 }
    foreach line [split [util::slurp $net] \n] { if {[string match -nocase x1* $line]} { return $line } }
    util::fail "xschem netlist $net has no x1 instance" 1
}

# ---------------------------------------------------------------- small complex and linear algebra
# complex numbers are {re im} pairs
proc views::cadd {a b} { list [expr {[lindex $a 0]+[lindex $b 0]}] [expr {[lindex $a 1]+[lindex $b 1]}] }
proc views::csub {a b} { list [expr {[lindex $a 0]-[lindex $b 0]}] [expr {[lindex $a 1]-[lindex $b 1]}] }
proc views::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc views::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc views::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc views::db {a} { expr {20.0*log10(max([cabs $a], 1e-12))} }
# 2x2 complex matrices as {m11 m12 m21 m22}
proc views::m2inv {m} {
    lassign $m a b c d
    set det [csub [cmul $a $d] [cmul $b $c]]
    list [cdiv $d $det] [cdiv [csub {0 0} $b] $det] [cdiv [csub {0 0} $c] $det] [cdiv $a $det]
}
proc views::m2mul {m n} {
    lassign $m a b c d; lassign $n e f g h
    list [cadd [cmul $a $e] [cmul $b $g]] [cadd [cmul $a $f] [cmul $b $h]] \
         [cadd [cmul $c $e] [cmul $d $g]] [cadd [cmul $c $f] [cmul $d $h]]
}
# normalised admittance y = Z0*Y = (I-S)(I+S)^-1 and back S = (I-y)(I+y)^-1 (same form)
proc views::s2y {s} {
    lassign $s a b c d
    set one {1 0}
    m2mul [list [csub $one $a] [csub {0 0} $b] [csub {0 0} $c] [csub $one $d]] \
          [m2inv [list [cadd $one $a] $b $c [cadd $one $d]]]
}
proc views::y2s {y} { s2y $y }

# lsq: least squares for several right-hand sides sharing one matrix: rows {a1..an}, rhs lists (one per row);
# normal equations with a tiny ridge, Gaussian elimination with partial pivoting; returns one solution per rhs
proc views::lsq {rows rhs} {
    set n [llength [lindex $rows 0]]
    set m [llength [lindex $rhs 0]]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} { set A($i,$j) 0.0 }
        for {set k 0} {$k < $m} {incr k} { set B($i,$k) 0.0 }
    }
    foreach r $rows b $rhs {
        for {set i 0} {$i < $n} {incr i} {
            set ri [lindex $r $i]
            if {$ri == 0.0} continue
            for {set j $i} {$j < $n} {incr j} { set A($i,$j) [expr {$A($i,$j) + $ri*[lindex $r $j]}] }
            for {set k 0} {$k < $m} {incr k} { set B($i,$k) [expr {$B($i,$k) + $ri*[lindex $b $k]}] }
        }
    }
    set tr 0.0
    for {set i 0} {$i < $n} {incr i} { set tr [expr {$tr + $A($i,$i)}] }
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $i} {incr j} { set A($i,$j) $A($j,$i) }
        set A($i,$i) [expr {$A($i,$i) + 1e-10*$tr/$n}]
    }
    for {set c 0} {$c < $n} {incr c} {
        set p $c
        for {set i [expr {$c+1}]} {$i < $n} {incr i} { if {abs($A($i,$c)) > abs($A($p,$c))} { set p $i } }
        if {$p != $c} {
            for {set j 0} {$j < $n} {incr j} { set t $A($c,$j); set A($c,$j) $A($p,$j); set A($p,$j) $t }
            for {set k 0} {$k < $m} {incr k} { set t $B($c,$k); set B($c,$k) $B($p,$k); set B($p,$k) $t }
        }
        for {set i [expr {$c+1}]} {$i < $n} {incr i} {
            set f [expr {$A($i,$c)/$A($c,$c)}]
            if {$f == 0.0} continue
            for {set j $c} {$j < $n} {incr j} { set A($i,$j) [expr {$A($i,$j) - $f*$A($c,$j)}] }
            for {set k 0} {$k < $m} {incr k} { set B($i,$k) [expr {$B($i,$k) - $f*$B($c,$k)}] }
        }
    }
    set out {}
    for {set k 0} {$k < $m} {incr k} {
        for {set i [expr {$n-1}]} {$i >= 0} {incr i -1} {
            set v $B($i,$k)
            for {set j [expr {$i+1}]} {$j < $n} {incr j} { set v [expr {$v - $A($i,$j)*$x($j)}] }
            set x($i) [expr {$v/$A($i,$i)}]
        }
        set sol {}
        for {set i 0} {$i < $n} {incr i} { lappend sol $x($i) }
        lappend out $sol
    }
    return $out
}

# ---------------------------------------------------------------- transistor-level data
# read_s2p_data: complex S from a sp run folder. The column names come from the deck's own lines
# (`let s21r = real(S_2_1)` ... and `wrdata <file>.s2p.dat <names>`), never from a fixed order.
# Returns a list of {f {s11 s12 s21 s22}} with complex entries.
proc views::read_sp_complex {run {deck sp.cir}} {
    set text [util::slurp [file join $run $deck]]
    set map [dict create]
    foreach {- name part i j} [regexp -all -inline -line -nocase {^\s*let\s+(\w+)\s*=\s*(real|imag)\(\s*S_(\d)_(\d)\s*\)} $text] {
        dict set map $name [list [string tolower $part] $i$j]
    }
    if {![regexp -line -nocase {^\s*wrdata\s+(\S+\.s2p\.dat)\s+(.*)$} $text -> file names]} {
        util::fail "$run/$deck writes no '<name>.s2p.dat' (complex S needed for the model fit)" 1
    }
    set col [dict create]
    set k 0
    foreach n $names {
        # wrdata with wr_singlescale: frequency first, then one column per vector
        incr k
        if {[dict exists $map $n]} { dict set col [dict get $map $n] $k }
    }
    foreach ij {11 12 21 22} { foreach part {real imag} {
        if {![dict exists $col [list $part $ij]]} { util::fail "$run/$deck: no $part(S_[string index $ij 0]_[string index $ij 1]) column in the s2p data" 1 }
    } }
    set data {}
    foreach line [split [string trim [util::slurp [file join $run $file]]] \n] {
        set v [regexp -all -inline {\S+} $line]
        if {![string is double -strict [lindex $v 0]]} continue
        set s {}
        foreach ij {11 12 21 22} {
            lappend s [list [lindex $v [dict get $col [list real $ij]]] [lindex $v [dict get $col [list imag $ij]]]]
        }
        lappend data [list [lindex $v 0] $s]
    }
    if {[llength $data] < 10} { util::fail "$run/$file holds [llength $data] frequency points; too few for a fit" 1 }
    return $data
}

# curves: columns of a wrdata csv as a dict name -> list (frequency under 'frequency')
proc views::curves {file} {
    set t [plot::csv $file]
    set out [dict create]
    foreach n [lindex $t 0] { dict set out $n [plot::column $t $n] }
    return $out
}

# interp: linear interpolation of ys(xs) at x
proc views::interp {xs ys x} {
    set n [llength $xs]
    if {$x <= [lindex $xs 0]} { return [lindex $ys 0] }
    for {set i 1} {$i < $n} {incr i} {
        set x1 [lindex $xs $i]
        if {$x <= $x1} {
            set x0 [lindex $xs [expr {$i-1}]]; set y0 [lindex $ys [expr {$i-1}]]; set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1-$y0)*($x-$x0)/($x1-$x0)}]
        }
    }
    return [lindex $ys end]
}

# ---------------------------------------------------------------- admittance fit
# The model: normalised admittances y_ij(s) = d + e*s' + sum_p [a_p U_p(s') + b_p W_p(s')], s' = s/(2 pi fref),
# with U = (s'+sig)/((s'+sig)^2+om^2), W = -om/((s'+sig)^2+om^2): one complex pole pair per p, shared by the
# four y_ij (a common-pole rational fit). For given poles the coefficients are linear least squares; the
# poles are found by a coordinate search on the S-parameter error in dB.
proc views::basis {f poles fref} {
    set x [expr {$f/$fref}]
    set b [list {1.0 0.0} [list 0.0 $x]]
    foreach {sig om} $poles {
        set den [cadd [cmul [list $sig $x] [list $sig $x]] [list [expr {$om*$om}] 0.0]]
        lappend b [cdiv [list $sig $x] $den] [cdiv [list [expr {-$om}] 0.0] $den]
    }
    return $b
}
# weight of a frequency point: the band counts, the skirts only keep the model sane
proc views::weight {f} {
    variable band
    lassign $band lo hi
    expr {($f >= $lo*0.97 && $f <= $hi*1.03) ? 1.0 : 0.15}
}
# fit_coef: coefficients of y11 y12 y21 y22 for given poles
proc views::fit_coef {data poles fref} {
    set rows {}; set rhs {}
    foreach pt $data {
        lassign $pt f s
        set w [weight $f]
        set y [s2y $s]
        set b [basis $f $poles $fref]
        lappend rows [lmap c $b {expr {$w*[lindex $c 0]}}] [lmap c $b {expr {$w*[lindex $c 1]}}]
        lappend rhs [lmap c $y {expr {$w*[lindex $c 0]}}] [lmap c $y {expr {$w*[lindex $c 1]}}]
    }
    return [lsq $rows $rhs]
}
# model_s: S of the fitted model at f
proc views::model_y {f poles fref coef} {
    set b [basis $f $poles $fref]
    set y {}
    foreach c $coef {
        set re 0.0; set im 0.0
        foreach k $c bb $b { set re [expr {$re + $k*[lindex $bb 0]}]; set im [expr {$im + $k*[lindex $bb 1]}] }
        lappend y [list $re $im]
    }
    return $y
}
proc views::model_s {f poles fref coef} { y2s [model_y $f $poles $fref $coef] }
# s_error: weighted sum of squared dB errors (S21 S11 S22 full weight, S12 light) and the worst band error
proc views::s_error {data poles fref coef} {
    set sum 0.0; set worst 0.0
    foreach pt $data {
        lassign $pt f s
        set w [weight $f]
        set m [y2s [model_y $f $poles $fref $coef]]
        foreach k {0 1 2 3} wk {1.0 0.3 1.0 1.0} {
            set e [expr {[db [lindex $m $k]] - [db [lindex $s $k]]}]
            set sum [expr {$sum + $w*$wk*$e*$e}]
            if {$w == 1.0 && $k != 1} { set worst [expr {max($worst, abs($e))}] }
        }
    }
    return [list $sum $worst]
}

# fit_s: poles by coordinate search in log(sig), log(om); returns dict fref poles coef err worst
proc views::fit_s {data {log {}}} {
    variable npairs
    set fref 10e9
    set oms {0.25 0.55 1.0 1.6 2.2 3.0}
    set poles {}
    for {set p 0} {$p < $npairs} {incr p} { set om [lindex $oms $p]; lappend poles [expr {0.5*$om}] $om }
    set cost [list apply {{data poles fref} {
        set coef [views::fit_coef $data $poles $fref]
        lindex [views::s_error $data $poles $fref $coef] 0
    }}]
    set best [{*}$cost $data $poles $fref]
    set step 0.4
    set evals 0
    while {$step > 0.01 && $evals < 1500} {
        set better 0
        for {set i 0} {$i < [llength $poles]} {incr i} {
            foreach dir {1 -1} {
                set trial $poles
                lset trial $i [expr {[lindex $poles $i]*exp($dir*$step)}]
                set c [{*}$cost $data $trial $fref]
                incr evals
                if {$c < $best} { set best $c; set poles $trial; set better 1; break }
            }
        }
        if {!$better} { set step [expr {$step/2.0}] }
        if {$log ne ""} { {*}$log [format "fit: cost %.4g step %.3g evals %d" $best $step $evals] }
    }
    set coef [fit_coef $data $poles $fref]
    lassign [s_error $data $poles $fref $coef] err worst
    return [dict create fref $fref poles $poles coef $coef err $err worst $worst evals $evals]
}

# ---------------------------------------------------------------- noise fit
# A shunt noise current at the model's input port adds in*Rs to the source voltage, whatever the two-port
# behind it, so F = 1 + Sin*Rs/(4 k T0). The transistor-level NF50 curve is met with
# Sin(f) = sin_w + sin_s/(1+(f/fz)^2): a white part and a white source shaped by one internal RC pole.
proc views::fit_noise {freqs nfdb} {
    variable z0; variable k_boltz; variable t0
    set target [lmap nf $nfdb {expr {(pow(10.0,$nf/10.0)-1.0)*4.0*$k_boltz*$t0/$z0}}]
    set best {}
    for {set i 0} {$i <= 80} {incr i} {
        set fz [expr {0.2e9*pow(10.0, $i/40.0)}]
        # relative least squares on {sin_w sin_s}, negative parts dropped (a noise power is never negative)
        set rows {}; set rhs {}
        foreach f $freqs t $target {
            lappend rows [list [expr {1.0/$t}] [expr {1.0/(1.0+pow($f/$fz,2))/$t}]]
            lappend rhs {1.0}
        }
        lassign [lindex [lsq $rows $rhs] 0] a b
        if {$a < 0} { set a 0.0; set b [_nonneg_one $freqs $target [list apply {{f fz} {expr {1.0/(1.0+pow($f/$fz,2))}}}] $fz] }
        if {$b < 0} { set b 0.0; set a [_nonneg_one $freqs $target [list apply {{f fz} {expr {1.0}}}] $fz] }
        set worst 0.0
        foreach f $freqs nf $nfdb {
            set s [expr {$a + $b/(1.0+pow($f/$fz,2))}]
            set m [expr {10*log10(1.0 + $s*$z0/(4.0*$k_boltz*$t0))}]
            set worst [expr {max($worst, abs($m-$nf))}]
        }
        if {$best eq "" || $worst < [dict get $best worst]} { set best [dict create sin_w $a sin_s $b fz $fz worst $worst] }
    }
    return $best
}
proc views::_nonneg_one {freqs target shape fz} {
    set num 0.0; set den 0.0
    foreach f $freqs t $target { set g [expr {[{*}$shape $f $fz]/$t}]; set num [expr {$num + $g}]; set den [expr {$den + $g*$g}] }
    expr {max(0.0, $num/$den)}
}

# ---------------------------------------------------------------- Verilog-A writer
# write_va: the fitted model as a Verilog-A module <block>_va(in, out, gnd) with every figure a parameter
proc views::write_va {file module fit noise source} {
    variable z0
    set np [expr {[llength [dict get $fit poles]]/2}]
    set names {y11 y12 y21 y22}
    set v "// $module -- linear two-port gain/match/noise model, generated by agbench views (do not edit)\n"
    append v "// fitted to: $source\n"
    append v "// y_ij = Z0*Y_ij = d + e*s' + sum_p (a_p*U_p + b_p*W_p), s' = s/(2*pi*fref),\n"
    append v "// U_p = (s'+sig_p)/((s'+sig_p)^2+om_p^2), W_p = -om_p/((s'+sig_p)^2+om_p^2): states on internal nodes.\n"
    append v "// Noise: shunt current at the input, white part plus a white source shaped by one RC pole (fz).\n"
    append v "`include \"disciplines.vams\"\n`include \"constants.vams\"\n\n"
    append v "module ${module}(in, out, gnd);\n  inout in, out, gnd;\n  electrical in, out, gnd;\n"
    append v "  // state nodes u/w of pole pair p driven by V(in) (_1) and by V(out) (_2); every one is used below\n"
    set nodes {}
    for {set p 1} {$p <= $np} {incr p} { lappend nodes u${p}_1 w${p}_1 u${p}_2 w${p}_2 }
    append v "  electrical [join $nodes {, }];\n  electrical nz;   // noise shaping node\n\n"
    append v "  parameter real z0 = [format %.10g $z0] from (0:inf);      // ohm, port reference\n"
    append v "  parameter real fref = [format %.10g [dict get $fit fref]] from (0:inf);   // Hz, frequency unit of the fit\n"
    set k 0
    foreach {sig om} [dict get $fit poles] {
        incr k
        append v "  parameter real sig$k = [format %.10g $sig] from (0:inf);   // pole pair $k: damping / fref\n"
        append v "  parameter real om$k = [format %.10g $om] from (0:inf);    // pole pair $k: [format %.3g [expr {$om*[dict get $fit fref]/1e9}]] GHz\n"
    }
    foreach n $names c [dict get $fit coef] {
        set terms [list d e]
        for {set p 1} {$p <= $np} {incr p} { lappend terms a$p b$p }
        set line "  parameter real"
        set parts {}
        foreach t $terms x $c { lappend parts "${n}_$t = [format %.10g $x]" }
        append v "$line [join $parts {, }];\n"
    }
    append v "  parameter real sin_w = [format %.6g [dict get $noise sin_w]] from \[0:inf);   // A^2/Hz, white input noise current\n"
    append v "  parameter real sin_s = [format %.6g [dict get $noise sin_s]] from \[0:inf);   // A^2/Hz, shaped part at low f\n"
    append v "  parameter real fz = [format %.6g [dict get $noise fz]] from (0:inf);        // Hz, corner of the shaped part\n\n"
    append v "  real wr, v1, v2;\n  real cs, gz;\n\n  analog begin\n"
    append v "    wr = 2*`M_PI*fref;\n    cs = 1e-12;      // state capacitance; the state conductances scale with it\n    gz = 1e-3;\n"
    append v "    v1 = V(in, gnd);\n    v2 = V(out, gnd);\n"
    for {set p 1} {$p <= $np} {incr p} {
        foreach port {1 2} {
            append v "    I(u${p}_$port, gnd) <+ cs*ddt(V(u${p}_$port, gnd)) + cs*wr*(sig$p*V(u${p}_$port, gnd) - om$p*V(w${p}_$port, gnd) - v$port);\n"
            append v "    I(w${p}_$port, gnd) <+ cs*ddt(V(w${p}_$port, gnd)) + cs*wr*(sig$p*V(w${p}_$port, gnd) + om$p*V(u${p}_$port, gnd));\n"
        }
    }
    foreach port {in out} row {1 2} {
        set sum {}
        foreach col {1 2} {
            set n y$row$col
            lappend sum "${n}_d*v$col + ${n}_e/wr*ddt(v$col)"
            for {set p 1} {$p <= $np} {incr p} { lappend sum "${n}_a$p*V(u${p}_$col, gnd) + ${n}_b$p*V(w${p}_$col, gnd)" }
        }
        append v "    I($port, gnd) <+ ([join $sum "\n        + "]) / z0;\n"
    }
    append v "    // noise: I(in) gets white_noise(sin_w) and gz*V(nz) = i_s/(1 + j f/fz)\n"
    append v "    I(in, gnd) <+ white_noise(sin_w, \"in_white\");\n"
    append v "    I(nz, gnd) <+ gz*V(nz, gnd) + gz/(2*`M_PI*fz)*ddt(V(nz, gnd)) + white_noise(sin_s, \"in_shaped\");\n"
    append v "    I(in, gnd) <+ gz*V(nz, gnd);\n  end\nendmodule\n"
    util::spit $file $v
    return $file
}

# compile: OpenVAF -> .osdi
proc views::compile {va osdi} {
    set ov [util::need_tool openvaf]
    file mkdir [file dirname $osdi]
    if {[catch {exec $ov $va -o $osdi 2>@1} log]} { util::fail "openvaf failed on $va:\n$log" 3 }
    if {![file exists $osdi]} { util::fail "openvaf wrote no $osdi:\n$log" 3 }
    return $osdi
}

# ---------------------------------------------------------------- comparison
# dbcurves: {freqs dict ij -> dB list} of a wrdata csv whose vectors the deck defines as `let x = db(S_i_j)`
proc views::dbcurves {run deck csv} {
    set text [util::slurp [file join $run $deck]]
    set c [curves [file join $run $csv]]
    set out [dict create]
    foreach {- name i j} [regexp -all -inline -line -nocase {^\s*let\s+(\w+)\s*=\s*db\(\s*S_(\d)_(\d)\s*\)} $text] {
        if {[dict exists $c $name]} { dict set out s$i$j [dict get $c $name] }
    }
    foreach ij {s11 s21 s12 s22} { if {![dict exists $out $ij]} { util::fail "$run/$csv has no column the deck defines as db(S_[string index $ij 1]_[string index $ij 2])" 1 } }
    return [list [dict get $c frequency] $out]
}
# nfcurve: {freqs nf} from the noise csv; the column is the one vector the deck's `wrdata <csv> <vec>` names
proc views::nfcurve {run deck csv} {
    set text [util::slurp [file join $run $deck]]
    if {![regexp -line -nocase "^\\s*wrdata\\s+[string map {. \\.} $csv]\\s+(\\S+)" $text -> vec]} { util::fail "$run/$deck writes no $csv" 1 }
    set c [curves [file join $run $csv]]
    if {![dict exists $c $vec]} { util::fail "$run/$csv has no column '$vec'" 1 }
    return [list [dict get $c frequency] [dict get $c $vec]]
}

# compare: model curves against transistor-level curves at the transistor-level points inside the band.
# Returns dict: per figure {max_err at_GHz limit ok}, rows (for the csv), ok
proc views::compare {tl_sp tl_noise va_sp va_noise} {
    variable tol; variable band
    lassign $band lo hi
    lassign $tl_sp ft st; lassign $va_sp fv sv
    lassign $tl_noise fnt nft; lassign $va_noise fnv nfv
    set res [dict create]
    set allok 1
    set rows {}
    foreach key {s21 s11 s22 s12} {
        set worst 0.0; set at 0; set worst_excess -1e9; set lim_at 0
        foreach f $ft t [dict get $st $key] {
            if {$f < $lo*0.9999 || $f > $hi*1.0001} continue
            set m [interp $fv [dict get $sv $key] $f]
            set e [expr {abs($m - $t)}]
            # S11/S22: 2 dB where the transistor level is below -10 dB, 1 dB elsewhere; S12 is reported only
            set lim [dict get $tol [expr {$key eq "s12" ? "s21" : $key}]]
            if {$key in {s11 s22} && $t < [dict get $tol low_below]} { set lim [dict get $tol ${key}_low] }
            if {$e - $lim > $worst_excess} { set worst_excess [expr {$e - $lim}]; set lim_at $lim }
            if {$e > $worst} { set worst $e; set at $f }
        }
        set ok [expr {$key eq "s12" || $worst_excess <= 0}]
        if {!$ok} { set allok 0 }
        dict set res $key [dict create max_err $worst at_ghz [expr {$at/1e9}] limit $lim_at excess $worst_excess ok $ok checked [expr {$key ne "s12"}]]
    }
    set worst 0.0; set at 0
    foreach f $fnt t $nft {
        set m [interp $fnv $nfv $f]
        if {abs($m-$t) > $worst} { set worst [expr {abs($m-$t)}]; set at $f }
    }
    set ok [expr {$worst <= [dict get $tol nf50]}]
    if {!$ok} { set allok 0 }
    dict set res nf50 [dict create max_err $worst at_ghz [expr {$at/1e9}] limit [dict get $tol nf50] excess [expr {$worst-[dict get $tol nf50]}] ok $ok checked 1]
    # curves on the transistor-level grid inside the band, both levels side by side
    foreach f $ft i [lsearch -all -glob $ft *] {
        if {$f < $lo*0.9999 || $f > $hi*1.0001} continue
        set r [list [format %.4g [expr {$f/1e9}]]]
        foreach key {s11 s21 s12 s22} {
            lappend r [format %.3f [lindex [dict get $st $key] $i]] [format %.3f [interp $fv [dict get $sv $key] $f]]
        }
        lappend r [format %.3f [interp $fnt $nft $f]] [format %.3f [interp $fnv $nfv $f]]
        lappend rows [join $r ,]
    }
    dict set res rows $rows
    dict set res ok $allok
    return $res
}
proc views::table {cmp} {
    set s [format "| %-5s | %-22s | %-10s | %-8s | %-6s |\n" figure "max model error (dB)" "at (GHz)" "limit" result]
    append s "|-------|------------------------|------------|----------|--------|\n"
    foreach key {s21 s11 s22 s12 nf50} {
        set d [dict get $cmp $key]
        set lim [expr {[dict get $d checked] ? ($key in {s11 s22} ? "1 / 2 dB" : "[dict get $d limit] dB") : "report"}]
        set r [expr {[dict get $d checked] ? ([dict get $d ok] ? "PASS" : "FAIL") : "-"}]
        append s [format "| %-5s | %-22.3f | %-10.2f | %-8s | %-6s |\n" $key [dict get $d max_err] [dict get $d at_ghz] $lim $r]
    }
    return $s
}

# ---------------------------------------------------------------- model flow
# model: fresh tt/27 sp + noise runs -> fit -> <block>.va -> .osdi -> va_sp run -> comparison dict.
# outdir: where the .va, views.md and views_compare.csv go (the design folder unless a test says otherwise)
proc views::model {block {outdir {}}} {
    set design [util::design $block]
    set dir [expr {$outdir eq "" ? [dict get $design dir] : $outdir}]
    file mkdir $dir
    set out [util::fresh_dir [file join [util::build] views] $block]
    set extra [dict create files {} csparam [dict create short 0]]
    set runs [dict create]
    set figs [dict create]
    foreach b {sp noise} {
        puts "views $block: transistor-level $b at tt/27 C"
        lassign [bench::run_one $design $b tt 27 $extra] run res
        if {[dict get $res status] ne "ok"} { util::fail "the $b run of $block crashed ($run): [join [dict get $res errors] {; }]" 3 }
        dict set runs $b $run
        dict set figs $b [dict get $res figures]
    }
    set data [read_sp_complex [dict get $runs sp]]
    puts "views $block: fitting [llength $data] S-parameter points"
    set fit [fit_s $data]
    puts [format "views %s: admittance fit, %d pole pairs, worst band error of the fit %.3f dB (%d evaluations)" \
        $block [expr {[llength [dict get $fit poles]]/2}] [dict get $fit worst] [dict get $fit evals]]
    lassign [nfcurve [dict get $runs noise] noise.cir noise.csv] fn nf
    set noise [fit_noise $fn $nf]
    puts [format "views %s: noise fit sin_w %.3g A2/Hz, sin_s %.3g A2/Hz, fz %.3g GHz, worst %.3f dB" \
        $block [dict get $noise sin_w] [dict get $noise sin_s] [expr {[dict get $noise fz]/1e9}] [dict get $noise worst]]
    set va [write_va [file join $dir $block.va] ${block}_va $fit $noise "agbench run sp/noise $block, tt 27 C"]
    set osdi [compile $va [file join $out $block.osdi]]
    puts "views $block: compiled $osdi"
    # the model deck always runs the full grid (it takes a fraction of a second): a coarse grid would miss the S11 notches
    lassign [bench::run_one $design va_sp tt 27 [dict create files [list $osdi] csparam [dict create short 0]]] varun vares
    if {[dict get $vares status] ne "ok"} { util::fail "the model bench va_sp crashed ($varun): [join [dict get $vares errors] {; }]" 3 }
    set cmp [compare [dbcurves [dict get $runs sp] sp.cir sp.csv] [nfcurve [dict get $runs noise] noise.cir noise.csv] \
                     [dbcurves $varun va_sp.cir va_sp.csv] [nfcurve $varun va_sp.cir va_noise.csv]]
    dict set cmp runs [dict merge $runs [dict create va_sp $varun]]
    dict set cmp tl_figures [dict merge [dict get $figs sp] [dict get $figs noise]]
    dict set cmp va_figures [dict get $vares figures]
    dict set cmp fit $fit
    dict set cmp va $va
    dict set cmp osdi $osdi
    dict set cmp noise $noise
    util::spit [file join $dir views_compare.csv] \
        "freq_ghz,s11_tl_db,s11_va_db,s21_tl_db,s21_va_db,s12_tl_db,s12_va_db,s22_tl_db,s22_va_db,nf50_tl_db,nf50_va_db\n[join [dict get $cmp rows] \n]\n"
    write_report $block $cmp [file join $dir views.md]
    return $cmp
}

# write_report: designs/<block>/views.md, regenerated with every run (numbers come from this run only)
proc views::write_report {block cmp f} {
    variable tol
    set s "# $block hand-over views (generated by `agbench views $block`; do not edit)\n\n"
    append s "- Symbol: `$block.sym` (xschem, pins in the order of the top subckt line).\n"
    append s "- Model: `$block.va`, module `${block}_va(in, out, gnd)`, compiled by OpenVAF to `build/views/$block/$block.osdi`;\n"
    append s "  load it in ngspice with `pre_osdi $block.osdi` and `.model m ${block}_va`, instance `N1 in out 0 m`.\n"
    append s "  Linear small-signal model at tt, 27 C, 1.2 V: no compression, no DC supply current, no corners.\n"
    append s "- Fit: the four normalised admittances Z0*Y_ij share [expr {[llength [dict get $cmp fit poles]]/2}] complex pole pairs, each pair realised\n"
    append s "  as two state nodes per driving port; coefficients by least squares, poles by coordinate search on the\n"
    append s "  S-parameter error in dB (band 3.1-10.6 GHz full weight, 1-3.1 and 10.6-20 GHz light weight).\n"
    append s "- Noise: a shunt noise current at the input, white plus one RC-shaped part, fitted to NF50 over the band.\n"
    append s "- LEF: not yet (from the layout stage).\n\n"
    append s "## Model against transistor level (tt, 27 C, 3.1-10.6 GHz)\n\n"
    append s "Tolerance: S21 within [dict get $tol s21] dB; S11 and S22 within [dict get $tol s11] dB, relaxed to [dict get $tol s11_low] dB where the\n"
    append s "transistor-level value is below [dict get $tol low_below] dB; NF50 within [dict get $tol nf50] dB. S12 is reported, not held.\n\n"
    append s [table $cmp]
    append s "\n| figure | transistor level | model |\n|---|---|---|\n"
    set tf [dict get $cmp tl_figures]; set vf [dict get $cmp va_figures]
    foreach k {s21_min_db s21_max_db s21_ripple_db s11_max_db s22_max_db s12_max_db nf50_max_db nf50_min_db} {
        if {[dict exists $tf $k] && [dict exists $vf $k]} { append s [format "| %s | %.2f | %.2f |\n" $k [dict get $tf $k] [dict get $vf $k]] }
    }
    append s "\nNF50 curves and S curves side by side: `views_compare.csv` (GHz, dB). Result: [expr {[dict get $cmp ok] ? "PASS" : "FAIL"}]\n"
    util::spit $f $s
    return $f
}

# lef: the LEF view, written by Magic from the last layout `agbench tile` stored (its .mag files) in that run's
# folder, then copied to dest (the design folder when dest is "": `agbench views`, what `make` keeps)
proc views::lef {block {dest ""}} {
    set t [util::load_result $block tile]
    set d [expr {[dict exists $t dir] ? [dict get $t dir] : ""}]
    if {$d eq "" || ![file exists [file join $d $block.mag]]} {
        return "LEF: not yet available (no layout in [expr {$d eq "" ? [file join [util::build] tile] : $d}]; run agbench tile $block first)"
    }
    # Magic writes the LEF from the tiler's own .mag views (pins on their layers, the rest as OBS), read in the tile
    # run's folder; what it writes goes to a fresh folder of this run
    set w [util::fresh_dir [file join [util::build] views] $block-lef]
    set tcl [file join $w lef_write.tcl]
    util::spit $tcl "load $block\nlef write [file join $w $block] -hide\nquit -noprompt\n"
    set here [pwd]; cd $d
    catch {exec [util::need_tool magic] -dnull -noconsole -rcfile [pdk::magicrc] $tcl 2>@1} log
    cd $here
    set lef [file join $w $block.lef]
    if {![file exists $lef]} { return "LEF: Magic wrote no LEF ([string range $log end-300 end])" }
    if {$dest eq ""} { set dest [util::design_dir $block] }
    file mkdir $dest
    set dest [file join $dest $block.lef]
    file copy -force $lef $dest
    set pins [regexp -all {\n\s*PIN } [util::slurp $dest]]
    return "LEF: $dest ($pins pins, written by Magic from the tiled layout)"
}

# cmd: agbench views <block>; exit 1 when the model is out of tolerance
proc views::cmd {argv} {
    if {[llength $argv] != 1} { util::fail "usage: agbench views <design>" }
    set block [lindex $argv 0]
    set design [util::design $block]
    set sym [symbol $block]
    puts "views $block: symbol $sym ([llength [sym_pins $sym]] pins)"
    if {![catch {xschem_check $sym [util::fresh_dir [file join [util::build] views] $block-xschem]} line]} {
        puts "views $block: xschem netlists it as: $line"
    } else { puts "views $block: xschem check: $line"; return 1 }
    set rc 0
    set have [dict get $design benches]
    if {"sp" in $have && "noise" in $have && [file exists [file join [dict get $design dir] benches va_sp.cir]]} {
        set cmp [model $block]
        puts [table $cmp]
        puts "views $block: report [file join [dict get $design dir] views.md]"
        if {![dict get $cmp ok]} { puts "RESULT: FAIL (model out of tolerance)"; set rc 1 } else { puts "RESULT: PASS" }
    } else {
        puts "views $block: no sp+noise benches (or no benches/va_sp.cir): no behavioural model for this block"
    }
    puts [lef $block]
    return $rc
}
