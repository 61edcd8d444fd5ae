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
    set rows [util::rows $f row spec::_row "spec table"]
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
        if {[llength $c] != 3 || [lindex $c 1] ni {<= >= < >} || ![string is double -strict [lindex $c 2]]
                || ![regexp {^(\|\w+\||\w+)$} [lindex $c 0]]} {
            error "row $id: check '$c' is not {figure <=|>=|<|> number} (|figure| for its magnitude)"
        }
    }
    if {![llength [dict get $r checks]]} { error "row $id has no -checks" }
    $i eval [list lappend ::rows $r]
}
proc spec::holds {v op lim} { expr "\$v $op \$lim" }
# fig: the figure a check reads; a check on |fig| holds the figure's magnitude (a current of either sign)
proc spec::fig {c} { string trim [lindex $c 0] | }
proc spec::measure {c v} { expr {[string match |*| [lindex $c 0]] ? abs($v) : $v} }
# judge: {holds margin} of measured value v against check c, through the magnitude where the check asks for it
proc spec::judge {c v} {
    lassign $c - op lim
    set m [measure $c $v]
    list [holds $m $op $lim] [margin $m $op $lim]
}
proc spec::margin {v op lim} {
    if {$op in {<= <}} { return [expr {$lim - $v}] }
    return [expr {$v - $lim}]
}

# evaluate: figures is a dict check or figure -> {value point} (worst case already taken); benches = benches that ran.
# Returns one result dict per check of every row: a row whose bench did not run is MISSING (a fail, never
# skipped), a crashed bench or a figure the bench did not print fails too.
proc spec::evaluate {rows figures benches {crashed {}}} {
    set out {}
    foreach r $rows {
        foreach c [dict get $r checks] bc [dict get $r brief_checks] {
            if {$c eq ""} continue
            set fig [fig $c]
            set res [dict create row [dict get $r id] figure [dict get $r figure] brief [dict get $r brief] \
                         check $c brief_check $bc value "" margin "" status FAIL corner "" note ""]
            if {[dict get $r bench] ni $benches} {
                dict set res status MISSING
                dict set res note "(bench [dict get $r bench][expr {[dict get $r block] ne "" ? " of [dict get $r block]" : ""}] did not run)"
            } elseif {[dict get $r bench] in $crashed} {
                dict set res note "simulation crashed"
            } elseif {![dict exists $figures $c] && ![dict exists $figures $fig]} {
                dict set res note "figure $fig missing from the bench output"
            } else {
                # the worst case of this check (spec::worst), else the figure itself (one point)
                lassign [dict get $figures [expr {[dict exists $figures $c] ? $c : $fig}]] v corner
                lassign [judge $c $v] ok m
                dict set res value $v
                dict set res corner $corner
                dict set res margin $m
                if {$ok} { dict set res status PASS }
            }
            lappend out $res
        }
    }
    return $out
}
# stored: figures of the rows whose bench is not among those that just ran, read from the stored result of the
# stage that measures them (`agbench mc`, `agbench tile`; a row's -block names another block's bench). A post-layout
# judgement reads only post-layout results (<bench>-post), except the layout's own area. Returns {figures benches}.
proc spec::stored {block rows ran stage} {
    set figs [dict create]; set found {}
    foreach r $rows {
        set b [dict get $r bench]
        if {$b in $ran || $b in $found} continue
        # after extraction a stage's result is kept under the block signed off (its cells extracted), else under
        # the block whose bench it is
        if {$stage eq "post" && $b ne "tile"} { set src $block; set key $b-post } else {
            set src [expr {[dict get $r block] ne "" ? [dict get $r block] : $block}]; set key $b
        }
        set res [util::load_result $src $key]
        if {$res eq "" || ![dict exists $res figures] || ([dict exists $res status] && [dict get $res status] ne "ok")} continue
        set from [expr {[dict exists $res point] ? [dict get $res point] : $key}]
        set when [expr {[dict exists $res when] ? " ([dict get $res when])" : ""}]
        dict for {k v} [dict get $res figures] { dict set figs $k [list $v "$from$when"] }
        lappend found $b
    }
    list $figs $found
}
# of_bench: the rows a bench measures (a single-bench run judges these and says so)
proc spec::of_bench {rows bench} { lmap r $rows { if {[dict get $r bench] ne $bench} continue; set r } }

# worst: given per-point figures {point {fig val ...}} and rows, the worst value for each check with its point,
# keyed by the check: each side of a two-sided row has its own worst point (the least margin; for a |figure|
# check, the largest magnitude)
proc spec::worst {rows perpoint} {
    set w [dict create]
    foreach r $rows {
        foreach c [dict get $r checks] {
            set fig [fig $c]
            dict for {pt figs} $perpoint {
                if {![dict exists $figs $fig]} continue
                set v [dict get $figs $fig]
                if {![dict exists $w $c] || [lindex [judge $c $v] 1] < [lindex [judge $c [lindex [dict get $w $c] 0]] 1]} {
                    dict set w $c [list $v $pt]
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
