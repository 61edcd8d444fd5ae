# util: errors, design lookup, fresh run folders, tool lookup. Nothing RF here.
namespace eval util {
    variable home [file dirname [file dirname [file normalize [info script]]]]
}

# fail: a user-facing error; code 2 = bad input/usage, 1 = a check failed, 3 = tool/simulator crash
proc util::fail {msg {code 2}} {
    return -code error -errorcode [list AGBENCH $code] $msg
}
proc util::home {} { variable home; return $home }
proc util::build {} {
    if {[info exists ::env(AGBENCH_BUILD)]} { return $::env(AGBENCH_BUILD) }
    return [file join [home] build]
}
proc util::need_tool {name} {
    set p [auto_execok $name]
    if {$p eq ""} { fail "tool '$name' not found on PATH; install it or add it to PATH (agbench needs ngspice, magic, klayout, netgen, openvaf, xschem)" 3 }
    return [lindex $p 0]
}
proc util::designs_dir {} {
    if {[info exists ::env(AGBENCH_DESIGNS)]} { return $::env(AGBENCH_DESIGNS) }
    return [file join [home] designs]
}
proc util::design_dir {block} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $block]} {
        fail "bad design name '$block'; a name starts with a letter and holds letters, digits and _"
    }
    set d [file join [designs_dir] $block]
    if {![file isdirectory $d]} {
        set known [lsort [lmap f [glob -nocomplain -type d [designs_dir]/*] {file tail $f}]]
        fail "missing design '$block' (no folder $d); known designs: [join $known {, }]; create one with: agbench init $block -pdk ihp-sg13g2"
    }
    return $d
}
# design: reads designs/<block>/design.tcl (a dict: top uses benches ...) into a dict
proc util::design {block} {
    set d [design_dir $block]
    set f [file join $d design.tcl]
    if {![file exists $f]} { fail "design '$block' has no design.tcl in $d" }
    set design [dict create top $block uses {} benches {}]
    set in [open $f]; set txt [read $in]; close $in
    if {[catch {set design [dict merge $design $txt]} err]} { fail "malformed $f: $err" }
    dict set design name $block
    dict set design dir $d
    return $design
}
# fresh_dir: a new run folder that never reuses an old one (runs write into fresh folders). mkdir(1) without -p
# fails on an existing folder, so two workers asking at once get different folders (Tcl's file mkdir never fails)
proc util::fresh_dir {parent stem} {
    file mkdir $parent
    for {set n 1} {$n <= 100000} {incr n} {
        set d [file join $parent $stem-$n]
        if {[file exists $d]} continue
        if {![catch {exec mkdir $d 2>@1}]} { return $d }
        if {![file exists $d]} { fail "cannot create run folder $d" 3 }
    }
    fail "no free run folder $parent/$stem-N (100000 taken); delete old runs under [build]" 3
}
# rows: the rows a data file (spec table, list of unmet figures) declares by calls of cmd, read in a safe interpreter;
# handler gets the interpreter first and appends each row to its ::rows
proc util::rows {f cmd handler what} {
    set i [interp create -safe]
    $i eval {set ::rows {}}
    $i alias $cmd $handler $i
    if {[catch {$i eval [slurp $f]} err]} { interp delete $i; fail "malformed $what $f: $err" }
    set rows [$i eval {set ::rows}]
    interp delete $i
    return $rows
}
# status: the exit status of a command run by `catch {exec ...} r opts` (rc its catch code); 99 when it did not exit
proc util::status {rc opts} {
    if {!$rc} { return 0 }
    set ec [dict get $opts -errorcode]
    expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}
}
# now: the time stamp the stored results carry
proc util::now {} { clock format [clock seconds] -format %Y-%m-%dT%H:%M:%S }
proc util::slurp {f} { set in [open $f]; set t [read $in]; close $in; return $t }
proc util::spit {f text} { file mkdir [file dirname $f]; set o [open $f w]; puts -nonewline $o $text; close $o }
# parse options of the form -name value against a dict of defaults; unknown option = usage error
proc util::options {argv defaults cmd} {
    set opts $defaults
    foreach {k v} $argv {
        set key [string trimleft $k -]
        if {![string match -* $k] || ![dict exists $defaults $key]} {
            fail "unknown option '$k' for '$cmd'; valid options: [join [lmap x [dict keys $defaults] {string cat - $x}] {, }]"
        }
        if {$v eq ""} { fail "option '$k' of '$cmd' needs a value" }
        dict set opts $key $v
    }
    if {[llength $argv] % 2} { fail "option '[lindex $argv end]' of '$cmd' needs a value" }
    return $opts
}
proc util::fmt {v} {
    if {![string is double -strict $v]} { return $v }
    return [format %.4g $v]
}
# results store: each stage leaves its measured figures under build/results/<block>/<key>.dict for the datasheet
proc util::save_result {block key value} {
    spit [file join [build] results $block $key.dict] $value
}
proc util::load_result {block key} {
    set f [file join [build] results $block $key.dict]
    if {![file exists $f]} { return "" }
    return [slurp $f]
}
