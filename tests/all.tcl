package require tcltest 2.5

set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval ::testrun {
    variable finished {}
}

# SCRATCH
# Every run takes a new folder in TMPDIR for its test files (tests/setup.tcl), so two runs in
# one checkout never meet, and removes it at the end.
set ::testrun::folder [exec mktemp -d [file join [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}] irteb-tests-XXXXXXXX]]
::tcltest::configure -testdir [file join $root tests] -file *.test -singleproc 1 {*}$argv -tmpdir $::testrun::folder

# SUMMARY
# The hook runs once a file and once for the whole run; only the last call holds the totals.
# A file that stops with an error never reaches its cleanupTests, so it is missing from the
# files that finished.
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    if {[file extension [info script]] eq ".test"} {
        lappend ::testrun::finished [file tail [info script]]
    }
    set ::totals [list $numTests(Passed) $numTests(Failed)]
}
set ::testrun::files [lmap file [lsort [::tcltest::GetMatchingFiles]] {file tail $file}]
::tcltest::runAllTests
file delete -force $::testrun::folder

lassign $totals passed failed
# A file that stops with an error counts as failed, whatever it ran before.
set broken {}
foreach file $::testrun::files {
    if {$file ni $::testrun::finished} {
        lappend broken $file
    }
}
if {[llength $broken]} {
    puts "files that stopped with an error: [join $broken {, }]"
}
incr failed [llength $broken]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
