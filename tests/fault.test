source [file join [file dirname [info script]] common.tcl]
# CI plants the brief's six faults and the generic ones; each must be caught by the named checks
proc srcsum {} { exec md5sum {*}[glob $::root/designs/*/*.spice $::root/designs/*/spirals.tcl] }
set before [srcsum]
# names: what the failing check must say in plain text (the mismatching device, the rule with its first location)
foreach {name by names} {
    m1_w_half           {row s21, row s11, lvs} *
    vbs_short_vdd       {row ibody, lvs}        *
    rfb_open            {row s11, lvs}          *
    spiral_turn_removed {row s11, row s21, lvs} {*device layout * <-> schematic CORE.LG1*}
    tm2_spacing_cut     {drc}                   {*TM2.b: * (first in *)*}
    guard_ring_missing  {guard}                 *
} {
    test fault-$name "planted fault $name is caught by: $by" -body {
        lassign [agb fault uwb_lna $name] rc out
        list $rc [string match "*CAUGHT by: $by*" $out] [string match $names $out]
    } -result {0 1 1}
}
test fault-mutants {seeded random layout mutants: the catch rate is reported, survivors listed} -body {
    lassign [agb fault uwb_lna -mutants -n 4 -seed 11] rc out
    # seeded: the same four mutants every run; all four caught (measured 2026-12-17)
    list $rc [regexp {MUTANTS uwb_lna: (\d) of 4 caught \(\d+ %\), seed 11} $out -> c] $c
} -result {0 1 4}
test fault-unknown {an unknown fault is a clear error listing the faults} -body {
    lassign [agb fault uwb_lna m2_gone] rc out
    list $rc [string match "*unknown fault 'm2_gone'; faults: m1_w_half, vbs_short_vdd*" $out]
} -result {2 1}
test fault-sources-untouched {planting never touches the sources} -body {
    expr {[srcsum] eq $before}
} -result 1
cleanupTests
