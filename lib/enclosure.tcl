namespace eval ::irteb::enclosure {
    variable shift 0.5e-12          ;# band widened by this in time
    variable floor 1e-5             ;# share of the swing counted inside
    variable step_at 1e-12          ;# start of the 1 fs edge in decks/linear.sp
    variable edge_time 1e-15
    variable max_step 0.2e-12       ;# transient step limit, T_sat / 50 capped at 0.2 ps
    variable batch_nodes 5000       ;# linear nodes per deck
    # A deck of 4,772 nodes over 6,600 steps took 52 s at tt, four times most others, so a
    # deck's nodes times its steps is held to batch_work as well.
    variable batch_work 8e6
    variable columns 40             ;# vectors per rawfile
    variable settle 1e-5            ;# simulate until the slowest bound is this close to the rail
    variable block 32               ;# samples judged together against one pair of bound values
    variable seeds 8                ;# samples whose distance starts the search for the worst
    # A sample this close to a block's straight-line test is judged by the bounds
    # themselves, because a bound that ends at 1 - 6e-16 was passed by the line for a
    # settled sample of exactly 1.
    variable rounding 1e-14
}

# DECKS

# Time after the input's start at which the original lower bound of every output of an
# entry is within settle of the rail. Later samples are inside by the floor whatever
# they are.
proc ::irteb::enclosure::stop_time {entry} {
    variable settle
    set stop 0.0
    foreach edge {rise fall} {
        set tsat [dict get $entry tsat $edge]
        foreach values [dict get $entry $edge] {
            set td [dict get $values td]
            set tr [dict get $values tr]
            set tp [dict get $values tp]
            set stop [expr {max($stop, $tsat + $tp - $tr + $tp * log($td / ($tp * $settle)))}]
        }
    }
    return $stop
}

proc ::irteb::enclosure::spice_value {value} {
    format %.12e $value
}

# Start of the ideal input, and the time origin of its samples: the middle of the 1 fs
# step edge, or the start of a saturating ramp.
proc ::irteb::enclosure::origin {tsat} {
    variable step_at
    variable edge_time
    expr {$tsat == 0 ? $step_at + 0.5 * $edge_time : $step_at}
}

# One circuit a tree and edge: an ideal source at node 0, then the tree. Returns the
# circuit lines and the output vectors in output order.
proc ::irteb::enclosure::circuit {tree tag edge tsat} {
    variable step_at
    variable edge_time
    set prefix "${tag}[string index $edge 0]"
    set end [expr {$step_at + ($tsat == 0 ? $edge_time : $tsat)}]
    set lines [list "* [dict get $tree net] $edge, input [expr {$tsat == 0 ? "step" : "ramp [spice_value $tsat]"}]"]
    set from [expr {$edge eq "rise" ? 0 : 1}]
    set to [expr {1 - $from}]
    lappend lines "v$prefix ${prefix}_0 0 pwl(0 $from [spice_value $step_at] $from [spice_value $end] $to)"
    lappend lines {*}[::irteb::rctree::spice_lines $tree $edge $prefix]
    set vectors [lmap output [dict get $tree outputs] {string cat "v(${prefix}_" [dict get $output node] ")"}]
    return [list $lines $vectors]
}

# Largest step of an entry's transient: T_sat / 50 of its shorter ramp, at most max_step
proc ::irteb::enclosure::step_of {entry} {
    variable max_step
    set step $max_step
    foreach edge {rise fall} {
        set tsat [dict get $entry tsat $edge]
        if {$tsat > 0} {
            set step [expr {min($step, $tsat / 50.0)}]
        }
    }
    return $step
}

# Cut the entries into batches of at most batch_nodes linear nodes and batch_work nodes
# times steps, in order of their stop time so that a slow tree does not lengthen many
# fast ones, and write one deck each. Returns a list of jobs for ::irteb::spice::run, each
# with the waveforms it holds.
proc ::irteb::enclosure::decks {entries tag} {
    variable batch_nodes
    variable batch_work
    variable columns
    variable step_at
    variable max_step

    # Steps and ramps are batched apart, so that a bench that runs the steps alone writes
    # the same step decks and, under IRTEB_SHARED, takes their runs.
    set parts [dict create step {} ramp {}]
    foreach entry $entries {
        set part [expr {[dict get $entry tsat rise] == 0 && [dict get $entry tsat fall] == 0 ? "step" : "ramp"}]
        dict lappend parts $part $entry
    }
    set batches {}
    dict for {part chosen} $parts {
        set timed [lsort -real -index 0 [lmap entry $chosen {list [stop_time $entry] $entry}]]
        set current {}
        set nodes 0
        set step $max_step
        foreach pair $timed {
            lassign $pair stop entry
            set size [expr {2 * [llength [dict get $entry tree parent]]}]
            if {$size > $batch_nodes} {
                error "[dict get $entry tree path]: $size linear nodes do not fit one deck of $batch_nodes" {} {IRTEB NETFILE}
            }
            set entry_step [step_of $entry]
            set work [expr {($nodes + $size) * 1.2 * $stop / min($step, $entry_step)}]
            if {[llength $current] && ($nodes + $size > $batch_nodes || $work > $batch_work)} {
                lappend batches [list $part $current]
                set current {}
                set nodes 0
                set step $max_step
            }
            lappend current $entry
            incr nodes $size
            set step [expr {min($step, $entry_step)}]
        }
        if {[llength $current]} {
            lappend batches [list $part $current]
        }
    }

    set jobs {}
    set numbers [dict create step 0 ramp 0]
    foreach pair $batches {
        lassign $pair part batch
        dict incr numbers $part
        set number [dict get $numbers $part]
        set circuits {}
        set vectors {}
        set waves {}
        set step $max_step
        set stop 0.0
        set index 0
        set nodes_in_deck 0
        foreach entry $batch {
            incr index
            incr nodes_in_deck [expr {2 * [llength [dict get $entry tree parent]]}]
            set stop [expr {max($stop, [stop_time $entry])}]
            set step [expr {min($step, [step_of $entry])}]
            foreach edge_name {rise fall} {
                set tsat [dict get $entry tsat $edge_name]
                lassign [circuit [dict get $entry tree] "t$index" $edge_name $tsat] lines names
                lappend circuits {*}$lines
                foreach name $names output [dict get $entry tree outputs] values [dict get $entry $edge_name] {
                    if {$name ni $vectors} {
                        lappend vectors $name
                    }
                    lappend waves [dict create entry [dict get $entry id] edge $edge_name output $output \
                        values $values vector $name tsat $tsat]
                }
            }
        }
        set outputs {}
        set writes {}
        for {set first 0} {$first < [llength $vectors]} {incr first $columns} {
            set file "waves[expr {$first / $columns}].raw"
            lappend outputs $file
            lappend writes "write $file [join [lrange $vectors $first [expr {$first + $columns - 1}]]]"
        }
        set text [::irteb::spice::template linear [dict create \
            CIRCUITS [join $circuits \n] \
            TMAX [spice_value $step] STOP [spice_value [expr {$step_at + 1.2 * $stop}]] WRITES [join $writes \n]]]
        lappend jobs [dict create name "${tag}_${part}_$number" deck $text outputs $outputs waves $waves \
            cost [expr {$nodes_in_deck * $stop / $step}]]
    }
    return $jobs
}

# JUDGING

# Signed horizontal distance of a sample from a band widened by the floor in level:
# positive outside, negative inside. Without the floor, solver noise of 1e-20 before the
# step would count as a sample outside the band by up to the whole time shift. A step
# takes the closed-form inverses; a ramp inverts each bound numerically.
proc ::irteb::enclosure::distance {td tr tc time level {tsat 0}} {
    variable floor
    set earliest [::irteb::bounds::invert upper $td $tr $tc $tsat [expr {$level - $floor}]]
    set latest [::irteb::bounds::invert lower $td $tr $tc $tsat [expr {$level + $floor}]]
    expr {max($earliest - $time, $time - $latest)}
}

# Time at which the original lower bound of an output is within the floor of the rail,
# after the start of an input ramp of tsat (0 for a step). Every later sample is inside
# by the floor whatever its value, so a waveform that stops before it leaves part of the
# tail unjudged and is refused. The deck's own stop level (settle) is not used here, so
# that a wrong stop level cannot also move this check.
proc ::irteb::enclosure::settled_time {values {tsat 0}} {
    variable floor
    expr {$tsat + [::irteb::bounds::lower_time [dict get $values td] [dict get $values tr] [dict get $values tp] [expr {1.0 - $floor}]]}
}

proc ::irteb::enclosure::judge {values times levels {tsat 0}} {
    if {![llength $times] || [llength $times] != [llength $levels]} {
        return -code error -errorcode {IRTEB JUDGE} "[llength $times] sample times against [llength $levels] levels"
    }
    set needed [settled_time $values $tsat]
    set last [lindex $times end]
    if {$last < $needed} {
        return -code error -errorcode {IRTEB JUDGE} [format \
            "the waveform stops %.4f ps after the edge, before the original lower bound settles within %g of the rail at %.4f ps" \
            [expr {$last * 1e12}] $::irteb::enclosure::floor [expr {$needed * 1e12}]]
    }
    judge_samples $values $times $levels $tsat
}

# Judge one waveform, given as normalized samples (time after the input's origin, share
# of the swing travelled), against the original band (T_P) and the tightened band (T_Pi),
# for a step (tsat 0) or a saturating ramp of tsat.
#
# Samples are taken in blocks. Both bounds are nondecreasing in time, so a block whose
# lowest level is at or above the lower bound at its last time less the shift, and whose
# highest level is at or below the upper bound at its first time plus the shift, lies
# inside the widened band at every sample. Any other block goes to classify. The worst
# distance is found by branch and bound on the same order (worst, search). Every figure
# is the one that testing and inverting every sample would give. Tightened and original
# values are compared at each block's shifted end times (looser).
proc ::irteb::enclosure::judge_samples {values times levels {tsat 0}} {
    set td [dict get $values td]
    set tr [dict get $values tr]
    set bands [bands $values]
    set spans [blocks $levels]

    # WIDENED BAND
    set floored 0
    set outside 0
    set edges {}
    dict for {band tc} $bands {
        dict set edges $band [block_edges $td $tr $tc $tsat $times $spans]
        lassign [band_counts $td $tr $tc $tsat $times $levels $spans [dict get $edges $band]] more_floored more_outside
        incr floored $more_floored
        incr outside $more_outside
    }
    set mesh [expr {![dict exists $bands tightened]}]
    set looser 0.0
    if {!$mesh} {
        set looser [looser $td $tr $bands $tsat $times $spans $edges]
    }

    # WORST DISTANCE
    # The level of the worst sample is kept beside its distance, so that a tail can be told
    # from an edge.
    set result [dict create floored $floored outside $outside looser $looser samples [llength $times]]
    dict for {band tc} $bands {
        lassign [worst $td $tr $tc $tsat $times $levels $spans] distance at
        if {$distance == -Inf} {
            error "no sample of the waveform was judged against the $band band" {} {IRTEB JUDGE}
        }
        dict set result $band $distance
        dict set result ${band}_level [lindex $levels $at]
    }
    if {$mesh} {
        dict set result tightened [dict get $result original]
        dict set result tightened_level [dict get $result original_level]
    }
    return $result
}

# Time constant of each band after its order is checked. A mesh has the original band
# alone, and its tightened figures are the original ones.
proc ::irteb::enclosure::bands {values} {
    set td [dict get $values td]
    set tr [dict get $values tr]
    set bands [dict create original [dict get $values tp]]
    if {!([dict exists $values mesh] && [dict get $values mesh])} {
        dict set bands tightened [dict get $values tpi]
    }
    dict for {band tc} $bands {
        ::irteb::bounds::check $td $tr $tc
    }
    return $bands
}

# First and last index, lowest and highest level of each block of samples
proc ::irteb::enclosure::blocks {levels} {
    variable block
    set count [llength $levels]
    set spans {}
    for {set first 0} {$first < $count} {incr first $block} {
        set last [expr {min($first + $block, $count) - 1}]
        set sorted [lsort -real [lrange $levels $first $last]]
        lappend spans [list $first $last [lindex $sorted 0] [lindex $sorted end]]
    }
    return $spans
}

# The lower bound at each block's last time less the shift and the upper bound at its
# first time plus the shift
proc ::irteb::enclosure::block_edges {td tr tc tsat times spans} {
    variable shift
    lmap span $spans {
        lassign $span first last
        list [::irteb::bounds::response lower $td $tr $tc $tsat [expr {[lindex $times $last] - $shift}]] \
            [::irteb::bounds::response upper $td $tr $tc $tsat [expr {[lindex $times $first] + $shift}]]
    }
}

# Floored and outside samples against one band. A block inside the band at its ends is
# passed, and every other block goes to classify.
proc ::irteb::enclosure::band_counts {td tr tc tsat times levels spans edges} {
    set floored 0
    set outside 0
    foreach span $spans edge $edges {
        lassign $span first last low high
        lassign $edge lower upper
        if {$low >= $lower && $high <= $upper} {
            continue
        }
        lassign [classify $td $tr $tc $tsat $times $levels $first $last $low $high $edge] more_floored more_outside
        incr floored $more_floored
        incr outside $more_outside
    }
    list $floored $outside
}

# Whether every sample of a run lies below the lower bound by less than the floor and
# inside the upper one, or the mirror of that, given each bound at the run's start and
# end (lower_start lower_end upper_start upper_end, shifted) and its lowest and highest
# level. Both bounds are nondecreasing, so the bounds at the run's two ends decide it.
proc ::irteb::enclosure::floored_run {ends low high} {
    variable floor
    lassign $ends lower_start lower_end upper_start upper_end
    set lower_inside [expr {$low >= $lower_end}]
    set upper_inside [expr {$high <= $upper_start}]
    set below_floored [expr {$high < $lower_start && $low >= $lower_end - $floor}]
    set above_floored [expr {$low > $upper_end && $high <= $upper_start + $floor}]
    expr {($below_floored && $upper_inside) || ($above_floored && $lower_inside)}
}

# Greatest time by which the tightened band lies outside the original one at the blocks'
# shifted end times. A bound is at most 1, so a value that rounds to 1 or above has no
# crossing time and is left.
proc ::irteb::enclosure::looser {td tr bands tsat times spans edges} {
    variable shift
    set original [dict get $bands original]
    set tightened [dict get $bands tightened]
    set looser 0.0
    foreach span $spans old [dict get $edges original] new [dict get $edges tightened] {
        lassign $span first last
        lassign $old low_original high_original
        lassign $new low_tightened high_tightened
        if {$low_tightened < $low_original && $low_original < 1.0} {
            set reach [::irteb::bounds::invert lower $td $tr $tightened $tsat $low_original]
            set looser [expr {max($looser, $reach - ([lindex $times $last] - $shift))}]
        }
        if {$high_tightened > $high_original && $high_tightened < 1.0} {
            set reach [::irteb::bounds::invert upper $td $tr $original $tsat $high_tightened]
            set looser [expr {max($looser, $reach - ([lindex $times $first] + $shift))}]
        }
    }
    return $looser
}

# Worst distance from one band and the index of its sample: a few seeds spread over the
# waveform first, so that the search starts from a fair bound, then every block in order.
proc ::irteb::enclosure::worst {td tr tc tsat times levels spans} {
    variable seeds
    set count [llength $times]
    set best [list -Inf -1]
    set stride [expr {max(1, $count / $seeds)}]
    for {set k 0} {$k < $count} {incr k $stride} {
        set here [distance $td $tr $tc [lindex $times $k] [lindex $levels $k] $tsat]
        if {$here > [lindex $best 0]} {
            set best [list $here $k]
        }
    }
    foreach span $spans {
        set best [search $td $tr $tc $tsat $times $levels {*}$span $best $stride]
    }
    return $best
}

# The steepest slope of each ramp bound over a run from start to end, the lower bound's
# taken at those times less offset and the upper bound's at them plus offset: a ramp
# bound's slope is (step(t) - step(t - tsat)) / tsat, so over the run it is at most the
# step bound's rise from the run's start less tsat to its end, over tsat. A step has no
# such limit, is given 0 and is never held to a line.
proc ::irteb::enclosure::slopes {td tr tc tsat start end offset} {
    if {$tsat == 0} {
        return {0.0 0.0}
    }
    list [expr {([::irteb::bounds::lower $td $tr $tc [expr {$end - $offset}]]
            - [::irteb::bounds::lower $td $tr $tc [expr {$start - $offset - $tsat}]]) / $tsat}] \
        [expr {([::irteb::bounds::upper $td $tr $tc [expr {$end + $offset}]]
            - [::irteb::bounds::upper $td $tr $tc [expr {$start + $offset - $tsat}]]) / $tsat}]
}

# Floored and outside samples among samples first to last against one band, given the
# run's edge from block_edges. A run whose every sample lies below the lower bound by less
# than the floor and inside the upper one (or the mirror of that) is decided from the
# bounds at its two ends, because both bounds are nondecreasing. Otherwise a ramp bound is
# held to a straight line from one end of the run (slopes). A sample on the right side of
# that line is inside on that side. The lines are taken for the whole run in one lmap, and
# only the samples that they leave are tested against the bound itself.
proc ::irteb::enclosure::classify {td tr tc tsat times levels first last low high edge} {
    variable shift
    variable floor
    variable rounding
    set count [expr {$last - $first + 1}]
    set start [lindex $times $first]
    set end [lindex $times $last]
    lassign $edge lower_end upper_start
    set lower_start [::irteb::bounds::response lower $td $tr $tc $tsat [expr {$start - $shift}]]
    set upper_end [::irteb::bounds::response upper $td $tr $tc $tsat [expr {$end + $shift}]]
    if {[floored_run [list $lower_start $lower_end $upper_start $upper_end] $low $high]} {
        return [list $count 0]
    }
    lassign [slopes $td $tr $tc $tsat $start $end $shift] lower_slope upper_slope
    set lower_inside [expr {$low >= $lower_end}]
    set upper_inside [expr {$high <= $upper_start}]

    # SAMPLES LEFT BY THE LINES
    if {$tsat > 0} {
        set decided [lmap time [lrange $times $first $last] level [lrange $levels $first $last] {
            expr {($lower_inside || $level >= $lower_start + $lower_slope * ($time - $start) + $rounding)
                && ($upper_inside || $level <= $upper_end - $upper_slope * ($end - $time) - $rounding)}
        }]
        set left [lmap index [lsearch -all -exact $decided 0] {expr {$first + $index}}]
    } else {
        set left {}
        for {set k $first} {$k <= $last} {incr k} {
            lappend left $k
        }
    }

    set floored 0
    set outside 0
    foreach k $left {
        set time [lindex $times $k]
        set level [lindex $levels $k]
        set lower [::irteb::bounds::response lower $td $tr $tc $tsat [expr {$time - $shift}]]
        set upper [::irteb::bounds::response upper $td $tr $tc $tsat [expr {$time + $shift}]]
        if {$level < $lower || $level > $upper} {
            if {$level >= $lower - $floor && $level <= $upper + $floor} {
                incr floored
            } else {
                incr outside
            }
        }
    }
    list $floored $outside
}

# Worst distance after the samples first to last are searched, given the worst found so
# far. The run is passed over when no sample in it can lie as far from the band as the
# worst distance D: a sample cannot when the lower bound at its time less D is below its
# level plus the floor and the upper bound at its time plus D is above its level less the
# floor. That is tested for the whole run from its ends, then for each
# sample against straight lines that a ramp bound cannot cross within the run (as in
# classify), and only then against the bounds themselves. A sample that passes none of
# these is inverted. BEST and the result are the worst distance and its sample's index.
#
# The lines are taken for the whole run in one lmap. The samples that they leave are
# visited from the last to the first, because at the foot of an edge the distance grows
# sample by sample and a visit in time order inverts every one of them. Every test passes
# over a sample only when it lies strictly nearer than D, so a sample at D is always
# inverted, and of equal distances the one that a visit of the seeds and then of every
# sample in time order meets first is kept (earlier).
proc ::irteb::enclosure::search {td tr tc tsat times levels first last low high best stride} {
    variable floor
    lassign $best worst at
    if {$worst == Inf} {
        return $best
    }
    set start [lindex $times $first]
    set end [lindex $times $last]
    if {($low + $floor >= 1.0
            || [::irteb::bounds::response lower $td $tr $tc $tsat [expr {$end - $worst}]] < $low + $floor)
            && ($high - $floor <= 0.0
            || [::irteb::bounds::response upper $td $tr $tc $tsat [expr {$start + $worst}]] > $high - $floor)} {
        return $best
    }

    # SAMPLES LEFT BY THE LINES
    # A step has no lines, so every sample is left.
    if {$tsat > 0} {
        set lower_start [::irteb::bounds::response lower $td $tr $tc $tsat [expr {$start - $worst}]]
        set upper_end [::irteb::bounds::response upper $td $tr $tc $tsat [expr {$end + $worst}]]
        lassign [slopes $td $tr $tc $tsat $start $end $worst] lower_slope upper_slope
        set decided [lmap time [lrange $times $first $last] level [lrange $levels $first $last] {
            expr {($level + $floor >= 1.0 || $lower_start + $lower_slope * ($time - $start) < $level + $floor)
                && ($level - $floor <= 0.0 || $upper_end - $upper_slope * ($end - $time) > $level - $floor)}
        }]
        set left [lmap index [lsearch -all -exact $decided 0] {expr {$first + $index}}]
    } else {
        set left {}
        for {set k $first} {$k <= $last} {incr k} {
            lappend left $k
        }
    }

    foreach k [lreverse $left] {
        set time [lindex $times $k]
        set level [lindex $levels $k]
        if {$level + $floor >= 1.0} {
            set low_side 1
        } elseif {$tsat > 0 && $lower_start + $lower_slope * ($time - $start) < $level + $floor} {
            set low_side 1
        } else {
            set low_side [expr {[::irteb::bounds::response lower $td $tr $tc $tsat [expr {$time - $worst}]] < $level + $floor}]
        }
        if {$low_side} {
            if {$level - $floor <= 0.0} {
                continue
            } elseif {$tsat > 0 && $upper_end - $upper_slope * ($end - $time) > $level - $floor} {
                continue
            } elseif {[::irteb::bounds::response upper $td $tr $tc $tsat [expr {$time + $worst}]] > $level - $floor} {
                continue
            }
        }
        set here [distance $td $tr $tc $time $level $tsat]
        if {$here > $worst || ($here == $worst && [earlier $k $at $stride])} {
            set worst $here
            set at $k
        }
    }
    list $worst $at
}

# Whether sample k comes before sample at in the search's own order: the seeds (every
# stride-th sample from the first) in turn, then every other sample in time order.
proc ::irteb::enclosure::earlier {k at stride} {
    set seed [expr {$k % $stride == 0}]
    set other [expr {$at % $stride == 0}]
    expr {$seed != $other ? $seed : $k < $at}
}

# Normalize one column: time after the input's origin and the share of the swing
# travelled, rising or falling.
proc ::irteb::enclosure::normalize {times volts edge {tsat 0}} {
    set start [origin $tsat]
    set shifted [lmap time $times {expr {$time - $start}}]
    if {$edge eq "rise"} {
        set levels $volts
    } else {
        set levels [lmap volt $volts {expr {1.0 - $volt}}]
    }
    return [list $shifted $levels]
}

# STUDY

# One entry a tree and input: the step (tsat 0 on both edges) or a ramp with its own
# T_sat on each edge.
proc ::irteb::enclosure::entry {id file tree input tsat_rise tsat_fall} {
    dict create id $id file $file tree $tree input $input tsat [dict create rise $tsat_rise fall $tsat_fall] \
        rise [::irteb::rctree::analyse $tree rise] fall [::irteb::rctree::analyse $tree fall]
}

# Step responses of net files with the given pin capacitances.
proc ::irteb::enclosure::run {build tech pincaps files {tag lin}} {
    set entries {}
    set id 0
    foreach file $files {
        lappend entries [entry [incr id] $file [::irteb::rctree::read $file $tech $pincaps] step 0 0]
    }
    run_entries $build $entries $tag
}

# The rawfiles of a linear deck's JOB in its run FOLDER: the times of each file, FILE ->
# times, and each vector in lower case, VECTOR -> {FILE column}
proc ::irteb::enclosure::read_outputs {job folder} {
    set times {}
    set columns {}
    foreach file [dict get $job outputs] {
        set waves [::irteb::waves::read_raw [file join $folder $file]]
        dict set times $file [dict get $waves time]
        dict for {name column} $waves {
            if {$name ne "time"} {
                dict set columns [string tolower $name] [list $file $column]
            }
        }
    }
    list $times $columns
}

# Simulate every entry and judge every waveform. Returns a dict with one record a
# waveform and the figures.
proc ::irteb::enclosure::run_entries {build entries {tag lin}} {
    set jobs [decks $entries $tag]
    set folders [::irteb::spice::run $build [lmap job $jobs {dict filter $job key name deck outputs cost}] "linear decks"]

    set records {}
    set peak 0.0
    set started [clock milliseconds]
    ::irteb::spice::progress "judge: [llength [concat {*}[lmap job $jobs {dict get $job waves}]]] waveforms started"
    foreach job $jobs {
        set folder [dict get $folders [dict get $job name]]
        set peak [expr {max($peak, [::irteb::spice::peak_mb [file join $folder run.log]])}]
        lassign [read_outputs $job $folder] times columns

        # Waveforms of one file and input share their shifted times
        set shifts {}
        foreach wave [dict get $job waves] {
            set vector [dict get $wave vector]
            if {![dict exists $columns $vector]} {
                error "$folder: no column $vector in [join [dict get $job outputs] {, }]" {} {IRTEB SPICE RUN}
            }
            lassign [dict get $columns $vector] file column
            set tsat [dict get $wave tsat]
            if {![dict exists $shifts $file $tsat]} {
                dict set shifts $file $tsat [lindex [normalize [dict get $times $file] {} rise $tsat] 0]
            }
            set shifted [dict get $shifts $file $tsat]
            set levels [lindex [normalize {} $column [dict get $wave edge] $tsat] 1]
            if {[catch {judge [dict get $wave values] $shifted $levels $tsat} verdict options]} {
                return -code error -errorcode [dict get $options -errorcode] "$folder: $vector: $verdict"
            }
            set entry [lindex $entries [expr {[dict get $wave entry] - 1}]]
            lappend records [dict merge $wave $verdict [dict create file [dict get $entry file] \
                net [dict get $entry tree net] input [dict get $entry input] \
                separable [::irteb::rctree::separable [dict get $entry tree]]]]
        }
    }
    set figures [figures $records]
    ::irteb::spice::progress "judge: [llength $records] waveforms ended"
    dict set figures judge_s [expr {([clock milliseconds] - $started) / 1000.0}]
    dict set figures ngspice_peak_mb $peak
    dict set figures decks [llength $jobs]
    return [dict create records $records figures $figures]
}

# Figures over all records, and the escape and looser figures of steps and of ramps apart.
proc ::irteb::enclosure::figures {records} {
    if {![llength $records]} {
        error "no waveform was judged" {} {IRTEB JUDGE}
    }
    set escape -Inf
    set escape_original -Inf
    set escape_tightened -Inf
    set parts [dict create step [dict create escape -Inf looser 0.0 count 0] ramp [dict create escape -Inf looser 0.0 count 0]]
    set looser 0.0
    set tightening Inf
    set floored 0
    set outside 0
    set samples 0
    set meshes [dict create]
    set mesh_waveforms 0
    foreach record $records {
        set worst [expr {max([dict get $record original], [dict get $record tightened])}]
        set escape_original [expr {max($escape_original, [dict get $record original])}]
        set escape [expr {max($escape, $worst)}]
        set part [expr {[dict get $record tsat] == 0 ? "step" : "ramp"}]
        dict set parts $part escape [expr {max([dict get $parts $part escape], $worst)}]
        dict set parts $part count [expr {[dict get $parts $part count] + 1}]
        incr floored [dict get $record floored]
        incr outside [dict get $record outside]
        incr samples [dict get $record samples]

        # a mesh is judged against the original band alone
        if {[dict exists $record values mesh]} {
            dict set meshes [list [dict get $record net] [dict get $record values output node]] 1
            incr mesh_waveforms
            continue
        }
        set escape_tightened [expr {max($escape_tightened, [dict get $record tightened])}]
        set looser [expr {max($looser, [dict get $record looser])}]
        dict set parts $part looser [expr {max([dict get $parts $part looser], [dict get $record looser])}]
        set tightening [expr {min($tightening, [dict get $record values tpi] / [dict get $record values tp])}]
    }
    set result [dict create escape_ps [expr {$escape * 1e12}] escape_original_ps [expr {$escape_original * 1e12}] \
        escape_tightened_ps [expr {$escape_tightened * 1e12}] \
        looser_ps [expr {$looser * 1e12}] tightening_min $tightening \
        floor_samples $floored outside_samples $outside samples $samples waveforms [llength $records] \
        mesh_outputs [dict size $meshes] mesh_waveforms $mesh_waveforms]
    foreach part {step ramp} {
        dict set result ${part}_waveforms [dict get $parts $part count]
        if {[dict get $parts $part count]} {
            dict set result escape_${part}_ps [expr {[dict get $parts $part escape] * 1e12}]
            dict set result looser_${part}_ps [expr {[dict get $parts $part looser] * 1e12}]
        }
    }
    return $result
}
