# spiral.tcl -- lumped pi model of a planar TopMetal2 spiral inductor on IHP SG13G2.
#
# Geometry dict (all lengths in um): shape square|octagon, turns N, width w, spacing s, din.
# Model: series L + R (R at the reference frequency, with skin effect), Cs across the
# two ends (underpass overlap), and from each end Cox then Rsub || Csub to the substrate pin.
#
# Inductance: modified Wheeler expression of
#   S. S. Mohan, M. del Mar Hershenson, S. P. Boyd, T. H. Lee,
#   "Simple accurate expressions for planar spiral inductances", IEEE JSSC 34(10), 1999.
# Parasitic C/R: the Yue-Wong style pi (C. P. Yue, S. S. Wong, IEEE JSSC 35(9), 2000).
#
# Usage as a script:  tclsh lib/spiral.tcl designs/uwb_lna/spirals.tcl designs/uwb_lna/spirals.spice
# Usage as a library: source lib/spiral.tcl ; spiral::model {shape octagon turns 2 width 8 spacing 2 din 80}

namespace eval spiral {
    # --- kit constants (named, with their source) ---------------------------------------
    # TopMetal2 sheet resistance and thickness: parasitics/itf/sg13g2_typ.itf
    #   CONDUCTOR TopMetal2 {THICKNESS=3.0 WMIN=2.0 SMIN=2.0 RPSQ=0.011}
    variable rsh_tm2      0.011     ;# ohm/sq
    variable t_tm2        3.0e-6    ;# m
    variable wmin_tm2     2.0       ;# um (itf WMIN)
    variable smin_tm2     2.0       ;# um (itf SMIN)
    # Temperature coefficient of aluminium interconnect: ngspice/models/resistors_mod.lib,
    #   subckt Rparasitic "aluminum" TC1=0.00353 (TNOM 27 C)
    variable tc1_al       0.00353   ;# 1/K
    variable tnom         27.0      ;# C
    # Oxide between the TopMetal2 underpass (drawn on TopMetal1) and the spiral:
    #   itf DIELECTRIC oxTopMetal1 {THICKNESS=4.8 ER=4.1} lies between TopMetal2 and TopMetal1.
    variable t_ox_under   4.8e-6    ;# m
    # Oxide from the TopMetal2 bottom to the silicon: sum of every itf layer below TopMetal2
    #   oxTopMetal1 4.8 + TM1 2.0 + ox5 1.34 + M5 0.49 + ox4 1.03 + M4 0.49 + ox3 1.03 + M3 0.49
    #   + ox2 1.03 + M2 0.49 + ox1 0.92 + M1 0.42 + dummyOx 0.64 + nitride 0.04 + GatPoly 0.16
    #   + fox 0.4 = 15.77 um (no metal under the spiral, so metal levels count as oxide).
    variable t_ox_sub     15.77e-6  ;# m
    variable er_ox        4.1       ;# itf ER of the inter-metal oxides
    # Substrate: p- bulk. Not in the open kit files; 50 ohm*cm is IHP's published SG13G2 bulk
    # resistivity (ASSUMPTION, to confirm). h_sub is the effective depth of the field under a
    # trace used for Csub and Rsub (ASSUMPTION, Yue-Wong fit range 10-50 um).
    variable rho_sub      0.50      ;# ohm*m (50 ohm*cm)
    variable h_sub        30.0e-6   ;# m
    variable er_si        11.9
    # Frequency at which the series R (skin effect) is evaluated: UWB band centre.
    variable f_ref        6.85e9    ;# Hz
    # Physical constants
    variable mu0          [expr {4.0e-7*acos(-1)}]
    variable eps0         8.854e-12
    variable pi           [expr {acos(-1)}]
}

# Outer diameter, average diameter and fill ratio (um).
proc spiral::diameters {g} {
    set n [dict get $g turns]; set w [dict get $g width]; set s [dict get $g spacing]
    set din [dict get $g din]
    set dout [expr {$din + 2.0*$n*$w + 2.0*($n-1)*$s}]
    set davg [expr {0.5*($din+$dout)}]
    set rho  [expr {($dout-$din)/($dout+$din)}]
    return [list $dout $davg $rho]
}

# Trace length (um): N turns of the average perimeter (square 4*d, octagon 8*d*tan(22.5 deg)).
proc spiral::length {g} {
    lassign [diameters $g] dout davg rho
    set n [dict get $g turns]
    if {[dict get $g shape] eq "square"} { set k 4.0 } else { set k [expr {8.0*tan(acos(-1)/8.0)}] }
    return [expr {$n*$k*$davg}]
}

# Model dict from geometry. Optional temp (C) scales the metal resistance.
proc spiral::model {g {temp 27.0}} {
    variable rsh_tm2; variable t_tm2; variable tc1_al; variable tnom; variable t_ox_under
    variable t_ox_sub; variable er_ox; variable rho_sub; variable h_sub; variable er_si
    variable f_ref; variable mu0; variable eps0; variable pi; variable wmin_tm2; variable smin_tm2
    set shape [dict get $g shape]; set n [dict get $g turns]
    set w [dict get $g width]; set s [dict get $g spacing]; set din [dict get $g din]
    if {$w < $wmin_tm2 || $s < $smin_tm2} { error "spiral: width/spacing below TopMetal2 minimum" }
    lassign [diameters $g] dout davg rho
    # Mohan modified Wheeler: L = K1 mu0 n^2 davg / (1 + K2 rho)
    switch -- $shape {
        square  { set k1 2.34; set k2 2.75 }
        octagon { set k1 2.33; set k2 3.82 }
        default { error "spiral: unknown shape $shape" }
    }
    set L [expr {$k1*$mu0*$n*$n*$davg*1e-6/(1.0+$k2*$rho)}]
    # Series R: DC sheet resistance, then skin depth delta at f_ref limits the conducting thickness.
    set len [length $g]
    set rdc [expr {$rsh_tm2*$len/$w*(1.0+$tc1_al*($temp-$tnom))}]
    set resistivity [expr {$rsh_tm2*$t_tm2}]
    set delta [expr {sqrt($resistivity/($pi*$f_ref*$mu0))}]
    set teff [expr {$delta*(1.0-exp(-$t_tm2/$delta))}]
    set R [expr {$rdc*$t_tm2/$teff}]
    # Cs: underpass crossing each turn, (N) overlaps of w x w through oxTopMetal1.
    set Cs [expr {$n*($w*1e-6)*($w*1e-6)*$eps0*$er_ox/$t_ox_under}]
    # Cox: full trace area to the silicon, split half to each end in the pi.
    set area [expr {$len*1e-6*$w*1e-6}]
    set Cox [expr {0.5*$area*$eps0*$er_ox/$t_ox_sub}]
    set Csub [expr {0.5*$area*$eps0*$er_si/$h_sub}]
    set Rsub [expr {2.0*$rho_sub*$h_sub/$area}]
    # Self resonance with one end grounded: L against Cs + Cox (Csub path ignored: it is in series).
    set fsr [expr {1.0/(2*$pi*sqrt($L*($Cs+$Cox)))}]
    set q6 [expr {2*$pi*6e9*$L/$R}]
    return [dict create L_H $L R_ohm $R Rdc_ohm $rdc Cs_F $Cs Cox_F $Cox Rsub_ohm $Rsub Csub_F $Csub \
                fsr_Hz $fsr Q_at_6G $q6 dout_um $dout len_um $len]
}

# SPICE text of the pi subckt. Lumped L/R/C inside a model subckt is the inductor model itself.
proc spiral::subckt {name g} {
    set m [model $g]
    set fmt {%.4g}
    set t "* spiral_$name: [dict get $g shape] N=[dict get $g turns] w=[dict get $g width]u"
    append t " s=[dict get $g spacing]u din=[dict get $g din]u dout=[format %.1f [dict get $m dout_um]]u"
    append t "\n* L=[format %.3f [expr {[dict get $m L_H]*1e9}]]n R(6.85G)=[format %.3f [dict get $m R_ohm]]"
    append t " Q(6G)=[format %.1f [dict get $m Q_at_6G]] fsr=[format %.1f [expr {[dict get $m fsr_Hz]*1e-9}]]G\n"
    append t ".subckt spiral_$name a b sub\n"
    append t "L1 a m [format $fmt [dict get $m L_H]]\n"
    # metal R with the aluminium tc (ngspice evaluates tc1 at the circuit temperature)
    append t "R1 m b [format $fmt [dict get $m R_ohm]] tc1=$spiral::tc1_al\n"
    append t "Cs a b [format $fmt [dict get $m Cs_F]]\n"
    foreach e {a b} {
        append t "Cox$e $e x$e [format $fmt [dict get $m Cox_F]]\n"
        append t "Rsub$e x$e sub [format $fmt [dict get $m Rsub_ohm]]\n"
        append t "Csub$e x$e sub [format $fmt [dict get $m Csub_F]]\n"
    }
    append t ".ends spiral_$name\n"
    return $t
}

# Source a spirals.tcl (sets dict `spirals`) and write every subckt to outfile.
proc spiral::write_spice {spiralsfile outfile} {
    set spirals [dict create]
    source $spiralsfile
    set f [open $outfile w]
    puts $f "* generated by lib/spiral.tcl from [file tail $spiralsfile] -- do not edit by hand"
    dict for {name g} $spirals { puts $f [subckt $name $g] }
    close $f
    return $outfile
}

# Script mode: tclsh lib/spiral.tcl <spirals.tcl> <spirals.spice>
if {[info exists argv0] && [file tail $argv0] eq "spiral.tcl" && [llength $argv] == 2} {
    spiral::write_spice {*}$argv
    puts "wrote [lindex $argv 1]"
}
