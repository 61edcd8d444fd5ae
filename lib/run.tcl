# run: one bench at one corner, figures held against the spec table
namespace eval run {}

proc run::cmd {argv} {
    if {[llength $argv] < 2} { util::fail "usage: agbench run <bench> <design> ?-corner tt|ss|ff|sf|fs? ?-temp C? ?-short 0|1?" }
    set argv [lassign $argv bench block]
    set o [util::options $argv {corner tt temp 27 short 0} "run"]
    set corner [string map {mos_ ""} [dict get $o corner]]   ;# the brief types -corner mos_ss
    pdk::corner_sections $corner
    pdk::check_temp [dict get $o temp]
    set design [util::design $block]
    if {$bench ni [dict get $design benches]} {
        util::fail "design '$block' has no bench '$bench'; benches: [join [dict get $design benches] {, }]"
    }
    set extra [dict create files {} csparam [dict create short [dict get $o short]]]
    puts "agbench run $bench $block: corner $corner, [dict get $o temp] C[expr {[dict get $o short] ? ", short form" : ""}]"
    lassign [bench::run_one $design $bench $corner [pdk::check_temp [dict get $o temp]] $extra] rundir res
    puts "run folder: $rundir"
    return [report $block $bench $res "$corner/[dict get $o temp]C"]
}
# report: print figures against the spec; 1 when a row fails or the simulation crashed
proc run::report {block bench res point} {
    set crashed {}
    if {[dict get $res status] ne "ok"} {
        lappend crashed $bench
        puts "SIMULATION CRASHED ($bench at $point):"
        foreach e [lrange [dict get $res errors] 0 9] { puts "  $e" }
    } elseif {[llength [dict get $res errors]]} {
        puts "ngspice reported:"; foreach e [lrange [dict get $res errors] 0 9] { puts "  $e" }
    }
    set figs [dict create]
    dict for {k v} [dict get $res figures] { dict set figs $k [list $v $point] }
    set results [spec::evaluate [spec::load $block] $figs [list $bench] $crashed]
    if {![llength $results]} { util::fail "no spec row of '$block' is measured by bench '$bench'" }
    puts [spec::table $results]
    set bad [expr {[spec::failed $results] || [llength $crashed]}]
    puts [expr {$bad ? "RESULT: FAIL" : "RESULT: PASS"}]
    return $bad
}
