namespace eval ::irteb::enclosure {
    variable shift 0.5e-12          ;# band widened by this in time
    variable floor 1e-5             ;# share of the swing counted inside
    variable step_at 1e-12          ;# start of the 1 fs edge in decks/linear.sp
    variable edge_time 1e-15
    variable max_step 0.2e-12       ;# transient step limit, T_sat / 50 capped at 0.2 ps
    variable batch_nodes 5000       ;# linear nodes per deck
    variable columns 40             ;# vectors per wrdata file
    variable settle 1e-5            ;# simulate until the slowest bound is this close to the rail
}

# DECKS

# Time after the step at which the original lower bound of every output is within
# settle of the rail. Later samples are inside by the floor whatever they are.
proc ::irteb::enclosure::stop_time {entries} {
    variable settle
    set stop 0.0
    foreach entry $entries {
        foreach values [concat [dict get $entry rise] [dict get $entry fall]] {
            set td [dict get $values td]
            set tr [dict get $values tr]
            set tp [dict get $values tp]
            set stop [expr {max($stop, $tp - $tr + $tp * log($td / ($tp * $settle)))}]
        }
    }
    return $stop
}

proc ::irteb::enclosure::spice_value {value} {
    format %.12e $value
}

# One circuit a tree and edge: a step source at node 0, one resistor a branch and one
# capacitor a node. Returns the circuit lines and the output vectors in output order.
proc ::irteb::enclosure::circuit {tree tag edge} {
    set caps [::irteb::rctree::caps $tree $edge]
    set parent [dict get $tree parent]
    set resistance [dict get $tree resistance]
    set prefix "${tag}[string index $edge 0]"
    set lines [list "* [dict get $tree net] $edge"]
    if {$edge eq "rise"} {
        lappend lines "v$prefix ${prefix}_0 0 pwl(0 0 @START@ 0 @END@ 1)"
    } else {
        lappend lines "v$prefix ${prefix}_0 0 pwl(0 1 @START@ 1 @END@ 0)"
    }
    for {set k 1} {$k < [llength $parent]} {incr k} {
        lappend lines "r${prefix}_$k ${prefix}_[lindex $parent $k] ${prefix}_$k [spice_value [lindex $resistance $k]]"
    }
    for {set k 1} {$k < [llength $caps]} {incr k} {
        if {[lindex $caps $k] > 0} {
            lappend lines "c${prefix}_$k ${prefix}_$k 0 [spice_value [lindex $caps $k]]"
        }
    }
    set vectors [lmap output [dict get $tree outputs] {string cat "v(${prefix}_" [dict get $output node] ")"}]
    return [list $lines $vectors]
}

# Cut the entries into batches of at most batch_nodes linear nodes and write one deck
# each. Returns a list of jobs for ::irteb::spice::run, each with the waveforms it
# holds in file and column order.
proc ::irteb::enclosure::decks {entries tag} {
    variable batch_nodes
    variable columns
    variable step_at
    variable edge_time
    variable max_step

    set batches {}
    set current {}
    set nodes 0
    foreach entry $entries {
        set size [expr {2 * [llength [dict get $entry tree parent]]}]
        if {$size > $batch_nodes} {
            error "[dict get $entry tree path]: $size linear nodes do not fit one deck of $batch_nodes" {} {IRTEB NETFILE}
        }
        if {$nodes + $size > $batch_nodes && [llength $current]} {
            lappend batches $current
            set current {}
            set nodes 0
        }
        lappend current $entry
        incr nodes $size
    }
    if {[llength $current]} {
        lappend batches $current
    }

    set jobs {}
    set number 0
    foreach batch $batches {
        incr number
        set circuits {}
        set vectors {}
        set waves {}
        set index 0
        foreach entry $batch {
            incr index
            foreach edge_name {rise fall} {
                lassign [circuit [dict get $entry tree] "t$index" $edge_name] lines names
                lappend circuits {*}$lines
                foreach name $names output [dict get $entry tree outputs] values [dict get $entry $edge_name] {
                    if {$name ni $vectors} {
                        lappend vectors $name
                    }
                    lappend waves [dict create entry [dict get $entry id] edge $edge_name output $output values $values vector $name]
                }
            }
        }
        set outputs {}
        set writes {}
        for {set first 0} {$first < [llength $vectors]} {incr first $columns} {
            set file "waves[expr {$first / $columns}].txt"
            lappend outputs $file
            lappend writes "wrdata $file [join [lrange $vectors $first [expr {$first + $columns - 1}]]]"
        }
        set stop [expr {$step_at + 1.2 * [stop_time $batch]}]
        set text [::irteb::spice::template linear [dict create \
            CIRCUITS [string map [list @START@ [spice_value $step_at] @END@ [spice_value [expr {$step_at + $edge_time}]]] [join $circuits \n]] \
            TMAX [spice_value $max_step] STOP [spice_value $stop] WRITES [join $writes \n]]]
        lappend jobs [dict create name "${tag}_$number" deck $text outputs $outputs waves $waves]
    }
    return $jobs
}

# JUDGING

# Signed horizontal distance of a sample from a band widened by the floor in level:
# positive outside, negative inside. Without the floor, solver noise of 1e-20 before the
# step would count as a sample outside the band by up to the whole time shift.
proc ::irteb::enclosure::distance {td tr tc time level} {
    variable floor
    set earliest [::irteb::bounds::upper_time $td $tr $tc [expr {$level - $floor}]]
    set latest [::irteb::bounds::lower_time $td $tr $tc [expr {$level + $floor}]]
    expr {max($earliest - $time, $time - $latest)}
}

# Time at which the original lower bound of an output is within the floor of the rail.
# Every later sample is inside by the floor whatever its value, so a waveform that stops
# before it leaves part of the tail unjudged and is refused. The deck's own stop level
# (settle) is not used here, so that a wrong stop level cannot also move this check.
proc ::irteb::enclosure::settled_time {values} {
    variable floor
    ::irteb::bounds::lower_time [dict get $values td] [dict get $values tr] [dict get $values tp] [expr {1.0 - $floor}]
}

proc ::irteb::enclosure::judge {values times levels} {
    if {![llength $times] || [llength $times] != [llength $levels]} {
        return -code error -errorcode {IRTEB JUDGE} "[llength $times] sample times against [llength $levels] levels"
    }
    set needed [settled_time $values]
    set last [lindex $times end]
    if {$last < $needed} {
        return -code error -errorcode {IRTEB JUDGE} [format \
            "the waveform stops %.4f ps after the edge, before the original lower bound settles within %g of the rail at %.4f ps" \
            [expr {$last * 1e12}] $::irteb::enclosure::floor [expr {$needed * 1e12}]]
    }
    judge_samples $values $times $levels
}

# Judge one waveform, given as normalized samples (time after the step, share of the
# swing travelled), against the original band (T_P) and the tightened band (T_Pi). Every
# sample's distance comes from the closed-form inverses, so no sample is bisected.
proc ::irteb::enclosure::judge_samples {values times levels} {
    variable shift
    variable floor
    set td [dict get $values td]
    set tr [dict get $values tr]
    set original [dict get $values tp]
    set tightened [dict get $values tpi]
    ::irteb::bounds::check $td $tr $original
    ::irteb::bounds::check $td $tr $tightened

    set floored 0
    set outside 0
    set looser 0.0
    set worst [dict create original -Inf tightened -Inf]
    foreach time $times level $levels {
        foreach band {original tightened} tc [list $original $tightened] {
            # widened band, then the floor
            set low_early [::irteb::bounds::lower $td $tr $tc [expr {$time - $shift}]]
            set high_late [::irteb::bounds::upper $td $tr $tc [expr {$time + $shift}]]
            if {$level < $low_early || $level > $high_late} {
                if {$level >= $low_early - $floor && $level <= $high_late + $floor} {
                    incr floored
                    continue
                }
                incr outside
            }
            set gap [distance $td $tr $tc $time $level]
            if {$gap > [dict get $worst $band]} {
                dict set worst $band $gap
            }
        }

        # tightened values outside the original ones, converted to a time
        set low_tight [::irteb::bounds::lower $td $tr $tightened $time]
        set low_original [::irteb::bounds::lower $td $tr $original $time]
        if {$low_tight < $low_original} {
            set looser [expr {max($looser, [::irteb::bounds::lower_time $td $tr $tightened $low_original] - $time)}]
        }
        set high_tight [::irteb::bounds::upper $td $tr $tightened $time]
        set high_original [::irteb::bounds::upper $td $tr $original $time]
        if {$high_tight > $high_original} {
            set looser [expr {max($looser, [::irteb::bounds::upper_time $td $tr $original $high_tight] - $time)}]
        }
    }

    set result [dict create floored $floored outside $outside looser $looser samples [llength $times]]
    foreach band {original tightened} {
        if {[dict get $worst $band] == -Inf} {
            error "no sample of the waveform was judged against the $band band"
        }
        dict set result $band [dict get $worst $band]
    }
    return $result
}

# Normalize one column: time after the mid-point of the step edge and the share of the
# swing travelled, rising or falling.
proc ::irteb::enclosure::normalize {times volts edge} {
    variable step_at
    variable edge_time
    set origin [expr {$step_at + 0.5 * $edge_time}]
    set shifted [lmap time $times {expr {$time - $origin}}]
    if {$edge eq "rise"} {
        set levels $volts
    } else {
        set levels [lmap volt $volts {expr {1.0 - $volt}}]
    }
    return [list $shifted $levels]
}

# STUDY

# Bound and simulate every net file at one corner. Returns a dict with one record a
# waveform and the corner's figures.
proc ::irteb::enclosure::run {build tech pincaps files {tag lin}} {
    set entries {}
    set id 0
    foreach file $files {
        set tree [::irteb::rctree::read $file $tech $pincaps]
        lappend entries [dict create id [incr id] file $file tree $tree \
            rise [::irteb::rctree::analyse $tree rise] fall [::irteb::rctree::analyse $tree fall]]
    }
    set jobs [decks $entries $tag]
    set folders [::irteb::spice::run $build [lmap job $jobs {dict filter $job key name deck outputs}]]

    set records {}
    set peak 0.0
    foreach job $jobs {
        set folder [dict get $folders [dict get $job name]]
        set peak [expr {max($peak, [::irteb::spice::peak_mb [file join $folder run.log]])}]
        set columns {}
        foreach file [dict get $job outputs] {
            set waves [::irteb::waves::read [file join $folder $file]]
            set times [dict get $waves time]
            dict for {name column} $waves {
                if {$name ne "time"} {
                    dict set columns [string tolower $name] [list $times $column]
                }
            }
        }
        foreach wave [dict get $job waves] {
            set vector [dict get $wave vector]
            if {![dict exists $columns $vector]} {
                error "$folder: no column $vector in [join [dict get $job outputs] {, }]" {} {IRTEB SPICE RUN}
            }
            lassign [dict get $columns $vector] times column
            lassign [normalize $times $column [dict get $wave edge]] shifted levels
            if {[catch {judge [dict get $wave values] $shifted $levels} verdict options]} {
                return -code error -errorcode [dict get $options -errorcode] "$folder: [dict get $wave vector]: $verdict"
            }
            set entry [lindex $entries [expr {[dict get $wave entry] - 1}]]
            lappend records [dict merge $wave $verdict [dict create file [dict get $entry file] \
                net [dict get $entry tree net] separable [::irteb::rctree::separable [dict get $entry tree]]]]
        }
    }
    set figures [figures $records]
    dict set figures ngspice_peak_mb $peak
    dict set figures decks [llength $jobs]
    return [dict create records $records figures $figures]
}

proc ::irteb::enclosure::figures {records} {
    if {![llength $records]} {
        error "no waveform was judged"
    }
    set escape -Inf
    set escape_original -Inf
    set escape_tightened -Inf
    set looser 0.0
    set tightening Inf
    set floored 0
    set outside 0
    set samples 0
    foreach record $records {
        set escape_original [expr {max($escape_original, [dict get $record original])}]
        set escape_tightened [expr {max($escape_tightened, [dict get $record tightened])}]
        set escape [expr {max($escape, [dict get $record original], [dict get $record tightened])}]
        set looser [expr {max($looser, [dict get $record looser])}]
        set tightening [expr {min($tightening, [dict get $record values tpi] / [dict get $record values tp])}]
        incr floored [dict get $record floored]
        incr outside [dict get $record outside]
        incr samples [dict get $record samples]
    }
    dict create escape_ps [expr {$escape * 1e12}] escape_original_ps [expr {$escape_original * 1e12}] \
        escape_tightened_ps [expr {$escape_tightened * 1e12}] \
        looser_ps [expr {$looser * 1e12}] tightening_min $tightening \
        floor_samples $floored outside_samples $outside samples $samples waveforms [llength $records]
}
