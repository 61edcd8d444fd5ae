# build_spirals.tcl -- draw every spiral of designs/uwb_lna/spirals.tcl (or the test geometries) in Magic,
# write build/spirals/<name>.gds with the IND marks (flow/spiral_marks.py) and <name>.cdl for KLayout LVS.
#
# Run from the repo root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc cells/build_spirals.tcl
# Environment:
#   SPIRAL_FILE=path      read this geometry file instead of designs/uwb_lna/spirals.tcl
#   SPIRAL_SET=test       use the test geometries even when spirals.tcl exists
#   SPIRAL_FAULTS=1       also write <name>_turn_removed (one turn fewer) and <name>_tm2cut (TM2 space 1.5 um)
#   SPIRAL_OUT=dir        write the GDS and CDL there instead of build/spirals (tests use their own folder)
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root cells spiral.tcl]
set out [file join $root build spirals]
if {[info exists ::env(SPIRAL_OUT)]} { set out [file normalize $::env(SPIRAL_OUT)] }
file mkdir $out
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

set spirals [dict create]
set src [file join $root designs uwb_lna spirals.tcl]
if {[info exists ::env(SPIRAL_FILE)]} { set src $::env(SPIRAL_FILE) }
if {[file exists $src] && !([info exists ::env(SPIRAL_SET)] && $::env(SPIRAL_SET) eq "test")} {
    source $src
} else {
    # test geometries (um): the deck's own example and the octagon the LNA is likely to use
    dict set spirals sq2  {shape square  turns 2 width 10 spacing 2.1 din 30}
    dict set spirals sq3  {shape square  turns 3 width 10 spacing 2.1 din 30}
    dict set spirals oct2 {shape octagon turns 2 width 6 spacing 2 din 60}
    dict set spirals oct3 {shape octagon turns 3 width 6 spacing 2 din 60}
}
set faults [expr {[info exists ::env(SPIRAL_FAULTS)] && $::env(SPIRAL_FAULTS)}]

proc fmt {v} { return [string trimright [string trimright [format %.4f $v] 0] .] }

# CDL for KLayout LVS: the inductor sits in <name>_ind inside the layout; the schematic is flat.
proc write_cdl {file cell p} {
    set f [open $file w]
    puts $f "* $cell: agbench spiral, [dict get $p shape] [dict get $p turns] turns"
    puts $f ".subckt $cell A B"
    puts $f "L1 A B sub inductor w=[fmt [dict get $p width]]u s=[fmt [dict get $p spacing]]u\
d=[fmt [dict get $p din]]u nr_r=[dict get $p turns]"
    puts $f ".ends"
    close $f
}

proc write_gds {cell out python root} {
    load $cell
    set gds [file join $out $cell.gds]
    gds write $gds
    exec $python [file join $root flow spiral_marks.py] $gds
}

set t0 [::tcl::clock::milliseconds]
dict for {name p} $spirals {
    dict with p {}
    spiral_cell $name $shape $turns $width $spacing $din
    write_gds $name $out $python $root
    write_cdl [file join $out $name.cdl] $name $p
    puts "SPIRAL $name $shape n=$turns w=$width s=$spacing din=$din bbox=[spiral_bbox $shape $turns $width $spacing $din]"
    if {$faults} {
        if {$turns >= 2} {
            spiral_remove_turn ${name}_turn_removed $shape $turns $width $spacing $din
            write_gds ${name}_turn_removed $out $python $root
            write_cdl [file join $out ${name}_turn_removed.cdl] ${name}_turn_removed $p   ;# original netlist
        } else {
            puts "SPIRAL $name: one turn, no turn_removed fault"
        }
        spiral_spacing_cut ${name}_tm2cut $shape $turns $width $spacing $din 1.5
        write_gds ${name}_tm2cut $out $python $root
    }
}
puts "SPIRAL done in [expr {[::tcl::clock::milliseconds] - $t0}] ms"
quit -noprompt
