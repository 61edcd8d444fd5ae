# make_spirals.tcl -- regenerate spirals.spice from spirals.tcl with the lumped pi model
# usage (from the repo root): tclsh designs/uwb_lna/make_spirals.tcl
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. lib spiral.tcl]
spiral::write_spice [file join $here spirals.tcl] [file join $here spirals.spice]
