set root [file dirname [file normalize [info script]]]
foreach library [lsort [glob -directory [file join $root lib] *.tcl]] {
    source $library
}

proc usage {} {
    puts stderr "usage: tclsh irteb.tcl study ?-corner tt|ss|ff? ?-cases DIR? ?-slews {PS ...}? ?-build DIR?
       tclsh irteb.tcl netlists CELL ...
       tclsh irteb.tcl cases
       tclsh irteb.tcl speed ?-corner tt|ss|ff? ?-pins N? ?-build DIR?
       tclsh irteb.tcl mesh-speed ?-corner tt|ss|ff? ?-build DIR?"
    exit 2
}

# COMMANDS

# Options given as -NAME VALUE pairs over their DEFAULTS; an unknown name shows the usage.
proc options {defaults arguments} {
    if {[llength $arguments] % 2} {
        usage
    }
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            usage
        }
        dict set defaults $name $value
    }
    return $defaults
}

proc study {arguments} {
    set options [options [dict create -corner tt -cases [file join $::root tests cases seen] -slews "" -build ""] $arguments]
    set corner [dict get $options -corner]
    set build [dict get $options -build]
    if {$build eq ""} {
        set build [file join $::root build $corner]
    }
    set slews {}
    foreach word [dict get $options -slews] {
        if {![string is double -strict $word] || !($word > 0)} {
            return -code error -errorcode {IRTEB USAGE} "-slews: \"$word\" is not a slew in ps"
        }
        lappend slews [expr {$word * 1e-12}]
    }
    set files [::irteb::study::case_files [list [dict get $options -cases]]]
    set study [::irteb::study::run $build $corner $files [file join $::root build netlists] $slews]
    set command [join [concat {tclsh irteb.tcl study} $arguments]]
    set report [::irteb::report::write [file join $build report.md] $study $command]
    dict for {name value} [dict get $study figures] {
        puts "$name = $value"
    }
    set accuracy [dict get $study accuracy figures]
    foreach name {typ_excess_ps stage_excess_ps} {
        puts "$name = [dict get $accuracy $name]"
    }
    foreach {kind unit} {delay ps slew pct} {
        lassign [::irteb::real::worst [dict get $study accuracy drivers] $kind $unit] - record value
        puts [format "driver_%s_error_%s = %.3f at %s %s, CLK T_sat %s ps" $kind $unit $value [dict get $record net] \
            [dict get $record edge] [::irteb::real::ps [dict get $record input]]]
    }
    set sta [dict get $study sta]
    set figures [dict get $sta figures]
    ::irteb::sta::tell [dict get $sta session]
    foreach name {sta_warnings liberty_warnings} {
        puts "$name = [dict get $figures $name]"
    }
    puts [format "spef_cap_error_pct = %.6f at %s" [dict get $figures spef_cap_error_pct] [dict get $figures cap_net]]
    puts [format "spef_res_error_pct = %.6f at %s" [dict get $figures spef_res_error_pct] [dict get $figures res_pin]]
    foreach unit {ps pct} {
        lassign [::irteb::real::worst [dict get $sta records] wire $unit sta] - record value
        puts [format "sta_wire_error_%s = %.3f at %s %s/%s %s, CLK T_sat %s ps" $unit $value [dict get $record net] \
            [dict get $record instance] [dict get $record pin] [dict get $record edge] [::irteb::real::ps [dict get $record input]]]
    }
    set sdf [dict get $sta sdf]
    dict for {net excess} [dict get $sdf left_out] {
        puts [format "sdf_left_out = %s %.3f ps past the limit" $net [expr {$excess * 1e12}]]
    }
    dict for {slew paths} [dict get $sdf files] {
        puts "sdf = [lindex $paths 0]"
    }
    set sdf_figures [dict get $sdf figures]
    if {[dict size $sdf_figures]} {
        foreach name {sdf_error_ps sdf_file_error_ps} {
            puts [format "%s = %.6f" $name [dict get $sdf_figures $name]]
        }
        puts "sdf_unannotated = [llength [dict get $sdf_figures unannotated]]"

        # The study writes the delivered SDF only. The accuracy bench's gated path_error
        # times its own SDF, which holds the measured IOPATH at every corner.
        foreach name {path_error_pct path_outside_ps} {
            puts [format "delivered_%s = %.6f" $name [dict get $sdf_figures $name]]
        }
    }
    if {[dict get $sdf iopath]} {
        puts "timed paths: the delivered SDF, with each clock gate's IOPATH measured on its own tree and our wire delay"
    } else {
        puts "timed paths: the delivered SDF, with no IOPATH because [dict get $sdf corner] is marked unlike the kit, so the kit's gate delay plus our wire delay"
    }
    dict for {net excess} [dict get $accuracy misses] {
        puts [format "miss = %s %.3f ps past the limit" $net [expr {$excess * 1e12}]]
    }
    puts "report: $report"
}

# The bounds on 10,000 load pins against ngspice on the same linear trees (Method, section
# Speed). A benchmark: its times are printed, never judged.
proc speed {arguments} {
    set options [options [dict create -corner tt -pins $::irteb::speed::pins -build ""] $arguments]
    set pins [dict get $options -pins]
    if {![string is integer -strict $pins] || $pins < 1} {
        return -code error -errorcode {IRTEB USAGE} "-pins: \"$pins\" is not a positive count"
    }
    set build [dict get $options -build]
    if {$build eq ""} {
        set build [file join $::root build speed]
    }
    set result [::irteb::speed::run $build [dict get $options -corner] $pins]
    foreach name {nets pins delays decks} {
        puts "$name = [dict get $result $name]"
    }
    foreach name {build_s constants_s delays_s bounds_s bounds_min_s bounds_max_s ngspice_s ngspice_wall_s} {
        puts [format "%s = %.2f" $name [dict get $result $name]]
    }
    puts [format "pins_per_s = %.0f" [dict get $result pins_per_s]]
    puts [format "ratio = %.1f" [dict get $result ratio]]
}

# The time constants of a 400-node mesh with 16 pins (Method, section Meshes). A benchmark:
# its times are printed, never judged.
proc mesh_speed {arguments} {
    set options [options [dict create -corner tt -build [file join $::root build mesh_speed]] $arguments]
    set result [::irteb::speed::mesh [dict get $options -build] [dict get $options -corner]]
    foreach name {nodes links pins} {
        puts "$name = [dict get $result $name]"
    }
    foreach name {build_s constants_s constants_min_s constants_max_s} {
        puts [format "%s = %.3f" $name [dict get $result $name]]
    }
}

proc netlists {cells} {
    if {![llength $cells]} {
        usage
    }
    foreach cell $cells {
        puts [::irteb::netlist::prepare $cell [file join $::root build extracted] [file join $::root build netlists]]
    }
}

# A user's mistake is one line naming the file and line or the tool; anything else keeps its trace.
proc main {argv} {
    set arguments [lassign $argv command]
    switch -- $command {
        study {study $arguments}
        netlists {netlists $arguments}
        speed {speed $arguments}
        mesh-speed {mesh_speed $arguments}
        cases {
            if {[llength $arguments]} {
                usage
            }
            ::irteb::cases::regenerate $::root
        }
        default {usage}
    }
}

if {[catch {main $argv} message options]} {
    if {[lindex [dict get $options -errorcode] 0] eq "IRTEB"} {
        puts stderr "irteb: $message"
    } else {
        puts stderr [dict get $options -errorinfo]
    }
    exit 1
}
