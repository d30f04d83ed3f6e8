package require tcltest 2.5
namespace import -force ::tcltest::*

set ::root [file dirname [file dirname [file normalize [info script]]]]
foreach library [glob -nocomplain -directory [file join $::root lib] *.tcl] {
    source $library
}
set ::irteb::spice::quiet 1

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
