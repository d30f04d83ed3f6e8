namespace eval ::irteb::real {}

# DECKS

proc ::irteb::real::gap {batch tsats} {
    set gap 0.0
    foreach entry $batch {
        set gap [expr {max($gap, [dict get $entry need])}]
    }
    expr {$gap + [tcl::mathfunc::max {*}$tsats]}
}

# One deck for a batch of nets: each clock gate with its tree and real load cells, CLK up
# at rise_at and down one gap later, and a run for every input ramp of TSATS.
proc ::irteb::real::deck {corner thresholds batch tsats} {
    variable rise_at
    variable time_step

    set gap [gap $batch $tsats]
    set times [dict create fall_at [expr {$rise_at + $gap}] switch_at [expr {$rise_at + 0.5 * $gap}]]
    dict set times stop [expr {[dict get $times fall_at] + $gap}]
    dict set times end [expr {[dict get $times stop] - 2.0 * $time_step}]

    set parts [dict create includes {} circuits {} holds {} vectors {} measures {}]
    set index 0
    foreach entry $batch {
        set parts [net_parts $parts $entry [incr index] $times]
    }
    set steps [lmap tsat $tsats {run_step $batch $tsat}]
    lassign [run_lines $thresholds $tsats [dict get $parts vectors] [dict get $parts measures] [dict get $times stop] $steps] runs outputs

    set text [::irteb::spice::template real [dict create \
        HEADER [::irteb::spice::header $corner] \
        NETLISTS [join [dict get $parts includes] \n] \
        FIRST_TSAT [spice_value [lindex $tsats 0]] \
        RISE_AT [spice_value $rise_at] FALL_AT [spice_value [dict get $times fall_at]] \
        HOLDS [join [dict get $parts holds] \n] \
        CIRCUITS [join [dict get $parts circuits] \n] \
        SAVES [join [dict get $parts vectors]] \
        RUNS [join $runs \n]]]
    return [dict create text $text outputs $outputs fall_at [dict get $times fall_at] stop [dict get $times stop] steps $steps]
}

# Step of one run: its CLK ramp TSAT over input_steps or the shortest output ramp of the
# batch over output_steps, whichever is shorter, kept within time_step and longest_step
proc ::irteb::real::run_step {batch tsat} {
    variable time_step
    variable longest_step
    variable input_steps
    variable output_steps
    set step [expr {$tsat / $input_steps}]
    foreach entry $batch {
        if {![dict exists $entry ramp] || [dict get $entry ramp] eq ""} {
            return $time_step
        }
        set step [expr {min($step, [dict get $entry ramp] / $output_steps)}]
    }
    expr {min($longest_step, max($time_step, $step))}
}

# Append a value to the list under KEY of PARTS unless it is there already
proc ::irteb::real::add_once {parts key value} {
    if {$value ni [dict get $parts $key]} {
        dict lappend parts $key $value
    }
    return $parts
}

# Netlist includes, circuit, held sources, saved vectors and measures of net INDEX of a deck
proc ::irteb::real::net_parts {parts entry index times} {
    set prefix n$index
    set sources [dict get $entry sources]
    set driver [dict get $entry driver]
    foreach path [dict values $sources] {
        set parts [add_once $parts includes ".include \"[file normalize $path]\""]
    }
    dict lappend parts circuits "* [dict get $entry net]" [::irteb::drive::instance $driver $prefix [dict get $sources $driver]] \
        {*}[::irteb::rctree::spice_lines [dict get $entry tree] rise $prefix]
    set pin "v(${prefix}_0)"
    dict lappend parts vectors $pin
    dict lappend parts measures {*}[driver_measures $index $pin $times]

    # LOAD CELLS
    set load 0
    foreach output [dict get $entry loads] {
        incr load
        set cell [dict get $output cell]
        set node ${prefix}_[dict get $output node]
        dict lappend parts circuits [load_instance $cell $prefix $load $node [dict get $sources $cell]]
        foreach line [hold_sources $cell [dict get $times switch_at]] {
            set parts [add_once $parts holds $line]
        }
        set vector "v($node)"
        set parts [add_once $parts vectors $vector]
        dict lappend parts measures {*}[pin_measures $index $load $pin $vector $times]
    }
    return $parts
}

# Driver delay, slew, first crossing and settled levels of net INDEX, echoed on one line
proc ::irteb::real::driver_measures {index pin times} {
    set fall_at [spice_value [dict get $times fall_at]]
    set end [spice_value [dict get $times end]]
    list \
        "meas tran m${index}dr trig v(clk) val=\$&vin_rise rise=1 targ $pin val=\$&vout_rise rise=1" \
        "meas tran m${index}sr trig $pin val=\$&vlow_rise rise=1 targ $pin val=\$&vhigh_rise rise=1" \
        "meas tran m${index}or when $pin=\$&vlow_rise rise=1" \
        "meas tran m${index}hr find $pin at=$fall_at" \
        "meas tran m${index}df trig v(clk) val=\$&vin_fall fall=1 targ $pin val=\$&vout_fall fall=1" \
        "meas tran m${index}sf trig $pin val=\$&vhigh_fall fall=1 targ $pin val=\$&vlow_fall fall=1" \
        "meas tran m${index}of when $pin=\$&vhigh_fall fall=1" \
        "meas tran m${index}lf find $pin at=$end" \
        "echo \"real @RUN@ driver $index delay_rise \$&m${index}dr slew_rise \$&m${index}sr first_rise \$&m${index}or high \$&m${index}hr delay_fall \$&m${index}df slew_fall \$&m${index}sf first_fall \$&m${index}of low \$&m${index}lf\""
}

# Wire and stage delays and settled levels of load LOAD of net INDEX, echoed on one line
proc ::irteb::real::pin_measures {index load pin vector times} {
    set name m${index}_$load
    set fall_at [spice_value [dict get $times fall_at]]
    set end [spice_value [dict get $times end]]
    list \
        "meas tran ${name}wr trig $pin val=\$&vout_rise rise=1 targ $vector val=\$&vin_rise rise=1" \
        "meas tran ${name}cr trig v(clk) val=\$&vin_rise rise=1 targ $vector val=\$&vin_rise rise=1" \
        "meas tran ${name}hr find $vector at=$fall_at" \
        "meas tran ${name}wf trig $pin val=\$&vout_fall fall=1 targ $vector val=\$&vin_fall fall=1" \
        "meas tran ${name}cf trig v(clk) val=\$&vin_fall fall=1 targ $vector val=\$&vin_fall fall=1" \
        "meas tran ${name}lf find $vector at=$end" \
        "echo \"real @RUN@ pin $index $load wire_rise \$&${name}wr stage_rise \$&${name}cr high \$&${name}hr wire_fall \$&${name}wf stage_fall \$&${name}cf low \$&${name}lf\""
}

# Sources of the held inputs of a load cell that switch while CLK is high
proc ::irteb::real::hold_sources {cell switch_at} {
    variable switch_time
    set lines {}
    dict for {port levels} [dict get $::irteb::loads::cells $cell held] {
        if {[llength $levels] == 2} {
            set hold [hold_node $cell $port $levels]
            set values [lmap level $levels {expr {$level ? "{vdd}" : 0}}]
            lappend lines "V$hold $hold 0 pwl(0 [lindex $values 0] {[spice_value $switch_at]+tclk} [lindex $values 0] {[spice_value [expr {$switch_at + $switch_time}]]+tclk} [lindex $values 1])"
        }
    }
    return $lines
}

# Control lines of every input ramp, each with its own step from STEPS and writing its
# vectors, and the wrdata files of each
proc ::irteb::real::run_lines {thresholds tsats vectors measures stop steps} {
    variable columns
    set runs {}
    set outputs {}
    set run 0
    foreach tsat $tsats step $steps {
        incr run
        lappend runs "alterparam tclk=[spice_value $tsat]" reset \
            "tran [spice_value $step] [spice_value $stop] 0 [spice_value $step]" \
            {*}[::irteb::drive::thresholds_lines $thresholds] {*}[string map [list @RUN@ $run] $measures]
        set files {}
        for {set first 0} {$first < [llength $vectors]} {incr first $columns} {
            set file "waves_${run}_[expr {$first / $columns}].txt"
            lappend files $file
            lappend runs "wrdata $file [join [lrange $vectors $first [expr {$first + $columns - 1}]]]"
        }
        lappend runs "destroy all"
        dict set outputs $tsat $files
    }
    list $runs $outputs
}

# Time that one edge of a net needs after the CLK edge starts, from its driver delay and
# T_sat on the linear tree
proc ::irteb::real::settle_need {tree edge delay tsat} {
    variable ramps
    variable settle_share
    variable settle_margin
    set longest [expr {$ramps * $tsat}]
    foreach values [::irteb::rctree::analyse $tree $edge] {
        set longest [expr {max($longest, [::irteb::enclosure::settled_time $values $tsat])}]
    }
    expr {$settle_share * ($delay + $longest) + $settle_margin}
}

# Memory of a deck with this many transistors, in MB
proc ::irteb::real::memory_mb {transistors} {
    variable memory_base_mb
    variable memory_per_transistor_mb
    expr {$memory_base_mb + $memory_per_transistor_mb * $transistors}
}

# Cut the nets, in order of the time that they need, into batches of at most
# batch_transistors transistors, batch_nodes tree nodes and, with more than one net,
# batch_work transistor seconds. The cut minimizes the sum over batches of transistors
# times the batch's longest need plus deck_cost, so that a slow net does not hold many
# fast ones. A net larger than a batch runs in a deck of its own. A net whose deck
# would pass memory_ceiling_mb is refused before any deck is written.
proc ::irteb::real::batches {entries} {
    variable batch_transistors
    variable batch_nodes
    variable batch_work
    variable deck_cost
    variable memory_ceiling_mb
    set sorted [lsort -real -index 1 [lmap entry $entries {list $entry [dict get $entry need]}]]
    set entries {}
    set alone {}
    foreach pair $sorted {
        set entry [lindex $pair 0]
        set size [dict get $entry transistors]
        set estimate [memory_mb $size]
        if {$estimate > $memory_ceiling_mb} {
            fail [dict get $entry net] [format "%d transistors need about %.0f MB in one deck, past the ceiling of %.0f MB" \
                $size $estimate $memory_ceiling_mb]
        }
        if {$size > $batch_transistors || [llength [dict get $entry tree parent]] > $batch_nodes} {
            lappend alone [list $entry]
        } else {
            lappend entries $entry
        }
    }

    # best cut of the first k entries
    set count [llength $entries]
    set cost [list 0.0]
    set start [list 0]
    for {set k 1} {$k <= $count} {incr k} {
        set need [dict get [lindex $entries $k-1] need]
        set best Inf
        set from 0
        set transistors 0
        set nodes 0
        for {set first [expr {$k - 1}]} {$first >= 0} {incr first -1} {
            set entry [lindex $entries $first]
            incr transistors [dict get $entry transistors]
            incr nodes [llength [dict get $entry tree parent]]
            if {$transistors > $batch_transistors || $nodes > $batch_nodes
                    || ($first < $k - 1 && $transistors * $need > $batch_work)} {
                break
            }
            set total [expr {[lindex $cost $first] + $transistors * $need + $deck_cost}]
            if {$total < $best} {
                set best $total
                set from $first
            }
        }
        lappend cost $best
        lappend start $from
    }
    set batches {}
    for {set k $count} {$k > 0} {set k [lindex $start $k]} {
        set batches [linsert $batches 0 [lrange $entries [lindex $start $k] $k-1]]
    }
    concat $batches $alone
}
