source [file join [file dirname [info script]] common.tcl]
test cli-help {help lists the brief's commands} -body {
    lassign [agb help] rc out
    list $rc [expr {[string match *corners* $out] && [string match *signoff* $out] && [string match *datasheet* $out]}]
} -result {0 1}
test cli-unknown {an unknown command: one-line error, usage, exit 2} -body {
    lassign [agb frobnicate] rc out
    list $rc [string match "*unknown command 'frobnicate'*usage:*" $out]
} -result {2 1}
test cli-missing-design {a missing design is named, exit 2} -body {
    lassign [agb run sp no_such_block] rc out
    list $rc [string match "*missing design 'no_such_block'*" $out]
} -result {2 1}
test cli-missing-arg {a missing argument gives the usage} -body {
    lassign [agb run] rc out; list $rc [string match "*usage: agbench run*" $out]
} -result {2 1}
test cli-bad-option {an unknown option is named with the valid ones} -body {
    lassign [agb hand uwb_lna -colour red] rc out; list $rc [string match "*unknown option '-colour'*-corner*" $out]
} -result {2 1}
test cli-bad-corner {an unknown corner lists the valid ones} -body {
    lassign [agb run sp uwb_lna -corner xx] rc out; list $rc [string match "*unknown corner 'xx'; valid corners: tt, ss, ff, sf, fs*" $out]
} -result {2 1}
test cli-bad-temp {a temperature out of range is an error} -body {
    lassign [agb run sp uwb_lna -temp 300] rc out; list $rc [string match "*temperature '300' out of range*" $out]
} -result {2 1}
set d [tmpdir init]
set env(AGBENCH_DESIGNS) $d
test init-new {init creates a design from the template} -body {
    lassign [agb init x -pdk ihp-sg13g2] rc out
    # the new design's netlist names it, its spec table loads, its sp bench has the corner lines agbench rewrites
    list $rc [regexp -line {^\.subckt x\M} [util::slurp $d/x/x.spice]] [expr {[llength [spec::load_file $d/x/spec.tcl]] > 0}] \
        [regexp -line {^\.lib cornerMOSlv\.lib \S+$} [util::slurp $d/x/benches/sp.cir]]
} -result {0 1 1 1}
test init-twice {init refuses to overwrite and leaves the design unchanged} -body {
    # its own design (x2): the test makes what it needs
    agb init x2 -pdk ihp-sg13g2
    set f [open $d/x2/x2.spice a]; puts $f "* my own edit"; close $f
    set before [exec md5sum $d/x2/x2.spice]
    lassign [agb init x2 -pdk ihp-sg13g2] rc out
    list $rc [string match "*already exists*" $out] [expr {[exec md5sum $d/x2/x2.spice] eq $before}]
} -result {2 1 1}
test init-bad-pdk {an unknown PDK is refused with the known ones} -body {
    lassign [agb init y -pdk nokit] rc out
    list $rc [string match "*unknown PDK 'nokit'; known PDKs: ihp-sg13g2*" $out] [file exists $d/y]
} -result {2 1 0}
test init-lna-bias {init works for lna_bias, with its own ports} -body {
    lassign [agb init lna_bias -pdk ihp-sg13g2] rc out
    list $rc [string match "*.subckt lna_bias VDD GND VG1 VBS*" [util::slurp $d/lna_bias/lna_bias.spice]]
} -result {0 1}
test init-uwb-lna {init works for uwb_lna} -body {
    lassign [agb init uwb_lna -pdk ihp-sg13g2] rc out
    list $rc [string match "*.subckt uwb_lna IN OUT VDD GND*" [util::slurp $d/uwb_lna/uwb_lna.spice]]
} -result {0 1}
unset env(AGBENCH_DESIGNS)
file delete -force $d
# check_tools: what agbench cannot install is checked and a missing one named. PATH: the tools given, then a folder of
# links to every other command of /usr/local/bin, /usr/bin and /bin (the tools sit in more than one of them)
set ::tools {ngspice magic klayout netgen xschem openvaf}
proc tool_farm {} {
    if {[info exists ::farm]} { return $::farm }
    set ::farm [tmpdir tools-farm]
    foreach dir {/usr/local/bin /usr/bin /bin} {
        foreach f [glob -nocomplain -directory $dir *] {
            set n [file tail $f]
            if {$n in $::tools || [file exists $::farm/$n]} continue
            catch { file link -symbolic $::farm/$n $f }
        }
    }
    return $::farm
}
proc check_tools {drop {pdkroot ""}} {
    set d [tmpdir tools-$drop]
    foreach t $::tools { if {$t ne $drop} { file link -symbolic $d/$t [lindex [auto_execok $t] 0] } }
    set root [expr {$pdkroot eq "" ? $::env(PDK_ROOT) : $pdkroot}]
    set rc [util::status [catch {exec env PATH=$d:[tool_farm] PDK_ROOT=$root PYTHON_EXE=[pdk::python] sh $::root/flow/check_tools.sh} out opts] $opts]
    list $rc $out
}
test cli-tools-all {every tool and the kit present: versions printed once each, exit 0} -body {
    lassign [check_tools none] rc out
    list $rc [regexp -all -line {^  ngspice-45} $out] [regexp -all -line {^  magic 8\.3} $out] [regexp -all -line {^  KLayout 0\.30} $out] \
        [regexp -all -line {^  kit } $out] [string match "*tools: all found*" $out]
} -result {0 1 1 1 1 1}
foreach t {ngspice magic klayout netgen xschem openvaf} {
    test cli-tools-no-$t "a missing $t is named, with what would be right; exit 1" -body {
        lassign [check_tools $t] rc out
        list $rc [regexp -all -line "^MISSING $t: not on PATH \\(" $out] [regexp -all -line {^MISSING} $out]
    } -result {1 1 1}
}
test cli-tools-no-kit {a PDK_ROOT without the kit is named; exit 1} -body {
    lassign [check_tools none [tmpdir tools-nokit]] rc out
    list $rc [string match "*MISSING kit: no */ihp-sg13g2 (the IHP Open PDK's ihp-sg13g2; set PDK_ROOT*" $out]
} -result {1 1}
test cli-kit-names {the tests name no kit installed beside ihp-sg13g2 (a wrong kit name is the made-up nokit)} -body {
    set others [lmap k [glob -nocomplain -type d -tails -directory $::env(PDK_ROOT) *] { if {$k eq "ihp-sg13g2"} continue; set k }]
    set kits {}
    foreach f [glob $::root/tests/*.test $::root/tests/*.tcl] {
        set t [string tolower [util::slurp $f]]
        foreach k $others { if {[string first [string tolower $k] $t] >= 0} { lappend kits "[file tail $f]: $k" } }
    }
    set kits
} -result {}
cleanupTests
