# spec: the specification table of a block (designs/<block>/spec.tcl) and the checker.
# A row: figure, the brief's limit (text and checks), the limit in force (checks), the bench that measures it,
# the conditions, and the engineering reason when the limit in force differs from the brief.
namespace eval spec {}

proc spec::load {block} {
    set f [file join [util::design_dir $block] spec.tcl]
    if {![file exists $f]} { util::fail "design '$block' has no spec table ($f)" }
    return [load_file $f]
}
proc spec::load_file {f} {
    set i [interp create -safe]
    $i eval {set ::rows {}}
    $i alias row spec::_row $i
    if {[catch {$i eval [util::slurp $f]} err]} { interp delete $i; util::fail "malformed spec table $f: $err" }
    set rows [$i eval {set ::rows}]
    interp delete $i
    if {![llength $rows]} { util::fail "spec table $f has no rows" }
    return $rows
}
proc spec::_row {i id args} {
    set r [dict create id $id figure $id brief "" brief_checks {} checks {} bench "" over "" reason "" block ""]
    foreach {k v} $args {
        set k [string trimleft $k -]
        if {![dict exists $r $k]} { error "row $id: unknown field -$k" }
        dict set r $k $v
    }
    foreach c [concat [dict get $r checks] [dict get $r brief_checks]] {
        if {[llength $c] != 3 || [lindex $c 1] ni {<= >= < >} || ![string is double -strict [lindex $c 2]]} {
            error "row $id: check '$c' is not {figure <=|>=|<|> number}"
        }
    }
    if {![llength [dict get $r checks]]} { error "row $id has no -checks" }
    $i eval [list lappend ::rows $r]
}
proc spec::holds {v op lim} { expr "\$v $op \$lim" }
proc spec::margin {v op lim} {
    if {$op in {<= <}} { return [expr {$lim - $v}] }
    return [expr {$v - $lim}]
}

# evaluate: figures is a dict figure -> value (worst case already taken); benches = benches that ran.
# Returns a list of result dicts, one per check of each row whose bench ran.
proc spec::evaluate {rows figures benches {crashed {}}} {
    set out {}
    foreach r $rows {
        if {[dict get $r bench] ni $benches} continue
        foreach c [dict get $r checks] bc [dict get $r brief_checks] {
            if {$c eq ""} continue
            lassign $c fig op lim
            set res [dict create row [dict get $r id] figure [dict get $r figure] brief [dict get $r brief] \
                         check $c brief_check $bc value "" margin "" status FAIL corner "" note ""]
            if {[dict get $r bench] in $crashed} {
                dict set res note "simulation crashed"
            } elseif {![dict exists $figures $fig]} {
                dict set res note "figure $fig missing from the bench output"
            } else {
                lassign [dict get $figures $fig] v corner
                dict set res value $v
                dict set res corner $corner
                dict set res margin [margin $v $op $lim]
                if {[holds $v $op $lim]} { dict set res status PASS }
            }
            lappend out $res
        }
    }
    return $out
}

# worst: given per-point figures {point {fig val ...}} and rows, the worst value of each figure with its point
proc spec::worst {rows perpoint} {
    set w [dict create]
    foreach r $rows {
        foreach c [dict get $r checks] {
            lassign $c fig op lim
            dict for {pt figs} $perpoint {
                if {![dict exists $figs $fig]} continue
                set v [dict get $figs $fig]
                if {![dict exists $w $fig] || [margin $v $op $lim] < [margin [lindex [dict get $w $fig] 0] $op $lim]} {
                    dict set w $fig [list $v $pt]
                }
            }
        }
    }
    return $w
}

proc spec::table {results {showcorner 0}} {
    set hdr [list Row Check "Limit in force" "Brief" Measured Margin Status]
    if {$showcorner} { lappend hdr "Binding point" }
    set lines [list $hdr]
    foreach r $results {
        lassign [dict get $r check] fig op lim
        set l [list [dict get $r row] $fig "$op $lim" [dict get $r brief] \
                   [expr {[dict get $r value] eq "" ? "-" : [util::fmt [dict get $r value]]}] \
                   [expr {[dict get $r margin] eq "" ? "-" : [util::fmt [dict get $r margin]]}] \
                   [string trim "[dict get $r status] [dict get $r note]"]]
        if {$showcorner} { lappend l [dict get $r corner] }
        lappend lines $l
    }
    return [columns $lines]
}
proc spec::columns {lines} {
    set w {}
    foreach l $lines { set i 0; foreach c $l { set n [string length $c]; if {$i >= [llength $w]} { lappend w $n } elseif {$n > [lindex $w $i]} { lset w $i $n }; incr i } }
    set out ""
    foreach l $lines { set i 0; set s ""; foreach c $l { append s [format "%-*s  " [lindex $w $i] $c]; incr i }; append out [string trimright $s]\n }
    return $out
}
proc spec::failed {results} {
    foreach r $results { if {[dict get $r status] ne "PASS"} { return 1 } }
    return 0
}
# record: the fixed values of the first milestone, one line per row (guarded by a test)
proc spec::record {block} {
    set out ""
    foreach r [load $block] { append out "[dict get $r id] | [dict get $r checks]\n" }
    return $out
}
# show: the spec table as a designer reads it
proc spec::show {block} {
    set lines [list [list Row Figure "Brief" "Limit in force" Bench Over Reason]]
    foreach r [load $block] {
        lappend lines [list [dict get $r id] [dict get $r figure] [dict get $r brief] \
            [join [lmap c [dict get $r checks] {join $c " "}] "; "] [dict get $r bench] [dict get $r over] \
            [expr {[dict get $r reason] eq "" ? "confirmed" : [dict get $r reason]}]]
    }
    return [columns $lines]
}
