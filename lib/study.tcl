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
# can measure stands in with 0 F for this check alone.
proc ::irteb::study::check_files {files tech} {
    set known [::irteb::loads::pins]
    set stand_in [dict create]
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
        ::irteb::rctree::build $parsed $tech $stand_in
    }
}

# One corner: technology, load-pin capacitances on the product's netlists, then the
# linear trees against both bands.
proc ::irteb::study::enclosure {build corner files netlists} {
    set tech [::irteb::tech::load $corner]
    check_files $files $tech
    ::irteb::spice::need ngspice parallel
    file mkdir $build
    set pins [load_pins $files]
    if {[llength $pins]} {
        set pincaps [::irteb::loads::measure $build [dict get $tech corner] $pins $netlists]
    } else {
        set pincaps {}
    }
    set result [::irteb::enclosure::run $build $tech $pincaps $files]
    set peak [dict get $result figures ngspice_peak_mb]
    foreach pin $pins {
        set log [file join $build runs "load_[join $pin _]" run.log]
        set peak [expr {max($peak, [::irteb::spice::peak_mb $log])}]
    }
    dict set result figures ngspice_peak_mb $peak
    dict set result pincaps $pincaps
    dict set result tech $tech
    return $result
}
