# stages not built yet: each says so plainly and exits non-zero (never a silent pass)
namespace eval stages {}
proc stages::later {what issue} { util::fail "'$what' is not built yet in this release (issue #$issue); nothing was run" 4 }
