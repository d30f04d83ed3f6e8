namespace eval ::irteb::real {
    # TRANSIENT
    # Each run of a deck takes one step (tstep and tmax): its CLK ramp over input_steps or
    # the shortest output ramp of the deck's nets over output_steps, whichever is shorter,
    # kept within time_step and longest_step. The output ramps are the drive stage's T_sat
    # of each net at every input slew and edge, so a deck of slow nets is not held at the
    # step of the fastest net of the study. A net without them holds its deck at time_step.
    # The judged tails set longest_step, because the worst real-cell escape is read a few
    # microvolts from the rail and moved by up to 9 ps at steps of 8 ps and more.
    variable rise_at 0.2e-9
    variable time_step 2e-12        ;# shortest step
    variable longest_step 4e-12
    variable input_steps 10
    variable output_steps 40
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

    # MEMORY
    # Peak memory of a real-stage deck is about the base plus a share a transistor (Method,
    # section Real stage). The ceiling lies above the largest net that a clock gate's
    # max_capacitance allows with its wire, sdlclkp_4 at ff on about 120 flip-flops (4,200
    # transistors, 2.3 GB), so that only a net no clock gate should drive is refused.
    variable memory_base_mb 32.0
    variable memory_per_transistor_mb 0.53
    variable memory_ceiling_mb 3000.0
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

# STAGE

# Every net's clock gate, tree and real load cells at each CLK input slew. NETLISTS is a
# folder of CELL.spice files or one file that holds every cell. DRIVE, the nets of the
# drive stage, sets only how long each edge is given to settle and the step. Returns nets (NET ->
# driver, file, inputs {TSAT_IN -> {rise {delay slew tsat origin pins {LOAD {instance cell
# pin node wire stage original tightened outside samples}}} fall {...}}}) and figures.
proc ::irteb::real::measure {build tech loadcaps files slews netlists {drive {}}} {
    set context [prepare $build $tech $loadcaps $files $slews $netlists $drive]
    collect $context [::irteb::spice::run $build [dict get $context jobs] "real stage"]
}

# The decks of the real stage and what collect needs to read them
proc ::irteb::real::prepare {build tech loadcaps files slews netlists {drive {}}} {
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
        ::irteb::drive::check_driver $file $parsed
        if {[dict exists $parsed_nets $net]} {
            fail $file "net $net is also in [dict get $parsed_nets $net path]"
        }
        dict set parsed_nets $net $parsed
        set entry [net_entry $file $parsed $tech $netlists counts]
        set figures [expr {[dict exists $drive $net] ? [dict get $drive $net] : {}}]
        dict set entry ramp [shortest_ramp $net $figures]
        dict set entry need [net_need $parsed $tech $loadcaps $figures $middle]
        lappend entries $entry
    }

    # RUNS
    set jobs {}
    set decks {}
    set number 0
    foreach batch [batches $entries] {
        set name real_[incr number]
        set deck [deck $corner $thresholds $batch $tsats]
        set size 0
        foreach entry $batch {
            incr size [dict get $entry transistors]
        }
        lappend jobs [dict create name $name deck [dict get $deck text] outputs [concat {*}[dict values [dict get $deck outputs]]] \
            cost [expr {$size * [dict get $deck stop]}]]
        dict set decks $name [dict create batch $batch deck $deck]
    }
    dict create jobs $jobs decks $decks tsats $tsats corner $corner thresholds $thresholds \
        parsed_nets $parsed_nets tech $tech loadcaps $loadcaps started $started
}

# One net of the stage: its tree with the wire alone, its load pins, the netlist of every
# cell and the transistor count. COUNTS caches each cell's count across nets.
proc ::irteb::real::net_entry {file parsed tech netlists counts_name} {
    upvar 1 $counts_name counts
    set cell [dict get $parsed driver cell]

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
    set loads [::irteb::verilog::loads $tree]
    if {![llength $loads]} {
        fail $file "no load pin, so the real stage has nothing to measure"
    }

    # TRANSISTORS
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
    dict create net [dict get $parsed net] file $file driver $cell tree $tree loads $loads \
        sources $sources transistors $size
}

# Time that the net needs after each CLK edge, from the drive stage's figures of the net
# (DRIVE, empty without them) or else from a guess at the middle probe ramp MIDDLE
proc ::irteb::real::net_need {parsed tech loadcaps drive middle} {
    variable settle_ohms
    set net [dict get $parsed net]
    set need 0.0
    if {[llength $drive]} {
        dict for {input figures} [dict get $drive inputs] {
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
    return $need
}

# Shortest output T_sat of a net over every input slew and edge of the drive stage's
# figures DRIVE, or an empty string without them
proc ::irteb::real::shortest_ramp {net drive} {
    if {![llength $drive]} {
        return ""
    }
    set shortest Inf
    dict for {input figures} [dict get $drive inputs] {
        foreach edge {rise fall} {
            set tsat [expr {[dict exists $figures $edge tsat] ? [dict get $figures $edge tsat] : ""}]
            if {![string is double -strict $tsat] || !($tsat > 0) || $tsat == Inf} {
                fail $net "the drive stage's $edge T_sat at input ramp $input is \"$tsat\", not a positive time"
            }
            set shortest [expr {min($shortest, $tsat)}]
        }
    }
    if {$shortest == Inf} {
        fail $net "no input ramp in the drive stage's figures"
    }
    return $shortest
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

    set figures [dict merge [dict create ngspice_peak_mb $peak decks [llength $jobs] batch_transistors_max $transistors_max] \
        [escape_figures $nets] [dict create real_s [expr {([clock milliseconds] - $started) / 1000.0}]]]
    return [dict create nets $nets inputs $tsats figures $figures]
}

# The greater of two escapes, each a distance, the level of its sample and where it lies
proc ::irteb::real::further {first second} {
    expr {[lindex $second 0] > [lindex $first 0] ? $second : $first}
}

# Worst escapes of the real waveforms over every pin, edge and input ramp: from the
# tightened band, from it between the slew thresholds, each with the level of its sample
# in percent of the swing and its net, load, edge and input ramp (..._at), and of the wire
# delay from the delay bounds
proc ::irteb::real::escape_figures {nets} {
    set escape {-Inf 0.0 {}}
    set edge_escape {-Inf 0.0 {}}
    set delay_escape -Inf
    set beyond 0.0
    dict for {net record} $nets {
        dict for {input figures} [dict get $record inputs] {
            foreach edge {rise fall} {
                dict for {load values} [dict get $figures $edge pins] {
                    set where [list $net $load $edge $input]
                    set escape [further $escape [list [dict get $values tightened] [dict get $values tightened_level] $where]]
                    set edge_escape [further $edge_escape [list [dict get $values edge_tightened] [dict get $values edge_level] $where]]
                    set beyond [expr {max($beyond, [dict get $values beyond])}]
                    set delay_escape [expr {max($delay_escape, [dict get $values delay_tightened])}]
                }
            }
        }
    }
    dict create real_escape_ps [expr {[lindex $escape 0] * 1e12}] real_escape_level_pct [expr {[lindex $escape 1] * 100.0}] \
        real_escape_edge_ps [expr {[lindex $edge_escape 0] * 1e12}] real_escape_edge_level_pct [expr {[lindex $edge_escape 1] * 100.0}] \
        real_escape_at [lindex $escape 2] real_escape_edge_at [lindex $edge_escape 2] \
        real_delay_escape_ps [expr {$delay_escape * 1e12}] real_beyond_mv [expr {$beyond * 1e3}]
}
