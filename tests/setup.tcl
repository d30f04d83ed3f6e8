package require tcltest 2.5
namespace import -force ::tcltest::*

set ::root [file dirname [file dirname [file normalize [info script]]]]
foreach library [glob -nocomplain -directory [file join $::root lib] *.tcl] {
    source $library
}
set ::irteb::spice::quiet 1

# SCRATCH
# Each test file works in its own folder under the run's folder, which all.tcl makes in TMPDIR
# and removes at the end, so two runs in one checkout never share one. A file run alone makes
# a run folder of its own and removes it at cleanupTests. An option is read before the
# configure call, because a configure with a value before any read drops the file's own
# command-line options.
::tcltest::temporaryDirectory
if {![info exists ::testrun::folder]} {
    namespace eval ::testrun {}
    set ::testrun::folder [exec mktemp -d [file join [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}] irteb-tests-XXXXXXXX]]
    proc ::tcltest::cleanupTestsHook {} {
        file delete -force $::testrun::folder
    }
}
::tcltest::configure -tmpdir [file join $::testrun::folder [file rootname [file tail [dict get [info frame -1] file]]]]

proc case_path {args} {
    file join $::root tests cases {*}$args
}

# Generated net files of the seen and unseen sets, the trees and the meshes apart. Each
# list must hold a file, or the test that reads it would pass on nothing.
proc generated_files {kind} {
    set files {}
    foreach file [lsort [concat [glob -nocomplain [case_path seen *.net]] [glob -nocomplain [case_path unseen *.net]]]] {
        if {[string match *_mesh_* [file tail $file]] == ($kind eq "mesh")} {
            lappend files $file
        }
    }
    if {![llength $files]} {
        error "no generated $kind in tests/cases/seen or unseen"
    }
    return $files
}
