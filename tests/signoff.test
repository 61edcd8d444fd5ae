source [file join [file dirname [info script]] common.tcl]
test lvsnet-prefixes {kit devices get the M/R/C/L prefixes KLayout LVS needs; rfmode is dropped} -body {
    set t [signoff::lvs_netlist $::root/tests/cases/split_nmos.spice {}]
    list [regexp -line {^MM1_1 OUT IN GND B sg13_lv_nmos w=12u l=0.13u ng=6$} $t] [regexp -line {^MM1_3 OUT IN GND B sg13_lv_nmos w=12u l=0.13u ng=6$} $t] \
         [regexp -line {^RR1 IN OUT GND rppd w=2u l=10u$} $t] [string match *rfmode* $t]
} -result {1 1 1 0}
test lvsnet-spiral {a spiral instance becomes an inductor device with the geometry of spirals.tcl} -body {
    set f [file join [tmpdir lvsnet] s.spice]
    util::spit $f ".subckt s A B G\nXLg2 A B G spiral_Lg2\n.ends s\n"
    signoff::lvs_netlist $f {Lg2 {shape octagon turns 3 width 6 spacing 2 din 60}}
} -match glob -result {*LLg2 A B G inductor w=6u s=2u d=60u nr_r=3*}
test lvsnet-malformed {a line that is no X-line is a clear error} -body {
    set f [file join [tmpdir lvsnet2] bad.spice]
    util::spit $f ".subckt s A B\nR1 A B 50\n.ends\n"
    signoff::lvs_netlist $f {}
} -returnCodes error -match glob -result {malformed netlist bad.spice: 'R1 A B 50' is not an X-line*}
cleanupTests
