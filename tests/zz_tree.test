# the last file of the run (named to sort last): a test run leaves the checkout as it found it. Tests write only
# under build/ (ignored); the committed reports, LEF, plots and datasheet are written by `make`, never by `make test`
source [file join [file dirname [info script]] common.tcl]
test tree-clean {after the tests git status --porcelain is empty: no tracked file rewritten, no stray file} -body {
    exec git -C $::root status --porcelain --untracked-files=all
} -result {}
test tree-ignored {nothing written outside build/ hides behind .gitignore (a log, a .mag or a waveform in the checkout)} -body {
    # -z: names as they are (a name with a space is not quoted); build/ collapses to one entry
    set out [lsearch -all -inline -not -glob [split [exec git -C $::root status --porcelain -z --ignored] \0] {!! build/*}]
    lsearch -all -inline -not -exact $out {}
} -result {}
test tree-untouched {no file of the checkout outside build/ was written during the run, not even with the same content} -body {
    set r $::root
    lsort [lmap f [split [exec find $r -path $r/build -prune -o -path $r/.git -prune -o -type f -newer $::test_mark -print] \n] {
        string range $f [string length $r/] end
    }]
} -result {}
cleanupTests
