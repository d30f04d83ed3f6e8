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
