# bench: copy a hand-written deck into a fresh run folder, set its corner, run ngspice, read AGB figures.
namespace eval bench {}

# prepare: returns the run folder holding the rewritten deck, the design's netlists and the kit .spiceinit
proc bench::prepare {design bench corner temp {extra {}}} {
    set block [dict get $design name]
    set deck [file join [dict get $design dir] benches $bench.cir]
    if {![file exists $deck]} {
        set have [lmap f [glob -nocomplain [dict get $design dir]/benches/*.cir] {file rootname [file tail $f]}]
        util::fail "design '$block' has no bench '$bench' ($deck); benches: [join [lsort $have] {, }]"
    }
    pdk::check_temp $temp
    set secs [pdk::corner_sections $corner]
    set run [util::fresh_dir [file join [util::build] runs $block] $bench-$corner-[string map {- m} $temp]]
    set text [rewrite [util::slurp $deck] $secs $temp $extra $deck]
    util::spit [file join $run $bench.cir] $text
    # the deck includes design netlists by bare name: copy this block's and those it uses
    foreach b [concat [list $block] [dict get $design uses]] {
        foreach f [glob -nocomplain [file join [util::design_dir $b] *.spice]] {
            file copy -force $f $run
        }
    }
    foreach f [dict get $extra files] { file copy -force $f $run }
    spiceinit $run
    return $run
}

# spiceinit: the kit's .spiceinit in a run folder, with one OpenMP thread per ngspice: agbench runs benches in
# parallel, one per core; ngspice 45 starts two threads per process otherwise (OMP_NUM_THREADS is not read),
# measured 5x slower when cores are shared. Every ngspice run of agbench gets its .spiceinit from here.
proc bench::spiceinit {run} {
    file copy -force [pdk::spiceinit] [file join $run .spiceinit]
    set f [open [file join $run .spiceinit] a]; puts $f "* agbench: one thread per ngspice (benches run in parallel)\nset num_threads=1"; close $f
}

# rewrite: corner lines, temperature and .csparam switches; each must appear exactly once if it is set
proc bench::rewrite {text secs temp extra deck} {
    lassign $secs mos res cap
    if {[dict exists $extra sections]} { lassign [dict get $extra sections] mos res cap }
    set subs [list \
        {^\.lib\s+cornerMOSlv\.lib\s+\S+} ".lib cornerMOSlv.lib $mos" \
        {^\.lib\s+cornerRES\.lib\s+\S+}   ".lib cornerRES.lib $res" \
        {^\.lib\s+cornerCAP\.lib\s+\S+}   ".lib cornerCAP.lib $cap" \
        {^\.temp\s+\S+}                   ".temp $temp"]
    foreach {re new} $subs {
        set n [regsub -all -line -nocase $re $text $new text]
        if {$n != 1} { util::fail "malformed bench $deck: expected one line matching '[string range $re 1 end]', found $n" }
    }
    if {[dict exists $extra csparam]} {
        dict for {k v} [dict get $extra csparam] {
            set n [regsub -all -line "^\\.csparam\\s+$k\\s*=\\s*\\S+" $text ".csparam $k=$v" text]
            if {$n != 1} { util::fail "malformed bench $deck: it has no line '.csparam $k=...' (needed for this run)" }
        }
    }
    return $text
}

# start: launch ngspice on a prepared run; the callback gets (run result-dict) when it ends
proc bench::start {run bench callback {progress {}}} {
    set ng [util::need_tool ngspice]
    # ngspice resolves .include against the cwd: run it inside the folder
    set here [pwd]
    cd $run
    set fh [open "|[list $ng -b $bench.cir 2>@1]" r]
    cd $here
    fconfigure $fh -blocking 0 -buffering line
    set ::bench::log($fh) ""
    fileevent $fh readable [list bench::_read $fh $run $bench $callback $progress]
    return $fh
}
proc bench::_read {fh run bench callback progress} {
    while {[gets $fh line] >= 0} {
        append ::bench::log($fh) $line\n
        if {$progress ne "" && [regexp {^AGB-PROGRESS\s+(\d+)\s+(\d+)} $line -> k n]} { {*}$progress $k $n }
    }
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    set rc 0
    if {[catch {close $fh} err opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set rc [lindex $ec 2] } else { set rc 1 }
    }
    set log $::bench::log($fh); unset ::bench::log($fh)
    util::spit [file join $run $bench.log] $log
    {*}$callback $run [parse $log $rc]
}

# parse: figures from AGB lines; a non-zero exit or a simulator error is a crash, never a pass
proc bench::parse {log rc} {
    set figs [dict create]
    set errs {}
    foreach line [split $log \n] {
        if {[regexp {^AGB\s+(\S+)\s+(\S+)} $line -> k v]} {
            if {[string is double -strict $v]} { dict set figs $k $v } else { lappend errs "figure $k is '$v', not a number" }
        } elseif {[regexp -nocase {^(error|fatal)|timestep too small|singular matrix|no convergence|simulation\(s\) aborted|doAnalyses|measure .* failed|failed to converge} [string trim $line]]} {
            # kit notices about unused options are not errors
            if {![regexp -nocase {osdi lib|warning} $line]} { lappend errs [string trim $line] }
        }
    }
    set status ok
    if {$rc != 0} { set status crash; lappend errs "ngspice exited with status $rc" }
    return [dict create status $status figures $figs errors $errs]
}

# run_one: synchronous single bench (used by `agbench run`)
proc bench::run_one {design bench corner temp {extra {}}} {
    set run [prepare $design $bench $corner $temp $extra]
    set ::bench::done ""
    start $run $bench {apply {{run res} { set ::bench::done [list $run $res] }}} \
        {apply {{k n} { puts "  run $k of $n" }}}
    vwait ::bench::done
    return $::bench::done
}

# per_point: results of run_many -> {perpoint crashed}: figures per point (c/tC), and the benches that crashed
# (loud 1: a CRASH line with ngspice's first error for each)
proc bench::per_point {results {loud 0}} {
    set perpoint [dict create]; set crashed {}
    dict for {key res} $results {
        lassign $key b c t
        set pt "$c/${t}C"
        if {[dict get $res status] ne "ok"} {
            lappend crashed $b
            if {$loud} { puts "CRASH $b at $pt: [lindex [dict get $res errors] 0] ([dict get $res run])" }
        }
        dict for {k v} [dict get $res figures] { dict set perpoint $pt $k $v }
    }
    return [list $perpoint $crashed]
}

# run_many: jobs {key {bench corner temp extra}} in parallel on njobs slots; progress per finished job
proc bench::run_many {design jobs njobs {onfinish {}}} {
    set ::bench::pending $jobs
    set ::bench::results [dict create]
    set ::bench::active 0
    set ::bench::total [expr {[llength $jobs] / 2}]
    set ::bench::design $design
    set ::bench::onfinish $onfinish
    while {[dict size $::bench::results] < $::bench::total} {
        while {$::bench::active < $njobs && [llength $::bench::pending]} {
            set ::bench::pending [lassign $::bench::pending key spec]
            lassign $spec b c t x
            set run [prepare $design $b $c $t $x]
            incr ::bench::active
            start $run $b [list bench::_finished $key]
        }
        vwait ::bench::active
    }
    return $::bench::results
}
proc bench::_finished {key run res} {
    dict set ::bench::results $key [dict merge $res [dict create run $run]]
    if {$::bench::onfinish ne ""} { {*}$::bench::onfinish $key [dict get $::bench::results $key] [dict size $::bench::results] $::bench::total }
    incr ::bench::active -1
}
