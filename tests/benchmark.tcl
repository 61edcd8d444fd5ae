# benchmark: wall time of `agbench corners` on the full grid, and the raw ngspice time of the same decks,
# so agbench's own overhead shows. Not a test: it prints numbers. Usage: tclsh tests/benchmark.tcl ?block? ?jobs?
set root [file dirname [file dirname [file normalize [info script]]]]
set block [expr {[llength $argv] > 0 ? [lindex $argv 0] : "uwb_lna"}]
set jobs  [expr {[llength $argv] > 1 ? [lindex $argv 1] : 2}]
set env(AGBENCH_JOBS) $jobs
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set t0 [clock milliseconds]
catch {exec tclsh $root/bin/agbench corners $block -corners tt,ss,ff,sf,fs -temp -40,27,85 2>@1} out
set wall [expr {([clock milliseconds]-$t0)/1000.0}]
puts [lindex [split $out \n] 0]
# the run folders this grid wrote: every "X-corner-temp-N" folder newer than t0
set raw 0.0; set n 0
foreach d [glob -nocomplain -type d $root/build/runs/$block/*] {
    if {[file mtime $d]*1000 < $t0 - 1000} continue
    set deck [glob -nocomplain $d/*.cir]
    if {[llength $deck] != 1} continue
    set here [pwd]; cd $d
    set s [clock milliseconds]
    catch {exec ngspice -b [file tail [lindex $deck 0]] >/dev/null 2>@1}
    set raw [expr {$raw + ([clock milliseconds]-$s)/1000.0}]
    cd $here; incr n
}
set ideal [expr {$raw / $jobs}]
puts [format "agbench corners %s: %d decks, wall %.1f s on %d jobs" $block $n $wall $jobs]
puts [format "raw ngspice: %.1f s summed, %.1f s ideal on %d jobs" $raw $ideal $jobs]
puts [format "overhead of agbench over ideal: %.1f %%" [expr {$ideal > 0 ? 100.0*($wall-$ideal)/$ideal : 0}]]
