set root [file dirname [file dirname [file normalize [info script]]]]
foreach library [lsort [glob -directory [file join $root lib] *.tcl]] {
    source $library
}
set started [clock milliseconds]

::irteb::bench::need bench/kit.tcl {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST}

set gates {sky130_fd_sc_hd__dlclkp_2 sky130_fd_sc_hd__sdlclkp_4}

# The kit's second model set, libs.tech/ngspice, at the corner's process, temperature and
# supply, written out as the lines of its section
proc ngspice_models {path} {
    set library [file join [::irteb::tech::kit_root] libs.tech ngspice sky130.lib.spice]
    ::irteb::spice::write_lines $path [concat \
        [list "* libs.tech/ngspice, section $::env(SIGNOFF_PROCESS)"] \
        [::irteb::spice::section_lines $library $::env(SIGNOFF_PROCESS)] \
        [list ".temp $::env(SIGNOFF_TEMP)" ".param vdd=$::env(SIGNOFF_VDD)"]]
}

proc short {cell} {
    regsub {^sky130_fd_sc_hd__} $cell {}
}

proc point_text {record kind} {
    set ours [dict get $record [expr {$kind eq "delay" ? "delay" : "out_slew"}]]
    set kit [dict get $record [expr {$kind eq "delay" ? "kit_delay" : "kit_slew"}]]
    format "%s %s, CLK slew %s ps, load %s fF: %s ps against the kit's %s ps" [short [dict get $record cell]] \
        [dict get $record edge] [::irteb::real::ps [dict get $record slew]] [format %.4g [expr {[dict get $record load] * 1e15}]] \
        [::irteb::real::ps $ours] [::irteb::real::ps $kit]
}

if {[catch {
    set tech [::irteb::tech::load $env(SIGNOFF_CORNER)]
    set corner [dict get $tech corner]
    set thresholds [dict get $tech thresholds]
    set liberty [dict get $corner liberty]
    set reason [::irteb::limits::unlike_kit [dict get $corner name]]
    set marked [expr {$reason ne ""}]

    # GRID DECKS
    # signoff's models on the whole grid; at a marked corner the kit's libs.tech/ngspice
    # on the middle row as well
    set jobs {}
    set plans {}
    if {$marked} {
        set models [ngspice_models [file join $env(SIGNOFF_DIR) ngspice_models.spice]]
    }
    foreach gate $gates {
        set tables [::irteb::liberty::arc_tables $liberty $gate GCLK CLK]
        set points [::irteb::kit::grid_points $tables "$liberty, $gate"]
        dict set plans grid_[short $gate] [dict create cell $gate model combined points $points tables $tables]
        lappend jobs [dict create name grid_[short $gate] deck [::irteb::kit::grid_deck $gate $env(SIGNOFF_HEADER) \
            $env(SIGNOFF_NETLIST) $points $tables $thresholds] outputs {} cost [llength $points]]
        if {$marked} {
            set middle [::irteb::kit::middle_row $points]
            dict set plans row_[short $gate] [dict create cell $gate model ngspice points $middle tables $tables]
            lappend jobs [dict create name row_[short $gate] deck [::irteb::kit::grid_deck $gate $models \
                $env(SIGNOFF_NETLIST) $middle $tables $thresholds] outputs {} cost [llength $middle]]
        }
    }
    set handle [::irteb::spice::start $env(SIGNOFF_DIR) $jobs "kit grid"]

    # PIN CAPACITANCE
    # The product's loads stage, on the netlists that the product reads
    set measured [::irteb::loads::measure $env(SIGNOFF_DIR) $corner [lmap key [::irteb::loads::pins] {split $key /}] \
        [file join $root build netlists]]
    set pins [concat [::irteb::kit::pin_records [dict get $measured delay] cap $liberty $thresholds] \
        [::irteb::kit::pin_records [dict get $measured charge] charge $liberty $thresholds]]

    # COMPARISON
    set folders [::irteb::spice::finish $handle]
    set grid {}
    set row {}
    set peak 0.0
    foreach job $jobs {
        set name [dict get $job name]
        set plan [dict get $plans $name]
        set log [file join [dict get $folders $name] run.log]
        set values [::irteb::kit::read_grid $log [llength [dict get $plan points]]]
        set records [::irteb::kit::grid_records [dict get $plan cell] [dict get $plan model] [dict get $plan points] \
            $values [dict get $plan tables] $thresholds [dict get $corner vdd] $log]
        if {[dict get $plan model] eq "combined"} {
            lappend grid {*}$records
        } else {
            lappend row {*}$records
        }
        set peak [expr {max($peak, [::irteb::spice::peak_mb $log])}]
    }
    foreach log [::irteb::loads::logs $env(SIGNOFF_DIR)] {
        set peak [expr {max($peak, [::irteb::spice::peak_mb $log])}]
    }
    set medians [::irteb::kit::medians $grid $pins]
    set figures [::irteb::kit::figures $medians $marked]
} message options]} {
    ::irteb::bench::stop bench/kit.tcl $message $options
}

# FIGURES
# Every median and worst point is printed; the corner judges those in judged.
foreach kind {delay slew cap charge} {
    puts [format "kit_%s_median_pct = %.4f" $kind [dict get $medians $kind median]]
    puts [format "kit_%s_worst_pct = %.4f" $kind [dict get $medians $kind worst]]
    set at [dict get $medians $kind at]
    if {$kind in {delay slew}} {
        puts stderr "worst $kind point: [point_text $at $kind]"
    } else {
        puts stderr [format "worst %s capacitance: %s/%s %s at a %s ps probe ramp, %.4f fF against the kit's %.4f fF" $kind \
            [short [dict get $at cell]] [dict get $at pin] [dict get $at edge] [::irteb::real::ps [dict get $at ramp]] \
            [expr {[dict get $at farads] * 1e15}] [expr {[dict get $at kit_farads] * 1e15}]]
    }
}
if {$marked} {
    puts stderr "[dict get $corner name] is marked unlike the kit, so delay and slew are printed and not judged: $reason"
    set middle [lmap record $grid {
        if {[dict get $record slew] != [dict get [lindex $row 0] slew]} {
            continue
        }
        set record
    }]
    foreach {model records} [list combined $middle ngspice $row] {
        foreach kind {delay slew} {
            set summary [::irteb::kit::summary $records ${kind}_error_pct]
            puts [format "kit_row_%s_%s_median_pct = %.4f" $model $kind [dict get $summary median]]
        }
    }
}
puts "kit_judged = [llength [dict get $figures judged]]"
puts stderr "judged: [join [dict get $figures judged] {, }]"
puts [format "kit_median_error_pct = %.4f" [dict get $figures kit_median_error_pct]]
puts "kit_unlike_stale = [dict get $figures kit_unlike_stale]"
puts "kit_grid_records = [llength $grid]"
puts "kit_pin_records = [llength $pins]"
lassign $::irteb::spice::longest deck seconds
puts stderr "longest deck: $deck"
puts [format "longest_deck_s = %.1f" $seconds]
puts [format "ngspice_peak_mb = %.1f" $peak]
puts [format "run_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
