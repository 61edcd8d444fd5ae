# benchmark: wall time of `agbench corners` on the full grid (15 PVT points x every bench, full form) and the raw
# ngspice time of the same decks, so agbench's own overhead shows. Not a test: it prints numbers (Markdown).
# Usage: tclsh tests/benchmark.tcl ?block? ?jobs? ?report.md?
# To emulate a 2-core machine run it as `taskset -c 0,1 tclsh tests/benchmark.tcl uwb_lna 2 docs/benchmark.md`.
set root [file dirname [file dirname [file normalize [info script]]]]
set block [expr {[llength $argv] > 0 ? [lindex $argv 0] : "uwb_lna"}]
set jobs  [expr {[llength $argv] > 1 ? [lindex $argv 1] : 2}]
set report [expr {[llength $argv] > 2 ? [lindex $argv 2] : ""}]
set env(AGBENCH_JOBS) $jobs
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
# a private build folder: other runs writing build/ at the same time must not be counted or replayed
set stamp [clock format [clock seconds] -format %Y%m%d-%H%M%S]
set env(AGBENCH_BUILD) [file join $root build benchmark $stamp]
file mkdir $env(AGBENCH_BUILD)

set t0 [clock milliseconds]
set rc [catch {exec tclsh $root/bin/agbench corners $block -corners tt,ss,ff,sf,fs -temp -40,27,85 -short 0 2>@1} out]
set wall [expr {([clock milliseconds]-$t0)/1000.0}]
set fh [open $env(AGBENCH_BUILD)/corners.log w]; puts $fh $out; close $fh
set crashes [regexp -all -line {^CRASH } $out]
set verdict [expr {[regexp -line {^RESULT: (\S+)} $out -> v] ? $v : "none (exit $rc)"}]

# the decks this grid ran, from agbench's own result record (key = bench corner temp)
set resf [file join $env(AGBENCH_BUILD) results $block corners.dict]
if {![file exists $resf]} { puts stderr "benchmark: agbench corners wrote no result ($resf); log: $env(AGBENCH_BUILD)/corners.log"; exit 1 }
set fh [open $resf]; set runs [dict get [read $fh] runs]; close $fh

# inside the agbench run: each deck's time from agbench writing it to agbench writing its log (1 s resolution);
# wall against the sum of these over the jobs is agbench's own overhead under the same load as the run
set inside 0.0
dict for {key dir} $runs {
    set b [lindex $key 0]
    set inside [expr {$inside + [file mtime $dir/$b.log] - [file mtime $dir/$b.cir]}]
}

# replay: the same decks with plain ngspice on the same number of slots, each timed from start to exit
set ::pending [dict keys $runs]
set ::active 0
set ::times [dict create]
proc launch {key dir} {
    set b [lindex $key 0]
    set here [pwd]; cd $dir
    set fh [open "|[list ngspice -b $b.cir 2>@1]" r]
    cd $here
    fconfigure $fh -blocking 0
    fileevent $fh readable [list drain $fh $key [clock milliseconds]]
    incr ::active
}
proc drain {fh key s} {
    read $fh
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    catch {close $fh}
    dict set ::times $key [expr {([clock milliseconds]-$s)/1000.0}]
    incr ::active -1
}
set r0 [clock milliseconds]
while {[llength $::pending] || $::active} {
    while {$::active < $jobs && [llength $::pending]} {
        set ::pending [lassign $::pending key]
        launch $key [dict get $runs $key]
    }
    vwait ::active
}
set rwall [expr {([clock milliseconds]-$r0)/1000.0}]

set raw 0.0
set per [dict create]
dict for {key s} $::times {
    set raw [expr {$raw + $s}]
    set b [lindex $key 0]
    dict lappend per $b $s
}
set ideal [expr {$raw / $jobs}]
set cpu [exec sh -c {grep -m1 "model name" /proc/cpuinfo | cut -d: -f2}]
set ncpu [exec nproc]
set load [exec sh -c {cut -d' ' -f1-3 /proc/loadavg}]
set md "# Benchmark: `agbench corners $block` on the full grid\n\n"
append md "Written by `tests/benchmark.tcl` on [clock format [clock seconds] -format {%Y-%m-%d %H:%M}].\n"
append md "Machine: [string trim $cpu], $ncpu cores visible to the run ($jobs jobs), load average after the run $load; [expr {[regexp {ngspice-\d+} [exec ngspice -v] v] ? $v : "ngspice ?"}].\n\n"
append md "Grid: 5 corners x 3 temperatures = 15 PVT points x [dict size $per] benches ([join [dict keys $per] ,]), full form: [dict size $runs] runs, $crashes crashed; spec result $verdict.\n\n"
append md "| Measure | Time |\n|---|---|\n"
append md [format "| agbench corners, wall | %.1f s (%.2f min) |\n" $wall [expr {$wall/60.0}]]
append md [format "| ngspice time per deck inside that run, summed | %.0f s (over %d jobs %.1f s) |\n" $inside $jobs [expr {$inside/$jobs}]]
append md [format "| agbench overhead over that sum/jobs (same load) | %.1f %% |\n" [expr {$inside > 0 ? 100.0*($wall-$inside/$jobs)/($inside/$jobs) : 0}]]
append md [format "| same decks, plain ngspice on %d slots, wall | %.1f s |\n" $jobs $rwall]
append md [format "| same decks, sum of the ngspice times | %.1f s (ideal on %d jobs %.1f s) |\n" $raw $jobs $ideal]
append md [format "| agbench overhead over the plain replay | %.1f %% |\n" [expr {$rwall > 0 ? 100.0*($wall-$rwall)/$rwall : 0}]]
append md [format "| agbench overhead over sum/jobs | %.1f %% |\n\n" [expr {$ideal > 0 ? 100.0*($wall-$ideal)/$ideal : 0}]]
append md "| Bench | Runs | Sum of ngspice times | Slowest run |\n|---|---|---|---|\n"
dict for {b ts} $per {
    append md [format "| %s | %d | %.1f s | %.1f s |\n" $b [llength $ts] [tcl::mathop::+ {*}$ts] [tcl::mathfunc::max {*}$ts]]
}
append md "\nRun folders and the agbench log: $env(AGBENCH_BUILD)\n"
puts $md
if {$report ne ""} { set fh [open $report w]; puts -nonewline $fh $md; close $fh }
