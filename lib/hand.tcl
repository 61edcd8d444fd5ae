# hand: first-order analysis of the UWB LNA from kit operating points (Guo & Lin, docs/refs/000_*.txt).
# Device values (gm, Cgs, Cgd, gds) come from one ngspice .op with the kit's PSP models (rfmode=1);
# passive values from the netlist and the spiral pi model. Every formula is a named proc below.
namespace eval hand {
    variable kB 1.380649e-23
    variable T0 290.0
    variable pi 3.14159265358979
}

# --- formulas (unit-tested in tests/hand.test) --------------------------------------------------
# w02 = sqrt((1 + Cgs2/Cg2) / (Lg2 Cgs2)): resonance of the inter-stage series LC (Guo & Lin, sec. II-B)
proc hand::w02 {Lg2 Cgs2 Cg2} { expr {sqrt((1.0 + $Cgs2/$Cg2) / ($Lg2 * $Cgs2))} }
# wT1 = gm2 / Cgs2 (the paper's naming: the transit frequency that sets the current gain)
proc hand::wT {gm Cgs} { expr {double($gm) / $Cgs} }
# ac current gain at w02: |id2/id1|max = wT1 / w02
proc hand::current_gain {wT w0} { expr {double($wT) / $w0} }
# series-resonance notch: f = 1 / (2 pi sqrt(L C))
proc hand::notch {L C} { variable pi; expr {1.0 / (2*$pi*sqrt($L*$C))} }
# series combination of two capacitors
proc hand::cseries {a b} { expr {$a*$b/($a+$b)} }
proc hand::par {a b} { expr {$a*$b/($a+$b)} }
proc hand::db {x} { expr {20.0*log10(abs($x))} }
# S21 of a matched input stage driving the current-reuse cascade: vgs1 = vs/2 when matched, so
# S21 = 2 vout/vs = gm1 * Ai * (RL || 50)
proc hand::s21 {gm1 Ai RL} { expr {$gm1 * $Ai * [par $RL 50.0]} }
# input resistance of a shunt-feedback stage: Rin = (Rfb + RL1) / (1 + gm1 RL1)
proc hand::rin_fb {Rfb gm1 RL1} { expr {($Rfb + $RL1) / (1.0 + $gm1*$RL1)} }
# noise factor of a matched shunt-feedback stage from a 50 ohm source (gamma ~ 1 for short channels):
# F = 1 + Rs/Rfb + gamma/(gm1 Rs) + Rg/Rs
proc hand::nf50 {gm1 Rfb Rg {gamma 1.0} {Rs 50.0}} {
    set F [expr {1.0 + $Rs/$Rfb + $gamma/($gm1*$Rs) + $Rg/$Rs}]
    expr {10.0*log10($F)}
}
# IIP3 of the input device from its Id(Vgs) Taylor coefficients, matched input (gate amplitude = port amplitude):
# A_IIP3 = sqrt(4/3 |g1/g3|) with g3 = d3Id/dVgs3 / 6; P = A^2 / (2*50) in dBm
proc hand::iip3_dbm {g1 g3coef} {
    set A2 [expr {4.0/3.0*abs($g1/$g3coef)}]
    expr {10.0*log10($A2/(2*50.0)/1e-3)}
}
# cascade IIP3 (input-referred amplitudes): 1/A^2 = 1/A1^2 + Av^2/A2^2, Av = port-to-M2-gate voltage gain
proc hand::iip3_cascade_dbm {A1sq A2sq Av} {
    set A2 [expr {1.0/(1.0/$A1sq + $Av*$Av/$A2sq)}]
    expr {10.0*log10($A2/(2*50.0)/1e-3)}
}
proc hand::a2_iip3 {g1 g3coef} { expr {4.0/3.0*abs($g1/$g3coef)} }
# Taylor coefficients g1, g2, g3 of Id(Vgs) from three-point central differences at step h
proc hand::taylor {im2 im1 i0 ip1 ip2 h} {
    set g1 [expr {($ip1 - $im1)/(2*$h)}]
    set g2 [expr {($ip1 - 2*$i0 + $im1)/(2*$h*$h)}]
    set g3 [expr {($ip2 - 2*$ip1 + 2*$im1 - $im2)/(2*pow($h,3))/6.0}]
    list $g1 $g2 $g3
}
# rppd resistance from geometry: R = rsh l/w + 2 rz/w (two heads)
proc hand::rppd {w l} { expr {$::pdk::rsh_rppd*$l/$w + 2*$::pdk::rz_rppd/$w} }
proc hand::rsil {w l} { expr {$::pdk::rsh_rsil*$l/$w + 2*$::pdk::rz_rsil/$w} }
# cap_cmim: C = Ca w l + Cp 2(w+l)
proc hand::cmim {w l} { expr {$::pdk::c_cmim_area*$w*$l + $::pdk::c_cmim_perim*2*($w+$l)} }

# --- netlist reading ------------------------------------------------------------------------------
proc hand::si {v} {
    set v [string tolower $v]
    if {[regexp {^([-+0-9.e]+)(meg|[fpnumkgt])?$} $v -> n s]} {
        set mult [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
        if {$s eq ""} { return [expr {double($n)}] }
        return [expr {$n * [dict get $mult $s]}]
    }
    util::fail "cannot read the value '$v' in the netlist"
}
# instances: every X-line of the netlist as {name model params-dict nodes}
proc hand::instances {file} {
    set out {}
    set text [regsub -all {\n\+} [util::slurp $file] " "]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp -nocase {^x} $line]} continue
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        set nodes {}; set model ""; set params [dict create]
        foreach w [lrange $words 1 end] {
            if {[regexp {^(\w+)=(.*)$} $w -> k v]} { dict set params [string tolower $k] $v } else { lappend nodes $w }
        }
        set model [lindex $nodes end]
        lappend out [list [lindex $words 0] $model $params [lrange $nodes 0 end-1]]
    }
    return $out
}
# device: total width, ng, instance count and l of all instances whose name starts with prefix (XM1 -> XM1_1..)
proc hand::device {insts prefix} {
    set w 0.0; set n 0; set ng 0; set l ""
    foreach i $insts {
        lassign $i name model p
        if {![string match -nocase ${prefix}* $name] || ![string match *nmos* $model]} continue
        set m [expr {[dict exists $p m] ? [si [dict get $p m]] : 1}]
        set w [expr {$w + $m*[si [dict get $p w]]}]
        set ng [expr {$ng + $m*([dict exists $p ng] ? [si [dict get $p ng]] : 1)}]
        set l [si [dict get $p l]]
        # m parallel units each carry their own gate contact (rgo), so they count as instances
        incr n [expr {int($m)}]
    }
    if {!$n} { util::fail "the netlist has no sg13_lv_nmos instance named $prefix*" }
    return [dict create w $w l $l ng [expr {int($ng)}] count $n]
}
proc hand::passive {insts name spirals} {
    foreach i $insts {
        lassign $i iname model p
        if {[string equal -nocase $iname $name]} {
            switch -glob -- $model {
                rppd     { return [rppd [si [dict get $p w]] [si [dict get $p l]]] }
                rsil     { return [rsil [si [dict get $p w]] [si [dict get $p l]]] }
                cap_cmim { return [expr {[cmim [si [dict get $p w]] [si [dict get $p l]]] * ([dict exists $p m] ? [dict get $p m] : 1)}] }
                spiral_* {
                    set s [string range $model 7 end]
                    if {![dict exists $spirals $s]} { util::fail "spiral $s of $name is not in spirals.tcl" }
                    return [dict get [spiral::model [dict get $spirals $s]] L_H]
                }
            }
            util::fail "instance $name is a $model; hand analysis reads rppd, rsil, cap_cmim and spiral_* here"
        }
    }
    return ""
}

# --- kit operating point --------------------------------------------------------------------------
# op: one ngspice run with copies of M1 and M2 at the hand bias; returns gm cgs cgd gds id and Id(Vgs) steps
proc hand::op_deck {devs corner temp h} {
    lassign [pdk::corner_sections $corner] mos res cap
    set d "* agbench hand: kit operating point of the LNA devices\n.lib cornerMOSlv.lib $mos\n.temp $temp\n"
    set pr ""
    dict for {k v} $devs {
        set dv [dict get $v dev]
        append d "X$k d$k g$k s$k b$k sg13_lv_nmos w=[dict get $dv w] l=[dict get $dv l] ng=[dict get $dv ng] rfmode=1\n"
        append d "Vd$k d$k 0 [expr {[dict get $v vds]}]\nVg$k g$k 0 [dict get $v vgs]\nVs$k s$k 0 0\nVb$k b$k 0 [dict get $v vbs]\n"
        set e "@n.x$k.nsg13_lv_nmos"
        append pr "echo \"HAND $k gm \$&$e\[gm\] gds \$&$e\[gds\] cgs \$&$e\[cgs\] cgsol \$&$e\[cgsol\] cgdol \$&$e\[cgdol\] cgd \$&$e\[cgd\] id \$&$e\[ids\] fug \$&$e\[fug\]\"\n"
    }
    append d ".control\nop\n$pr"
    # Id(Vgs) at five points for g3: re-run op with stepped gate voltage
    dict for {k v} $devs {
        foreach s {-2 -1 0 1 2} {
            append d "alter vg$k [expr {[dict get $v vgs] + $s*$h}]\nop\necho \"HANDI $k $s \$&@n.x$k.nsg13_lv_nmos\[ids\]\"\n"
        }
        append d "alter vg$k [dict get $v vgs]\n"
    }
    append d ".endc\n.end\n"
    return $d
}
proc hand::kit_op {devs corner temp} {
    set h 0.01
    set run [util::fresh_dir [file join [util::build] runs hand] op-$corner]
    util::spit $run/op.cir [op_deck $devs $corner $temp $h]
    bench::spiceinit $run
    set here [pwd]; cd $run
    set rc [catch {exec [util::need_tool ngspice] -b op.cir 2>@1} log]
    cd $here
    util::spit $run/op.log $log
    set out [dict create]
    foreach line [split $log \n] {
        if {[regexp {^HAND (\S+) (.*)$} $line -> k rest]} { dict set out $k [dict merge [dict create] $rest] }
        if {[regexp {^HANDI (\S+) (\S+) (\S+)} $line -> k s i]} { dict set steps $k $s $i }
    }
    if {[dict size $out] != [dict size $devs]} {
        util::fail "hand analysis: the kit operating point failed (see $run/op.log):\n[string range $log end-600 end]" 3
    }
    dict for {k v} $out {
        set st [dict get $steps $k]
        lassign [taylor [dict get $st -2] [dict get $st -1] [dict get $st 0] [dict get $st 1] [dict get $st 2] $h] g1 g2 g3
        # gate-drain: overlap + intrinsic; gate-source from the model's own unity-gain frequency,
        # Cgg = gm / (2 pi fug), less Cgd (PSP's split of intrinsic charge is not a small-signal Cgs)
        dict set out $k Cgd [expr {[dict get $v cgdol] + abs([dict get $v cgd])}]
        dict set out $k Cgs [expr {[dict get $v gm] / (2*3.14159265358979*[dict get $v fug]) - [dict get $out $k Cgd]}]
        dict set out $k g3 $g3
        dict set out $k g1 $g1
    }
    return $out
}

# --- the analysis -----------------------------------------------------------------------------------
proc hand::analyse {block {corner tt} {temp 27}} {
    variable pi
    set dir [util::design_dir $block]
    set pf [file join $dir hand.tcl]
    if {![file exists $pf]} { util::fail "design '$block' has no hand-analysis parameters ($pf)" }
    set P [util::slurp $pf]
    set net [file join $dir $block.spice]
    set insts [instances $net]
    set spirals [dict create]
    if {[file exists $dir/spirals.tcl]} {
        set i [interp create -safe]; $i eval [util::slurp $dir/spirals.tcl]; set spirals [$i eval {set spirals}]; interp delete $i
    }
    # devices and their hand bias
    set devs [dict create]
    foreach k {m1 m2} {
        set b [dict get $P $k]
        dict set devs $k [dict merge $b [dict create dev [device $insts [dict get $b inst]]]]
    }
    set op [kit_op $devs $corner $temp]
    set v [dict create]
    foreach k {m1 m2} { foreach q {gm gds Cgs Cgd id fug g1 g3} { dict set v $k.$q [dict get $op $k $q] } }
    foreach {k name} [dict get $P passives] {
        set x [passive $insts $name $spirals]
        if {$x eq ""} { util::fail "hand.tcl names $name for $k, but the netlist has no such instance" }
        dict set v $k $x
    }
    # the paper's quantities
    set Cgs2 [dict get $v m2.Cgs]
    set Lg2 [expr {[dict get $v Lg2] + ([dict exists $v Ls2] ? [dict get $v Ls2] : 0)}]
    set w02 [w02 $Lg2 $Cgs2 [dict get $v Cg2]]
    set wT1 [wT [dict get $v m2.gm] $Cgs2]
    set Ai [current_gain $wT1 $w02]
    set Lin [expr {([dict exists $v Lg1] ? [dict get $v Lg1] : 0) + ([dict exists $v Ls1] ? [dict get $v Ls1] : 0)}]
    set fn1 [expr {$Lin > 0 ? [notch $Lin [dict get $v m1.Cgs]] : 0}]
    set fn2 [notch $Lg2 [cseries $Cgs2 [dict get $v Cg2]]]
    set gm1 [dict get $v m1.gm]
    set RL [dict get $v RL]
    set s21 [db [s21 $gm1 $Ai $RL]]
    set Rg [expr {40.0 / [dict get $devs m1 dev count]}]
    set nf [nf50 $gm1 [dict get $v Rfb] $Rg]
    set iip3_1 [iip3_dbm [dict get $v m1.g1] [dict get $v m1.g3]]
    # current reuse: id1 drives Cgs2 through the series LC, so vgs2 = gm1 vgs1 / (w Cgs2) at the tones (6.87 GHz)
    set Av2 [expr {$gm1 / (2*$pi*6.869e9*$Cgs2)}]
    set iip3 [iip3_cascade_dbm [a2_iip3 [dict get $v m1.g1] [dict get $v m1.g3]] [a2_iip3 [dict get $v m2.g1] [dict get $v m2.g3]] $Av2]
    set vdd [dict get $P vdd]
    set idd [expr {[dict get $P stacked] ? [dict get $v m1.id] : [dict get $v m1.id] + [dict get $v m2.id]}]
    set pdc [expr {1e3*$vdd*$idd + [dict get $P pbias_mw]}]
    set res [dict create corner $corner temp $temp values $v spirals $spirals devs $devs \
                 w02 $w02 f02 [expr {$w02/2/$pi}] wT1 $wT1 fT1 [expr {$wT1/2/$pi}] Ai $Ai \
                 fnotch1 $fn1 fnotch2 $fn2 s21_db $s21 nf50_db $nf iip3_dbm $iip3 iip3_m1_dbm $iip3_1 av2 $Av2 pdc_mw $pdc Rg $Rg]
    return $res
}

proc hand::report {r} {
    set v [dict get $r values]
    set g [expr {1e9}]
    set rows [list [list Quantity Value Formula]]
    foreach k {m1 m2} {
        set d [dict get $r devs $k dev]
        lappend rows [list "$k W/L (ng, instances)" "[util::fmt [expr {[dict get $d w]*1e6}]]u/[util::fmt [expr {[dict get $d l]*1e6}]]u ([dict get $d ng], [dict get $d count])" "netlist"]
        lappend rows [list "$k gm, Id" "[util::fmt [expr {[dict get $v $k.gm]*1e3}]] mS, [util::fmt [expr {[dict get $v $k.id]*1e3}]] mA" "kit .op (PSP, rfmode=1)"]
        lappend rows [list "$k Cgs, Cgd, gds" "[util::fmt [expr {[dict get $v $k.Cgs]*1e15}]] fF, [util::fmt [expr {[dict get $v $k.Cgd]*1e15}]] fF, [util::fmt [expr {[dict get $v $k.gds]*1e3}]] mS" "kit .op: Cgs = gm/(2pi fug) - Cgd, Cgd = cgdol+|cgd|"]
        lappend rows [list "$k fT (kit fug)" "[util::fmt [expr {[dict get $v $k.fug]/1e9}]] GHz" "kit .op"]
    }
    foreach k [lsort [dict keys $v]] {
        if {[string match m?.* $k]} continue
        set x [dict get $v $k]
        set u [expr {[string match L* $k] ? "nH" : [string match C* $k] ? "fF" : "ohm"}]
        set s [expr {$u eq "nH" ? 1e9 : $u eq "fF" ? 1e15 : 1}]
        lappend rows [list $k "[util::fmt [expr {$x*$s}]] $u" "netlist / spiral model"]
    }
    lappend rows [list "f02 = w02/2pi" "[util::fmt [expr {[dict get $r f02]/$g}]] GHz" "w02 = sqrt((1+Cgs2/Cg2)/(Lg2 Cgs2))"]
    lappend rows [list "fT1 = wT1/2pi" "[util::fmt [expr {[dict get $r fT1]/$g}]] GHz" "wT1 = gm2/Cgs2"]
    lappend rows [list "ac current gain" "[util::fmt [dict get $r Ai]] ([util::fmt [db [dict get $r Ai]]] dB)" "|id2/id1|max = wT1/w02"]
    lappend rows [list "S11 notch 1 (input stage)" "[util::fmt [expr {[dict get $r fnotch1]/$g}]] GHz" "1/(2pi sqrt((Lg1+Ls1) Cgs1))"]
    lappend rows [list "S11 notch 2 (inter-stage LC)" "[util::fmt [expr {[dict get $r fnotch2]/$g}]] GHz" "1/(2pi sqrt((Lg2+Ls2) Cgs2Cg2/(Cgs2+Cg2)))"]
    lappend rows [list "S21 estimate" "[util::fmt [dict get $r s21_db]] dB" "gm1 (wT1/w02) (RL||50)"]
    lappend rows [list "NF50 estimate" "[util::fmt [dict get $r nf50_db]] dB" "1 + 50/Rfb + 1/(gm1 50) + Rg/50, Rg = 40 ohm/instances"]
    lappend rows [list "IIP3 of M1 alone" "[util::fmt [dict get $r iip3_m1_dbm]] dBm" "A^2 = 4/3 g1/g3 at the gate, P = A^2/(2*50)"]
    lappend rows [list "port-to-M2-gate gain" "[util::fmt [dict get $r av2]] ([util::fmt [db [dict get $r av2]]] dB)" "gm1/(w Cgs2) at 6.869 GHz"]
    lappend rows [list "IIP3 estimate (cascade)" "[util::fmt [dict get $r iip3_dbm]] dBm" "1/A^2 = 1/A1^2 + Av^2/A2^2"]
    lappend rows [list "P_DC estimate" "[util::fmt [dict get $r pdc_mw]] mW" "VDD Id (stacked: one current) + bias block"]
    return [spec::columns $rows]
}
