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
    # a deck in benches/ that is not in design.tcl's list (comparison-only benches such as zbb) runs here too,
    # but never in `agbench corners`
    set decks [lmap f [glob -nocomplain [dict get $design dir]/benches/*.cir] {file rootname [file tail $f]}]
    if {$bench ni [dict get $design benches] && $bench ni $decks} {
        util::fail "design '$block' has no bench '$bench'; benches: [join [dict get $design benches] {, }]"
    }
    set extra [dict create files {} csparam [dict create short [dict get $o short]]]
    puts "agbench run $bench $block: corner $corner, [dict get $o temp] C[expr {[dict get $o short] ? ", short form" : ""}]"
    lassign [bench::run_one $design $bench $corner [pdk::check_temp [dict get $o temp]] $extra] rundir res
    puts "run folder: $rundir"
    set point "$corner/[dict get $o temp]C"
    if {$bench ni [lmap r [spec::load $block] {dict get $r bench}]} { return [compare_only $block $bench $res $point $rundir [dict get $o short]] }
    return [report $block $bench $res $point]
}
# compare_only: a bench no spec row reads (e.g. zbb): figures printed and stored for the datasheet, never a pass mark;
# 1 only when the simulation crashed
proc run::compare_only {block bench res point rundir short} {
    puts "comparison only (no spec row reads bench '$bench'):"
    dict for {k v} [dict get $res figures] { puts [format "  %-14s %s" $k [util::fmt $v]] }
    if {[dict get $res status] ne "ok"} {
        puts "SIMULATION CRASHED ($bench at $point):"
        foreach e [lrange [dict get $res errors] 0 9] { puts "  $e" }
        return 1
    }
    foreach e [lrange [dict get $res errors] 0 9] { puts "  ngspice: $e" }
    util::save_result $block $bench [dict create figures [dict get $res figures] point $point short $short run $rundir \
        errors [dict get $res errors] when [clock format [clock seconds] -format {%Y-%m-%d %H:%M}]]
    puts "stored: [file join [util::build] results $block $bench.dict]"
    return 0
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
    set rows [spec::load $block]
    set results [spec::evaluate [spec::of_bench $rows $bench] $figs [list $bench] $crashed]
    if {![llength $results]} { util::fail "no spec row of '$block' is measured by bench '$bench'" }
    puts [spec::table $results]
    set others [lsort -unique [lmap r $rows { if {[dict get $r bench] eq $bench} continue; dict get $r id }]]
    if {[llength $others]} { puts "judged here: the rows of bench $bench only; rows [join $others {, }] are judged by `agbench corners $block`" }
    set bad [expr {[spec::failed $results] || [llength $crashed]}]
    puts [expr {$bad ? "RESULT: FAIL" : "RESULT: PASS"}]
    return $bad
}
