namespace eval ::irteb::study {}

# Load pins named by the net files, as {CELL PIN} pairs in first-seen order.
proc ::irteb::study::load_pins {files} {
    set pins {}
    foreach file $files {
        foreach load [dict get [::irteb::rctree::parse $file] loads] {
            set pin [list [dict get $load cell] [dict get $load pin]]
            if {$pin ni $pins} {
                lappend pins $pin
            }
        }
    }
    return $pins
}

proc ::irteb::study::case_files {folders} {
    set files {}
    foreach folder $folders {
        set found [lsort [glob -nocomplain -directory $folder *.net]]
        if {![llength $found]} {
            error "$folder: no net files" {} {IRTEB NETFILE}
        }
        lappend files {*}$found
    }
    return $files
}

# Every net file is read and built before the first deck, so that a broken file costs no
# simulation. Pin capacitances are not known yet, so each load pin that the loads stage
# can measure stands in with 0 F. Returns the trees, which serve the SPEF and the top,
# since these hold the wire alone.
proc ::irteb::study::check_files {files tech} {
    set known [::irteb::loads::pins]
    set drivers [dict keys $::irteb::drive::drivers]
    set stand_in [dict create]
    set trees {}
    foreach key $known {
        dict set stand_in $key {rise 0.0 fall 0.0}
    }
    foreach file $files {
        set parsed [::irteb::rctree::parse $file]
        foreach load [dict get $parsed loads] {
            set key [dict get $load cell]/[dict get $load pin]
            if {$key ni $known} {
                return -code error -errorcode {IRTEB NETFILE} \
                    "$file:[dict get $load line]: $key is not a load pin that IRTEB measures ([join $known {, }])"
            }
        }
        lappend trees [::irteb::rctree::build $parsed $tech $stand_in]
        set driver [dict get $parsed driver]
        if {[dict get $driver cell] ni $drivers} {
            return -code error -errorcode {IRTEB NETFILE} \
                "$file:[dict get $driver line]: [dict get $driver cell] is not a clock gate that IRTEB drives ([join $drivers {, }])"
        }
    }
    return $trees
}

# One corner: technology, load-pin capacitances and the clock gates on their linear trees
# from the product's netlists, then every linear tree against both bands, driven by an
# ideal step and by a saturating ramp of each T_sat that its clock gate measured. With
# WITH_REAL the real stage's decks run beside the linear decks and the judge, and its
# figures come back as real.
proc ::irteb::study::enclosure {build corner files netlists {slews {}} {with_real 0}} {
    if {![llength $slews]} {
        set slews $::irteb::drive::default_slews
    }
    set tech [::irteb::tech::load $corner]
    check_files $files $tech
    ::irteb::spice::need ngspice parallel flock
    file mkdir $build
    ::irteb::spice::progress "[dict get $tech corner name]: [llength $files] nets"
    set pins [load_pins $files]
    # The trees of the bounds read the delay-matched pin capacitances and the drive stage
    # the charge-matched ones (Method, section Load pins).
    set models [::irteb::loads::measure $build [dict get $tech corner] $pins $netlists]
    set loadcaps [dict get $models delay]
    set drive [::irteb::drive::measure $build $tech [dict get $models charge] $files $slews $netlists]

    # ENTRIES
    # The step takes the pin capacitances of the net's first input slew.
    set entries {}
    set id 0
    foreach file $files {
        set parsed [::irteb::rctree::parse $file]
        set net [dict get $parsed net]
        set inputs [dict get $drive nets $net inputs]
        set first 1
        dict for {input figures} $inputs {
            set rise [dict get $figures rise tsat]
            set fall [dict get $figures fall tsat]
            set tree [::irteb::rctree::build $parsed $tech [::irteb::loads::pincaps $loadcaps $rise $fall $net]]
            if {$first} {
                lappend entries [::irteb::enclosure::entry [incr id] $file $tree step 0 0]
                set first 0
            }
            lappend entries [::irteb::enclosure::entry [incr id] $file $tree $input $rise $fall]
        }
    }
    if {$with_real} {
        set context [::irteb::real::prepare $build $tech $loadcaps $files $slews $netlists [dict get $drive nets]]
        set handle [::irteb::spice::start $build [dict get $context jobs] "real stage"]
    }
    set result [::irteb::enclosure::run_entries $build $entries]
    if {$with_real} {
        dict set result real [::irteb::real::collect $context [::irteb::spice::finish $handle]]
    }

    # FIGURES
    set peak [expr {max([dict get $result figures ngspice_peak_mb], [dict get $drive figures ngspice_peak_mb])}]
    foreach log [::irteb::loads::logs $build] {
        set peak [expr {max($peak, [::irteb::spice::peak_mb $log])}]
    }
    dict set result figures ngspice_peak_mb $peak
    dict set result figures drive_decks [dict get $drive figures decks]
    dict set result figures pincap_residual_pct [dict get $drive figures pincap_residual_pct]
    dict set result pincaps $loadcaps
    dict set result drive_pincaps [dict get $models charge]
    dict set result drive $drive
    dict set result slews $slews
    dict set result tech $tech
    return $result
}

# The whole study: the enclosure part, then every net with its real load cells against
# the typ estimates. Nothing is listed in a study, so every net over the limit is named
# with its error.
proc ::irteb::study::run {build corner files netlists {slews {}}} {
    set study [enclosure $build $corner $files $netlists $slews 1]
    set tech [dict get $study tech]
    set loadcaps [dict get $study pincaps]
    set nets [dict get $study drive nets]
    set real [dict get $study real]
    set study [dict remove $study real]
    set typ [::irteb::real::typ $tech $loadcaps $files $nets]
    set accuracy [::irteb::real::compare $typ [dict get $real nets]]
    dict set study accuracy [dict create records $accuracy real $real figures [::irteb::real::figures $accuracy {}] \
        drivers [::irteb::real::drivers $nets [dict get $real nets]]]
    dict set study sta [outputs $build $tech $files [dict get $study slews] $accuracy]
    dict set study figures ngspice_peak_mb [expr {max([dict get $study figures ngspice_peak_mb],
        [dict get $real figures ngspice_peak_mb])}]
    return $study
}

# The SPEF and the top of the nets, OpenSTA's session on them, its figures, and its wire
# delays beside the accuracy RECORDS (none when no real stage ran).
proc ::irteb::study::outputs {build tech files slews records} {
    set trees [check_files $files $tech]
    set written [::irteb::sta::outputs $build $trees]
    set session [::irteb::sta::run [file join $build sta] [dict get $tech corner liberty] [dict get $written verilog] \
        [dict get $written spef] $trees $slews]
    set wires [::irteb::sta::wire_delays $session [dict get $tech thresholds] $slews]
    dict create session $session figures [::irteb::sta::figures $session $trees [dict get $written spef]] \
        records [::irteb::sta::join_records $records $wires] spef [dict get $written spef] verilog [dict get $written verilog]
}

# Least and greatest driver slew (Liberty definition) of each clock gate and edge, over
# the nets and input slews of a study.
proc ::irteb::study::slew_ranges {drive} {
    set ranges {}
    dict for {net record} [dict get $drive nets] {
        set cell [dict get $record driver]
        dict for {input figures} [dict get $record inputs] {
            foreach edge {rise fall} {
                set slew [dict get $figures $edge slew]
                if {[dict exists $ranges $cell $edge]} {
                    lassign [dict get $ranges $cell $edge] least greatest
                    dict set ranges $cell $edge [list [expr {min($least, $slew)}] [expr {max($greatest, $slew)}]]
                } else {
                    dict set ranges $cell $edge [list $slew $slew]
                }
            }
        }
    }
    return $ranges
}
