# unmet: the one list of unmet figures (tests/cases/unmet.tcl): read, checked against the spec tables, printed.
namespace eval unmet {
    variable stages {pre-layout post-layout {not in CI} {not built}}
}

proc unmet::path {} { file join [util::home] tests cases unmet.tcl }

# load: the rows of the list as dicts; a malformed row is an error naming it and what would be right
proc unmet::load {{f ""}} {
    if {$f eq ""} { set f [path] }
    util::rows $f unmet unmet::_row "list of unmet figures"
}
proc unmet::_row {i block stage check args} {
    variable stages
    if {$stage ni $stages} { error "row $block $check: stage '$stage' is not one of: [join $stages {, }]" }
    set r [dict create block $block stage $stage check $check layout "" measured {} what "" built "" reason "" attempts {}]
    foreach {k v} $args {
        set k [string trimleft $k -]
        if {![dict exists $r $k] || $k in {block stage check}} { error "row $block $check: unknown field -$k" }
        dict set r $k $v
    }
    if {[string trim [dict get $r reason]] eq ""} { error "row $block $check has no -reason" }
    if {$stage in {pre-layout post-layout}} { dict set r layout [lindex [split $stage -] 0] }
    if {[dict get $r what] eq "" && [dict get $r layout] ni {pre post}} { error "row $block $check: a spec check needs -layout pre|post" }
    if {[dict get $r what] ne "" && [dict get $r built] eq ""} { error "row $block $check: an item not built needs -built (a test that is true once it exists)" }
    if {[llength [dict get $r attempts]] > 3} { error "row $block $check: more than 3 attempts recorded" }
    $i eval [list lappend ::rows $r]
}

# expected: the checks of `block` that CI's judgement at layout stage pre|post must show as not passing
proc unmet::expected {block layout {rows ""}} {
    if {$rows eq ""} { set rows [load] }
    set out {}
    foreach r $rows {
        if {[dict get $r block] eq $block && [dict get $r what] eq "" && [dict get $r layout] eq $layout} { lappend out [dict get $r check] }
    }
    lsort -unique $out
}

# spec_row: the spec row of block holding a check on figure fig, with that check: {row check}, or ""
proc unmet::spec_row {block fig} {
    foreach r [spec::load $block] {
        foreach c [dict get $r checks] { if {[spec::fig $c] eq $fig} { return [list $r $c] } }
    }
    return ""
}

# --- tests a not-built row names in -built: true once the item exists in the project ---
proc unmet::users {block} {
    set out {}
    foreach d [glob -nocomplain -type d [util::designs_dir]/*] {
        if {![file exists $d/design.tcl]} continue
        set t [util::slurp $d/design.tcl]
        if {[dict exists $t uses] && $block in [dict get $t uses]} { lappend out [file tail $d] }
    }
    lsort $out
}
proc unmet::make_target {t} { regexp -line "^$t\\s*:" [util::slurp [file join [util::home] Makefile]] }
proc unmet::design_key {k} {
    foreach f [glob -nocomplain [util::designs_dir]/*/design.tcl] { if {[dict exists [util::slurp $f] $k]} { return 1 } }
    return 0
}
proc unmet::built {r} { namespace eval ::unmet [dict get $r built] }

# table: the list as a designer reads it: one line a row, its reason and attempts below
proc unmet::table {{rows ""}} {
    if {$rows eq ""} { set rows [load] }
    set lines [list [list Block Stage Check "Measured (point)" "Limit in force" "Brief" Attempts]]
    set notes {}
    foreach r $rows {
        set lim "-"; set brief "-"
        if {[dict get $r what] eq ""} {
            lassign [spec_row [dict get $r block] [dict get $r check]] sr c
            if {$sr ne ""} { set lim [lrange $c 1 2]; set brief [dict get $sr brief] }
        }
        set check [dict get $r check]
        lassign [dict get $r measured] v pt where
        set meas [expr {$v eq "" ? "never measured" : "[util::fmt $v] $pt"}]
        set att [expr {[dict get $r stage] in {pre-layout post-layout} ? "[llength [dict get $r attempts]] of 3" : "-"}]
        lappend lines [list [dict get $r block] [dict get $r stage] $check $meas $lim $brief $att]
        lappend notes "  [dict get $r block] $check[expr {[dict get $r what] ne "" ? " ([dict get $r what])" : ""}]: [dict get $r reason][expr {$where ne "" ? " (measured by $where)" : ""}]"
        foreach a [dict get $r attempts] { lappend notes "    attempt: $a" }
    }
    set out "UNMET FIGURES ([llength $rows] rows, [file tail [path]]):\n[spec::columns $lines]"
    append out [join $notes \n]\n
    return $out
}
