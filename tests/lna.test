source [file join [file dirname [info script]] common.tcl]
# uwb_lna (with its lna_bias inside) at the CI's three PVT points, short-form benches, held against the spec
test lna-ci-points {every spec row measured at tt/27, ss/85, ff/-40: all pass but the listed, measured misses} -body {
    lassign [agb corners uwb_lna -points tt/27,ss/85,ff/-40 -short 1] rc out
    set res [util::load_result uwb_lna corners]
    list [regexp -all {\[\d+/15\] \S+ \S+ done} $out] [regexp -all CRASH $out] [expr {[failing $res] eq [known uwb_lna pre]}] [failing $res]
} -match glob -result {15 0 1 *}
test lna-run-brief {the brief's own command line: agbench run sp uwb_lna -corner mos_ss -temp 85} -body {
    lassign [agb run sp uwb_lna -corner mos_ss -temp 85 -short 1] rc out
    list [string match "*corner ss, 85 C*" $out] [regexp {s11\s+s11_max_db\s+<= -10\s+-10 dB or less\s+-[0-9.]+} $out]
} -result {1 1}
test lna-no-ideal-bias {no bench holds a bias source or servo for the block: VG1 and VBS come from lna_bias} -body {
    set bad {}
    foreach f [glob $::root/designs/uwb_lna/benches/*.cir] {
        # va_sp: the Verilog-A view; zbb: the paper's ZBB-vs-FBB comparison sets VG1/VBS itself (comparison only)
        if {[file tail $f] in {va_sp.cir zbb.cir}} continue
        set netlist [lindex [split [string map {.control \x01} [util::slurp $f]] \x01] 0]
        if {[regexp -nocase -line {^(E\S*|V(BS|G1)\S*)\s} $netlist]} { lappend bad [file tail $f] }
    }
    set bad
} -result {}
cleanupTests
