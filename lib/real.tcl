namespace eval ::irteb::real {
    # TRANSIENT
    variable rise_at 0.2e-9
    variable time_step 2e-12        ;# tstep and tmax, as the drive stage
    variable switch_time 20e-12     ;# edge of a held input that changes while CLK is high

    # GAP AFTER EACH CLK EDGE
    # The driver delay plus two output ramps, or plus the time after the ramp's start at
    # which the original lower bound of the slowest pin is within the judge's floor of the
    # rail if that is longer, all a quarter longer, plus the margin. A driver on a long net
    # is closer to an exponential than to a ramp, and reaches 99% about 1.7 ramps after its
    # 50% point. Without the drive stage's figures, 1 ns plus five time constants of the
    # net's capacitance behind settle_ohms stands in for the delay and the ramps, as in the
    # drive stage's first pass. The stage checks every pin, so a gap that is too short stops it.
    variable ramps 2.0
    variable settle_share 1.25
    variable settle_margin 0.2e-9
    variable settle_ohms 10e3

    # BATCHES
    # A deck costs about as much as 200 transistors simulated for 1 ns on top of its
    # transistors times its gap: the models, the operating point and a reset for each slew.
    # A deck of three nets (900 transistors, each net needing about 1.6 ns after an edge)
    # took 104 s at tt, more than twice any other deck of the accuracy bench, so a deck's
    # transistors times its longest need is also held to batch_work when it holds more
    # than one net.
    variable batch_transistors 1000
    variable batch_nodes 5000
    variable batch_work 1.0e-6      ;# transistor seconds
    variable deck_cost 200e-9       ;# transistor seconds
    variable columns 40             ;# vectors per wrdata file

    # TRANSISTOR-LEVEL LIMIT
    variable limit_share 0.05
    variable limit_floor 2e-12
}

proc ::irteb::real::fail {where message} {
    return -code error -errorcode {IRTEB REAL} "$where: $message"
}

proc ::irteb::real::spice_value {value} {
    format %.6e $value
}

# NETLISTS

# Netlist of each cell: CELL.spice in a folder, or one file that holds every cell.
proc ::irteb::real::sources {netlists cells} {
    set result {}
    foreach cell $cells {
        if {[file isdirectory $netlists]} {
            set path [file join $netlists $cell.spice]
        } else {
            set path $netlists
        }
        if {![file isfile $path]} {
            fail $path "no netlist for $cell"
        }
        dict set result $cell $path
    }
    return $result
}

# Node of a held input: the supply, ground, or for a pair of levels the node of a source
# that switches from the first to the second while CLK is high.
proc ::irteb::real::hold_node {cell port levels} {
    if {[llength $levels] ni {1 2}} {
        fail $cell "held level of $port is \"$levels\", not 0, 1 or a pair of them"
    }
    foreach level $levels {
        if {$level ni {0 1}} {
            fail $cell "held level of $port is \"$levels\", not 0, 1 or a pair of them"
        }
    }
    if {[llength $levels] == 1} {
        return [expr {$levels ? "supply" : "0"}]
    }
    return hold_[join $levels {}]
}

# Load instance INDEX of the net PREFIX, its measured pin on NODE
proc ::irteb::real::load_instance {cell prefix index node netlist} {
    if {![dict exists $::irteb::loads::cells $cell]} {
        fail $cell "no held levels for this cell, so it cannot be placed as a load"
    }
    set entry [dict get $::irteb::loads::cells $cell]
    set held [dict get $entry held]
    set open [dict get $entry open]
    set nodes {}
    foreach port [::irteb::loads::subckt_ports $netlist $cell] {
        if {$port eq [dict get $entry pin]} {
            lappend nodes $node
        } elseif {[dict exists $held $port]} {
            lappend nodes [hold_node $cell $port [dict get $held $port]]
        } elseif {$port in $::irteb::loads::supply_ports} {
            lappend nodes supply
        } elseif {$port in $::irteb::loads::ground_ports} {
            lappend nodes 0
        } elseif {$port in $open} {
            lappend nodes ${prefix}_l${index}_$port
        } else {
            fail $netlist "port $port of $cell is neither the load pin, held, a supply nor an open output"
        }
    }
    if {$node ni $nodes} {
        fail $netlist "$cell has no port [dict get $entry pin]"
    }
    return "x${prefix}_l$index [join $nodes] $cell"
}

# DECKS

proc ::irteb::real::gap {batch tsats} {
    set gap 0.0
    foreach entry $batch {
        set gap [expr {max($gap, [dict get $entry need])}]
    }
    expr {$gap + [tcl::mathfunc::max {*}$tsats]}
}

proc ::irteb::real::deck {corner thresholds batch tsats} {
    variable rise_at
    variable time_step
    variable switch_time
    variable columns

    set gap [gap $batch $tsats]
    set fall_at [expr {$rise_at + $gap}]
    set stop [expr {$fall_at + $gap}]
    set end [expr {$stop - 2.0 * $time_step}]
    set switch_at [expr {$rise_at + 0.5 * $gap}]

    set includes {}
    set circuits {}
    set holds {}
    set vectors {}
    set measures {}
    set index 0
    foreach entry $batch {
        incr index
        set prefix n$index
        set sources [dict get $entry sources]
        set driver [dict get $entry driver]
        foreach path [dict values $sources] {
            set line ".include \"[file normalize $path]\""
            if {$line ni $includes} {
                lappend includes $line
            }
        }
        lappend circuits "* [dict get $entry net]"
        lappend circuits [::irteb::drive::instance $driver $prefix [dict get $sources $driver]]
        lappend circuits {*}[::irteb::rctree::spice_lines [dict get $entry tree] rise $prefix]
        set pin "v(${prefix}_0)"
        lappend vectors $pin
        lappend measures \
            "meas tran m${index}dr trig v(clk) val=\$&vin_rise rise=1 targ $pin val=\$&vout_rise rise=1" \
            "meas tran m${index}sr trig $pin val=\$&vlow_rise rise=1 targ $pin val=\$&vhigh_rise rise=1" \
            "meas tran m${index}or when $pin=\$&vlow_rise rise=1" \
            "meas tran m${index}hr find $pin at=[spice_value $fall_at]" \
            "meas tran m${index}df trig v(clk) val=\$&vin_fall fall=1 targ $pin val=\$&vout_fall fall=1" \
            "meas tran m${index}sf trig $pin val=\$&vhigh_fall fall=1 targ $pin val=\$&vlow_fall fall=1" \
            "meas tran m${index}of when $pin=\$&vhigh_fall fall=1" \
            "meas tran m${index}lf find $pin at=[spice_value $end]" \
            "echo \"real @RUN@ driver $index delay_rise \$&m${index}dr slew_rise \$&m${index}sr first_rise \$&m${index}or high \$&m${index}hr delay_fall \$&m${index}df slew_fall \$&m${index}sf first_fall \$&m${index}of low \$&m${index}lf\""

        set load 0
        foreach output [dict get $entry loads] {
            incr load
            set cell [dict get $output cell]
            set node ${prefix}_[dict get $output node]
            lappend circuits [load_instance $cell $prefix $load $node [dict get $sources $cell]]
            foreach port [dict keys [dict get $::irteb::loads::cells $cell held]] {
                set levels [dict get $::irteb::loads::cells $cell held $port]
                if {[llength $levels] == 2} {
                    set hold [hold_node $cell $port $levels]
                    set values [lmap level $levels {expr {$level ? "{vdd}" : 0}}]
                    set line "V$hold $hold 0 pwl(0 [lindex $values 0] {[spice_value $switch_at]+tclk} [lindex $values 0] {[spice_value [expr {$switch_at + $switch_time}]]+tclk} [lindex $values 1])"
                    if {$line ni $holds} {
                        lappend holds $line
                    }
                }
            }
            set vector "v($node)"
            if {$vector ni $vectors} {
                lappend vectors $vector
            }
            set name m${index}_$load
            lappend measures \
                "meas tran ${name}wr trig $pin val=\$&vout_rise rise=1 targ $vector val=\$&vin_rise rise=1" \
                "meas tran ${name}cr trig v(clk) val=\$&vin_rise rise=1 targ $vector val=\$&vin_rise rise=1" \
                "meas tran ${name}hr find $vector at=[spice_value $fall_at]" \
                "meas tran ${name}wf trig $pin val=\$&vout_fall fall=1 targ $vector val=\$&vin_fall fall=1" \
                "meas tran ${name}cf trig v(clk) val=\$&vin_fall fall=1 targ $vector val=\$&vin_fall fall=1" \
                "meas tran ${name}lf find $vector at=[spice_value $end]" \
                "echo \"real @RUN@ pin $index $load wire_rise \$&${name}wr stage_rise \$&${name}cr high \$&${name}hr wire_fall \$&${name}wf stage_fall \$&${name}cf low \$&${name}lf\""
        }
    }

    # RUNS
    set runs {}
    set outputs {}
    set run 0
    foreach tsat $tsats {
        incr run
        set value [spice_value $tsat]
        lappend runs "alterparam tclk=$value" reset \
            "tran [spice_value $time_step] [spice_value $stop] 0 [spice_value $time_step]" \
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

    set text [::irteb::spice::template real [dict create \
        HEADER [::irteb::spice::header $corner] \
        NETLISTS [join $includes \n] \
        FIRST_TSAT [spice_value [lindex $tsats 0]] \
        RISE_AT [spice_value $rise_at] FALL_AT [spice_value $fall_at] \
        HOLDS [join $holds \n] \
        CIRCUITS [join $circuits \n] \
        SAVES [join $vectors] \
        RUNS [join $runs \n]]]
    return [dict create text $text outputs $outputs fall_at $fall_at stop $stop]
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

# Cut the nets, in order of the time that they need, into batches of at most
# batch_transistors transistors, batch_nodes tree nodes and, with more than one net,
# batch_work transistor seconds. The cut minimizes the sum over batches of transistors
# times the batch's longest need plus deck_cost, so that a slow net does not hold many
# fast ones.
proc ::irteb::real::batches {entries} {
    variable batch_transistors
    variable batch_nodes
    variable batch_work
    variable deck_cost
    set sorted [lsort -real -index 1 [lmap entry $entries {list $entry [dict get $entry need]}]]
    set entries [lmap pair $sorted {lindex $pair 0}]
    foreach entry $entries {
        set size [dict get $entry transistors]
        set linear [llength [dict get $entry tree parent]]
        if {$size > $batch_transistors || $linear > $batch_nodes} {
            fail [dict get $entry net] "$size transistors and $linear tree nodes do not fit one batch"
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
    return $batches
}

# LOG

# Lines "real RUN driver INDEX NAME VALUE ..." and "real RUN pin INDEX LOAD NAME VALUE ..."
# of one run log, RUN counting the deck's input ramps TSATS from 1. LOADS gives the count
# of load pins of each net index. Returns INDEX -> TSAT -> {driver {NAME VALUE ...} pins
# {LOAD {NAME VALUE ...}}}.
proc ::irteb::real::read_log {log tsats loads} {
    set layouts {
        driver {delay_rise slew_rise first_rise high delay_fall slew_fall first_fall low}
        pin {wire_rise stage_rise high wire_fall stage_fall low}
    }
    set found {}
    foreach pair [::irteb::spice::tagged $log real] {
        lassign $pair number words
        set where $log:$number
        lassign $words - run kind index
        if {![dict exists $layouts $kind]} {
            fail $where "\"$kind\" is neither driver nor pin: \"$words\""
        }
        set expected [dict get $layouts $kind]
        set head [expr {$kind eq "driver" ? 4 : 5}]
        if {[llength $words] != $head + 2 * [llength $expected]} {
            fail $where "$kind line with [llength $words] words: \"$words\""
        }
        if {![string is integer -strict $run] || $run < 1 || $run > [llength $tsats]} {
            fail $where "run $run is outside 1 to [llength $tsats]"
        }
        set matched [lindex $tsats $run-1]
        if {![string is integer -strict $index] || ![dict exists $loads $index]} {
            fail $where "net index $index is not one of the deck's"
        }
        set key [list $index $matched driver]
        if {$kind eq "pin"} {
            set load [lindex $words 4]
            if {![string is integer -strict $load] || $load < 1 || $load > [dict get $loads $index]} {
                fail $where "load $load of net $index is outside 1 to [dict get $loads $index]"
            }
            set key [list $index $matched pins $load]
        }
        if {[dict exists $found {*}$key]} {
            fail $where "$kind [lrange $key 3 end] of net $index in run $run is printed twice"
        }
        dict set found {*}$key [::irteb::spice::named_values $where [lrange $words $head end] $expected "of net $index"]
    }
    dict for {index count} $loads {
        foreach tsat $tsats {
            if {![dict exists $found $index $tsat driver]} {
                fail $log "no driver measurement of net $index at input ramp [spice_value $tsat]"
            }
            for {set load 1} {$load <= $count} {incr load} {
                if {![dict exists $found $index $tsat pins $load]} {
                    fail $log "no measurement of load $load of net $index at input ramp [spice_value $tsat]"
                }
            }
        }
    }
    return $found
}

# Checks of one net's measurement at one input ramp; returns per edge the driver delay,
# slew, T_sat and the start of the saturating ramp with the same slew crossings (origin),
# and each load pin's wire and stage delays.
proc ::irteb::real::check {where measured vdd thresholds} {
    set driver [dict get $measured driver]
    foreach name {delay_rise slew_rise delay_fall slew_fall} {
        if {!([dict get $driver $name] > 0)} {
            fail $where "driver $name is [dict get $driver $name], not positive"
        }
    }
    ::irteb::drive::settle $where "the driver pin" [dict get $driver high] [dict get $driver low] $vdd
    set result {}
    foreach edge {rise fall} {
        set time [dict get $driver slew_$edge]
        set tsat [expr {$time / [::irteb::drive::threshold_span $thresholds $edge]}]
        if {$edge eq "rise"} {
            set share [expr {[dict get $thresholds slew_lower_rise] / 100.0}]
        } else {
            set share [expr {1.0 - [dict get $thresholds slew_upper_fall] / 100.0}]
        }
        dict set result $edge [dict create delay [dict get $driver delay_$edge] \
            slew [::irteb::drive::time_to_slew $thresholds $edge $time] tsat $tsat \
            origin [expr {[dict get $driver first_$edge] - $share * $tsat}] pins {}]
    }
    dict for {load values} [dict get $measured pins] {
        foreach name {wire_rise stage_rise wire_fall stage_fall} {
            if {!([dict get $values $name] > 0)} {
                fail $where "load $load: $name is [dict get $values $name], not positive"
            }
        }
        ::irteb::drive::settle $where "load $load" [dict get $values high] [dict get $values low] $vdd
        foreach edge {rise fall} {
            dict set result $edge pins $load [dict create wire [dict get $values wire_$edge] stage [dict get $values stage_$edge]]
        }
    }
    return $result
}

# WAVEFORMS

# Columns of the wrdata files of one run, by lower-case vector name
proc ::irteb::real::columns {folder files} {
    set columns {}
    foreach file $files {
        set waves [::irteb::waves::read [file join $folder $file]]
        set times [dict get $waves time]
        dict for {name column} $waves {
            if {$name ne "time"} {
                dict set columns [string tolower $name] [list $times $column]
            }
        }
    }
    return $columns
}

# Samples of one edge of a load pin, from START to just before END, as time after the
# ramp's origin and share of the swing travelled.
proc ::irteb::real::window {times volts start end origin vdd edge} {
    set first [lsearch -sorted -real -bisect $times $start]
    set last [lsearch -sorted -real -bisect $times $end]
    if {[lindex $times $last] == $end} {
        incr last -1
    }
    set first [expr {max($first, 0)}]
    set shifted {}
    set levels {}
    foreach time [lrange $times $first $last] volt [lrange $volts $first $last] {
        lappend shifted [expr {$time - $origin}]
        lappend levels [expr {$edge eq "rise" ? $volt / $vdd : 1.0 - $volt / $vdd}]
    }
    list $shifted $levels
}

# Every load pin's waveform of one net at one input ramp against the ramp bounds of its
# linear tree, the pin capacitances taken at the T_sat that this run measured. Adds
# original, tightened (signed distances), outside, samples and beyond to each pin, and the
# distance of its wire delay outside the delay bounds at that T_sat (delay_original,
# delay_tightened).
#
# A real pin is pulled past the rails by the cells' own coupling (tens of mV), and no
# bound leaves the rails, so such a sample would lie infinitely far outside the band. The
# largest excursion past a rail is kept apart (beyond, in V), and the samples are judged
# with their levels held to the rails.
proc ::irteb::real::escapes {where figures columns parsed tech loadcaps loads fall_at stop} {
    variable rise_at
    set vdd [dict get $tech corner vdd]
    set thresholds [dict get $tech thresholds]
    set caps [::irteb::loads::pincaps $loadcaps [dict get $figures rise tsat] [dict get $figures fall tsat] [dict get $parsed net]]
    set tree [::irteb::rctree::build $parsed $tech $caps]
    foreach edge {rise fall} {
        set analysed [::irteb::rctree::analyse $tree $edge]
        set tsat [dict get $figures $edge tsat]
        set origin [dict get $figures $edge origin]
        lassign [expr {$edge eq "rise" ? [list $rise_at $fall_at] : [list $fall_at $stop]}] start end
        lassign [levels $thresholds $edge] from to
        set load 0
        foreach output $loads values $analysed {
            incr load
            set vector [string tolower "v([dict get $output prefix]_[dict get $output node])"]
            if {![dict exists $columns $vector]} {
                fail $where "no column $vector in the waveform files"
            }
            lassign [dict get $columns $vector] times volts
            lassign [window $times $volts $start $end $origin $vdd $edge] shifted levels
            set beyond 0.0
            set held {}
            foreach level $levels {
                set beyond [expr {max($beyond, $level - 1.0, -$level)}]
                lappend held [expr {min(max($level, 0.0), 1.0)}]
            }
            if {[catch {::irteb::enclosure::judge $values $shifted $held $tsat} verdict options]} {
                return -code error -errorcode [dict get $options -errorcode] "$where: load $load $edge: $verdict"
            }
            foreach name {original tightened outside samples} {
                dict set figures $edge pins $load $name [dict get $verdict $name]
            }
            dict set figures $edge pins $load beyond [expr {$beyond * $vdd}]

            set bounds [::irteb::bounds::delays [dict get $values td] [dict get $values tr] [dict get $values tp] \
                [dict get $values tpi] $tsat $from $to]
            set wire [dict get $figures $edge pins $load wire]
            dict set figures $edge pins $load delay_original [expr {max([dict get $bounds min_original] - $wire, $wire - [dict get $bounds max_original])}]
            dict set figures $edge pins $load delay_tightened [expr {max([dict get $bounds min] - $wire, $wire - [dict get $bounds max])}]
        }
    }
    return $figures
}

# STAGE

# Every net's clock gate, tree and real load cells at each CLK input slew. NETLISTS is a
# folder of CELL.spice files or one file that holds every cell. DRIVE, the nets of the
# drive stage, sets only how long each edge is given to settle. Returns nets (NET ->
# driver, file, inputs {TSAT_IN -> {rise {delay slew tsat origin pins {LOAD {instance cell
# pin node wire stage original tightened outside samples}}} fall {...}}}) and figures.
proc ::irteb::real::measure {build tech loadcaps files slews netlists {drive {}}} {
    set context [prepare $build $tech $loadcaps $files $slews $netlists $drive]
    collect $context [::irteb::spice::run $build [dict get $context jobs] "real stage"]
}

# The decks of the real stage and what collect needs to read them
proc ::irteb::real::prepare {build tech loadcaps files slews netlists {drive {}}} {
    variable settle_ohms
    set started [clock milliseconds]
    set corner [dict get $tech corner]
    set thresholds [dict get $tech thresholds]
    if {![llength $slews]} {
        fail $build "no input slews"
    }
    if {![llength $files]} {
        fail $build "no net files"
    }
    set tsats [lmap slew $slews {::irteb::drive::slew_to_tsat $thresholds rise $slew}]
    if {[llength [lsort -real -unique $tsats]] != [llength $tsats]} {
        fail $build "input slews [join $slews {, }] are given twice"
    }
    set ramps [lindex [dict values $loadcaps] 0 1]
    set middle [lindex $ramps [expr {[llength $ramps] / 2}] 0]

    # NETS
    set entries {}
    set counts {}
    set parsed_nets {}
    foreach file $files {
        set parsed [::irteb::rctree::parse $file]
        set net [dict get $parsed net]
        set cell [dict get $parsed driver cell]
        set line [dict get $parsed driver line]
        if {![dict exists $::irteb::drive::drivers $cell]} {
            fail $file:$line "$cell is not a clock gate that IRTEB drives ([join [dict keys $::irteb::drive::drivers] {, }])"
        }
        if {[dict get $parsed driver pin] ne [dict get $::irteb::drive::drivers $cell pin]} {
            fail $file:$line "$cell drives from [dict get $::irteb::drive::drivers $cell pin], not [dict get $parsed driver pin]"
        }
        if {[dict exists $parsed_nets $net]} {
            fail $file "net $net is also in [dict get $parsed_nets $net path]"
        }
        dict set parsed_nets $net $parsed

        # The cells are on the tree, so it carries the wire alone.
        set zero {}
        foreach load [dict get $parsed loads] {
            set key [dict get $load cell]/[dict get $load pin]
            if {![dict exists $::irteb::loads::cells [dict get $load cell]]
                    || [dict get $::irteb::loads::cells [dict get $load cell] pin] ne [dict get $load pin]} {
                fail $file:[dict get $load line] "$key is not a load pin that IRTEB places"
            }
            dict set zero $key {rise 0.0 fall 0.0}
        }
        set tree [::irteb::rctree::build $parsed $tech $zero]
        set loads {}
        foreach output [dict get $tree outputs] {
            if {[dict get $output cell] ne ""} {
                lappend loads $output
            }
        }
        if {![llength $loads]} {
            fail $file "no load pin, so the real stage has nothing to measure"
        }

        set cells [lsort -unique [concat [list $cell] [lmap output $loads {dict get $output cell}]]]
        set sources [sources $netlists $cells]
        set size 0
        foreach output [concat [list [dict create cell $cell]] $loads] {
            set name [dict get $output cell]
            if {![dict exists $counts $name]} {
                dict set counts $name [::irteb::netlist::transistors [dict get $sources $name] $name]
            }
            incr size [dict get $counts $name]
        }

        # SETTLING
        set need 0.0
        if {[dict exists $drive $net]} {
            dict for {input figures} [dict get $drive $net inputs] {
                set caps [::irteb::loads::pincaps $loadcaps [dict get $figures rise tsat] [dict get $figures fall tsat] $net]
                set linear [::irteb::rctree::build $parsed $tech $caps]
                foreach edge {rise fall} {
                    set need [expr {max($need, [settle_need $linear $edge [dict get $figures $edge delay] [dict get $figures $edge tsat]])}]
                }
            }
        } else {
            set caps [::irteb::loads::pincaps $loadcaps $middle $middle $net]
            set linear [::irteb::rctree::build $parsed $tech $caps]
            foreach edge {rise fall} {
                set guess [expr {1e-9 + 5.0 * $settle_ohms * [::irteb::rctree::total $linear $edge]}]
                set need [expr {max($need, [settle_need $linear $edge $guess 0.0])}]
            }
        }

        lappend entries [dict create net $net file $file driver $cell tree $tree loads $loads \
            sources $sources transistors $size need $need]
    }

    # RUNS
    set jobs {}
    set decks {}
    set number 0
    foreach batch [batches $entries] {
        incr number
        set name real_$number
        set deck [deck $corner $thresholds $batch $tsats]
        set outputs [concat {*}[dict values [dict get $deck outputs]]]
        set size 0
        foreach entry $batch {
            incr size [dict get $entry transistors]
        }
        lappend jobs [dict create name $name deck [dict get $deck text] outputs $outputs \
            cost [expr {$size * [dict get $deck stop]}]]
        dict set decks $name [dict create batch $batch deck $deck]
    }
    dict create jobs $jobs decks $decks tsats $tsats corner $corner thresholds $thresholds \
        parsed_nets $parsed_nets tech $tech loadcaps $loadcaps started $started
}

# Figures of the real stage from the run folders of its decks
proc ::irteb::real::collect {context folders} {
    dict with context {}

    # MEASUREMENTS
    set nets {}
    set peak 0.0
    set transistors_max 0
    dict for {name job} $decks {
        set folder [dict get $folders $name]
        set log [file join $folder run.log]
        set peak [expr {max($peak, [::irteb::spice::peak_mb $log])}]
        set batch [dict get $job batch]
        set deck [dict get $job deck]
        set loads {}
        set index 0
        set size 0
        foreach entry $batch {
            incr index
            dict set loads $index [llength [dict get $entry loads]]
            incr size [dict get $entry transistors]
        }
        set transistors_max [expr {max($transistors_max, $size)}]
        set found [read_log $log $tsats $loads]
        foreach tsat $tsats {
            set columns [columns $folder [dict get $deck outputs $tsat]]
            set index 0
            foreach entry $batch {
                incr index
                set net [dict get $entry net]
                set where "$folder: $net"
                set figures [check $where [dict get $found $index $tsat] [dict get $corner vdd] $thresholds]
                set loads_here [lmap output [dict get $entry loads] {dict set output prefix n$index}]
                set figures [escapes $where $figures $columns [dict get $parsed_nets $net] $tech $loadcaps \
                    $loads_here [dict get $deck fall_at] [dict get $deck stop]]
                foreach edge {rise fall} {
                    set load 0
                    foreach output [dict get $entry loads] {
                        incr load
                        foreach key {instance cell pin name} {
                            dict set figures $edge pins $load $key [dict get $output $key]
                        }
                    }
                }
                dict set nets $net driver [dict get $entry driver]
                dict set nets $net file [dict get $entry file]
                dict set nets $net inputs $tsat $figures
            }
        }
    }

    set escape -Inf
    set delay_escape -Inf
    set beyond 0.0
    dict for {net record} $nets {
        dict for {input figures} [dict get $record inputs] {
            foreach edge {rise fall} {
                dict for {load values} [dict get $figures $edge pins] {
                    set escape [expr {max($escape, [dict get $values tightened])}]
                    set beyond [expr {max($beyond, [dict get $values beyond])}]
                    set delay_escape [expr {max($delay_escape, [dict get $values delay_tightened])}]
                }
            }
        }
    }
    return [dict create nets $nets inputs $tsats figures [dict create ngspice_peak_mb $peak decks [llength $jobs] \
        batch_transistors_max $transistors_max real_escape_ps [expr {$escape * 1e12}] \
        real_delay_escape_ps [expr {$delay_escape * 1e12}] real_beyond_mv [expr {$beyond * 1e3}] \
        real_s [expr {([clock milliseconds] - $started) / 1000.0}]]]
}

# ACCURACY

# The specification's transistor-level limit on an error against an ngspice delay
proc ::irteb::real::limit {reference} {
    variable limit_share
    variable limit_floor
    expr {max($limit_share * abs($reference), $limit_floor)}
}

# Error beyond the limit, positive for a miss
proc ::irteb::real::excess {estimate reference} {
    expr {abs($estimate - $reference) - [limit $reference]}
}

# Shares of the swing at which a wire delay starts and ends on one edge: the driver pin at
# the driver's output threshold, the load pin at the load's input threshold
proc ::irteb::real::levels {thresholds edge} {
    set from [expr {[dict get $thresholds output_$edge] / 100.0}]
    set to [expr {[dict get $thresholds input_$edge] / 100.0}]
    if {$edge eq "fall"} {
        return [list [expr {1.0 - $from}] [expr {1.0 - $to}]]
    }
    list $from $to
}

# Single-pole wire delay (typ) of every load pin, at the T_sat that the drive stage
# measured on the linear tree with the pin capacitances taken at that T_sat, and the typ
# stage delay, the drive stage's driver delay plus that, with Elmore and the bound delays of
# the same pin at the same T_sat. Returns NET -> TSAT_IN -> EDGE -> {delay D pins {LOAD
# {instance cell pin wire stage bounds}}}, bounds as ::irteb::bounds::delays gives them.
proc ::irteb::real::typ {tech loadcaps files drive} {
    set thresholds [dict get $tech thresholds]
    set result {}
    foreach file $files {
        set parsed [::irteb::rctree::parse $file]
        set net [dict get $parsed net]
        if {![dict exists $drive $net]} {
            fail $file "the drive stage has no figures for net $net"
        }
        dict for {input figures} [dict get $drive $net inputs] {
            set caps [::irteb::loads::pincaps $loadcaps [dict get $figures rise tsat] [dict get $figures fall tsat] $net]
            set tree [::irteb::rctree::build $parsed $tech $caps]
            foreach edge {rise fall} {
                lassign [levels $thresholds $edge] from to
                set delay [dict get $figures $edge delay]
                set tsat [dict get $figures $edge tsat]
                dict set result $net $input $edge delay $delay
                dict set result $net $input $edge pins {}
                set load 0
                foreach output [dict get $tree outputs] values [::irteb::rctree::analyse $tree $edge] {
                    if {[dict get $output cell] eq ""} {
                        continue
                    }
                    incr load
                    set bounds [::irteb::bounds::delays [dict get $values td] [dict get $values tr] \
                        [dict get $values tp] [dict get $values tpi] $tsat $from $to]
                    set wire [dict get $bounds single]
                    dict set result $net $input $edge pins $load [dict create instance [dict get $output instance] \
                        cell [dict get $output cell] pin [dict get $output pin] wire $wire stage [expr {$delay + $wire}] \
                        bounds $bounds]
                }
            }
        }
    }
    return $result
}

# One record a net, input slew, edge and load pin: the typ wire and stage delays against
# the real stage's. Every typ figure must have its measurement and the other way round.
proc ::irteb::real::compare {typ real} {
    set records {}
    dict for {net inputs} $typ {
        if {![dict exists $real $net]} {
            fail $net "no real-stage measurement of this net"
        }
        set measured [dict get $real $net inputs]
        if {[lsort -real [dict keys $inputs]] ne [lsort -real [dict keys $measured]]} {
            fail $net "input ramps [dict keys $inputs] of the typ figures differ from [dict keys $measured] of the real stage"
        }
        dict for {input edges} $inputs {
            foreach edge {rise fall} {
                set estimates [dict get $edges $edge pins]
                set references [dict get $measured $input $edge pins]
                if {[lsort [dict keys $estimates]] ne [lsort [dict keys $references]]} {
                    fail $net "load pins [dict keys $estimates] of the typ figures differ from [dict keys $references] of the real stage"
                }
                dict for {load estimate} $estimates {
                    set reference [dict get $references $load]
                    foreach key {wire stage} {
                        if {![dict exists $reference $key] || ![string is double -strict [dict get $reference $key]]} {
                            fail $net "load $load $edge: no real-stage $key delay"
                        }
                    }
                    if {[dict exists $reference instance] && [dict get $reference instance] ne [dict get $estimate instance]} {
                        fail $net "load $load is [dict get $estimate instance] in the typ figures and [dict get $reference instance] in the real stage"
                    }
                    set wire [dict get $reference wire]
                    set stage [dict get $reference stage]
                    set record [dict create net $net input $input edge $edge load $load \
                        instance [dict get $estimate instance] cell [dict get $estimate cell] pin [dict get $estimate pin] \
                        typ_wire [dict get $estimate wire] real_wire $wire wire_excess [excess [dict get $estimate wire] $wire] \
                        typ_stage [dict get $estimate stage] real_stage $stage stage_excess [excess [dict get $estimate stage] $stage]]
                    if {[dict exists $estimate bounds]} {
                        dict set record bounds [dict get $estimate bounds]
                    }
                    lappend records $record
                }
            }
        }
    }
    dict for {net -} $real {
        if {![dict exists $typ $net]} {
            fail $net "a real-stage measurement without typ figures"
        }
    }
    return $records
}

# Accuracy figures over the records: the largest excess of the typ wire and stage delays
# over the nets that are not listed, the listed nets that now meet the limit, and every
# net that misses with its largest excess.
proc ::irteb::real::figures {records listed} {
    set typ -Inf
    set stage -Inf
    set worst {}
    set nets {}
    foreach record $records {
        set net [dict get $record net]
        set miss [expr {max([dict get $record wire_excess], [dict get $record stage_excess])}]
        if {![dict exists $worst $net] || $miss > [dict get $worst $net]} {
            dict set worst $net $miss
        }
        if {$net ni $listed} {
            set typ [expr {max($typ, [dict get $record wire_excess])}]
            set stage [expr {max($stage, [dict get $record stage_excess])}]
        }
    }
    foreach net $listed {
        if {![dict exists $worst $net]} {
            fail $net "listed, but not in the accuracy sample, so it can never be judged"
        }
    }
    if {$typ == -Inf} {
        fail accuracy "every net with typ figures is listed, so the typ and stage rows have nothing to judge"
    }
    set passing 0
    set misses {}
    dict for {net value} $worst {
        if {$value > 0} {
            dict set misses $net $value
        } elseif {$net in $listed} {
            incr passing
        }
    }
    return [dict create typ_excess_ps [expr {$typ * 1e12}] stage_excess_ps [expr {$stage * 1e12}] \
        listed_passing $passing misses $misses]
}

# Record with the largest error of KIND (wire or stage, or delay or slew of the driver
# records), in ps or in percent of the real-stage figure (UNIT ps or pct), of the typ figure
# or of another ESTIMATE (sta for OpenSTA's wire delay). Returns the error's magnitude, the
# record and the error with its sign, estimate less real.
proc ::irteb::real::worst {records kind unit {estimate typ}} {
    set best ""
    set largest -Inf
    set signed 0.0
    foreach record $records {
        set error [expr {[dict get $record ${estimate}_$kind] - [dict get $record real_$kind]}]
        if {$unit eq "pct"} {
            set error [expr {$error / [dict get $record real_$kind] * 100.0}]
        } else {
            set error [expr {$error * 1e12}]
        }
        if {abs($error) > $largest} {
            set largest [expr {abs($error)}]
            set signed $error
            set best $record
        }
    }
    if {$best eq ""} {
        fail accuracy "no record to take the worst $kind error of"
    }
    list $largest $best $signed
}

# The drive stage's clock gate on the linear tree against the real stage's clock gate on the
# real cells: one record a net, input ramp and edge with both driver delays and slews. Every
# net of the real stage must have its drive-stage figures at the same input ramps.
proc ::irteb::real::drivers {drive real} {
    set records {}
    dict for {net record} $real {
        if {![dict exists $drive $net inputs]} {
            fail $net "no drive-stage figures for this net of the real stage"
        }
        dict for {input edges} [dict get $record inputs] {
            if {![dict exists $drive $net inputs $input]} {
                fail $net "no drive-stage figures at input ramp [ps $input] ps"
            }
            foreach edge {rise fall} {
                set row [dict create net $net input $input edge $edge]
                foreach key {delay slew} {
                    foreach {side source} [list typ [dict get $drive $net inputs $input] real $edges] {
                        if {![dict exists $source $edge $key] || ![string is double -strict [dict get $source $edge $key]]
                                || !([dict get $source $edge $key] > 0)} {
                            fail $net "no positive $side driver $key at input ramp [ps $input] ps, $edge"
                        }
                        dict set row ${side}_$key [dict get $source $edge $key]
                    }
                }
                lappend records $row
            }
        }
    }
    return $records
}

# Nets listed for CORNER in a pending file, from rows "nets:NAME/CORNER reason"
proc ::irteb::real::listed {path corner} {
    if {![file isfile $path]} {
        fail $path "no pending file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set nets {}
    set number 0
    foreach line $lines {
        incr number
        set key [lindex [regexp -all -inline {\S+} $line] 0]
        if {$key eq "" || [string index $key 0] eq "#" || ![string match nets:* $key]} {
            continue
        }
        if {![regexp {^nets:([A-Za-z0-9_]+)/([A-Za-z0-9_]+)$} $key -> net net_corner]} {
            fail $path:$number "\"$key\" is not nets:NAME/CORNER"
        }
        if {[llength [regexp -all -inline {\S+} $line]] < 2} {
            fail $path:$number "$key gives no measured error"
        }
        if {$net_corner eq $corner} {
            if {$net in $nets} {
                fail $path:$number "$key is listed twice"
            }
            lappend nets $net
        }
    }
    return $nets
}

# REPORT

proc ::irteb::real::ps {seconds} {
    format %.3f [expr {$seconds * 1e12}]
}

# Report sections on the accuracy of the typ column and the real-cell findings
proc ::irteb::real::report_lines {records real figures listed {refused {}} {drivers {}}} {
    set lines {}
    lappend lines "## Accuracy" ""
    lappend lines "The typ wire delay is the single-pole estimate at the driver's T_sat from the drive stage, and the typ stage delay adds the drive stage's driver delay. Both are compared with the real stage, the clock gate, the tree and the real load cells in one ngspice run. The limit is the larger of 5% of the real-stage delay and 2 ps." ""
    lappend lines "| Figure | Value |" "|---|---|"
    lappend lines "| largest typ wire-delay error beyond the limit, unlisted nets (ps) | [format %.3f [dict get $figures typ_excess_ps]] |"
    lappend lines "| largest typ stage-delay error beyond the limit, unlisted nets (ps) | [format %.3f [dict get $figures stage_excess_ps]] |"
    lappend lines "| listed nets that meet the limit | [dict get $figures listed_passing] |"
    lappend lines "| largest real-cell distance outside the tightened band (ps) | [format %.3f [dict get $real figures real_escape_ps]] |"
    lappend lines ""

    lappend lines "## Typ delays" ""
    lappend lines "CLK input ramps are given as their T_sat. Errors are typ less real." ""
    lappend lines "| Net | CLK T_sat (ps) | Edge | Pin | Typ wire (ps) | Real wire (ps) | Error (ps) | Error (%) | Typ stage (ps) | Real stage (ps) | Error (ps) | Error (%) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|"
    set worst {}
    foreach record $records {
        set row "| [dict get $record net] | [ps [dict get $record input]] | [dict get $record edge] | [dict get $record instance]/[dict get $record pin] |"
        foreach kind {wire stage} {
            set estimate [dict get $record typ_$kind]
            set reference [dict get $record real_$kind]
            append row " [ps $estimate] | [ps $reference] | [ps [expr {$estimate - $reference}]] | [format %.2f [expr {($estimate - $reference) / $reference * 100.0}]] |"
        }
        lappend lines $row
        set net [dict get $record net]
        foreach kind {wire stage} {
            set value [dict get $record ${kind}_excess]
            if {![dict exists $worst $net $kind] || $value > [dict get $worst $net $kind]} {
                dict set worst $net $kind $value
            }
        }
    }
    lappend lines ""

    if {[llength $drivers]} {
        lappend lines "## Clock gates against the real stage" ""
        lappend lines "The drive stage's driver delay and slew, with the load pins as their charge-matched capacitances, against the real stage's at the driver pin. Errors are drive stage less real. The slew is not held to a limit." ""
        lappend lines "| Net | CLK T_sat (ps) | Edge | Drive delay (ps) | Real delay (ps) | Error (ps) | Drive slew (ps) | Real slew (ps) | Error (%) |"
        lappend lines "|---|---|---|---|---|---|---|---|---|"
        foreach record $drivers {
            set delay_error [expr {[dict get $record typ_delay] - [dict get $record real_delay]}]
            set slew_error [expr {([dict get $record typ_slew] - [dict get $record real_slew]) / [dict get $record real_slew] * 100.0}]
            lappend lines "| [dict get $record net] | [ps [dict get $record input]] | [dict get $record edge] | [ps [dict get $record typ_delay]] | [ps [dict get $record real_delay]] | [ps $delay_error] | [ps [dict get $record typ_slew]] | [ps [dict get $record real_slew]] | [format %.2f $slew_error] |"
        }
        lappend lines ""
    }

    lappend lines "## Worst excess of each net" ""
    lappend lines "Largest error beyond the limit of each net over its pins, edges and input ramps. A positive value is a miss." ""
    lappend lines "| Net | Wire (ps) | Stage (ps) | Listed |" "|---|---|---|---|"
    dict for {net values} $worst {
        lappend lines "| $net | [ps [dict get $values wire]] | [ps [dict get $values stage]] | [expr {$net in $listed ? "yes" : "no"}] |"
    }
    lappend lines ""

    lappend lines "## Nonlinearity findings" ""
    lappend lines "Real-cell waveforms against the ramp bounds of the linear tree at the driver slew that the real stage measured. A positive distance lies outside the band; these are findings and gate nothing." ""
    lappend lines "| Net | Pin | Original band (ps) | Tightened band (ps) | Samples outside the band widened by 0.5 ps |" "|---|---|---|---|---|"
    set findings 0
    dict for {net record} [dict get $real nets] {
        set pins {}
        dict for {input edges} [dict get $record inputs] {
            foreach edge {rise fall} {
                dict for {load values} [dict get $edges $edge pins] {
                    set label [dict get $values instance]/[dict get $values pin]
                    foreach name {original tightened} {
                        if {![dict exists $pins $label $name] || [dict get $values $name] > [dict get $pins $label $name]} {
                            dict set pins $label $name [dict get $values $name]
                        }
                    }
                    set outside [expr {[dict exists $pins $label outside] ? [dict get $pins $label outside] : 0}]
                    dict set pins $label outside [expr {$outside + [dict get $values outside]}]
                }
            }
        }
        dict for {label values} $pins {
            if {[dict get $values tightened] > 0} {
                lappend lines "| $net | $label | [ps [dict get $values original]] | [ps [dict get $values tightened]] | [dict get $values outside] |"
                incr findings
            }
        }
    }
    if {!$findings} {
        lappend lines "| none | | | | |"
    }
    lappend lines ""

    if {[dict size $refused]} {
        lappend lines "## Refused nets" ""
        lappend lines "The product gave no typ figure for these nets, so they are not in the rows above." ""
        lappend lines "| Net | Reason |" "|---|---|"
        dict for {net reason} $refused {
            lappend lines "| $net | $reason |"
        }
        lappend lines ""
    }

    lappend lines "## Listed nets" ""
    if {[llength $listed]} {
        lappend lines "| Net | Wire (ps) | Stage (ps) |" "|---|---|---|"
        foreach net $listed {
            if {[dict exists $worst $net]} {
                lappend lines "| $net | [ps [dict get $worst $net wire]] | [ps [dict get $worst $net stage]] |"
            } else {
                lappend lines "| $net | refused | refused |"
            }
        }
    } else {
        lappend lines "No net of this corner is listed."
    }
    return $lines
}

proc ::irteb::real::report {path records real figures listed command {refused {}} {drivers {}} {more {}}} {
    set lines [list "# IRTEB accuracy" "" "Made by `$command`." ""]
    lappend lines {*}[report_lines $records $real $figures $listed $refused $drivers] "" {*}$more
    ::irteb::spice::write_lines $path $lines
}
