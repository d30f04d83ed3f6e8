package require tcltest 2.5

set root [file dirname [file dirname [file normalize [info script]]]]
::tcltest::configure -testdir [file join $root tests] -file *.test -singleproc 1 {*}$argv

# SUMMARY
# The hook runs once a file and once for the whole run; only the last call holds the totals.
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [list $numTests(Passed) $numTests(Failed)]
}
::tcltest::runAllTests
lassign $totals passed failed
# A file that stops with an error counts as failed, whatever it ran before.
set broken [llength $::tcltest::failFiles]
if {$broken} {
    puts "files that stopped with an error: [join $::tcltest::failFiles {, }]"
}
incr failed $broken
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
