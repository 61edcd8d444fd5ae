source [file join [file dirname [info script]] common.tcl]
# uwb_lna (with its lna_bias inside) at the CI's three PVT points, short-form benches: every row of its spec judged,
# the bias spread from lna_bias's 10-run Monte Carlo and the area from the layout (both run here first); what does
# not pass is exactly what the list of unmet figures holds for uwb_lna before layout
test lna-ci-points {every spec row of uwb_lna judged at tt/27, ss/85, ff/-40: what fails is the list of unmet figures} -body {
    lassign [agb mc lna_bias -runs 10 -seed 11] rc1
    lassign [agb tile uwb_lna -check 0] rc2
    lassign [agb corners uwb_lna -points tt/27,ss/85,ff/-40 -short 1] rc out
    set res [util::load_result uwb_lna corners]
    set want [unmet::expected uwb_lna pre]
    list $rc1 $rc2 [regexp -all {\[\d+/15\] \S+ \S+ done} $out] [regexp -all CRASH $out] [llength [dict get $res evaluation]] \
        [expr {[failing $res] eq $want}] [expr {$rc == ([llength $want] > 0)}] [stale uwb_lna pre $res] [failing $res]
} -match glob -result {0 0 15 0 12 1 1 {} *}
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
