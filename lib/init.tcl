# init: a new design folder from a template; never overwrites an existing design
namespace eval init {}

proc init::cmd {argv} {
    if {[llength $argv] < 1 || [string match -* [lindex $argv 0]]} { util::fail "usage: agbench init <design> -pdk ihp-sg13g2" }
    set argv [lassign $argv block]
    set o [util::options $argv {pdk ""} init]
    set pdkname [dict get $o pdk]
    set known [lmap f [glob -nocomplain [util::home]/pdk/*.tcl] {file rootname [file tail $f]}]
    if {$pdkname eq ""} { util::fail "init needs -pdk; known PDKs: [join $known {, }]" }
    if {$pdkname ni $known} { util::fail "unknown PDK '$pdkname'; known PDKs: [join $known {, }]" }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $block]} { util::fail "bad design name '$block'; a name starts with a letter and holds letters, digits and _" }
    pdk::init
    set dest [file join [util::designs_dir] $block]
    if {[file exists $dest]} { util::fail "design '$block' already exists ($dest); init never overwrites a design: pick another name or remove it yourself" }
    # the generic template, overlaid by a block-specific one where it exists (e.g. lna_bias ports)
    set tdirs [list [file join [util::home] templates generic]]
    if {[file isdirectory [file join [util::home] templates $block]]} { lappend tdirs [file join [util::home] templates $block] }
    # build in a temporary folder, then rename: a failure leaves nothing half-made
    set tmp $dest.init-[pid]
    file mkdir $tmp
    if {[catch {
        foreach tdir $tdirs {
            foreach f [files $tdir] {
                set rel [string range $f [string length $tdir]+1 end]
                set text [string map [list @BLOCK@ $block @PDK@ $pdkname] [util::slurp $f]]
                util::spit [file join $tmp [string map [list @BLOCK@ $block] $rel]] $text
            }
        }
        file rename $tmp $dest
    } err]} { file delete -force $tmp; util::fail "init failed: $err" 3 }
    puts "created design $block in $dest from template [join [lmap t $tdirs {file tail $t}] +] (PDK $pdkname, kit $pdk::root)"
    foreach f [files $dest] { puts "  [string range $f [string length $dest]+1 end]" }
    return 0
}
proc init::files {dir} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir *]] {
        if {[file isdirectory $f]} { lappend out {*}[files $f] } else { lappend out $f }
    }
    return $out
}
