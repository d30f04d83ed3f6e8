namespace eval ::irteb::kit {}

# NETS AGAINST THE KIT
# The drive stage's driver delay and slew of each net and input slew beside the kit table
# at that slew and the net's total capacitance, wire and the charge-matched pins that the
# drive stage loads the clock gate with. A net over the driver's max_capacitance is past
# the table's last load, gets no kit figure and is named with both capacitances. Returns
# one record a net, input and edge.
proc ::irteb::kit::net_records {study liberty} {
    set tech [dict get $study tech]
    set thresholds [dict get $tech thresholds]
    set records {}
    set tables {}
    dict for {net record} [dict get $study drive nets] {
        set cell [dict get $record driver]
        if {![dict exists $tables $cell]} {
            dict set tables $cell [::irteb::liberty::arc_tables $liberty $cell GCLK CLK]
            dict set limits $cell [::irteb::liberty::max_capacitance $liberty $cell GCLK]
        }
        set parsed [::irteb::rctree::parse [dict get $record file]]
        dict for {input figures} [dict get $record inputs] {
            set tree [::irteb::rctree::build $parsed $tech [dict get $record pincaps $input]]
            set slew [::irteb::drive::tsat_to_slew $thresholds rise $input]
            foreach edge {rise fall} {
                set total [::irteb::rctree::total $tree $edge]
                set row [dict create net $net cell $cell input $input slew $slew edge $edge total $total \
                    limit [dict get $limits $cell] delay [dict get $figures $edge delay] \
                    driver_slew [dict get $figures $edge slew]]
                if {$total <= [dict get $limits $cell]} {
                    dict set row kit_delay [::irteb::liberty::bilinear [dict get $tables $cell cell_$edge] $slew $total]
                    dict set row kit_slew [::irteb::liberty::bilinear [dict get $tables $cell ${edge}_transition] $slew $total]
                }
                lappend records $row
            }
        }
    }
    return $records
}

# The report section of RECORDS. MARK is the reason for which the locked limits mark the
# corner unlike the kit, or "" for a corner that they do not mark.
proc ::irteb::kit::net_lines {records {mark ""}} {
    set ps ::irteb::real::ps
    set lines [list "## Clock gates against the kit" ""]
    if {$mark ne ""} {
        lappend lines "The locked limits mark this corner unlike the kit: $mark. The kit's tables of this corner are therefore not the reference for our clock-gate figures, and the delivered SDF leaves the clock gates' IOPATH out, so that OpenSTA times each clock gate from the kit's table like every other cell of a design. The distance from the table is given below all the same, and at this corner it holds the difference of the models as well as that of the lumped load." ""
    }
    lappend lines "The drive stage's driver delay and slew on each net's linear tree beside the kit's table at the CLK slew and the net's total capacitance (wire and the charge-matched pins), by bilinear interpolation. The kit puts the whole capacitance on the driver pin, so on a resistive net its delay overstates the clock gate's own by the amount shown; the figures only compare and enter no output." ""
    lappend lines "| Net | Driver | CLK slew (ps) | Edge | Total (fF) | Delay (ps) | Kit delay (ps) | Kit less ours (ps) | Kit less ours (%) | Slew (ps) | Kit slew (ps) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|"
    set over {}
    foreach record $records {
        set cell [regsub {^sky130_fd_sc_hd__} [dict get $record cell] {}]
        set row "| [dict get $record net] | $cell | [$ps [dict get $record slew]] | [dict get $record edge] | [format %.3f [expr {[dict get $record total] * 1e15}]] | [$ps [dict get $record delay]] |"
        if {[dict exists $record kit_delay]} {
            set excess [expr {[dict get $record kit_delay] - [dict get $record delay]}]
            append row " [$ps [dict get $record kit_delay]] | [$ps $excess] | [format %.2f [expr {$excess / [dict get $record delay] * 100.0}]] | [$ps [dict get $record driver_slew]] | [$ps [dict get $record kit_slew]] |"
        } else {
            append row " past the table | - | - | [$ps [dict get $record driver_slew]] | - |"
            dict set over [dict get $record net] [list [dict get $record cell] [dict get $record total] [dict get $record limit]]
        }
        lappend lines $row
    }
    lappend lines ""
    lappend lines "### Nets over the driver's max_capacitance" ""
    if {[dict size $over]} {
        lappend lines "These nets load their clock gate beyond the kit Liberty's max_capacitance, where its tables end, so they have no kit figure. They are bounded like every other net, because the bounds hold for any linear tree." ""
        lappend lines "| Net | Driver | Total (fF) | max_capacitance (fF) |" "|---|---|---|---|"
        dict for {net values} $over {
            lassign $values cell total limit
            lappend lines "| $net | [regsub {^sky130_fd_sc_hd__} $cell {}] | [format %.3f [expr {$total * 1e15}]] | [format %.3f [expr {$limit * 1e15}]] |"
        }
    } else {
        lappend lines "None."
    }
    lappend lines ""
    return $lines
}
