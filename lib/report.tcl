namespace eval ::irteb::report {}

proc ::irteb::report::ps {seconds} {
    format %.3f [expr {$seconds * 1e12}]
}

# Per net: T_Pi/T_P at each output and edge, split into the separation factor and the
# Theorem 1 factor, and the worst signed distance from each band.
proc ::irteb::report::nets {records} {
    set nets [dict create]
    foreach record $records {
        dict lappend nets [dict get $record net] $record
    }
    return $nets
}

proc ::irteb::report::write {path study command} {
    set records [dict get $study records]
    set figures [dict get $study figures]
    set corner [dict get $study tech corner]
    set lines {}
    lappend lines "# IRTEB enclosure study, corner [dict get $corner name]" ""
    lappend lines "Made by `$command` on [llength [nets $records]] net files. Waveforms are ngspice step responses of the linear trees, the load pins as their measured capacitances." ""

    lappend lines "## Figures" ""
    lappend lines "| Figure | Value |" "|---|---|"
    lappend lines "| worst distance outside the original band (ps) | [format %.3f [dict get $figures escape_original_ps]] |"
    lappend lines "| worst distance outside the tightened band (ps) | [format %.3f [dict get $figures escape_tightened_ps]] |"
    lappend lines "| time by which the tightened band lies outside the original (ps) | [format %.6f [dict get $figures looser_ps]] |"
    lappend lines "| least T_Pi/T_P | [format %.4f [dict get $figures tightening_min]] |"
    lappend lines "| samples judged | [dict get $figures samples] |"
    lappend lines "| samples decided by the 1e-5 floor | [dict get $figures floor_samples] |"
    lappend lines "| samples outside the band widened by 0.5 ps | [dict get $figures outside_samples] |"
    lappend lines ""
    lappend lines "A distance is negative when every sample lies inside the band, and is then the worst enclosure margin with its sign changed." ""

    lappend lines "## Load pins" "" "| Pin | Rise (fF) | Fall (fF) |" "|---|---|---|"
    dict for {pin caps} [dict get $study pincaps] {
        lappend lines "| $pin | [format %.4f [expr {[dict get $caps rise] * 1e15}]] | [format %.4f [expr {[dict get $caps fall] * 1e15}]] |"
    }
    lappend lines ""

    lappend lines "## Trees" ""
    lappend lines "One row a net file, over its outputs and both edges. The worst distances are those of the figures above, taken over this tree alone." ""
    lappend lines "| Net | Separable | Outputs | Least T_Pi/T_P | Largest T_Pi/T_P | Original (ps) | Tightened (ps) |"
    lappend lines "|---|---|---|---|---|---|---|"
    dict for {net group} [nets $records] {
        set ratios [lmap record $group {expr {[dict get $record values tpi] / [dict get $record values tp]}}]
        set original [tcl::mathfunc::max {*}[lmap record $group {dict get $record original}]]
        set tightened [tcl::mathfunc::max {*}[lmap record $group {dict get $record tightened}]]
        set outputs [expr {[llength $group] / 2}]
        set separable [expr {[dict get [lindex $group 0] separable] ? "yes" : "no"}]
        lappend lines "| $net | $separable | $outputs | [format %.4f [tcl::mathfunc::min {*}$ratios]] | [format %.4f [tcl::mathfunc::max {*}$ratios]] | [ps $original] | [ps $tightened] |"
    }
    lappend lines ""

    lappend lines "## Outputs" ""
    lappend lines "Separable trees are split at the root. Their tightening is given as T_P of the output's component over T_P of the whole tree, times T_Pi over the component's T_P (Theorem 1)." ""
    lappend lines "| Net | Output | Edge | T_D (ps) | T_P (ps) | T_Pi/T_P | Split | Theorem 1 | Original (ps) | Tightened (ps) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    dict for {net group} [nets $records] {
        foreach record $group {
            set values [dict get $record values]
            set output [dict get $record output]
            set label [dict get $output name]
            if {[dict get $output instance] ne ""} {
                set label "[dict get $output instance]/[dict get $output pin]"
            }
            set split [expr {[dict get $values tp_component] / [dict get $values tp]}]
            set theorem [expr {[dict get $values tpi] / [dict get $values tp_component]}]
            lappend lines "| $net | $label | [dict get $record edge] | [ps [dict get $values td]] | [ps [dict get $values tp]] | [format %.4f [expr {[dict get $values tpi] / [dict get $values tp]}]] | [format %.4f $split] | [format %.4f $theorem] | [ps [dict get $record original]] | [ps [dict get $record tightened]] |"
        }
    }
    lappend lines ""
    lappend lines "Not run in this study: ramp inputs, the drive and real stages with the clock gates, accuracy against the real stage, SPEF, SDF and OpenSTA."

    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}
