namespace eval ::irteb::report {}

proc ::irteb::report::ps {seconds} {
    format %.3f [expr {$seconds * 1e12}]
}

proc ::irteb::report::nets {records} {
    set nets [dict create]
    foreach record $records {
        dict lappend nets [dict get $record net] $record
    }
    return $nets
}

# A section's heading and its opening paragraph
proc ::irteb::report::heading {title {text ""}} {
    set lines [list "## $title" ""]
    if {$text ne ""} {
        lappend lines $text ""
    }
    return $lines
}

# Header and rule of a Markdown table
proc ::irteb::report::table_head {columns} {
    list "| [join $columns { | }] |" "|[string repeat ---| [llength $columns]]"
}

# Worst distance of a group of records from one band, steps or ramps; "-" when the group
# holds none of that input.
proc ::irteb::report::worst {group band part} {
    set worst -Inf
    foreach record $group {
        if {($part eq "step") == ([dict get $record tsat] == 0)} {
            set worst [expr {max($worst, [dict get $record $band])}]
        }
    }
    if {$worst == -Inf} {
        return -
    }
    ps $worst
}

# SECTIONS

# Title and the paragraph that tells how the study was made
proc ::irteb::report::title_lines {study command} {
    set records [dict get $study records]
    set slews [lmap slew [dict get $study slews] {ps $slew}]
    list "# IRTEB enclosure study, corner [dict get $study tech corner name]" "" \
        "Made by `$command` on [dict size [nets $records]] net files, with CLK input slews of [join $slews {, }] ps (20% to 80%). Waveforms are ngspice responses of the linear trees, the load pins as their delay-matched capacitances, to an ideal step and to a saturating ramp of each T_sat that the net's clock gate put out on its linear tree." ""
}

# Band distances, waveform counts and sample counts over every record
proc ::irteb::report::figure_lines {records figures} {
    set lines [heading Figures]
    lappend lines {*}[table_head {Figure Step Ramps}]
    lappend lines "| worst distance outside the original band (ps) | [worst $records original step] | [worst $records original ramp] |"
    lappend lines "| worst distance outside the tightened band (ps) | [worst $records tightened step] | [worst $records tightened ramp] |"
    foreach part {step ramp} {
        set looser($part) [expr {[dict exists $figures looser_${part}_ps] ? [format %.6f [dict get $figures looser_${part}_ps]] : "-"}]
        set count($part) [dict get $figures ${part}_waveforms]
    }
    lappend lines "| time by which the tightened band lies outside the original (ps) | $looser(step) | $looser(ramp) |"
    lappend lines "| waveforms | $count(step) | $count(ramp) |"
    lappend lines ""
    lappend lines {*}[table_head {Figure Value}]
    lappend lines "| least T_Pi/T_P over the trees | [format %.4f [dict get $figures tightening_min]] |"
    lappend lines "| outputs of meshes, judged with the original band alone | [dict get $figures mesh_outputs] |"
    lappend lines "| samples judged | [dict get $figures samples] |"
    lappend lines "| samples decided by the 1e-5 floor | [dict get $figures floor_samples] |"
    lappend lines "| samples outside the band widened by 0.5 ps | [dict get $figures outside_samples] |"
    lappend lines "| largest move of a pin capacitance between the last drive pass and its measured slew (%) | [format %.4f [dict get $figures pincap_residual_pct]] |"
    lappend lines ""
    lappend lines "A distance is negative when every sample lies inside the band, and is then the worst enclosure margin with its sign changed. The tightened band and the time by which it lies outside the original one are taken over the trees, because a mesh has no tightened band." ""
    return $lines
}

# Delay-matched and charge-matched capacitance of each load pin at every probe ramp
proc ::irteb::report::pin_lines {study} {
    set lines [heading "Load pins"]
    foreach {key about} {
        pincaps "Delay-matched capacitance (fF), read by the trees of the bounds, at each probe ramp, given as the full-swing T_sat of the source ramp (ps)."
        drive_pincaps "Charge-matched capacitance (fF), read by the drive stage, at the same probe ramps."
    } {
        set ramps [lmap pair [lindex [dict values [dict get $study $key]] 0 1] {lindex $pair 0}]
        lappend lines $about "" {*}[table_head [list Pin Edge {*}[lmap ramp $ramps {format %.0f [expr {$ramp * 1e12}]}]]]
        dict for {pin edges} [dict get $study $key] {
            foreach edge {rise fall} {
                set row "| $pin | $edge |"
                foreach pair [dict get $edges $edge] {
                    append row " [format %.4f [expr {[lindex $pair 1] * 1e15}]] |"
                }
                lappend lines $row
            }
        }
        lappend lines ""
    }
    return $lines
}

# Each clock gate on its own linear tree, then the slew range of each driver and edge
proc ::irteb::report::gate_lines {drive thresholds} {
    set lines [heading "Clock gates" "Each clock gate on its own linear tree. Delay is CLK to the driver pin at 50%, slew is the Liberty slew at the driver pin (20% to 80%, derated), and T_sat is the saturating ramp with the same crossings."]
    lappend lines {*}[table_head {Net Driver {Input slew (ps)} {Delay rise (ps)} {Delay fall (ps)} {Slew rise (ps)} {Slew fall (ps)} {T_sat rise (ps)} {T_sat fall (ps)}}]
    dict for {net record} [dict get $drive nets] {
        set driver [regsub {^sky130_fd_sc_hd__} [dict get $record driver] {}]
        dict for {input values} [dict get $record inputs] {
            set slew [::irteb::drive::tsat_to_slew $thresholds rise $input]
            lappend lines "| $net | $driver | [ps $slew] | [ps [dict get $values rise delay]] | [ps [dict get $values fall delay]] | [ps [dict get $values rise slew]] | [ps [dict get $values fall slew]] | [ps [dict get $values rise tsat]] | [ps [dict get $values fall tsat]] |"
        }
    }
    lappend lines ""
    lappend lines {*}[table_head {Driver Edge {Least slew (ps)} {Greatest slew (ps)}}]
    dict for {cell edges} [::irteb::study::slew_ranges $drive] {
        dict for {edge range} $edges {
            lappend lines "| [regsub {^sky130_fd_sc_hd__} $cell {}] | $edge | [ps [lindex $range 0]] | [ps [lindex $range 1]] |"
        }
    }
    lappend lines ""
    return $lines
}

# One row a net file with its T_Pi/T_P range and worst distances
proc ::irteb::report::tree_lines {records} {
    set lines [heading Trees "One row a net file, over its outputs, both edges and every input. Distances are the worst of each band, in ps. A net shown as a mesh has resistor loops, and its R_ki come from the inverse of its conductance matrix. Theorem 1 of the Standley and Wyatt memo is proved for trees, so a mesh gets T_P and the original bounds only, and the SDF's min and max of a mesh net are the original bounds."]
    lappend lines {*}[table_head {Net Separable Outputs {Least T_Pi/T_P} {Largest T_Pi/T_P} {Original, step} {Tightened, step} {Original, ramps} {Tightened, ramps}}]
    dict for {net group} [nets $records] {
        set outputs [llength [lsort -unique [lmap record $group {dict get $record output node}]]]
        if {[dict exists [lindex $group 0] values mesh]} {
            lappend lines "| $net | mesh | $outputs | - | - | [worst $group original step] | - | [worst $group original ramp] | - |"
            continue
        }
        set ratios [lmap record $group {expr {[dict get $record values tpi] / [dict get $record values tp]}}]
        set separable [expr {[dict get [lindex $group 0] separable] ? "yes" : "no"}]
        lappend lines "| $net | $separable | $outputs | [format %.4f [tcl::mathfunc::min {*}$ratios]] | [format %.4f [tcl::mathfunc::max {*}$ratios]] | [worst $group original step] | [worst $group tightened step] | [worst $group original ramp] | [worst $group tightened ramp] |"
    }
    lappend lines ""
    return $lines
}

# Time constants and step distances of each output and edge
proc ::irteb::report::output_lines {records} {
    set lines [heading Outputs "Time constants with the pin capacitances of the first input slew. Separable trees are split at the root; their tightening is given as T_P of the output's component over T_P of the whole tree, times T_Pi over the component's T_P (Theorem 1)."]
    lappend lines {*}[table_head {Net Output Edge {T_D (ps)} {T_P (ps)} T_Pi/T_P Split {Theorem 1} {Original, step (ps)} {Tightened, step (ps)}}]
    foreach record $records {
        if {[dict get $record tsat] != 0} {
            continue
        }
        set values [dict get $record values]
        set output [dict get $record output]
        set label [dict get $output name]
        if {[dict get $output instance] ne ""} {
            set label "[dict get $output instance]/[dict get $output pin]"
        }
        if {[dict exists $values mesh]} {
            lappend lines "| [dict get $record net] | $label | [dict get $record edge] | [ps [dict get $values td]] | [ps [dict get $values tp]] | - | - | - | [ps [dict get $record original]] | - |"
            continue
        }
        set split [expr {[dict get $values tp_component] / [dict get $values tp]}]
        set theorem [expr {[dict get $values tpi] / [dict get $values tp_component]}]
        lappend lines "| [dict get $record net] | $label | [dict get $record edge] | [ps [dict get $values td]] | [ps [dict get $values tp]] | [format %.4f [expr {[dict get $values tpi] / [dict get $values tp]}]] | [format %.4f $split] | [format %.4f $theorem] | [ps [dict get $record original]] | [ps [dict get $record tightened]] |"
    }
    lappend lines ""
    return $lines
}

# Accuracy sections of the real stage, none when the study ran without it
proc ::irteb::report::accuracy_lines {study} {
    if {![dict exists $study accuracy]} {
        return {}
    }
    set accuracy [dict get $study accuracy]
    set lines [::irteb::real::report_lines [dict get $accuracy records] [dict get $accuracy real] [dict get $accuracy figures] {} \
        {} [dict get $accuracy drivers]]
    lappend lines ""
    return $lines
}

# OpenSTA sections and the SDF ones when SDF was written, none without OpenSTA
proc ::irteb::report::sta_lines {study thresholds} {
    if {![dict exists $study sta]} {
        return {}
    }
    set sta [dict get $study sta]
    set lines [::irteb::sta::report_lines [dict get $sta session] [dict get $sta figures] [dict get $sta records] $thresholds]
    if {[dict exists $sta sdf]} {
        lappend lines {*}[::irteb::sdf::report_lines [dict get $sta sdf] $thresholds]
    }
    return $lines
}

# Histogram section, when the study has both the real stage and OpenSTA. Beside the report
# go one PNG a method and unit, the error file that the tables count and the tables alone
# in histograms.md, which `make reports` copies for the record.
proc ::irteb::report::histogram_lines {path study command} {
    if {!([dict exists $study accuracy] && [dict exists $study sta])} {
        return {}
    }
    set folder [file dirname $path]
    set name [dict get $study tech corner name]
    set records [dict get $study sta records]
    set pngs [::irteb::histogram::plots $folder $records $name]
    set histograms [::irteb::histogram::lines $records $pngs]
    ::irteb::histogram::write_errors [file join $folder errors.txt] $records $command
    ::irteb::spice::write_lines [file join $folder histograms.md] [list \
        "# IRTEB histograms at $name, made by `$command`" "" \
        "Counted from errors.txt beside this file by lib/histogram.tcl. A bound on the wrong side of the real delay is a nonlinearity finding." "" \
        {*}$histograms]
    list "## Histograms" "" {*}$histograms
}

# Closing line on the stages that the study left out
proc ::irteb::report::missing_line {study} {
    if {[dict exists $study accuracy] && [dict exists $study sta]} {
        return "Not run in this study: the kit bench, which compares the clock gates on the kit's whole grid and the load pins with the kit Liberty (signoff runs it)."
    } elseif {[dict exists $study sta]} {
        return "Not run here: the real stage (the accuracy bench runs it), SDF and the kit bench."
    }
    return "Not run here: the real stage (the accuracy bench runs it), SPEF, OpenSTA, SDF and the kit bench."
}

proc ::irteb::report::write {path study command} {
    set tech [dict get $study tech]
    set thresholds [dict get $tech thresholds]
    set records [dict get $study records]
    set lines [title_lines $study $command]
    lappend lines {*}[figure_lines $records [dict get $study figures]]
    lappend lines {*}[pin_lines $study]
    lappend lines {*}[gate_lines [dict get $study drive] $thresholds]
    lappend lines {*}[::irteb::kit::net_lines [::irteb::kit::net_records $study [dict get $tech corner liberty]] \
        [::irteb::limits::unlike_kit [dict get $tech corner name]]]
    lappend lines {*}[tree_lines $records]
    lappend lines {*}[output_lines $records]
    lappend lines {*}[accuracy_lines $study]
    lappend lines {*}[sta_lines $study $thresholds]
    lappend lines {*}[histogram_lines $path $study $command]
    lappend lines [missing_line $study]
    ::irteb::spice::write_lines $path $lines
}
