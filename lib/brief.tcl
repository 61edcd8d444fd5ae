# brief: the brief's specification table (docs/refs/brief.md, copied by `make refs`) read and held against the
# project's spec rows and corner pairing. A check of the brief is {number unit sense}, e.g. {6 mW <=}.
namespace eval brief {
    # unit of a figure name by its last _suffix (pdc_mw -> mW); a name without one of these has no unit (k_min)
    variable units {mw mW dbm dBm db dB ua uA pct % mm2 mm2}
    # the brief's words for a sense
    variable senses {less <= more >= above > below <}
    # which blocks carry the brief's rows: uwb_lna all of them (by -figure), lna_bias these row ids
    variable carries {uwb_lna all lna_bias {bias ibody}}
    # the kit library of each section of a corner, in the order {MOS RES CAP}
    variable libs {cornerMOSlv.lib cornerRES.lib cornerCAP.lib}
}

# table: the rows {figure F limit TEXT checks {{n unit sense} ...} what {word ...}} of the "| Figure | Limit |" table
proc brief::table {path} {
    set rows {}
    foreach line [table_lines $path] {
        lassign [cells $line] fig lim
        if {[catch {checks $lim} parts]} { error "brief $path row '$fig' limit '$lim': $parts" }
        lappend rows [dict create figure $fig limit $lim checks [lindex $parts 0] what [lindex $parts 1]]
    }
    if {![llength $rows]} { error "brief $path: the '| Figure | Limit |' table has no rows" }
    return $rows
}
# table_lines: the body lines of the table, the quote marks "> " taken off (the brief is quoted)
proc brief::table_lines {path} {
    set out {}
    set state head
    foreach line [split [util::slurp $path] \n] {
        regsub {^\s*(>\s?)*} $line "" line
        set line [string trim $line]
        switch $state {
            head { if {[cells $line] eq {Figure Limit}} { set state rule } }
            rule {
                if {![regexp {^\|[\s|:-]+\|$} $line]} { error "brief $path: no |---| line under the table head" }
                set state body
            }
            body { if {![string match |* $line]} break; lappend out $line }
        }
    }
    if {$state eq "head"} { error "brief $path: no '| Figure | Limit |' table" }
    return $out
}
proc brief::cells {line} {
    if {![string match |*| $line]} { return {} }
    lmap c [split [string range $line 1 end-1] |] { string trim $c }
}
# checks: a limit text -> {checks what}; "what" is the word naming a second figure of a row ("ripple"), or ""
proc brief::checks {text} {
    set checks {}; set what {}
    foreach part [split $text ,] {
        lassign [check [string trim $part]] c w
        lappend checks $c; lappend what $w
    }
    return [list $checks $what]
}
# check: one clause, "[word] N [unit] [(note)] or less|more" or "above|below N [unit]"; unreadable = error
proc brief::check {part} {
    variable senses
    set num {-?[0-9]+(?:\.[0-9]+)?}
    if {[regexp "^(?:(\[A-Za-z\]+) )?($num)(?: (\[^ ()\]+))?(?: \\(\[^)\]*\\))? or (less|more)\$" $part -> w n u s]} {
        return [list [list $n $u [dict get $senses $s]] $w]
    }
    if {[regexp "^(above|below) ($num)(?: (\[^ ()\]+))?\$" $part -> s n u]} {
        return [list [list $n $u [dict get $senses $s]] ""]
    }
    error "cannot read '$part' (want 'N unit or less|more' or 'above|below N')"
}

# name: the figure of a spec check, |name| (its magnitude) taken as name
proc brief::name {fig} { spec::fig [list $fig] }
proc brief::unit {fig} {
    variable units
    set suffix [lindex [split [name $fig] _] end]
    if {[string first _ [name $fig]] < 0 || ![dict exists $units $suffix]} { return "" }
    return [dict get $units $suffix]
}
# spec_check: a spec check {figure op number} as the brief writes it, {number unit sense}
proc brief::spec_check {c} {
    lassign $c fig op n
    list $n [unit $fig] $op
}
proc brief::same_check {c b} {
    lassign [spec_check $c] n u s
    lassign $b bn bu bs
    expr {[string is double -strict $n] && $n == $bn && $u eq $bu && $s eq $bs}
}
proc brief::said {b} { return "'[dict get $b figure] [dict get $b limit]'" }
proc brief::show {c} { lassign $c n u s; return "([string trim "$n $u"], $s)" }

# compare: brief rows against spec_rows (dict block -> spec rows); the discrepancies, {} when all agree
proc brief::compare {rows spec_rows} {
    variable carries
    set out {}
    dict for {block ids} $carries {
        if {![dict exists $spec_rows $block]} { lappend out "$block: no spec table given"; continue }
        set srows [dict get $spec_rows $block]
        lappend out {*}[missing $block $rows $srows $ids]
        foreach r $srows {
            set b [find $rows [dict get $r figure]]
            if {$b ne ""} { lappend out {*}[row_diff $block $r $b] }
        }
    }
    return $out
}
# missing: the rows a block must carry and does not (all: every brief figure; else these row ids)
proc brief::missing {block rows srows ids} {
    set out {}
    set figs [lmap r $srows { dict get $r figure }]
    if {$ids eq "all"} {
        foreach b $rows {
            if {[dict get $b figure] in $figs} continue
            lappend out "$block: no row with -figure '[dict get $b figure]' for the brief's [said $b]"
        }
        return $out
    }
    foreach id $ids {
        set r [row_of $srows $id]
        if {$r eq ""} {
            lappend out "$block: row $id missing; $block carries the brief's rows [join $ids {, }]"
        } elseif {[find $rows [dict get $r figure]] eq ""} {
            set figs [join [lmap b $rows {dict get $b figure}] {, }]
            lappend out "$block row $id: -figure '[dict get $r figure]' is none of the brief's figures ($figs)"
        }
    }
    return $out
}
proc brief::row_of {srows id} {
    foreach r $srows { if {[dict get $r id] eq $id} { return $r } }
    return ""
}
proc brief::find {rows fig} {
    foreach b $rows { if {[dict get $b figure] eq $fig} { return $b } }
    return ""
}
# row_diff: one spec row against its brief row: the -brief text verbatim, then -brief_checks and -checks
proc brief::row_diff {block r b} {
    set at "$block row [dict get $r id]"
    set out {}
    if {[dict get $r brief] ne [dict get $b limit]} {
        lappend out "$at: -brief '[dict get $r brief]' differs from the brief's [said $b]"
    }
    foreach key {brief_checks checks} {
        set cs [dict get $r $key]
        set want [dict get $b checks]
        if {[llength $cs] != [llength $want]} {
            set shown [join [lmap c $want {show $c}] { }]
            lappend out "$at: -$key has [llength $cs] check(s) ($cs), the brief's [said $b] has [llength $want]: $shown"
            continue
        }
        foreach c $cs bc $want w [dict get $b what] {
            if {![same_check $c $bc]} {
                lappend out "$at: -$key {$c} differs from the brief's [said $b] [show $bc]"
            } elseif {$w ne "" && [string first [string tolower $w] [name [lindex $c 0]]] < 0} {
                lappend out "$at: -$key {$c} does not name the brief's '$w' of [said $b]"
            }
        }
    }
    return $out
}

# flow_corners: the corner table of docs/flow.md's "## Corners" section, a dict corner -> {MOS RES CAP}
proc brief::flow_corners {path} {
    set text ""; set in 0
    foreach line [split [util::slurp $path] \n] {
        if {[string match "## *" $line]} { set in [string match "## Corners*" $line]; continue }
        if {$in} { append text " " $line }
    }
    set out [dict create]
    foreach part [split $text |] {
        if {[regexp {^\s*(\w+):\s+(\w+)\s+(\w+)\s+(\w+)} $part -> c m r k]} { dict set out $c [list $m $r $k] }
    }
    if {![dict size $out]} { error "$path: no corner table under '## Corners'" }
    return $out
}
# corner_diff: the adapter's corners against a reference pairing named by where it comes from
proc brief::corner_diff {corners ref where} {
    set out {}
    dict for {c secs} $ref {
        if {![dict exists $corners $c]} {
            lappend out "corner $c: missing from the adapter; $where pairs [join $secs /]"
        } elseif {[dict get $corners $c] ne $secs} {
            lappend out "corner $c: the adapter pairs [join [dict get $corners $c] /], $where pairs [join $secs /]"
        }
    }
    dict for {c secs} $corners {
        if {![dict exists $ref $c]} { lappend out "corner $c: in the adapter ([join $secs /]) but not in $where" }
    }
    return $out
}
# kit_sections: the section names a kit library defines (".lib name" with one word; ".lib file name" loads one)
proc brief::kit_sections {path} {
    set out {}
    foreach line [split [util::slurp $path] \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> s]} { lappend out $s }
    }
    return $out
}
# kit_diff: every section of sets (name -> {MOS RES CAP}) must exist in the kit's corner libraries under dir;
# what says what a name is in the message (corner, Monte Carlo set)
proc brief::kit_diff {sets dir {what corner}} {
    variable libs
    set out {}
    foreach lib $libs { set have($lib) [kit_sections [file join $dir $lib]] }
    dict for {c secs} $sets {
        foreach s $secs lib $libs {
            if {$s in $have($lib)} continue
            lappend out "$what $c: section $s not in the kit's $lib (it has [join $have($lib) {, }])"
        }
    }
    return $out
}
# copy_state: docs/refs/brief.md against the brief it was copied from, byte for byte
proc brief::copy_state {copy src} {
    if {![file exists $src]} { return "source absent: $src" }
    set a [bytes $copy]; set b [bytes $src]
    if {$a eq $b} { return identical }
    set i 0
    while {$i < [string length $a] && [string index $a $i] eq [string index $b $i]} { incr i }
    return "differs from $src at byte $i"
}
proc brief::bytes {f} { set in [open $f rb]; set t [read $in]; close $in; return $t }
