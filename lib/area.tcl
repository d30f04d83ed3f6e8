namespace eval ::irteb::area {
    variable share 0.005            ;# allowed difference as a share of T_D
    variable least 0.005e-12        ;# and its least value
}

proc ::irteb::area::fail {message} {
    return -code error -errorcode {IRTEB AREA} $message
}

# AREA

# Area above a normalized step response, by the trapezoidal rule: TIMES after the step's
# origin and LEVELS as shares of the swing travelled (::irteb::enclosure::normalize). The
# level at the origin is interpolated and earlier samples are left out. The last sample
# must lie within the judge's floor of the rail, because the tail after it is not counted.
proc ::irteb::area::above {times levels} {
    set floor $::irteb::enclosure::floor
    set count [llength $times]
    if {!$count} {
        fail "no samples"
    }
    if {$count != [llength $levels]} {
        fail "$count sample times against [llength $levels] levels"
    }

    set area 0.0
    set previous_time -Inf
    set previous_level 0.0
    set started 0
    set index 0
    set time ""
    set level ""
    if {[catch {
        foreach time $times level $levels {
            incr index
            if {!(double($time) >= $previous_time && abs(double($time)) < Inf && abs(double($level)) < Inf)} {
                error "out of order"
            }
            if {$time <= 0.0} {
                set previous_time $time
                set previous_level $level
                continue
            }
            if {!$started} {
                if {$previous_time == -Inf} {
                    break
                }
                set previous_level [expr {$previous_level - ($level - $previous_level) * $previous_time / ($time - $previous_time)}]
                set previous_time 0.0
                set started 1
            }
            set area [expr {$area + ($time - $previous_time) * (1.0 - 0.5 * ($level + $previous_level))}]
            set previous_time $time
            set previous_level $level
        }
    }]} {
        fail "sample $index is garbled or out of order (time \"$time\", level \"$level\")"
    }
    if {!$started} {
        fail [format "the samples run from %.4f ps to %.4f ps and do not span the step's origin" \
            [expr {[lindex $times 0] * 1e12}] [expr {[lindex $times end] * 1e12}]]
    }
    set last [lindex $levels end]
    if {abs(1.0 - $last) > $floor} {
        fail [format "the waveform stops %.4f ps after the step at %.6g of the swing, not within %g of the rail" \
            [expr {[lindex $times end] * 1e12}] $last $floor]
    }
    return $area
}

# |T_D - area| less the larger of share T_D and least: above 0 when the limit is missed
proc ::irteb::area::excess {td area} {
    variable share
    variable least
    expr {abs($td - $area) - max($share * $td, $least)}
}

# FIGURES

# The largest excess and relative difference over RECORDS, with the record of the largest
# excess, and the count of outputs and waveforms.
proc ::irteb::area::figures {records} {
    if {![llength $records]} {
        fail "no waveform was measured"
    }
    set worst {}
    set relative -Inf
    set outputs [dict create]
    foreach record $records {
        if {![llength $worst] || [dict get $record excess] > [dict get $worst excess]} {
            set worst $record
        }
        set relative [expr {max($relative, abs([dict get $record td] - [dict get $record area]) / [dict get $record td])}]
        dict set outputs [list [dict get $record net] [dict get $record pin]] 1
    }
    dict create td_area_excess_ps [expr {[dict get $worst excess] * 1e12}] difference_pct [expr {100.0 * $relative}] \
        outputs [dict size $outputs] waveforms [llength $records] worst $worst
}

# RUN

# Step decks of ENTRIES, written as the enclosure's (::irteb::enclosure::decks), and the
# area above every waveform against its T_D. A ramp entry is refused, because the area
# above a ramp response is not T_D. Returns the records, one a waveform, and the figures.
proc ::irteb::area::run {build entries {tag lin}} {
    set ids [dict create]
    foreach entry $entries {
        if {[dict get $entry tsat rise] != 0 || [dict get $entry tsat fall] != 0} {
            fail "[dict get $entry file]: entry [dict get $entry id] is driven by a ramp, not a step"
        }
        dict set ids [dict get $entry id] $entry
    }
    set jobs [::irteb::enclosure::decks $entries $tag]
    set folders [::irteb::spice::run $build [lmap job $jobs {dict filter $job key name deck outputs cost}] "step decks"]

    set records {}
    set peak 0.0
    set seconds 0.0
    set reused 0
    foreach job $jobs {
        set folder [dict get $folders [dict get $job name]]
        set peak [expr {max($peak, [::irteb::spice::peak_mb [file join $folder run.log]])}]
        set seconds [expr {$seconds + [::irteb::spice::run_seconds $folder]}]
        incr reused [file exists [file join $folder reused]]
        lappend records {*}[measure $job $folder $ids]
    }
    set figures [figures $records]
    dict set figures ngspice_peak_mb $peak
    dict set figures ngspice_s $seconds
    dict set figures decks [llength $jobs]
    dict set figures reused_decks $reused
    return [dict create records $records figures $figures]
}

# Records of one deck's waveforms, read from its run FOLDER; IDS maps an entry's id to the
# entry. A waveform that is missing or refused stops the bench with its file and vector.
proc ::irteb::area::measure {job folder ids} {
    lassign [::irteb::enclosure::read_outputs $job $folder] times columns

    set records {}
    foreach wave [dict get $job waves] {
        set vector [dict get $wave vector]
        if {![dict exists $columns $vector]} {
            fail "$folder: no column $vector in [join [dict get $job outputs] {, }]"
        }
        lassign [dict get $columns $vector] file column
        set path [file join $folder $file]
        set edge [dict get $wave edge]
        lassign [::irteb::enclosure::normalize [dict get $times $file] $column $edge] shifted levels
        if {[catch {above $shifted $levels} area]} {
            fail "$path: $vector: $area"
        }
        set entry [dict get $ids [dict get $wave entry]]
        set output [dict get $wave output]
        set td [dict get $wave values td]
        set pin [expr {[dict get $output instance] eq "" ? [dict get $output name]
            : "[dict get $output instance]/[dict get $output pin]"}]
        lappend records [dict create file [dict get $entry file] net [dict get $entry tree net] pin $pin \
            edge $edge vector $vector path $path td $td area $area excess [excess $td $area]]
    }
    return $records
}
