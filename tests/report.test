source [file join [file dirname [info script]] setup.tcl]

proc record {net edge ratio original tightened {tsat 0}} {
    dict create net $net edge $edge separable 0 original $original tightened $tightened looser 0.0 floored 0 outside 0 samples 10 \
        tsat $tsat values [dict create td 1e-12 tp 4e-12 tp_component 4e-12 tpi [expr {4e-12 * $ratio}]] \
        output [dict create node 3 name n1 instance ff1 pin CLK]
}

set thresholds {input_rise 50.0 input_fall 50.0 output_rise 50.0 output_fall 50.0
    slew_lower_rise 20.0 slew_lower_fall 20.0 slew_upper_rise 80.0 slew_upper_fall 80.0 slew_derate 1.0}

# One accuracy record, 1 ps over a 100 ps wire and 3 ps under a 300 ps stage
set accuracy_record [dict create net net_a input 1e-10 edge rise load 1 instance ff1 cell sky130_fd_sc_hd__dfrtp_2 pin CLK \
    typ_wire 101e-12 real_wire 100e-12 wire_excess -4e-12 typ_stage 297e-12 real_stage 300e-12 stage_excess -12e-12]

proc study_of {records {drive {nets {}}} {corner tt}} {
    set figures [dict merge [::irteb::enclosure::figures $records] {pincap_residual_pct 0.0}]
    set accuracy [dict create records [list $::accuracy_record] real [dict create nets {} figures {real_escape_ps -1.0 real_escape_level_pct 50.0 real_escape_edge_ps -1.0 real_escape_edge_level_pct 50.0}] \
        figures [::irteb::real::figures [list $::accuracy_record] {}] drivers {}]
    dict create records $records figures $figures pincaps {} drive_pincaps {} drive $drive slews {50e-12} accuracy $accuracy \
        tech [dict create corner [dict create name $corner liberty [dict get [::irteb::tech::corner $corner] liberty]] thresholds $::thresholds]
}

proc report_text {study command} {
    set path [::irteb::report::write [file join [temporaryDirectory] report.md] $study $command]
    set handle [open $path]
    set text [read $handle]
    close $handle
    file delete $path
    return $text
}

proc tree_row {records} {
    foreach line [split [report_text [study_of $records] "tclsh irteb.tcl study"] \n] {
        if {[string match "| net_a | no |*" $line]} {
            return $line
        }
    }
    return "no row"
}

test report-tree-1 {the tree row takes the least and largest ratio and the worst distances of steps and ramps in both orders} -body {
    set records [list [record net_a rise 0.5 -2e-12 -0.3e-12] [record net_a fall 0.8 -1e-12 -0.7e-12] \
        [record net_a rise 0.6 -0.4e-12 -0.9e-12 1e-10] [record net_a fall 0.7 -0.6e-12 -0.2e-12 2e-10]]
    list [tree_row $records] [tree_row [lreverse $records]]
} -result [lrepeat 2 {| net_a | no | 1 | 0.5000 | 0.8000 | -1.000 | -0.300 | -0.400 | -0.200 |}]

test report-command-1 {the report names the command that made it} -body {
    set text [report_text [study_of [list [record net_a rise 0.5 -2e-12 -0.3e-12]]] "tclsh irteb.tcl study -corner tt"]
    string match "*Made by `tclsh irteb.tcl study -corner tt`*" $text
} -result 1

test report-count-1 {the report counts net files, not records} -body {
    set records [list [record net_a rise 0.5 -2e-12 -0.3e-12] [record net_a fall 0.6 -1e-12 -0.4e-12] \
        [record net_b rise 0.7 -1e-12 -0.5e-12] [record net_c fall 0.8 -1e-12 -0.6e-12]]
    regexp -inline {on \d+ net files} [report_text [study_of $records] "study"]
} -result {{on 3 net files}}

test report-real-1 {an enclosure study without the real stage says so and gives no accuracy table} -body {
    set study [dict remove [study_of [list [record net_a rise 0.5 -2e-12 -0.3e-12]]] accuracy]
    set text [report_text $study "tclsh bench/enclosure.tcl"]
    list [string match "*Not run here: the real stage*" $text] [string match "*## Accuracy*" $text]
} -result {1 0}

# DRIVER SLEWS

proc drive_of {pairs} {
    set nets {}
    foreach {net cell rise fall} $pairs {
        dict set nets $net driver $cell
        dict set nets $net file [case_path hand drive_one.net]
        dict set nets $net pincaps 1e-10 {}
        dict set nets $net inputs 1e-10 [dict create rise [dict create slew $rise delay 1e-10 tsat [expr {$rise / 0.6}]] \
            fall [dict create slew $fall delay 1e-10 tsat [expr {$fall / 0.6}]]]
    }
    dict create nets $nets
}

test report-slews-1 {the least and greatest driver slew of each clock gate and edge, in both orders} -body {
    set pairs {a gate 2e-11 5e-11 b gate 7e-11 3e-11 c other 1e-11 1e-11}
    set reversed {c other 1e-11 1e-11 b gate 7e-11 3e-11 a gate 2e-11 5e-11}
    list [::irteb::study::slew_ranges [drive_of $pairs]] [expr {[::irteb::study::slew_ranges [drive_of $pairs]] eq [::irteb::study::slew_ranges [drive_of $reversed]] ? "same" : "differs"}]
} -result {{gate {rise {2e-11 7e-11} fall {3e-11 5e-11}} other {rise {1e-11 1e-11} fall {1e-11 1e-11}}} differs}

test report-slews-2 {the report's clock-gate table gives each net's slews and T_sat} -body {
    set text [report_text [study_of [list [record net_a rise 0.5 -2e-12 -0.3e-12]] [drive_of {net_a sky130_fd_sc_hd__dlclkp_2 6e-11 3e-11}]] "study"]
    regexp -line {^\| net_a \| dlclkp_2 \| 60.000 \| 100.000 \| 100.000 \| 60.000 \| 30.000 \| 100.000 \| 50.000 \|$} $text
} -result 1

# CORNER MARK

test report-mark-1 {the kit section of an ss report says that the kit's tables are not the reference, that of a tt report does not} -body {
    lmap corner {tt ss} {
        set text [report_text [study_of [list [record net_a rise 0.5 -2e-12 -0.3e-12]] {nets {}} $corner] "study"]
        regexp {## Clock gates against the kit\n\nThe locked limits mark this corner unlike the kit: [^\n]*not the reference for our clock-gate figures} $text
    }
} -result {0 1}

cleanupTests
