# build_leaves.tcl -- draw one instance of each leaf cell as its own Magic cell and write GDS.
# Run from the repo root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         cells/build_leaves.tcl [outdir]
# Output folder: argv (after the script), else Tcl variable ::leaf_out, else build/leaves/.
# Each GDS is post-processed by flow/fix_polyres.py (GatPoly under PolyRes, ExtBlock).
# Prints one line per cell: name, size in um, Magic DRC count, build time.

set here [file normalize [file dirname [info script]]]
set root [file dirname $here]
source [file join $here leaf.tcl]

set out [file join $root build leaves]
if {[info exists ::leaf_out]} { set out $::leaf_out }
# Magic's argv holds its own options too: use only what follows this script's name.
set i [lsearch -glob $argv *build_leaves.tcl]
if {$i >= 0 && $i + 1 < [llength $argv]} { set out [lindex $argv [expr {$i + 1}]] }
set out [file normalize $out]
file mkdir $out
cd $out   ;# the .mag files land beside the GDS, not in the repo
set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

# name  command (the leaf sizes the acceptance checks use)
set leaves {
    nmos_iso_w2p5_nf4   {leaf::nmos_iso nmos_iso_w2p5_nf4 2.5 0.13 4}
    nmos_iso_w2_nf16    {leaf::nmos_iso nmos_iso_w2_nf16 2.0 0.13 16}
    rppd_w2_l10         {leaf::rppd rppd_w2_l10 2.0 10.0}
    rsil_w0p5_l3        {leaf::rsil rsil_w0p5_l3 0.5 3.0}
    cmim_10x10          {leaf::cmim cmim_10x10 10.0 10.0}
    guard_p_10x10       {leaf::build_ring guard_p_10x10 p 10.0 10.0 SUB}
    guard_n_10x10       {leaf::build_ring guard_n_10x10 n 10.0 10.0 NW}
    nmos_iso_in_pring   {leaf::build_iso_in_ring nmos_iso_in_pring nmos_iso_w2p5_nf4 0.5}
}

# A guard ring assembled from the ring leaves around an empty w x h (um) area, as its own cell.
proc leaf::build_ring {name kind w h pinname} {
    start $name
    set bb [guard_ring $kind 0 0 $w $h $pinname]
    finish $name
    return $bb
}

# Isolation check cell: an nmos_iso leaf inside a tiled p+ substrate ring (pin SUB), gap um
# between the NWell ring and the p+ ring. LVS must see B and SUB as two nets.
proc leaf::build_iso_in_ring {name dev gap} {
    start $name
    set bb [leaf::nmos_iso ${name}_dev 2.5 0.13 4]
    open $name
    place ${name}_dev
    lassign $bb x0 y0 x1 y1
    set rb [guard_ring p [expr {$x0-$gap}] [expr {$y0-$gap}] [expr {$x1+$gap}] [expr {$y1+$gap}] SUB]
    # Parent pins over the device's pins (Magic needs paint under a parent label).
    foreach p {D G S B} {
        set lb [lindex [lsearch -inline -index 0 $::leaf::pins(${name}_dev) $p] 1]
        pin $p {*}$lb
    }
    finish $name
    return $rb
}

foreach {name cmd} $leaves {
    set t0 [::tcl::clock::milliseconds]
    lassign [eval $cmd] x0 y0 x1 y1
    load $name
    select top cell
    drc check
    drc catchup
    set ndrc [llength [join [lmap {why boxes} [drc listall why] {set boxes}]]]
    gds write $name.gds
    set msg [exec $py [file join $root flow fix_polyres.py] $name.gds]
    set dt [expr {[::tcl::clock::milliseconds] - $t0}]
    puts [format "LEAF %-20s %7.3f x %7.3f um  magic_drc=%d  %d ms %s" $name \
        [expr {$x1-$x0}] [expr {$y1-$y0}] $ndrc $dt [expr {$msg ne "" ? "(polyres fixed)" : ""}]]
}
quit -noprompt
