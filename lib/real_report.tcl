namespace eval ::irteb::real {}

# REPORT

proc ::irteb::real::ps {seconds} {
    format %.3f [expr {$seconds * 1e12}]
}

# Report sections on the accuracy of the typ column and the real-cell findings
proc ::irteb::real::report_lines {records real figures listed {refused {}} {drivers {}}} {
    set worst [net_worst $records]
    set lines [summary_lines $figures [dict get $real figures]]
    lappend lines {*}[typ_lines $records]
    if {[llength $drivers]} {
        lappend lines {*}[driver_lines $drivers]
    }
    lappend lines {*}[worst_lines $worst $listed]
    lappend lines {*}[finding_lines [dict get $real nets]]
    if {[dict size $refused]} {
        lappend lines {*}[::irteb::report::heading "Refused nets" "The product gave no typ figure for these nets, so they are not in the rows above."]
        lappend lines {*}[::irteb::report::table_head {Net Reason}]
        dict for {net reason} $refused {
            lappend lines "| $net | $reason |"
        }
        lappend lines ""
    }
    lappend lines {*}[listed_lines $worst $listed]
    return $lines
}

proc ::irteb::real::summary_lines {figures real_figures} {
    set lines [::irteb::report::heading "Accuracy" "The typ wire delay is the single-pole estimate at the driver's T_sat from the drive stage, and the typ stage delay adds the drive stage's driver delay. Both are compared with the real stage, the clock gate, the tree and the real load cells in one ngspice run. The limit is the larger of 5% of the real-stage delay and 2 ps."]
    lappend lines {*}[::irteb::report::table_head {Figure Value}]
    lappend lines "| largest typ wire-delay error beyond the limit, unlisted nets (ps) | [format %.3f [dict get $figures typ_excess_ps]] |"
    lappend lines "| largest typ stage-delay error beyond the limit, unlisted nets (ps) | [format %.3f [dict get $figures stage_excess_ps]] |"
    lappend lines "| listed nets that meet the limit | [dict get $figures listed_passing] |"
    lappend lines "| largest real-cell distance outside the tightened band (ps) | [format %.3f [dict get $real_figures real_escape_ps]] |"
    lappend lines "| level of that sample (% of the swing) | [format %.4f [dict get $real_figures real_escape_level_pct]] |"
    lappend lines "| largest real-cell distance outside the tightened band between the slew thresholds (ps) | [format %.3f [dict get $real_figures real_escape_edge_ps]] |"
    lappend lines "| level of that sample (% of the swing) | [format %.4f [dict get $real_figures real_escape_edge_level_pct]] |"
    foreach {key what} {real_escape_at "tightened band" real_escape_edge_at "tightened band between the slew thresholds"} {
        if {[dict exists $real_figures $key]} {
            lassign [dict get $real_figures $key] net load edge input
            lappend lines "| worst pin outside the $what | $net load $load, $edge, CLK T_sat [ps $input] ps |"
        }
    }
    lappend lines ""
    lappend lines "The real-cell distances are nonlinearity findings and gate nothing. Near a rail a few millivolts move the band's crossing by nanoseconds, so the distance between the slew thresholds tells an escape on the edge from one at the foot or in the tail." ""
    return $lines
}

# Largest wire and stage excess of each net over its records
proc ::irteb::real::net_worst {records} {
    set worst {}
    foreach record $records {
        set net [dict get $record net]
        foreach kind {wire stage} {
            set value [dict get $record ${kind}_excess]
            if {![dict exists $worst $net $kind] || $value > [dict get $worst $net $kind]} {
                dict set worst $net $kind $value
            }
        }
    }
    return $worst
}

proc ::irteb::real::typ_lines {records} {
    set lines [::irteb::report::heading "Typ delays" "CLK input ramps are given as their T_sat. Errors are typ less real."]
    lappend lines {*}[::irteb::report::table_head {Net {CLK T_sat (ps)} Edge Pin {Typ wire (ps)} {Real wire (ps)} {Error (ps)} {Error (%)} {Typ stage (ps)} {Real stage (ps)} {Error (ps)} {Error (%)}}]
    foreach record $records {
        set row "| [dict get $record net] | [ps [dict get $record input]] | [dict get $record edge] | [dict get $record instance]/[dict get $record pin] |"
        foreach kind {wire stage} {
            set estimate [dict get $record typ_$kind]
            set reference [dict get $record real_$kind]
            append row " [ps $estimate] | [ps $reference] | [ps [expr {$estimate - $reference}]] | [format %.2f [expr {($estimate - $reference) / $reference * 100.0}]] |"
        }
        lappend lines $row
    }
    lappend lines ""
    return $lines
}

proc ::irteb::real::driver_lines {drivers} {
    set lines [::irteb::report::heading "Clock gates against the real stage" "The drive stage's driver delay and slew, with the load pins as their charge-matched capacitances, against the real stage's at the driver pin. Errors are drive stage less real. The slew is not held to a limit."]
    lappend lines {*}[::irteb::report::table_head {Net {CLK T_sat (ps)} Edge {Drive delay (ps)} {Real delay (ps)} {Error (ps)} {Drive slew (ps)} {Real slew (ps)} {Error (%)}}]
    foreach record $drivers {
        set delay_error [expr {[dict get $record typ_delay] - [dict get $record real_delay]}]
        set slew_error [expr {([dict get $record typ_slew] - [dict get $record real_slew]) / [dict get $record real_slew] * 100.0}]
        lappend lines "| [dict get $record net] | [ps [dict get $record input]] | [dict get $record edge] | [ps [dict get $record typ_delay]] | [ps [dict get $record real_delay]] | [ps $delay_error] | [ps [dict get $record typ_slew]] | [ps [dict get $record real_slew]] | [format %.2f $slew_error] |"
    }
    lappend lines ""
    return $lines
}

proc ::irteb::real::worst_lines {worst listed} {
    set lines [::irteb::report::heading "Worst excess of each net" "Largest error beyond the limit of each net over its pins, edges and input ramps. A positive value is a miss."]
    lappend lines {*}[::irteb::report::table_head {Net {Wire (ps)} {Stage (ps)} Listed}]
    dict for {net values} $worst {
        lappend lines "| $net | [ps [dict get $values wire]] | [ps [dict get $values stage]] | [expr {$net in $listed ? "yes" : "no"}] |"
    }
    lappend lines ""
    return $lines
}

# Pins of the real stage whose waveform leaves the tightened band, with the worst distance
# from each band and the samples outside, over edges and input ramps
proc ::irteb::real::finding_lines {nets} {
    set lines [::irteb::report::heading "Nonlinearity findings" "Real-cell waveforms against the ramp bounds of the linear tree at the driver slew that the real stage measured. A positive distance lies outside the band; these are findings and gate nothing."]
    lappend lines {*}[::irteb::report::table_head {Net Pin {Original band (ps)} {Tightened band (ps)} {Samples outside the band widened by 0.5 ps} {Tightened band, 20% to 80% (ps)} {Its level (%)}}]
    set findings 0
    dict for {net record} $nets {
        set pins {}
        dict for {input edges} [dict get $record inputs] {
            foreach edge {rise fall} {
                dict for {load values} [dict get $edges $edge pins] {
                    set label [dict get $values instance]/[dict get $values pin]
                    foreach name {original tightened} {
                        if {![dict exists $pins $label $name] || [dict get $values $name] > [dict get $pins $label $name]} {
                            dict set pins $label $name [dict get $values $name]
                        }
                    }
                    set outside [expr {[dict exists $pins $label outside] ? [dict get $pins $label outside] : 0}]
                    dict set pins $label outside [expr {$outside + [dict get $values outside]}]
                    if {![dict exists $pins $label edge] || [dict get $values edge_tightened] > [lindex [dict get $pins $label edge] 0]} {
                        dict set pins $label edge [list [dict get $values edge_tightened] [dict get $values edge_level]]
                    }
                }
            }
        }
        dict for {label values} $pins {
            if {[dict get $values tightened] > 0} {
                lassign [dict get $values edge] edge level
                lappend lines "| $net | $label | [ps [dict get $values original]] | [ps [dict get $values tightened]] | [dict get $values outside] | [ps $edge] | [format %.1f [expr {$level * 100.0}]] |"
                incr findings
            }
        }
    }
    if {!$findings} {
        lappend lines "| none | | | | | | |"
    }
    lappend lines ""
    return $lines
}

proc ::irteb::real::listed_lines {worst listed} {
    set lines [::irteb::report::heading "Listed nets"]
    if {[llength $listed]} {
        lappend lines {*}[::irteb::report::table_head {Net {Wire (ps)} {Stage (ps)}}]
        foreach net $listed {
            if {[dict exists $worst $net]} {
                lappend lines "| $net | [ps [dict get $worst $net wire]] | [ps [dict get $worst $net stage]] |"
            } else {
                lappend lines "| $net | refused | refused |"
            }
        }
    } else {
        lappend lines "No net of this corner is listed."
    }
    return $lines
}

proc ::irteb::real::report {path records real figures listed command {refused {}} {drivers {}} {more {}}} {
    set lines [list "# IRTEB accuracy" "" "Made by `$command`." ""]
    lappend lines {*}[report_lines $records $real $figures $listed $refused $drivers] "" {*}$more
    ::irteb::spice::write_lines $path $lines
}
