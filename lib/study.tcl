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
        if {[catch {::irteb::drive::check_driver $file $parsed} message]} {
            return -code error -errorcode {IRTEB NETFILE} $message
        }
    }

    # names of the top for OpenSTA, across files
    if {[catch {::irteb::verilog::check_names $trees} message]} {
        return -code error -errorcode {IRTEB NETFILE} $message
    }
    return $trees
}

# One corner: technology, load-pin capacitances and the clock gates on their linear trees
# from the product's netlists, then every linear tree against both bands, driven by an
# ideal step and by a saturating ramp of each T_sat that its clock gate measured. With
# WITH_REAL the real stage's decks run beside the linear decks and the judge, and its
# figures come back as real. With MEASURE area the step decks alone run, and the area above
# each step response is held to T_D (::irteb::area::run) in place of the judge.
proc ::irteb::study::enclosure {build corner files netlists {slews {}} {with_real 0} {measure judge}} {
    if {$measure ni {judge area}} {
        error "measure \"$measure\" is neither judge nor area"
    }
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
    if {$measure eq "area"} {
        set steps {}
        foreach entry $entries {
            if {[dict get $entry input] eq "step"} {
                lappend steps $entry
            }
        }
        set result [::irteb::area::run $build $steps]
    } else {
        set result [::irteb::enclosure::run_entries $build $entries]
    }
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
    dict set study sta [outputs $build $tech $files [dict get $study slews] $accuracy $typ]
    dict set study figures ngspice_peak_mb [expr {max([dict get $study figures ngspice_peak_mb],
        [dict get $real figures ngspice_peak_mb])}]
    return $study
}

# The SPEF and the top of the nets, the SDF of each input slew when a real stage ran, and
# OpenSTA's session on them. RECORDS are the accuracy records and TYP the typ figures of
# ::irteb::real::typ, both empty when no real stage ran. A net that misses the limit by
# these records is left out of the SDF. KIND is the SDF's kind (sdf_kind). Returns the
# session, its figures, OpenSTA's wire delays beside the records, and with an SDF its
# files, figures and timed paths.
proc ::irteb::study::outputs {build tech files slews records {typ {}} {kind delivered}} {
    set trees [check_files $files $tech]
    set written [::irteb::sta::outputs $build $trees]
    set thresholds [dict get $tech thresholds]
    set result [dict create spef [dict get $written spef] verilog [dict get $written verilog]]
    set inputs {}
    if {[llength $records]} {
        set sdf [sdf_kind [dict get $tech corner name] $kind]
        set left [::irteb::sdf::left_out $records]
        dict set sdf left_out $left
        dict set sdf nets [lmap tree $trees {
            if {[dict exists $left [dict get $tree net]]} continue
            dict get $tree net
        }]
        set sdf [sdf_files $build $trees $typ $slews $thresholds $sdf]
        set inputs [sdf_inputs $sdf $trees]
    }
    set session [::irteb::sta::run [file join $build sta] [dict get $tech corner liberty] [dict get $written verilog] \
        [dict get $written spef] $trees $slews $inputs]
    set wires [::irteb::sta::wire_delays $session $thresholds $slews]
    dict set result session $session
    dict set result figures [::irteb::sta::figures $session $trees [dict get $written spef]]
    dict set result records [::irteb::sta::join_records $records $wires]
    if {[llength $records]} {
        dict set sdf sta_warnings [dict get $result figures sta_warnings]
        dict set sdf figures [sdf_figures $sdf $session $records $thresholds]
        dict set result sdf $sdf
    }
    return $result
}

# The delivered SDF beside the accuracy bench's own, for the nets that OUTPUTS (the result
# of outputs) wrote: the files in BUILD/delivered and an OpenSTA session of their own in
# BUILD/delivered/sta, on the same top and SPEF. OpenSTA keeps every annotation across
# read_sdf, so an SDF without IOPATH read after one with it would still time the clock gates
# from our driver delay. Returns the SDF as outputs gives it, with its session.
proc ::irteb::study::delivered {build tech files slews records typ outputs} {
    if {![dict exists $outputs sdf]} {
        return -code error -errorcode {IRTEB SDF} "$build: no SDF was written beside which to deliver one"
    }
    set trees [check_files $files $tech]
    set thresholds [dict get $tech thresholds]
    set folder [file join $build delivered]
    set sdf [sdf_kind [dict get $tech corner name] delivered]
    foreach key {left_out nets} {
        dict set sdf $key [dict get $outputs sdf $key]
    }
    set sdf [sdf_files $folder $trees $typ $slews $thresholds $sdf]
    if {![dict size [dict get $sdf files]]} {
        return [dict merge $sdf {sta_warnings 0 figures {}}]
    }
    set session [::irteb::sta::run [file join $folder sta] [dict get $tech corner liberty] [dict get $outputs verilog] \
        [dict get $outputs spef] $trees $slews [sdf_inputs $sdf $trees]]
    dict set sdf session $session
    dict set sdf sta_warnings [llength [::irteb::sta::warnings $session]]
    dict set sdf figures [sdf_figures $sdf $session $records $thresholds]
    return $sdf
}

# Whether an SDF of KIND holds the clock gates' IOPATH at CORNER, with the corner's mark in
# the locked limits (or in the limits file LIMITS). The accuracy bench's own SDF (measured)
# holds it at every corner. The delivered SDF leaves it out at a corner marked unlike the
# kit, so that OpenSTA times each clock gate from the kit's table like every other cell of a
# design. Returns kind, corner, unlike_kit (the reason or "") and iopath.
proc ::irteb::study::sdf_kind {corner kind {limits {}}} {
    if {$kind ni {delivered measured}} {
        return -code error -errorcode {IRTEB SDF} "\"$kind\" is not a kind of SDF, expected delivered or measured"
    }
    set reason [::irteb::limits::unlike_kit $corner $limits]
    dict create kind $kind corner $corner unlike_kit $reason iopath [expr {$kind eq "measured" || $reason eq ""}]
}

# The files of SDF (from sdf_kind, with its nets) in FOLDER, a pair a CLK slew, with
# OpenSTA's write-back due in FOLDER/sta. OpenSTA refuses an SDF without a cell, so no file
# is written when the nets give no arc: every net left out, or no IOPATH and no load pin.
# Returns SDF with its files and the arcs written, SLEW -> bounds|typ -> arcs.
proc ::irteb::study::sdf_files {folder trees typ slews thresholds sdf} {
    set nets [dict get $sdf nets]
    set iopath [dict get $sdf iopath]
    set files [dict create]
    set arcs [dict create]
    set first [::irteb::drive::slew_to_tsat $thresholds rise [lindex $slews 0]]
    if {[llength $nets] && [dict size [::irteb::sdf::arcs $trees $typ $first $nets bounds $iopath]]} {
        foreach slew $slews {
            set input [::irteb::drive::slew_to_tsat $thresholds rise $slew]
            set name nets_[format %g [expr {$slew * 1e12}]]ps
            set paths [list [file join $folder $name.sdf] [file join $folder ${name}_typ.sdf] \
                [file join $folder sta ${name}_back.sdf]]
            foreach kind {bounds typ} path [lrange $paths 0 1] {
                dict set arcs $slew $kind [::irteb::sdf::write $path $trees $typ $input $nets $kind $iopath]
            }
            dict set files $slew $paths
        }
    }
    dict merge $sdf [dict create files $files arcs $arcs]
}

# The SDF part of a session on SDF's files, none without files
proc ::irteb::study::sdf_inputs {sdf trees} {
    if {![dict size [dict get $sdf files]]} {
        return {}
    }
    ::irteb::sta::sdf_inputs [dict get $sdf files] $trees [dict get $sdf nets]
}

# Figures of the SDF files of a study: OpenSTA's read-back of min and max, our own reading
# of every field written, the arcs written that OpenSTA left unannotated, and the timed
# paths. With no file written there is nothing to judge, and no figure is given.
proc ::irteb::study::sdf_figures {sdf session records thresholds} {
    if {![dict size [dict get $sdf files]]} {
        return {}
    }
    set readback -1.0
    set written -1.0
    dict for {slew paths} [dict get $sdf files] {
        lassign $paths bounds typical back
        lassign [::irteb::sdf::readback_error [dict get $sdf arcs $slew bounds] $back] error arc
        if {$error > $readback} {
            set readback $error
            set readback_at $arc
        }
        foreach kind {bounds typ} path [list $bounds $typical] {
            set written [expr {max($written, [::irteb::sdf::file_error $path [dict get $sdf arcs $slew $kind]])}]
        }
    }
    set paths [::irteb::sdf::paths $session $records $thresholds]
    dict merge [dict create sdf_error_ps $readback readback_at $readback_at sdf_file_error_ps $written \
        unannotated [::irteb::sdf::unannotated $session [dict get $sdf arcs]] paths $paths] \
        [::irteb::sdf::path_figures $paths]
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
