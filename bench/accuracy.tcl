set root [file dirname [file dirname [file normalize [info script]]]]
foreach library [lsort [glob -directory [file join $root lib] *.tcl]] {
    source $library
}
set started [clock milliseconds]

::irteb::bench::need bench/accuracy.tcl {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST}

# SAMPLE
# Unseen nets only, taken in file order. At tt on one core a real-stage deck of 444
# transistors over 3.1 ns took 23 s for both default slews, and the eight nets below
# (1,900 transistors in four decks) took 168 s in the real stage and 251 s in the whole
# bench, so eight nets keep it near five minutes a corner. One unseen mesh, a ring with
# four loops and ten load pins, joins them.
set sample {unseen_01 unseen_02 unseen_03 unseen_04 unseen_05 unseen_06 unseen_07 unseen_08 unseen_mesh_01}
set cells {
    sky130_fd_sc_hd__dlclkp_2
    sky130_fd_sc_hd__sdlclkp_4
    sky130_fd_sc_hd__dfrtp_2
    sky130_fd_sc_hd__sdfxtp_1
    sky130_fd_sc_hd__edfxtp_1
    sky130_fd_sc_hd__dlxtp_1
}

# One file a cell from the netlist that signoff simulates, for lib/netlist.tcl
proc split_netlist {path cells folder} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set found {}
    set current ""
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                error "$path:$number: .subckt inside $current"
            }
            set current [lindex $words 1]
            if {[dict exists $found $current]} {
                error "$path:$number: $current is defined twice"
            }
            dict set found $current [list $line]
        } elseif {$current ne ""} {
            dict lappend found $current $line
            if {$first eq ".ends"} {
                set current ""
            }
        }
    }
    if {$current ne ""} {
        error "$path: no .ends after $current"
    }
    file mkdir $folder
    foreach cell $cells {
        if {![dict exists $found $cell]} {
            error "$path: no .subckt $cell"
        }
        set channel [open [file join $folder $cell.spice] w]
        puts $channel [join [dict get $found $cell] \n]
        close $channel
    }
}

# The drive stage on every net at once. A net whose driver slew falls outside the probe
# ramps is refused and named, and the others are still judged.
proc product_drive {build tech loadcaps files slews netlists} {
    set drive [::irteb::drive::measure $build $tech $loadcaps $files $slews $netlists 1]
    list [dict get $drive nets] [dict get $drive refused] [dict get $drive figures ngspice_peak_mb]
}

if {[catch {
    set tech [::irteb::tech::load $env(SIGNOFF_CORNER)]
    set corner [dict get $tech corner]
    set slews $::irteb::drive::default_slews
    set files [lmap net $sample {file join $root tests cases unseen $net.net}]
    set drivers {}
    set pins [::irteb::study::load_pins $files]
    foreach file $files {
        dict set drivers [dict get [::irteb::rctree::parse $file] driver cell] 1
    }
    if {[llength $sample] < 8 || [dict size $drivers] < 2 || [llength $pins] < 4} {
        error "the sample holds [llength $sample] nets, [dict size $drivers] clock gates and [llength $pins] load pins, not at least 8, 2 and 4"
    }
    set listed [::irteb::real::listed [file join $root signoff pending] [dict get $corner name]]

    # PRODUCT
    # The product reads the signoff netlist only through lib/netlist.tcl, so that a fault
    # there shows as a difference from the reference.
    set extracted [file join $env(SIGNOFF_DIR) extracted]
    set netlists [file join $env(SIGNOFF_DIR) netlists]
    split_netlist $env(SIGNOFF_NETLIST) $cells $extracted
    foreach cell $cells {
        ::irteb::netlist::prepare $cell $extracted $netlists
    }
    set stage_started [clock milliseconds]
    set models [::irteb::loads::measure $env(SIGNOFF_DIR) $corner $pins $netlists]
    set loadcaps [dict get $models delay]
    set loads_s [expr {([clock milliseconds] - $stage_started) / 1000.0}]
    set stage_started [clock milliseconds]
    lassign [product_drive $env(SIGNOFF_DIR) $tech [dict get $models charge] $files $slews $netlists] drive refused drive_peak
    set drive_s [expr {([clock milliseconds] - $stage_started) / 1000.0}]
    set typ {}
    set accepted {}
    foreach file $files {
        set net [file rootname [file tail $file]]
        if {[dict exists $refused $net]} {
            continue
        }
        if {[catch {::irteb::real::typ $tech $loadcaps [list $file] $drive} one options]} {
            if {[dict get $options -errorcode] ne {IRTEB LOADS}} {
                return -options $options $one
            }
            dict set refused $net $one
            continue
        }
        set typ [dict merge $typ $one]
        lappend accepted $file
    }

    # REFERENCE
    # The real stage includes the signoff netlist as it is, on every net of the sample.
    # Its windows and steps come from a drive stage of its own on that netlist split a cell
    # a file, never from the product's figures, so that a fault in what the product reads
    # cannot move the reference. While the product reads the netlist well, this drive
    # stage's decks equal the product's and simulate once under IRTEB_SHARED.
    if {![llength $accepted]} {
        error "the product refused every net of the sample"
    }
    set reference_drive [::irteb::drive::measure [file join $env(SIGNOFF_DIR) reference] $tech [dict get $models charge] \
        $files $slews $extracted 1]
    set real [::irteb::real::measure $env(SIGNOFF_DIR) $tech $loadcaps $files $slews $env(SIGNOFF_NETLIST) \
        [dict get $reference_drive nets]]

    # COMPARISON
    foreach net $listed {
        if {$net ni $sample} {
            error "signoff/pending lists $net at [dict get $corner name], which is not in the sample, so it can never be judged"
        }
    }
    # A net that the product refused has real figures but no typ ones, and is judged by
    # typ_refused alone.
    set measured [dict filter [dict get $real nets] script {net value} {expr {![dict exists $refused $net]}}]
    set records [::irteb::real::compare $typ $measured]
    set judged {}
    foreach net $listed {
        if {![dict exists $refused $net]} {
            lappend judged $net
        }
    }
    set figures [::irteb::real::figures $records $judged]
    set drivers [::irteb::real::drivers $drive $measured]

    # OPENSTA
    # OpenSTA's own wire delay on the sample's SPEF against the real stage, a figure only
    # The SDF of the sample leaves out every net that misses by this run's own real stage,
    # listed or not, and its timed paths are judged over every net that it holds. This SDF
    # holds the measured IOPATH at every corner; the delivered one, which has none at a
    # corner marked unlike the kit, is timed beside it in a session of its own.
    set sta [::irteb::study::outputs $env(SIGNOFF_DIR) $tech $accepted $slews $records $typ measured]
    set delivered [::irteb::study::delivered $env(SIGNOFF_DIR) $tech $accepted $slews $records $typ $sta]
    set joint [::irteb::sdf::joint [list [dict get $sta sdf] $delivered]]
    set sta_lines [concat [::irteb::sta::report_lines [dict get $sta session] [dict get $sta figures] [dict get $sta records] \
        [dict get $tech thresholds]] [::irteb::sdf::report_lines [dict get $sta sdf] [dict get $tech thresholds]] \
        [::irteb::sdf::report_lines $delivered [dict get $tech thresholds]]]
    ::irteb::real::report [file join $env(SIGNOFF_DIR) accuracy.md] $records $real $figures $listed \
        "tclsh bench/accuracy.tcl at [dict get $corner name]" $refused $drivers $sta_lines

    set peak [expr {max($drive_peak, [dict get $reference_drive figures ngspice_peak_mb], [dict get $real figures ngspice_peak_mb])}]
    foreach log [::irteb::loads::logs $env(SIGNOFF_DIR)] {
        set peak [expr {max($peak, [::irteb::spice::peak_mb $log])}]
    }
} message options]} {
    ::irteb::bench::stop bench/accuracy.tcl $message $options
}

dict for {net reason} $refused {
    puts stderr "refused: $reason"
}
puts "typ_refused = [dict size $refused]"
foreach name {typ_excess_ps stage_excess_ps} {
    puts [format "%s = %.6f" $name [dict get $figures $name]]
}
puts "listed_passing = [dict get $figures listed_passing]"
puts [format "real_escape_ps = %.6f" [dict get $real figures real_escape_ps]]
# Where the worst escapes sit, findings that no row gates
puts [format "real_escape_level_pct = %.4f" [dict get $real figures real_escape_level_pct]]
puts [format "real_escape_edge_ps = %.6f" [dict get $real figures real_escape_edge_ps]]
puts [format "real_escape_edge_level_pct = %.4f" [dict get $real figures real_escape_edge_level_pct]]
foreach {key what} {real_escape_at "" real_escape_edge_at " between the slew thresholds"} {
    lassign [dict get $real figures $key] net load edge input
    puts stderr [format "worst real-cell escape%s: %s load %s, %s, CLK T_sat %.3f ps" $what $net $load $edge [expr {$input * 1e12}]]
}
puts [format "real_delay_escape_ps = %.6f" [dict get $real figures real_delay_escape_ps]]
puts [format "real_beyond_mv = %.3f" [dict get $real figures real_beyond_mv]]
foreach kind {wire stage} {
    lassign [::irteb::real::worst $records $kind ps] value record
    puts [format "worst_%s_error_ps = %.6f" $kind $value]
    puts stderr "worst $kind error in ps: [dict get $record net] [dict get $record instance] [dict get $record edge]"
    lassign [::irteb::real::worst $records $kind pct] value record
    puts [format "worst_%s_error_pct = %.6f" $kind $value]
    puts stderr "worst $kind error in %: [dict get $record net] [dict get $record instance] [dict get $record edge]"
}
# The drive stage's clock gate against the real stage's, figures that no row reads
foreach {kind unit} {delay ps slew pct} {
    lassign [::irteb::real::worst $drivers $kind $unit] - record value
    puts [format "driver_%s_error_%s = %.6f" $kind $unit $value]
    puts stderr [format "worst driver %s error: %s, %s, CLK T_sat %s ps" $kind [dict get $record net] [dict get $record edge] \
        [::irteb::real::ps [dict get $record input]]]
}
# OpenSTA's wire delay against the real stage, figures that no row reads
foreach unit {ps pct} {
    lassign [::irteb::real::worst [dict get $sta records] wire $unit sta] - record value
    puts [format "sta_wire_error_%s = %.6f" $unit $value]
    puts stderr [format "worst OpenSTA wire-delay error in %s: %s %s/%s, %s, CLK T_sat %s ps" $unit [dict get $record net] \
        [dict get $record instance] [dict get $record pin] [dict get $record edge] [::irteb::real::ps [dict get $record input]]]
}
# The OpenSTA warnings of both sessions, the one with the measured IOPATH and the delivered
puts "sta_warnings = [dict get $joint sta_warnings]"
::irteb::sta::tell [dict get $sta session]
if {[dict exists $delivered session]} {
    ::irteb::sta::tell [dict get $delivered session] "OpenSTA, delivered SDF"
}

# SDF and timed paths. With every net left out there is nothing to judge, and the rows'
# figures are not printed, so those rows fail. Read-back and annotation are taken over both
# SDFs, path_error on the one with the measured IOPATH only. The delivered SDF's timed paths
# are a finding that no row reads.
set sdf [dict get $sta sdf]
dict for {net excess} [dict get $sdf left_out] {
    puts stderr [format "left out of the SDF: %s by %.3f ps" $net [expr {$excess * 1e12}]]
}
puts "sdf_nets = [llength [dict get $sdf nets]]"
puts "sdf_left_out = [dict size [dict get $sdf left_out]]"
if {![dict get $delivered iopath]} {
    puts stderr "delivered SDF: no IOPATH, corner [dict get $corner name] is marked unlike the kit"
}
set joint_figures [dict get $joint figures]
if {[dict size $joint_figures]} {
    puts [format "sdf_error_ps = %.6f" [dict get $joint_figures sdf_error_ps]]
    puts stderr "largest read-back difference: [dict get $joint_figures readback_at]"
    puts [format "sdf_file_error_ps = %.6f" [dict get $joint_figures sdf_file_error_ps]]
    puts "sdf_unannotated = [llength [dict get $joint_figures unannotated]]"
    foreach arc [dict get $joint_figures unannotated] {
        puts stderr "not annotated: $arc"
    }
} else {
    puts stderr "no net is in the SDF: sdf_error_ps, sdf_unannotated, path_error_pct and path_outside_ps are not given"
}
foreach {prefix timed} [list "" [dict get $sdf figures] delivered_ [dict get $delivered figures]] {
    if {![dict size $timed]} {
        continue
    }
    puts [format "%spath_error_pct = %.6f" $prefix [dict get $timed path_error_pct]]
    puts [format "%spath_outside_ps = %.6f" $prefix [dict get $timed path_outside_ps]]
    foreach {name key} {path_error error_at path_outside outside_at} {
        set record [dict get $timed $key]
        puts stderr [format "worst %s%s: %s %s/%s, %s, CLK T_sat %s ps" $prefix $name [dict get $record net] [dict get $record instance] \
            [dict get $record pin] [dict get $record edge] [::irteb::real::ps [dict get $record input]]]
    }
}
if {[dict size [dict get $sdf figures]] && ![dict size [dict get $delivered figures]]} {
    puts stderr "the delivered SDF holds no arc: delivered_path_error_pct and delivered_path_outside_ps are not given"
}
dict for {net value} [dict get $figures misses] {
    puts stderr [format "miss: %s/%s by %.3f ps%s" $net [dict get $corner name] [expr {$value * 1e12}] \
        [expr {$net in $listed ? " (listed)" : ""}]]
}
puts "misses = [dict size [dict get $figures misses]]"
puts "listed = [llength $listed]"
puts "nets = [llength $files]"
puts "records = [llength $records]"
puts [format "loads_s = %.1f" $loads_s]
puts [format "drive_s = %.1f" $drive_s]
puts [format "real_s = %.1f" [dict get $real figures real_s]]
puts "real_decks = [dict get $real figures decks]"
puts "real_batch_transistors = [dict get $real figures batch_transistors_max]"
lassign $::irteb::spice::longest deck seconds
puts stderr "longest deck: $deck"
puts [format "longest_deck_s = %.1f" $seconds]
puts [format "ngspice_peak_mb = %.1f" $peak]
puts [format "run_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
