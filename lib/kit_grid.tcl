namespace eval ::irteb::kit {
    variable limit_pct 10.0         ;# the specification's median limit for extracted netlists
    variable kinds {delay slew cap charge}
    variable kit_tables {cell_rise cell_fall rise_transition fall_transition}

    # GRID TRANSIENT
    # Each point gets its own window and step from the kit's own figures at that point.
    # After each CLK ramp the gap holds the larger of the two delays by gap_delays and the
    # larger output transition by gap_transitions, plus the margin. The delay counts from
    # the middle of the ramp, so half a ramp is spare as well. The deck checks that GCLK
    # has settled before each edge, so a gap that is too short for our models stops the
    # bench.
    variable rise_at 0.2e-9
    variable gap_delays 1.5
    variable gap_transitions 4.0
    variable gap_margin 0.1e-9
    variable settled 0.01           ;# share of the swing left at the end of a gap

    # A transient has one tmax, so the step is held through the settling tail as well. It
    # is sized to the measured edges alone: the CLK ramp, where a coarse step moves the
    # delay, and the quicker output transition, where it moves the slew.
    variable input_steps 8          ;# steps over the input T_sat
    variable edge_steps 50          ;# steps over the quicker output transition
    variable shortest_step 0.1e-12
    variable longest_step 20e-12
}

proc ::irteb::kit::fail {message} {
    return -code error -errorcode {IRTEB KIT} $message
}

# GRID
# The points of the kit's own grid of one clock gate's CLK to GCLK arc, in table order,
# as {row COLUMN slew S load C}. The four tables must share one grid.
proc ::irteb::kit::grid_points {tables where} {
    variable kit_tables
    set first [dict get $tables cell_rise]
    foreach name $kit_tables {
        if {![dict exists $tables $name]} {
            fail "$where: no $name table"
        }
        foreach axis {index_1 index_2} {
            if {[dict get $tables $name $axis] ne [dict get $first $axis]} {
                fail "$where: $name has another $axis than cell_rise"
            }
        }
    }
    set points {}
    set row 0
    foreach slew [dict get $first index_1] {
        set column 0
        foreach load [dict get $first index_2] {
            lappend points [dict create row $row column $column slew $slew load $load]
            incr column
        }
        incr row
    }
    return $points
}

# The grid row of the middle input slew, all loads
proc ::irteb::kit::middle_row {points} {
    set rows [lsort -integer -unique [lmap point $points {dict get $point row}]]
    set middle [lindex $rows [expr {[llength $rows] / 2}]]
    lmap point $points {
        if {[dict get $point row] != $middle} {
            continue
        }
        set point
    }
}

# Window of one point: input T_sat, gap after each CLK edge, stop time and step
proc ::irteb::kit::window {point tables thresholds} {
    variable rise_at
    variable gap_delays
    variable gap_transitions
    variable gap_margin
    variable input_steps
    variable edge_steps
    variable shortest_step
    variable longest_step
    set tsat [::irteb::drive::slew_to_tsat $thresholds rise [dict get $point slew]]
    set delay [expr {max([kit_value $tables cell_rise $point], [kit_value $tables cell_fall $point])}]
    set transition [expr {max([kit_value $tables rise_transition $point], [kit_value $tables fall_transition $point])}]
    set quickest [expr {min([kit_value $tables rise_transition $point], [kit_value $tables fall_transition $point])}]
    set gap [expr {$gap_delays * $delay + $gap_transitions * $transition + $gap_margin}]
    set step [expr {min($tsat / $input_steps, $quickest / $edge_steps)}]
    set step [expr {min($longest_step, max($shortest_step, $step))}]
    dict create tsat $tsat gap $gap stop [expr {$rise_at + 2.0 * ($tsat + $gap)}] step $step
}

# Corners of the unit CLK ramp of a window, as time and level pairs. The times carry ten
# digits, because the falling ramp starts some nanoseconds in and must keep its T_sat.
proc ::irteb::kit::ramp {window} {
    variable rise_at
    set tsat [dict get $window tsat]
    set high [expr {$rise_at + $tsat}]
    set fall [expr {$high + [dict get $window gap]}]
    join [lmap {time level} [list 0 0 $rise_at 0 $high 1 $fall 1 [expr {$fall + $tsat}] 0] {
        list [format %.9e $time] $level
    }]
}

proc ::irteb::kit::kit_value {tables name point} {
    set value [lindex [dict get $tables $name values] [dict get $point row] [dict get $point column]]
    if {![string is double -strict $value] || !($value > 0)} {
        fail "$name at row [dict get $point row], column [dict get $point column] is \"$value\", not a positive number"
    }
    return $value
}

# DECK
# One session a clock gate and model set, looping over POINTS with alter, so that the
# deck and its models are parsed once. Each run echoes its index among POINTS.
proc ::irteb::kit::grid_deck {cell header netlist points tables thresholds} {
    variable rise_at
    set spice ::irteb::drive::spice_value
    set runs {}
    set index 0
    foreach point $points {
        set window [window $point $tables $thresholds]
        set step [$spice [dict get $window step]]
        set fall_at [expr {$rise_at + [dict get $window tsat] + [dict get $window gap]}]
        lappend runs "* point $index: slew [$spice [dict get $point slew]], load [$spice [dict get $point load]]" \
            "alter cload = [$spice [dict get $point load]]" "alter @vramp\[pwl\] = \[ [ramp $window] \]" \
            "tran $step [$spice [dict get $window stop]] 0 $step" \
            {*}[::irteb::drive::thresholds_lines $thresholds] \
            "meas tran dr trig v(clk) val=\$&vin_rise rise=1 targ v(gclk) val=\$&vout_rise rise=1" \
            "meas tran sr trig v(gclk) val=\$&vlow_rise rise=1 targ v(gclk) val=\$&vhigh_rise rise=1" \
            "meas tran hr find v(gclk) at=[$spice $fall_at]" \
            "meas tran df trig v(clk) val=\$&vin_fall fall=1 targ v(gclk) val=\$&vout_fall fall=1" \
            "meas tran sf trig v(gclk) val=\$&vhigh_fall fall=1 targ v(gclk) val=\$&vlow_fall fall=1" \
            "meas tran lf find v(gclk) at=[$spice [expr {[dict get $window stop] - 2.0 * [dict get $window step]}]]" \
            "echo \"kit $index delay_rise \$&dr slew_rise \$&sr high_rise \$&hr delay_fall \$&df slew_fall \$&sf low_fall \$&lf\"" \
            "destroy all"
        incr index
    }
    set first [window [lindex $points 0] $tables $thresholds]
    ::irteb::spice::template kit_grid [dict create \
        CELL $cell HEADER $header NETLIST $netlist \
        FIRST_RAMP [ramp $first] FIRST_LOAD [$spice [dict get [lindex $points 0] load]] \
        INSTANCE [string map {dut_0 gclk} [::irteb::drive::instance $cell dut $netlist]] \
        RUNS [join $runs \n]]
}

# LOG
# Every point's line, exactly once, with every value a number
proc ::irteb::kit::read_grid {log count} {
    set expected {delay_rise slew_rise high_rise delay_fall slew_fall low_fall}
    set found {}
    foreach pair [::irteb::spice::tagged $log kit] {
        lassign $pair number words
        set where $log:$number
        set index [lindex $words 1]
        if {![string is integer -strict $index] || $index < 0 || $index >= $count} {
            fail "$where: point $index is not one of the deck's $count"
        }
        if {[dict exists $found $index]} {
            fail "$where: point $index is printed twice"
        }
        dict set found $index [::irteb::spice::named_values $where [lrange $words 2 end] $expected "at point $index"]
    }
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $found $index]} {
            fail "$log: no measurement of point $index"
        }
    }
    return $found
}

# COMPARISON
# One record a point and edge: our delay and output slew (Liberty definition) beside the
# kit's, each error in percent of the kit's figure. GCLK must have settled within settled
# of the rail before the falling CLK edge and at the end.
proc ::irteb::kit::grid_records {cell model points values tables thresholds vdd where} {
    variable settled
    set records {}
    set index 0
    foreach point $points {
        set figures [dict get $values $index]
        foreach name {delay_rise slew_rise delay_fall slew_fall} {
            if {!([dict get $figures $name] > 0)} {
                fail "$where: point $index, $name is [dict get $figures $name], not positive"
            }
        }
        if {[dict get $figures high_rise] < (1.0 - $settled) * $vdd || [dict get $figures low_fall] > $settled * $vdd} {
            fail "$where: point $index, GCLK is at [dict get $figures high_rise] V before the falling CLK edge and [dict get $figures low_fall] V at the end, not settled within $settled of the rails"
        }
        foreach edge {rise fall} {
            set delay [dict get $figures delay_$edge]
            set slew [::irteb::drive::time_to_slew $thresholds $edge [dict get $figures slew_$edge]]
            set kit_delay [kit_value $tables cell_$edge $point]
            set kit_slew [kit_value $tables ${edge}_transition $point]
            lappend records [dict create cell $cell model $model edge $edge \
                slew [dict get $point slew] load [dict get $point load] \
                delay $delay kit_delay $kit_delay delay_error_pct [error_pct $delay $kit_delay] \
                out_slew $slew kit_slew $kit_slew slew_error_pct [error_pct $slew $kit_slew]]
        }
        incr index
    }
    return $records
}

proc ::irteb::kit::error_pct {ours kit} {
    if {!($kit > 0)} {
        fail "kit figure $kit is not positive"
    }
    expr {abs($ours - $kit) / $kit * 100.0}
}

# PIN CAPACITANCE
# The loads stage's capacitance of each pin and edge at every probe ramp whose slew lies
# inside the clock-arc index of the load cell, beside rise_capacitance or
# fall_capacitance. CAPS are as ::irteb::loads::read gives them, KIND cap or charge.
proc ::irteb::kit::pin_records {caps kind liberty thresholds} {
    set records {}
    dict for {key edges} $caps {
        lassign [split $key /] cell pin
        lassign [::irteb::liberty::clock_slew_range $liberty $cell $pin] least greatest
        set kit [::irteb::liberty::pin_caps $liberty $cell $pin]
        foreach edge {rise fall} {
            foreach point [dict get $edges $edge] {
                lassign $point ramp farads
                set slew [::irteb::drive::tsat_to_slew $thresholds $edge $ramp]
                if {$slew < $least || $slew > $greatest} {
                    continue
                }
                set kit_farads [dict get $kit ${edge}_capacitance]
                lappend records [dict create cell $cell pin $pin kind $kind edge $edge ramp $ramp slew $slew \
                    farads $farads kit_farads $kit_farads error_pct [error_pct $farads $kit_farads]]
            }
        }
    }
    if {![llength $records]} {
        fail "no probe ramp of the $kind capacitances lies inside a load cell's clock-arc index"
    }
    return $records
}

# MEDIANS
proc ::irteb::kit::median {values} {
    if {![llength $values]} {
        fail "a median of no values"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}
}

# Median and worst record of each kind, taken apart: delay and slew over the grid records,
# cap and charge over the pin records. Returns KIND {median M worst W at RECORD}.
proc ::irteb::kit::medians {grid pins} {
    set result {}
    foreach kind {delay slew} {
        dict set result $kind [summary $grid ${kind}_error_pct]
    }
    foreach kind {cap charge} {
        set records [lmap record $pins {
            if {[dict get $record kind] ne $kind} {
                continue
            }
            set record
        }]
        dict set result $kind [summary $records error_pct]
    }
    return $result
}

proc ::irteb::kit::summary {records key} {
    if {![llength $records]} {
        fail "no records of $key"
    }
    set worst -1.0
    foreach record $records {
        if {[dict get $record $key] > $worst} {
            set worst [dict get $record $key]
            set at $record
        }
    }
    dict create median [median [lmap record $records {dict get $record $key}]] worst $worst at $at
}

# FIGURES
# kit_median_error_pct is the largest median of the kinds that the corner judges: every
# kind, or at a corner marked unlike the kit the pin capacitances alone. kit_unlike_stale
# is 1 at a marked corner whose delay and slew medians both meet the limit, so that a mark
# that no longer holds shows.
proc ::irteb::kit::figures {medians marked} {
    variable limit_pct
    variable kinds
    set judged [expr {$marked ? {cap charge} : $kinds}]
    set largest -1.0
    foreach kind $judged {
        if {![dict exists $medians $kind median]} {
            fail "no $kind median"
        }
        set largest [expr {max($largest, [dict get $medians $kind median])}]
    }
    set stale 0
    if {$marked && [dict get $medians delay median] <= $limit_pct && [dict get $medians slew median] <= $limit_pct} {
        set stale 1
    }
    dict create kit_median_error_pct $largest kit_unlike_stale $stale judged $judged
}
