# nmos_in_ring.tcl OUTDIR -- Magic Tcl (run with the kit's magicrc): cell guard_nmos, a plain 2-finger NMOS
# (leaf::fingers, w 1 um, l 0.13 um) inside a tiled p+ guard ring (leaf::guard_ring) 0.5 um away, written as
# OUTDIR/guard_nmos.gds for the guard-ring gate of tests/gates_layout.test (a layout the guard check reads, not a
# DRC-clean cell: the S/D contacts are left out).
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root cells leaf.tcl]
set i [lsearch -glob $argv *nmos_in_ring.tcl]
set out [file normalize [lindex $argv [expr {$i + 1}]]]
file mkdir $out
cd $out   ;# the .mag files land beside the GDS
leaf::start guard_nmos
set xa1 [leaf::fingers ndiff 1.0 0.13 2]
leaf::guard_ring p -0.5 [expr {-$leaf::gat_ext - 0.5}] [expr {$xa1 + 0.5}] [expr {$pb1 + 0.5}] SUB
leaf::finish guard_nmos
load guard_nmos
gds write guard_nmos.gds
quit -noprompt
