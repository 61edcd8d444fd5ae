# corners: every bench of a block over a PVT grid, in parallel, worst case per spec row with its binding point
namespace eval corners {}

proc corners::ncpu {} {
    if {[info exists ::env(AGBENCH_JOBS)]} { return $::env(AGBENCH_JOBS) }
    if {![catch {exec nproc} n]} { return $n }
    return 2
}
proc corners::cmd {argv} {
    if {[llength $argv] < 1} { util::fail "usage: agbench corners <design> ?-corners tt,ss,ff,sf,fs? ?-temp -40,27,85? ?-points tt/27,ss/85? ?-benches b1,b2? ?-short 0|1?" }
    set argv [lassign $argv block]
    set design [util::design $block]
    set o [util::options $argv [dict create corners tt,ss,ff,sf,fs temp -40,27,85 points "" benches [join [dict get $design benches] ,] short 0] corners]
    set cs [lmap c [split [dict get $o corners] ,] {string map {mos_ ""} $c}]
    foreach c $cs { pdk::corner_sections $c }
    set ts [lmap t [split [dict get $o temp] ,] {pdk::check_temp $t}]
    # the grid, or a list of single points (corner/temp) such as the CI's tt/27,ss/85,ff/-40
    set pts {}
    foreach c $cs { foreach t $ts { lappend pts [list $c $t] } }
    if {[dict get $o points] ne ""} {
        set pts {}
        foreach p [split [dict get $o points] ,] {
            if {![regexp {^(\w+)/(-?[0-9.]+)$} $p -> c t]} { util::fail "bad point '$p'; write corner/temp, e.g. ss/85" }
            set c [string map {mos_ ""} $c]
            pdk::corner_sections $c; pdk::check_temp $t
            lappend pts [list $c $t]
        }
    }
    set bs [split [dict get $o benches] ,]
    foreach b $bs { if {$b ni [dict get $design benches]} { util::fail "design '$block' has no bench '$b'; benches: [join [dict get $design benches] {, }]" } }
    return [sweep $design $pts $bs [dict get $o short]]
}
# sweep: returns 1 on any failing row or crash; prints a worst-case table
proc corners::sweep {design pts bs short {files {}} {reskey ""}} {
    set block [dict get $design name]
    set jobs {}
    foreach p $pts { lassign $p c t; foreach b $bs {
        lappend jobs [list $b $c $t] [list $b $c $t [dict create files $files csparam [dict create short $short]]]
    } }
    set n [corners::ncpu]
    puts "agbench corners $block: [llength $pts] PVT points ([join [lmap p $pts {join $p /}] {, }]), benches [join $bs ,], [expr {[llength $jobs]/2}] runs on $n cores[expr {$short ? " (short form)" : ""}]"
    set t0 [clock milliseconds]
    set results [bench::run_many $design $jobs $n corners::progress]
    lassign [bench::per_point $results 1] perpoint crashed
    set ev [judge $block $perpoint $bs [lsort -unique $crashed] [expr {$files eq "" ? "pre" : "post"}]]
    puts "\nWorst case over [dict size $perpoint] PVT points ([format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s):"
    puts [spec::table $ev 1]
    set csv "point,[join [lsort -unique [concat {*}[lmap {p f} $perpoint {dict keys $f}]]] ,]\n"
    set keys [lrange [split [lindex [split $csv \n] 0] ,] 1 end]
    dict for {p f} $perpoint { append csv "$p,[join [lmap k $keys {expr {[dict exists $f $k] ? [dict get $f $k] : ""}}] ,]\n" }
    set out [util::fresh_dir [file join [util::build] corners] $block]
    util::spit $out/corners.csv $csv
    util::spit $out/worst.txt [spec::table $ev 1]
    puts "per-point figures: $out/corners.csv"
    set bad [expr {[spec::failed $ev] || [llength $crashed]}]
    set runs [dict create]
    dict for {key res} $results { dict set runs $key [dict get $res run] }
    if {$reskey eq ""} { set reskey [expr {$files eq "" ? "corners" : "post"}] }
    util::save_result $block $reskey \
        [dict create when [util::now] short $short \
             points $pts evaluation $ev perpoint $perpoint runs $runs failed $bad]
    puts [expr {$bad ? "RESULT: FAIL" : "RESULT: PASS"}]
    return $bad
}
# judge: every row of the block's spec over the points that ran (worst case of each check); the rows of other
# stages (Monte Carlo, layout area) from their stored results; a row with neither is MISSING and fails
proc corners::judge {block perpoint bs crashed stage} {
    set rows [spec::load $block]
    lassign [spec::stored $block $rows $bs $stage] figs more
    spec::evaluate $rows [dict merge $figs [spec::worst $rows $perpoint]] [concat $bs $more] $crashed
}
proc corners::progress {key res k n} {
    lassign $key b c t
    set st [expr {[dict get $res status] eq "ok" ? "done" : "CRASHED"}]
    puts "  \[$k/$n\] $b $c/${t}C $st"
    flush stdout
}
