source [file join [file dirname [info script]] setup.tcl]

# HELPERS

set pincaps [dict create sky130_fd_sc_hd__dfrtp_2/CLK {rise 1.7e-15 fall 1.9e-15} \
    sky130_fd_sc_hd__sdfxtp_1/CLK {rise 1.8e-15 fall 1.6e-15} sky130_fd_sc_hd__edfxtp_1/CLK {rise 2.1e-15 fall 2.0e-15} \
    sky130_fd_sc_hd__dlxtp_1/GATE {rise 1.5e-15 fall 1.65e-15}]

proc near {value expected {relative 1e-12}} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

proc hand_tree {name} {
    ::irteb::rctree::read [case_path hand $name.net] {} $::pincaps
}

proc output_constants {tree name edge} {
    foreach values [::irteb::rctree::analyse $tree $edge] {
        if {[dict get $values output name] eq $name} {
            return $values
        }
    }
    error "no output $name"
}

# Resistance shared by the root paths of k and i, from explicit ancestor sets.
proc shared_resistance {tree k i} {
    set parent [dict get $tree parent]
    set rroot [dict get $tree rroot]
    set ancestors {}
    for {set u $i} {$u >= 0} {set u [lindex $parent $u]} {
        dict set ancestors $u 1
    }
    for {set u $k} {$u >= 0} {set u [lindex $parent $u]} {
        if {[dict exists $ancestors $u]} {
            return [lindex $rroot $u]
        }
    }
    return 0.0
}

# Shared resistance of every node with node i, from i's explicit ancestor set.
proc shared_with {tree i} {
    set parent [dict get $tree parent]
    set rroot [dict get $tree rroot]
    set ancestors {}
    for {set u $i} {$u >= 0} {set u [lindex $parent $u]} {
        dict set ancestors $u 1
    }
    set shared {}
    for {set k 0} {$k < [llength $parent]} {incr k} {
        for {set u $k} {![dict exists $ancestors $u]} {set u [lindex $parent $u]} {}
        lappend shared [lindex $rroot $u]
    }
    return $shared
}

# Equation (1.1), or (1.2) with omit set, summed over every k and leaf without the
# recurrence.
proc brute_tpi {tree caps i omit} {
    set count [llength $caps]
    set rki [shared_with $tree $i]
    set td 0.0
    for {set k 0} {$k < $count} {incr k} {
        set td [expr {$td + [lindex $rki $k] * [lindex $caps $k]}]
    }
    set worst $td
    foreach leaf [dict get $tree leaves] {
        if {$omit && $leaf == $i} {
            continue
        }
        set ril [lindex $rki $leaf]
        if {$ril <= 0} {
            continue
        }
        set rkl [shared_with $tree $leaf]
        set sum 0.0
        for {set k 0} {$k < $count} {incr k} {
            set sum [expr {$sum + [lindex $rki $k] * [lindex $rkl $k] * [lindex $caps $k]}]
        }
        set worst [expr {max($worst, $sum / $ril)}]
    }
    return $worst
}

# EXAMPLE 2.1

test rctree-example-1 {Example 2.1 of the Standley and Wyatt memo with exact fractions} -body {
    set values [output_constants [hand_tree example21] n3 rise]
    list [near [dict get $values td] [expr {5.0 / 2}]] [near [dict get $values tr] [expr {41.0 / 18}]] \
        [near [dict get $values tp] [expr {7.0 / 2}]] [near [dict get $values tpi] [expr {59.0 / 18}]]
} -result {1 1 1 1}

# SINGLE RC

test rctree-single-1 {a single RC gives T_D = T_R = T_P = T_Pi = RC} -body {
    set values [output_constants [hand_tree single_rc] [lindex [dict get [::irteb::rctree::parse [case_path hand single_rc.net]] outputs] 0 1] rise]
    set rc [expr {1000 * 10e-15}]
    list [near [dict get $values td] $rc] [near [dict get $values tr] $rc] [near [dict get $values tp] $rc] [near [dict get $values tpi] $rc]
} -result {1 1 1 1}

# LEAF MAXIMUM

test rctree-order-1 {unequal leaf sums in both orders give the same T_Pi, the larger sum} -body {
    set first [output_constants [::irteb::rctree::read [case_path order heavy_first.net] {} $pincaps] n1 rise]
    set last [output_constants [::irteb::rctree::read [case_path order heavy_last.net] {} $pincaps] n1 rise]
    # leaf sums by hand: R_n1 = 100, caps 2f at n1, 40f at heavy, 1f at light
    set heavy [expr {(100 * 100 * 2e-15 + 100 * 1000 * 40e-15 + 100 * 100 * 1e-15) / 100}]
    set light [expr {(100 * 100 * 2e-15 + 100 * 100 * 40e-15 + 100 * 150 * 1e-15) / 100}]
    list [expr {$heavy > $light}] [near [dict get $first tpi] $heavy] [near [dict get $last tpi] $heavy] \
        [expr {[dict get $first tpi] == [dict get $last tpi]}]
} -result {1 1 1 1}

# SEPARABLE TREES

test rctree-separable-1 {a separable star splits into its components at the root} -body {
    set tree [hand_tree separable_star]
    set caps [::irteb::rctree::caps $tree rise]
    set tops [lsort -unique [lmap output [dict get $tree outputs] {::irteb::rctree::component $tree [dict get $output node]}]]
    set parts 0.0
    foreach top $tops {
        set parts [expr {$parts + [::irteb::rctree::component_tp $tree $caps $top]}]
    }
    list [::irteb::rctree::separable $tree] [llength $tops] [near $parts [::irteb::rctree::tp $tree $caps]]
} -result {1 3 1}

test rctree-separable-2 {each star output's T_Pi stays inside its component and under the whole T_P} -body {
    set tree [hand_tree separable_star]
    set result {}
    foreach values [::irteb::rctree::analyse $tree rise] {
        # a lumped branch has T_R = T_D exactly, so its own leaf sum may round one unit above
        lappend result [expr {[dict get $values tpi] <= [dict get $values tp_component] * (1 + 1e-15) && [dict get $values tp_component] < [dict get $values tp]}]
    }
    lsort -unique $result
} -result 1

test rctree-brute-hand-1 {the recurrence agrees with (1.2) and the brute-force sum on the hand cases} -body {
    set result {}
    foreach name {example21 single_rc separable_star} {
        set tree [hand_tree $name]
        foreach edge {rise fall} {
            set caps [::irteb::rctree::caps $tree $edge]
            foreach values [::irteb::rctree::analyse $tree $edge] {
                set i [dict get $values output node]
                lappend result [near [dict get $values tpi] [brute_tpi $tree $caps $i 0] 1e-12] [near [dict get $values tpi] [brute_tpi $tree $caps $i 1] 1e-12]
            }
        }
    }
    lsort -unique $result
} -result 1

# GENERATED TREES

set tech [::irteb::tech::load tt]

test rctree-line-1 {a line loaded only at its far end gives T_Pi bit-equal to T_P} -body {
    set tree [::irteb::rctree::read [case_path hand line_end_load.net] $tech $pincaps]
    set result {}
    foreach edge {rise fall} {
        foreach values [::irteb::rctree::analyse $tree $edge] {
            lappend result [expr {[dict get $values tpi] == [dict get $values tp]}]
        }
    }
    set result
} -result {1 1}

# T_Pi planted 1% above T_P on the line: tests/faults/tpi_above_tp.patch on a copy of lib/,
# judged by the copy against a waveform on the original lower bound, gives looser_ps above 0.
proc looser_ps {library} {
    set child [interp create]
    try {
        $child eval [list set library $library]
        $child eval [list set net [case_path hand line_end_load.net]]
        $child eval [list set pincaps $::pincaps]
        $child eval {
            foreach file [lsort [glob -directory $library *.tcl]] {
                source $file
            }
            set tree [::irteb::rctree::read $net [::irteb::tech::load tt] $pincaps]
            set values [lindex [::irteb::rctree::analyse $tree rise] 0]
            set end [::irteb::enclosure::settled_time $values 0]
            set step [expr {[dict get $values tp] / 50}]
            set times {}
            set levels {}
            for {set time 0.0} {$time <= $end + $step} {set time [expr {$time + $step}]} {
                lappend times $time
                lappend levels [::irteb::bounds::lower [dict get $values td] [dict get $values tr] [dict get $values tp] $time]
            }
            set verdict [::irteb::enclosure::judge $values $times $levels]
            set figures [::irteb::enclosure::figures [list [dict merge $verdict [dict create tsat 0 values $values]]]]
            list [format %.6f [dict get $figures looser_ps]] [expr {[dict get $values tpi] / [dict get $values tp]}]
        }
    } finally {
        interp delete $child
    }
}

test rctree-planted-1 {a T_Pi planted 1% above T_P shows as looser_ps above 0, and the product gives 0} -setup {
    set copy [makeDirectory planted]
    file copy [file join $::root lib] $copy
    exec patch -s -p1 -d $copy < [file join $::root tests faults tpi_above_tp.patch]
} -body {
    lassign [looser_ps [file join $copy lib]] planted ratio
    lassign [looser_ps [file join $::root lib]] product same
    list [expr {$planted > 0}] [format %.4f $ratio] $product $same
} -cleanup {
    removeDirectory planted
} -result {1 1.0100 0.000000 1.0}

test rctree-brute-generated-1 {the recurrence agrees with (1.2) and the brute-force sum on every generated tree} -body {
    set result {}
    foreach file [generated_files tree] {
        set tree [::irteb::rctree::read $file $tech $pincaps]
        foreach edge {rise fall} {
            set caps [::irteb::rctree::caps $tree $edge]
            foreach values [::irteb::rctree::analyse $tree $edge] {
                set i [dict get $values output node]
                foreach omit {0 1} {
                    if {![near [dict get $values tpi] [brute_tpi $tree $caps $i $omit] 1e-12]} {
                        lappend result "[file tail $file] $edge [dict get $values output name] omit $omit"
                    }
                }
            }
        }
    }
    set result
} -result {}

test rctree-cut-1 {a segment is cut into pi sections of at most 5 um with half the capacitance at each end} -body {
    set file [makeFile "net cut\ndriver a sky130_fd_sc_hd__dlclkp_2 GCLK\nsegment a b met1 12\nload b ff0 sky130_fd_sc_hd__dfrtp_2 CLK\n" cut.net]
    set tree [::irteb::rctree::read $file $tech $pincaps]
    lassign [::irteb::tech::wire $tech met1 12] ohms farads
    set caps [dict get $tree wirecap]
    list [llength [dict get $tree names]] [near [lindex [dict get $tree resistance] 1] [expr {$ohms / 3}]] \
        [near [lindex $caps 0] [expr {$farads / 6}]] [near [lindex $caps 1] [expr {$farads / 3}]] [near [lindex $caps 3] [expr {$farads / 6}]]
} -cleanup {
    removeFile cut.net
} -result {4 1 1 1 1}

test rctree-bad-layer {an unknown layer fails naming file and line} -body {
    ::irteb::rctree::read [case_path bad unknown_layer.net] $tech $pincaps
} -returnCodes error -match glob -result {*unknown_layer.net:3: *met9*}

test rctree-order-2 {T_R never rounds above T_D, so a lumped RC reaches the bounds} -body {
    set result {}
    foreach file [lsort [concat [glob [case_path hand *.net]] [glob [case_path seen *.net]] [glob [case_path unseen *.net]] [glob [case_path faults *.net]]]] {
        set tree [::irteb::rctree::read $file $tech $pincaps]
        foreach edge {rise fall} {
            foreach values [::irteb::rctree::analyse $tree $edge] {
                if {!([dict get $values tr] <= [dict get $values td] && [dict get $values td] <= [dict get $values tp])} {
                    lappend result "[file tail $file] $edge [dict get $values output name]"
                }
            }
        }
    }
    set result
} -result {}

test rctree-order-3 {T_Pi, kept as computed, rounds at most 1e-15 above its component's T_P on every committed net} -body {
    set result {}
    foreach file [lsort [concat [glob [case_path hand *.net]] [glob [case_path seen *.net]] [glob [case_path unseen *.net]] [glob [case_path faults *.net]]]] {
        set tree [::irteb::rctree::read $file $tech $pincaps]
        foreach edge {rise fall} {
            foreach values [::irteb::rctree::analyse $tree $edge] {
                set above [expr {[dict get $values tpi] / [dict get $values tp_component] - 1}]
                if {$above > 1e-15} {
                    lappend result "[file tail $file] $edge [dict get $values output name] $above"
                }
            }
        }
    }
    set result
} -result {}

test rctree-single-2 {a single RC is judged without an ordering error} -body {
    set values [output_constants [hand_tree single_rc] out rise]
    set times {1e-12 5e-12 20e-12}
    set levels [lmap t $times {::irteb::bounds::single 1e-11 0 0 $t}]
    expr {[dict get [::irteb::enclosure::judge_samples $values $times $levels] tightened] <= 0.5e-12}
} -result 1

# PIN CAPACITANCE BY EDGE AND NODE
# T_D worked by hand: 1 kohm into 1 fF of wire and the pin on node a.

foreach {order rise fall expected} {
    rise_above 3e-15 2e-15 {4.000 3.000}
    fall_above 2e-15 3e-15 {3.000 4.000}
} {
    test rctree-edges-$order "each edge takes its own pin capacitance ($order)" -body {
        set caps [dict create sky130_fd_sc_hd__dfrtp_2/CLK [dict create rise $rise fall $fall]]
        set tree [::irteb::rctree::read [case_path hand pin_edges.net] {} $caps]
        lmap edge {rise fall} {
            format %.3f [expr {[dict get [lindex [::irteb::rctree::analyse $tree $edge] 0] td] * 1e12}]
        }
    } -result $expected
}

# Node a carries 1 fF behind 1 kohm; b is 2 kohm and c 0.5 kohm further. With pin
# capacitance P on b and c, T_D(b) = 1 + 3P + 1P and T_D(c) = 1 + 1P + 1.5P (kohm times fF).
test rctree-parent-1 {a load pin's capacitance sits on its own node, not on the branch's parent} -body {
    set caps [dict create sky130_fd_sc_hd__dfrtp_2/CLK {rise 3e-15 fall 2e-15}]
    set tree [::irteb::rctree::read [case_path hand branch_loads.net] {} $caps]
    set result {}
    foreach edge {rise fall} {
        foreach values [::irteb::rctree::analyse $tree $edge] {
            lappend result [dict get $values output name] $edge [format %.3f [expr {[dict get $values td] * 1e12}]]
        }
    }
    set result
} -result {b rise 13.000 c rise 8.500 b fall 9.000 c fall 6.000}

# SPICE CARDS

test rctree-spice-1 {pin capacitances as parameters add up to the caps of each edge, node by node} -body {
    set tree [::irteb::rctree::read [case_path hand branch_loads.net] {} [dict create sky130_fd_sc_hd__dfrtp_2/CLK {rise 3e-15 fall 2e-15}]]
    set result {}
    foreach edge {rise fall} {
        set totals [lrepeat [llength [dict get $tree parent]] 0.0]
        set params {}
        foreach line [::irteb::rctree::spice_lines $tree $edge x 1] {
            if {[regexp {^\.param (\S+)=(\S+)$} $line -> name value]} {
                dict set params $name $value
            }
        }
        foreach line [::irteb::rctree::spice_lines $tree $edge x 1] {
            if {[regexp {^c\S* x_(\d+) 0 (\S+)$} $line -> k value]} {
                if {[regexp {^\{(\S+)\}$} $value -> name]} {
                    set value [dict get $params $name]
                }
                lset totals $k [expr {[lindex $totals $k] + $value}]
            }
        }
        set caps [::irteb::rctree::caps $tree $edge]
        lappend result [expr {[lrange $totals 1 end] eq [lrange $caps 1 end]}] [dict size $params]
    }
    set result
} -result {1 2 1 2}

test rctree-spice-2 {without parameters the cards carry each edge's capacitance and no card for the driver node} -body {
    set tree [::irteb::rctree::read [case_path hand pin_edges.net] {} [dict create sky130_fd_sc_hd__dfrtp_2/CLK {rise 3e-15 fall 2e-15}]]
    list [::irteb::rctree::spice_lines $tree rise p] [::irteb::rctree::spice_lines $tree fall p]
} -result {{{rp_1 p_0 p_1 1.000000000000e+03} {cp_1 p_1 0 4.000000000000e-15}} {{rp_1 p_0 p_1 1.000000000000e+03} {cp_1 p_1 0 3.000000000000e-15}}}

test rctree-total-1 {the total capacitance of an edge is wire plus pins} -body {
    set tree [::irteb::rctree::read [case_path hand branch_loads.net] {} [dict create sky130_fd_sc_hd__dfrtp_2/CLK {rise 3e-15 fall 2e-15}]]
    list [format %.3f [expr {[::irteb::rctree::total $tree rise] * 1e15}]] [format %.3f [expr {[::irteb::rctree::total $tree fall] * 1e15}]]
} -result {7.000 5.000}

# LOOPS

test rctree-loop-1 {a branch to a node already reached closes a loop: a link, and the net is a mesh} -body {
    set tree [::irteb::rctree::read [case_path hand square.net] {} $pincaps]
    lassign [lindex [dict get $tree links] 0] a b ohms line
    list [::irteb::rctree::mesh $tree] [llength [dict get $tree links]] [lindex [dict get $tree names] $a] \
        [lindex [dict get $tree names] $b] $ohms $line [::irteb::rctree::separable $tree] \
        [::irteb::rctree::mesh [::irteb::rctree::read [case_path hand branch_loads.net] {} $pincaps]]
} -result {1 1 c d 1000.0 9 0 0}

test rctree-loop-2 {a resistor that closes a loop is a link between two nodes of the tree, and a card of its own} -body {
    set parsed [dict create path ring.net net ring driver {node a cell sky130_fd_sc_hd__dlclkp_2 pin GCLK line 2} \
        branches [list [dict create kind resistor from a to b ohms 100.0 line 3] [dict create kind resistor from a to c ohms 100.0 line 4] \
            [dict create kind resistor from b to c ohms 30.0 line 5]] \
        lumps {} loads {} outputs [list [dict create node c line 6]]]
    set tree [::irteb::rctree::build $parsed {} {}]
    set lines [::irteb::rctree::spice_lines $tree rise x]
    list [dict get $tree links] [lindex $lines end]
} -result {{{1 2 30.0 5}} {rx_l1 x_1 x_2 3.000000000000e+01}}

# BAD NET FILES

foreach {name pattern} {
    island_loop {*island_loop.net:4: node c does not reach the driver node a}
    unreachable {*unreachable.net:4: node c does not reach*}
    zero_resistance {*zero_resistance.net:3: resistance 0.0 is not positive}
    load_missing_node {*load_missing_node.net:5: load on missing node c}
    garbled_length {*garbled_length.net:3: length '1O.5' is not a number}
    unknown_statement {*unknown_statement.net:3: unknown statement 'wire'}
    unknown_pin {*unknown_pin.net:4: no measured capacitance for pin sky130_fd_sc_hd__dfrtp_2/D}
    duplicate_instance {*duplicate_instance.net:6: load instance ff1 is already used on line 5}
    past_node_limit {*past_node_limit.net:5: cut into sections, the tree reaches 2501 nodes here, more than the 2500 that half a linear deck holds}
} {
    test rctree-bad-$name "net file $name fails naming file and line" -body {
        ::irteb::rctree::read [case_path bad $name.net] {} $pincaps
    } -returnCodes error -match glob -result $pattern
}

# NODE LIMIT
# A deck of 5000 linear nodes holds a rising and a falling copy, so a tree may have 2500
# nodes: the driver node, 2496 sections of the 12480 um trunk, the via and two sections of
# the last 10 um. One more section than that is refused.

test rctree-bad-huge_length {a length mistyped as 5e9 um fails at its line before any section is cut} -body {
    set started [clock milliseconds]
    catch {::irteb::rctree::read [case_path bad huge_length.net] {} $pincaps} message
    list [expr {[clock milliseconds] - $started < 100}] $message
} -match glob -result {1 {*huge_length.net:4: cut into sections, the tree reaches 1000000004 nodes here, more than the 2500 that half a linear deck holds}}

test rctree-limit-1 {a tree of exactly half a linear deck is read, with one node a section} -body {
    set tree [::irteb::rctree::read [case_path bad at_node_limit.net] $tech $pincaps]
    list [llength [dict get $tree parent]] [expr {2 * [llength [dict get $tree parent]] == $::irteb::enclosure::batch_nodes}]
} -result {2500 1}

test rctree-bad-missing {a missing net file fails} -body {
    ::irteb::rctree::read [case_path bad no_such.net] {} $pincaps
} -returnCodes error -match glob -result {*no_such.net: no such net file}

cleanupTests
