source [file join [file dirname [info script]] setup.tcl]

proc record {net edge ratio original tightened} {
    dict create net $net edge $edge separable 0 original $original tightened $tightened looser 0.0 floored 0 outside 0 samples 10 \
        values [dict create td 1e-12 tp 4e-12 tp_component 4e-12 tpi [expr {4e-12 * $ratio}]] \
        output [dict create name n1 instance ff1 pin CLK]
}

proc tree_row {records} {
    set study [dict create records $records figures [::irteb::enclosure::figures $records] \
        pincaps {} tech {corner {name tt}}]
    set path [::irteb::report::write [file join [temporaryDirectory] report.md] $study "tclsh irteb.tcl study"]
    set handle [open $path]
    set text [read $handle]
    close $handle
    file delete $path
    foreach line [split $text \n] {
        if {[string match "| net_a | no |*" $line]} {
            return $line
        }
    }
    return "no row"
}

test report-tree-1 {the tree row takes the least and largest ratio and the worst distances in both orders} -body {
    set first [record net_a rise 0.5 -2e-12 -0.3e-12]
    set second [record net_a fall 0.8 -1e-12 -0.7e-12]
    list [tree_row [list $first $second]] [tree_row [list $second $first]]
} -result [lrepeat 2 {| net_a | no | 1 | 0.5000 | 0.8000 | -1.000 | -0.300 |}]

test report-command-1 {the report names the command that made it} -body {
    set records [list [record net_a rise 0.5 -2e-12 -0.3e-12]]
    set study [dict create records $records figures [::irteb::enclosure::figures $records] pincaps {} tech {corner {name tt}}]
    set path [::irteb::report::write [file join [temporaryDirectory] report.md] $study "tclsh irteb.tcl study -corner tt"]
    set handle [open $path]
    set text [read $handle]
    close $handle
    file delete $path
    string match "*Made by `tclsh irteb.tcl study -corner tt`*" $text
} -result 1

cleanupTests
