source [file join [file dirname [info script]] setup.tcl]

set tech [::irteb::tech::load tt]
set thresholds [dict get $tech thresholds]

# NETS AGAINST THE KIT
# over_max_cap: dlclkp_2 on 1.01 times its max_capacitance at tt. It is bounded as any net,
# and stands in the report past the table, without a kit figure, with both capacitances.

test kit-nets-1 {a net at 1.01 times max_capacitance is bounded, named, and given no kit delay} -body {
    set file [case_path hand over_max_cap.net]
    set tree [::irteb::rctree::read $file $tech {}]
    set bounded [llength [::irteb::rctree::analyse $tree rise]]
    set input [::irteb::drive::slew_to_tsat $thresholds rise 50e-12]
    set study [dict create tech $tech drive [dict create nets [dict create over_max_cap [dict create \
        driver sky130_fd_sc_hd__dlclkp_2 file $file pincaps [dict create $input {}] \
        inputs [dict create $input {rise {delay 1.2e-9 slew 1.5e-9 tsat 2.5e-9} fall {delay 6.2e-10 slew 6.5e-10 tsat 1.1e-9}}]]]]]
    set records [::irteb::kit::net_records $study [dict get $tech corner liberty]]
    set lines [::irteb::kit::net_lines $records]
    list $bounded [lmap record $records {dict exists $record kit_delay}] \
        [lsearch -inline $lines {| over_max_cap | dlclkp_2 | 298.682 |*}] [llength [lsearch -all $lines {*past the table*}]]
} -result {1 {0 0} {| over_max_cap | dlclkp_2 | 298.682 | 295.725 |} 2}

test kit-nets-2 {a net within the table gets the kit's delay by interpolation, and the report says by how much it exceeds ours} -body {
    set file [case_path hand drive_one.net]
    set input [::irteb::drive::slew_to_tsat $thresholds rise 50e-12]
    set study [dict create tech $tech drive [dict create nets [dict create drive_one [dict create \
        driver sky130_fd_sc_hd__dlclkp_2 file $file pincaps [dict create $input {}] \
        inputs [dict create $input {rise {delay 1.5e-10 slew 6e-11 tsat 1e-10} fall {delay 1.6e-10 slew 4e-11 tsat 7e-11}}]]]]]
    set records [::irteb::kit::net_records $study [dict get $tech corner liberty]]
    set tables [::irteb::liberty::arc_tables [dict get $tech corner liberty] sky130_fd_sc_hd__dlclkp_2 GCLK CLK]
    set expected [::irteb::liberty::bilinear [dict get $tables cell_rise] 50e-12 45e-15]
    set rise [lindex $records 0]
    list [format %.3f [expr {[dict get $rise total] * 1e15}]] [expr {abs([dict get $rise kit_delay] - $expected) < 1e-18}]
} -result {45.000 1}

# CORNER MARK

# The kit section of the drive_one net at CORNER, by the mark that the locked limits give it
proc kit_section {corner} {
    set tech [::irteb::tech::load $corner]
    set input [::irteb::drive::slew_to_tsat [dict get $tech thresholds] rise 50e-12]
    set study [dict create tech $tech drive [dict create nets [dict create drive_one [dict create \
        driver sky130_fd_sc_hd__dlclkp_2 file [case_path hand drive_one.net] pincaps [dict create $input {}] \
        inputs [dict create $input {rise {delay 1.5e-10 slew 6e-11 tsat 1e-10} fall {delay 1.6e-10 slew 4e-11 tsat 7e-11}}]]]]]
    ::irteb::kit::net_lines [::irteb::kit::net_records $study [dict get $tech corner liberty]] [::irteb::limits::unlike_kit $corner]
}

test kit-mark-1 {at ss and ff the section says that the kit's tables are not the reference and that the delivered SDF has no IOPATH, and keeps its table} -body {
    lmap corner {tt ss ff} {
        set lines [kit_section $corner]
        list [llength [lsearch -all $lines "The locked limits mark this corner unlike the kit: *The kit's tables of this corner are therefore not the reference for our clock-gate figures, and the delivered SDF leaves the clock gates' IOPATH out*"]] \
            [llength [lsearch -all $lines {| drive_one | dlclkp_2 |*}]]
    }
} -result {{0 2} {1 2} {1 2}}

test kit-mark-2 {the section gives the reason of the mark} -body {
    set lines [kit_section ss]
    string first [::irteb::limits::unlike_kit ss] [lindex $lines 2]
} -result 51

cleanupTests
