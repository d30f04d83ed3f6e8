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
            error "$folder: no net files"
        }
        lappend files {*}$found
    }
    return $files
}

# One corner: technology, load-pin capacitances on the product's netlists, then the
# linear trees against both bands.
proc ::irteb::study::enclosure {build corner files netlists} {
    file mkdir $build
    set tech [::irteb::tech::load $corner]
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
