# mc: seeded Monte Carlo of a block (kit mismatch sections, re-parsed each run with mc_source in the deck)
namespace eval mc {}

proc mc::posint {name v {max 100000}} {
    if {![string is integer -strict $v] || $v < 1 || $v > $max} {
        util::fail "bad $name '$v'; expected a whole number from 1 to $max"
    }
    return $v
}
proc mc::cmd {argv} {
    if {[llength $argv] < 1} { util::fail "usage: agbench mc <design> ?-runs 40? ?-seed 11? ?-kind mismatch|stat?" }
    set argv [lassign $argv block]
    set o [util::options $argv {runs 40 seed 11 kind mismatch} mc]
    set runs [posint runs [dict get $o runs] 10000]
    set seed [posint seed [dict get $o seed] 2147483647]
    set kind [dict get $o kind]
    if {$kind ni {mismatch stat}} { util::fail "bad kind '$kind'; expected mismatch (the spec row) or stat (global process, information only)" }
    return [montecarlo [util::design $block] $runs $seed $kind]
}
# files: extracted netlists that stand in for the schematic ones (sign-off); the result is stored under
# reskey of resblock (default: mc of the block itself)
proc mc::montecarlo {design runs seed kind {files {}} {resblock ""} {reskey mc}} {
    set block [dict get $design name]
    if {$resblock eq ""} { set resblock $block }
    set bench [expr {$kind eq "mismatch" ? "mc" : "mc_stat"}]
    set secs [dict get $::pdk::mc_sections $kind]
    puts "agbench mc $block: $runs runs, seed $seed, kit sections [join $secs ,][expr {$kind eq "stat" ? " (global process: information only)" : ""}][expr {[llength $files] ? ", extracted: [join [lmap f $files {file tail $f}] {, }]" : ""}]"
    set extra [dict create files $files sections $secs csparam [dict create nruns $runs seed $seed]]
    lassign [bench::run_one $design $bench tt 27 $extra] run res
    puts "run folder: $run"
    if {[dict get $res status] eq "ok" && [file exists $run/mc.csv]} {
        set t [plot::csv $run/mc.csv]
        lassign $t names rows
        if {[llength $rows] != $runs} {
            lappend res errors "mc.csv holds [llength $rows] runs, expected $runs"
            dict set res status crash
        } else {
            foreach col [lrange $names 1 end] {
                plot::histogram $run/mc_$col.svg [plot::column $t $col] "$block Monte Carlo ($kind): $col, $runs runs, seed $seed" $col
            }
            puts "histograms: [join [lmap c [lrange $names 1 end] {string cat $run/mc_$c.svg}] { }]"
        }
    } elseif {[dict get $res status] eq "ok"} {
        lappend res errors "the deck wrote no mc.csv"; dict set res status crash
    }
    if {$kind eq "stat"} {
        foreach {k v} [dict get $res figures] { puts [format "  %-18s %s" $k [util::fmt $v]] }
        puts "(global process statistics: printed as information, not held against the spec)"
        return [expr {[dict get $res status] ne "ok"}]
    }
    set point "mc $runs runs seed $seed[expr {[llength $files] ? ", extracted" : ""}]"
    set bad [run::report $block $bench $res $point]
    util::save_result $resblock $reskey [dict create runs $runs seed $seed figures [dict get $res figures] run $run failed $bad \
        status [dict get $res status] point $point when [util::now]]
    return $bad
}
