source [file join [file dirname [info script]] setup.tcl]

# HELPERS
set scratch [file join [temporaryDirectory] liberty]
file delete -force $scratch
file mkdir $scratch

proc close_to {value expected {relative 1e-12}} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

# A copy of a case file with one edit; the edit must apply.
proc variant {source name from to} {
    set channel [open $source r]
    set text [read $channel]
    close $channel
    set edited [string map [list $from $to] $text]
    if {$edited eq $text} {
        error "variant $name: \"$from\" is not in $source"
    }
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $edited
    close $channel
    return $path
}

set small [case_path liberty small.lib]
set arcs [::irteb::liberty::arc_tables $small test_dfrtp_1 Q CLK]

# INTERPOLATION
# cell_rise at 0.11 ns and 0.0035 pF: t = (0.11 - 0.01) / 0.2 = 0.5 and
# u = (0.0035 - 0.001) / 0.01 = 0.25 between the entries 0.10, 0.12 (index_2[0])
# and 0.15, 0.18 (index_2[1]), so
# 0.375 * 0.10 + 0.375 * 0.12 + 0.125 * 0.15 + 0.125 * 0.18 = 0.12375 ns.
test liberty-1.1 {a point off the grid in both axes} -body {
    close_to [::irteb::liberty::bilinear [dict get $arcs cell_rise] 0.11e-9 0.0035e-12] 0.12375e-9
} -result 1

# cell_fall at 0.81 ns and 0.071 pF: t = 0.6 / 0.8 = 0.75 and u = 0.06 / 0.09 = 2/3
# between 0.16, 0.23 (index_2[1]) and 0.38, 0.48 (index_2[2]).
test liberty-1.2 {a point in the last interval of each axis} -body {
    close_to [::irteb::liberty::bilinear [dict get $arcs cell_fall] 0.81e-9 0.071e-12] \
        [expr {(0.16 / 12 + 0.23 / 4 + 0.38 / 6 + 0.48 / 2) * 1e-9}]
} -result 1

test liberty-1.3 {grid points return their entries exactly} -body {
    set table [dict get $arcs rise_transition]
    lassign [dict get $table index_1] - middle last
    lassign [dict get $table index_2] - - greatest
    list [expr {[::irteb::liberty::bilinear $table $middle $greatest] == [lindex [dict get $table values] 1 2]}] \
        [expr {[::irteb::liberty::bilinear $table $last $greatest] == [lindex [dict get $table values] 2 2]}]
} -result {1 1}

test liberty-1.4 {a transition under the table fails} -body {
    ::irteb::liberty::bilinear [dict get $arcs cell_rise] 0.005e-9 0.01e-12
} -returnCodes error -match glob -result "bilinear: index_1 point 0.005e-9 is outside the table's range 1*e-11 to 1.01*e-9"

test liberty-1.5 {a load over the table fails} -body {
    ::irteb::liberty::bilinear [dict get $arcs cell_rise] 0.1e-9 0.2e-12
} -returnCodes error -match glob -result "bilinear: index_2 point 0.2e-12 is outside the table's range 1*e-15 to 1.01*e-13"

# READER
test liberty-2.1 {tables are in seconds and farads} -body {
    set table [dict get $arcs cell_rise]
    list [close_to [lindex [dict get $table values] 0 0] 0.1e-9] \
        [close_to [lindex [dict get $table index_1] 1] 0.21e-9] \
        [close_to [lindex [dict get $table index_2] 1] 0.011e-12]
} -result {1 1 1}

test liberty-2.2 {pin capacitances} -body {
    set caps [::irteb::liberty::pin_caps $small test_dfrtp_1 CLK]
    list [dict keys $caps] [close_to [dict get $caps capacitance] 2.1e-15] \
        [close_to [dict get $caps rise_capacitance] 2.2e-15] [close_to [dict get $caps fall_capacitance] 2.0e-15]
} -result {{capacitance rise_capacitance fall_capacitance} 1 1 1}

test liberty-2.3 {max_capacitance} -body {
    close_to [::irteb::liberty::max_capacitance $small test_dfrtp_1 Q] 0.101e-12
} -result 1

# The setup arc of D comes first and holds the greatest, the clock arc of Q holds the
# least, and the reset arc of Q lies outside both.
test liberty-2.4 {clock slew range over every timing group related to the clock} -body {
    lassign [::irteb::liberty::clock_slew_range $small test_dfrtp_1 CLK] least greatest
    list [close_to $least 0.01e-9] [close_to $greatest 1.2e-9]
} -result {1 1}

test liberty-2.5 {a missing cell fails} -body {
    ::irteb::liberty::pin_caps $small test_dfrtp_9 CLK
} -returnCodes error -match glob -result "*small.lib: no cell test_dfrtp_9"

test liberty-2.6 {a missing pin fails with the cell's line} -body {
    ::irteb::liberty::max_capacitance $small test_dfrtp_1 Q_N
} -returnCodes error -match glob -result "*small.lib:14: cell test_dfrtp_1 has no pin Q_N"

test liberty-2.7 {a garbled number fails with its line} -body {
    ::irteb::liberty::arc_tables [variant $small garbled.lib "0.1800000000, 0.4300000000" "0.18O0000000, 0.4300000000"] \
        test_dfrtp_1 Q CLK
} -returnCodes error -match glob -result "*garbled.lib:67: value of cell_rise del_1_3_3 is not a number: \"0.18O0000000\""

test liberty-2.8 {a ragged row fails with its line} -body {
    ::irteb::liberty::arc_tables [variant $small ragged.lib "0.1600000000, 0.3800000000" "0.1600000000"] \
        test_dfrtp_1 Q CLK
} -returnCodes error -match glob -result "*ragged.lib:60: a row of cell_fall del_1_3_3 has 2 values for 3 index_2 entries"

# KIT LIBERTY
test liberty-3.1 {dlclkp_2 at tt} -body {
    set path [dict get [::irteb::tech::corner tt] liberty]
    set table [dict get [::irteb::liberty::arc_tables $path sky130_fd_sc_hd__dlclkp_2 GCLK CLK] cell_rise]
    list [close_to [lindex [dict get $table values] 0 0] 0.1084853e-9] \
        [close_to [::irteb::liberty::max_capacitance $path sky130_fd_sc_hd__dlclkp_2 GCLK] 0.295725e-12]
} -result {1 1}

file delete -force $scratch
cleanupTests
