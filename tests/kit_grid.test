source [file join [file dirname [info script]] setup.tcl]

set scratch [file join [temporaryDirectory] kit_grid]
file delete -force $scratch
file mkdir $scratch

set tech [::irteb::tech::load tt]
set thresholds [dict get $tech thresholds]
set liberty [dict get $tech corner liberty]

proc log_file {name lines} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# A made-up 2 by 2 grid whose every entry differs, rise from fall too
proc small_tables {} {
    set index {index_1 {1e-11 1e-10} index_2 {1e-15 1e-14}}
    dict create \
        cell_rise [dict merge $index {values {{1.0e-10 1.2e-10} {1.4e-10 1.7e-10}}}] \
        cell_fall [dict merge $index {values {{2.0e-10 2.3e-10} {2.6e-10 2.9e-10}}}] \
        rise_transition [dict merge $index {values {{3.0e-11 6.0e-11} {4.0e-11 7.0e-11}}}] \
        fall_transition [dict merge $index {values {{5.0e-11 9.0e-11} {5.5e-11 9.5e-11}}}]
}

# GRID

test kit-grid-1 {the points of the kit's 7 by 7 grid in table order, and the middle row} -body {
    set tables [::irteb::liberty::arc_tables $liberty sky130_fd_sc_hd__dlclkp_2 GCLK CLK]
    set points [::irteb::kit::grid_points $tables here]
    set row [::irteb::kit::middle_row $points]
    list [llength $points] [dict get [lindex $points 8] row] [dict get [lindex $points 8] column] \
        [llength $row] [lsort -unique [lmap point $row {dict get $point slew}]] [dict get [lindex $points 8] load]
} -result {49 1 1 7 1.22474e-10 1.44863e-15}

test kit-grid-2 {a table with another index than cell_rise fails} -body {
    set tables [small_tables]
    dict set tables fall_transition index_2 {1e-15 2e-14}
    ::irteb::kit::grid_points $tables here
} -returnCodes error -result {here: fall_transition has another index_2 than cell_rise}

test kit-grid-3 {a missing table fails} -body {
    ::irteb::kit::grid_points [dict remove [small_tables] rise_transition] here
} -returnCodes error -result {here: no rise_transition table}

# WINDOW
# Point (1, 1): T_sat 100 ps / 0.6, larger delay 290 ps, transitions 70 and 95 ps. The gap
# is 1.5 * 290 + 4 * 95 + 100 ps, the step the shorter of T_sat over 8 and 70 ps over 50.

test kit-window-1 {a point's window by hand} -body {
    set point [lindex [::irteb::kit::grid_points [small_tables] here] 3]
    set window [::irteb::kit::window $point [small_tables] $thresholds]
    lmap name {tsat gap stop step} {format %.4f [expr {[dict get $window $name] * 1e12}]}
} -result {166.6667 915.0000 2363.3333 1.4000}

# One point with a CLK slew, delays and transitions in ps
proc one_point {slew delay_rise delay_fall rise fall} {
    set index [list index_1 [list [expr {$slew * 1e-12}]] index_2 {1e-14}]
    set tables {}
    foreach {name value} [list cell_rise $delay_rise cell_fall $delay_fall rise_transition $rise fall_transition $fall] {
        dict set tables $name [dict merge $index [list values [list [list [expr {$value * 1e-12}]]]]]
    }
    return $tables
}

proc window_of {args} {
    set tables [one_point {*}$args]
    ::irteb::kit::window [lindex [::irteb::kit::grid_points $tables here] 0] $tables $::thresholds
}

proc step_of {args} {
    format %.4f [expr {[dict get [window_of {*}$args] step] * 1e12}]
}

# A 12 ps slew is a T_sat of 20 ps, 2.5 ps over 8; a transition of 125 ps over 50 is the same.
test kit-window-terms {the step follows the input ramp or the quicker edge, whichever is shorter, either edge quicker} -body {
    list [step_of 12 100 100 123.75 300] [step_of 12 100 100 300 123.75] \
        [step_of 12 100 100 126.25 300] [step_of 12 100 100 300 126.25]
} -result {2.4750 2.4750 2.5000 2.5000}

test kit-window-bounds {steps just past the least and greatest are held to them, steps just inside are not} -body {
    list [step_of 1000 100 100 4.95 4.95] [step_of 1000 100 100 5.05 5.05] \
        [step_of 1000 100 100 1010 1010] [step_of 1000 100 100 990 990] \
        [step_of 97 100 100 5000 5000] [step_of 95 100 100 5000 5000]
} -result {0.1000 0.1010 20.0000 19.8000 20.0000 19.7917}

test kit-window-gap {the gap takes the larger delay and the larger transition, either edge larger} -body {
    lmap case {{100 200 30 50} {200 100 50 30}} {
        format %.1f [expr {[dict get [window_of 10 {*}$case] gap] * 1e12}]
    }
} -result {600.0 600.0}

test kit-window-ramp {the corners of a window's unit CLK ramp by hand} -body {
    ::irteb::kit::ramp {tsat 1e-10 gap 1e-9}
} -result {0.000000000e+00 0 2.000000000e-10 0 3.000000000e-10 1 1.300000000e-09 1 1.400000000e-09 0}

foreach {name value} {missing {} garbled 1.2x-10 zero 0.0} {
    test kit-window-$name "a $name kit figure fails" -body {
        set tables [one_point 10 100 100 30 50]
        dict set tables fall_transition values [list [list $value]]
        ::irteb::kit::window [lindex [::irteb::kit::grid_points $tables here] 0] $tables $thresholds
    } -returnCodes error -result "fall_transition at row 0, column 0 is \"$value\", not a positive number"
}

# LOG

set good_line {kit 0 delay_rise 1.1E-10 slew_rise 3.6E-11 high_rise 1.79 delay_fall 2.1E-10 slew_fall 3.0E-11 low_fall 0.001}

test kit-log-1 {a grid line is read by its point} -body {
    dict get [::irteb::kit::read_grid [log_file good.log [list noise $good_line]] 1] 0 slew_fall
} -result 3e-11

foreach {name lines pattern} [list \
    twice [list $good_line $good_line] {*twice.log:2: point 0 is printed twice} \
    outside [list [string map {{kit 0} {kit 1}} $good_line]] {*outside.log:1: point 1 is not one of the deck's 1} \
    garbled [list [string map {1.1E-10 1.1x-10} $good_line]] {*garbled.log:1: delay_rise at point 0 is "1.1x-10", not a number} \
    missing {noise} {*missing.log: no measurement of point 0}] {
    test kit-log-$name "a grid log with a $name line fails" -body {
        ::irteb::kit::read_grid [log_file $name.log $lines] 1
    } -returnCodes error -match glob -result $pattern
}

test kit-log-none {a missing log fails} -body {
    ::irteb::kit::read_grid [file join $scratch no_such.log] 1
} -returnCodes error -match glob -result {*no_such.log: no such log}

# COMPARISON
# Point (0, 0) with ours 10% above the kit on the rise delay (110 against 100 ps) and 10%
# under on the fall (180 against 200 ps). Slews are measured 20% to 80%, so the Liberty
# slew is the same time; 36 ps against 30 ps is 20% on the rise, 40 against 50 ps 20% on
# the fall. A swapped edge would give 45% and 10%.

proc grid_values {args} {
    dict create 0 [dict merge {delay_rise 1.1e-10 slew_rise 3.6e-11 high_rise 1.8 delay_fall 1.8e-10 slew_fall 4.0e-11 low_fall 0.0} $args]
}

test kit-records-1 {each edge's delay and slew against its own table, by hand} -body {
    set points [lrange [::irteb::kit::grid_points [small_tables] here] 0 0]
    set records [::irteb::kit::grid_records cell combined $points [grid_values] [small_tables] $thresholds 1.8 here]
    lmap record $records {list [dict get $record edge] [format %.3f [dict get $record delay_error_pct]] [format %.3f [dict get $record slew_error_pct]]}
} -result {{rise 10.000 20.000} {fall 10.000 20.000}}

test kit-records-2 {levels just inside the settling limit pass} -body {
    set points [lrange [::irteb::kit::grid_points [small_tables] here] 0 0]
    llength [::irteb::kit::grid_records cell combined $points [grid_values high_rise 1.7821 low_fall 0.0179] [small_tables] $thresholds 1.8 here]
} -result 2

foreach {name values} {high {high_rise 1.7819} low {low_fall 0.0181}} {
    test kit-records-$name "GCLK just past the settling limit ($name) fails" -body {
        set points [lrange [::irteb::kit::grid_points [small_tables] here] 0 0]
        ::irteb::kit::grid_records cell combined $points [grid_values {*}$values] [small_tables] $thresholds 1.8 here
    } -returnCodes error -match glob -result {here: point 0, GCLK is at * not settled within 0.01 of the rails}
}

test kit-records-sign {a delay that is not positive fails} -body {
    set points [lrange [::irteb::kit::grid_points [small_tables] here] 0 0]
    ::irteb::kit::grid_records cell combined $points [grid_values delay_fall -1e-12] [small_tables] $thresholds 1.8 here
} -returnCodes error -result {here: point 0, delay_fall is -1e-12, not positive}

# PIN CAPACITANCE
# At tt the clock arcs of the load cells run from 10 ps to 1.5 ns of slew, so a probe ramp
# of 2.5 ns (1.5 ns at 20% to 80%) is the last inside and 2.51 ns is past it.

test kit-pins-1 {probe ramps inside the clock-arc index are compared, the first past it is not} -body {
    set caps {sky130_fd_sc_hd__dfrtp_2/CLK {rise {{4e-11 1.87e-15} {2.5e-9 2.057e-15} {2.51e-9 9e-15}} fall {{4e-11 1.5489e-15} {2.5e-9 1.721e-15} {2.51e-9 9e-15}}}}
    set records [::irteb::kit::pin_records $caps cap $liberty $thresholds]
    lmap record $records {list [dict get $record edge] [format %.1f [expr {[dict get $record ramp] * 1e12}]] [format %.3f [dict get $record error_pct]]}
} -result {{rise 40.0 0.000} {rise 2500.0 10.000} {fall 40.0 10.000} {fall 2500.0 0.000}}

test kit-pins-2 {with no probe ramp inside the index there is nothing to judge, which fails} -body {
    ::irteb::kit::pin_records {sky130_fd_sc_hd__dfrtp_2/CLK {rise {{3e-9 2e-15}} fall {{3e-9 2e-15}}}} charge $liberty $thresholds
} -returnCodes error -result {no probe ramp of the charge capacitances lies inside a load cell's clock-arc index}

# MEDIANS

test kit-median-1 {medians of odd and even counts} -body {
    list [::irteb::kit::median {5 1 3}] [::irteb::kit::median {4 1 3 2}]
} -result {3 2.5}

test kit-median-2 {a median of nothing fails} -body {
    ::irteb::kit::median {}
} -returnCodes error -result {a median of no values}

test kit-worst-1 {the worst record is found in either order} -body {
    set first {cell a delay_error_pct 3.0}
    set second {cell b delay_error_pct 7.0}
    list [dict get [::irteb::kit::summary [list $first $second] delay_error_pct] at cell] \
        [dict get [::irteb::kit::summary [list $second $first] delay_error_pct] at cell]
} -result {b b}

# FIGURES
# Four errors of each kind: pooled they have a median of 5%, apart the delay median is 30%.

proc medians_of {delay slew cap charge} {
    dict create delay [dict create median $delay] slew [dict create median $slew] cap [dict create median $cap] \
        charge [dict create median $charge]
}

test kit-figures-pooled {one kind at 30% fails where a pooled median would be 5%} -body {
    set grid [lrepeat 4 [dict create delay_error_pct 30.0 slew_error_pct 5.0]]
    set pins [concat [lrepeat 4 [dict create kind cap error_pct 4.0]] [lrepeat 4 [dict create kind charge error_pct 5.0]]]
    set medians [::irteb::kit::medians $grid $pins]
    set pooled [::irteb::kit::median [concat [lrepeat 4 30.0] [lrepeat 4 5.0] [lrepeat 4 4.0] [lrepeat 4 5.0]]]
    set figure [dict get [::irteb::kit::figures $medians 0] kit_median_error_pct]
    list $pooled $figure [expr {$figure > $::irteb::kit::limit_pct}]
} -result {5.0 30.0 1}

test kit-figures-unmarked {an unmarked corner at 10.1% fails, at 10.0% it passes} -body {
    set past [dict get [::irteb::kit::figures [medians_of 10.1 2 3 4] 0] kit_median_error_pct]
    set at [dict get [::irteb::kit::figures [medians_of 10.0 2 3 4] 0] kit_median_error_pct]
    list $past [expr {$past > $::irteb::kit::limit_pct}] $at [expr {$at > $::irteb::kit::limit_pct}]
} -result {10.1 1 10.0 0}

test kit-figures-largest {the largest judged median in either order} -body {
    list [dict get [::irteb::kit::figures [medians_of 2 9 3 4] 0] kit_median_error_pct] \
        [dict get [::irteb::kit::figures [medians_of 9 2 4 3] 0] kit_median_error_pct]
} -result {9 9}

test kit-figures-marked {a marked corner judges the pin capacitances alone} -body {
    set figures [::irteb::kit::figures [medians_of 14.4 10.4 4.0 6.2] 1]
    list [dict get $figures kit_median_error_pct] [dict get $figures judged] [dict get $figures kit_unlike_stale]
} -result {6.2 {cap charge} 0}

test kit-figures-stale {a mark whose delay and slew both meet 10% is stale; one just past keeps it} -body {
    list [dict get [::irteb::kit::figures [medians_of 10.0 9.0 1 1] 1] kit_unlike_stale] \
        [dict get [::irteb::kit::figures [medians_of 10.01 9.0 1 1] 1] kit_unlike_stale] \
        [dict get [::irteb::kit::figures [medians_of 9.0 10.01 1 1] 1] kit_unlike_stale] \
        [dict get [::irteb::kit::figures [medians_of 10.0 9.0 1 1] 0] kit_unlike_stale]
} -result {1 0 0 0}

test kit-figures-missing {a missing median fails} -body {
    ::irteb::kit::figures [dict remove [medians_of 1 2 3 4] charge] 0
} -returnCodes error -result {no charge median}

# SECOND SIMULATION
# The test's own deck puts dlclkp_2 on 12.1599 fF, the kit's grid point (3, 3) at tt, with
# a 122.474 ps CLK slew, its own waveform, thresholds and a 1 ps step. The bench's deck at
# that one point must agree within 0.5%. Rise and fall differ by 4% in delay and by 70% in
# slew there, so a swapped edge or a factor of 2 shows.

set own_deck {* kit grid test, own deck
.lib "@MODELS@" tt
.temp 25
.param vdd=1.8
.include "@NETLIST@"
Vdd vdd 0 1.8
Vclk clk 0 pwl(0 0 1n 0 1.20412333n 1.8 4n 1.8 4.20412333n 0)
Xgate clk vdd 0 0 vdd vdd out sky130_fd_sc_hd__dlclkp_2
C1 out 0 12.1599f
.control
tran 1p 8n 0 1p
meas tran own_rise_delay trig v(clk) val=0.9 rise=1 targ v(out) val=0.9 rise=1
meas tran own_fall_delay trig v(clk) val=0.9 fall=1 targ v(out) val=0.9 fall=1
meas tran own_rise_slew trig v(out) val=0.36 rise=1 targ v(out) val=1.44 rise=1
meas tran own_fall_slew trig v(out) val=1.44 fall=1 targ v(out) val=0.36 fall=1
.endc
.end
}

test kit-second-1 {ngspice: the bench's deck at one grid point agrees with the test's own deck, rise and fall} -body {
    set cell sky130_fd_sc_hd__dlclkp_2
    set netlist [file join $::root build netlists $cell.spice]
    set tables [::irteb::liberty::arc_tables $liberty $cell GCLK CLK]
    set points [lrange [::irteb::kit::grid_points $tables here] 24 24]
    set header [::irteb::spice::write_lines [file join $scratch header.spice] [split [::irteb::spice::header [dict get $tech corner]] \n]]
    set deck [::irteb::kit::grid_deck $cell $header $netlist $points $tables $thresholds]
    set models [file join [::irteb::tech::kit_root] libs.tech combined sky130.lib.spice]
    set own [string map [list @MODELS@ $models @NETLIST@ $netlist] $own_deck]
    set folders [::irteb::spice::run [file join $scratch runs] [list [dict create name grid deck $deck outputs {}] \
        [dict create name own deck $own outputs {}]]]
    set values [::irteb::kit::read_grid [file join [dict get $folders grid] run.log] 1]
    set records [::irteb::kit::grid_records $cell combined $points $values $tables $thresholds 1.8 here]
    set reference [::irteb::spice::measures [file join [dict get $folders own] run.log]]
    set result {}
    foreach record $records {
        set edge [dict get $record edge]
        foreach {quantity key} {delay delay slew out_slew} {
            set mine [dict get $record $key]
            set theirs [dict get $reference own_${edge}_$quantity]
            lappend result $edge $quantity [expr {abs($mine - $theirs) <= 0.005 * $theirs}]
        }
    }
    set rise [lindex $records 0]
    lappend result [expr {abs([dict get $rise kit_delay] - [lindex [dict get $tables cell_rise values] 3 3]) == 0}] \
        [expr {abs([dict get $reference own_rise_delay] - [dict get $reference own_fall_delay]) > 0.02 * [dict get $reference own_fall_delay]}] \
        [expr {abs([dict get $reference own_rise_slew] - [dict get $reference own_fall_slew]) > 0.2 * [dict get $reference own_fall_slew]}]
} -result {rise delay 1 rise slew 1 fall delay 1 fall slew 1 1 1 1}

file delete -force $scratch
cleanupTests
