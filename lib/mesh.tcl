namespace eval ::irteb::mesh {
    variable singular 1e-12     ;# a pivot below this share of its diagonal entry is singular
}

# RC MESHES
# A mesh has resistor loops, so R_ki is no longer the resistance of a shared path. G is the
# conductance matrix over every node but the driver pin, which the driver holds, and
# R = G^-1. Fact 1 of the leaky-mesh memo (Section VI) gives 0 <= R_ki <= min(R_ii, R_kk),
# so the constants keep their meaning and order:
#   T_D at node i = sum over k of R_ik C_k, one solve G y = C for every node;
#   T_Ri = sum over k of R_ki^2 C_k / R_ii, from column i of R, one solve per output node;
#   T_P = sum over k of R_kk C_k, from the diagonal of R.
# The nodes are put in reverse Cuthill-McKee order, G is factored once as L D L^T over its
# envelope (the columns from each row's first neighbour to the diagonal) and the diagonal
# of R comes from the same factor by selected inversion (the Takahashi equations), which
# stay inside the envelope.

proc ::irteb::mesh::fail {tree node message} {
    set path [dict get $tree path]
    set line [lindex [dict get $tree lines] $node]
    if {$line eq ""} {
        return -code error -errorcode {IRTEB NETFILE} "$path: $message"
    }
    return -code error -errorcode {IRTEB NETFILE} "$path:$line: $message"
}

# Conductances at every node: the neighbours other than the driver node with the summed
# conductance to each (parallel resistors add), and the diagonal of G.
proc ::irteb::mesh::conductances {tree} {
    set count [llength [dict get $tree parent]]
    set neighbours [lrepeat $count {}]
    set diagonal [lrepeat $count 0.0]
    set branches {}
    for {set k 1} {$k < $count} {incr k} {
        lappend branches [list $k [lindex [dict get $tree parent] $k] [lindex [dict get $tree resistance] $k]]
    }
    lappend branches {*}[::irteb::rctree::links $tree]
    foreach branch $branches {
        lassign $branch a b ohms
        if {!($ohms > 0)} {
            fail $tree $a "branch to node [lindex [dict get $tree names] $a] has resistance $ohms"
        }
        set g [expr {1.0 / $ohms}]
        foreach {x y} [list $a $b $b $a] {
            lset diagonal $x [expr {[lindex $diagonal $x] + $g}]
            if {$y != 0 && $x != 0} {
                set row [lindex $neighbours $x]
                if {[dict exists $row $y]} {
                    dict set row $y [expr {[dict get $row $y] + $g}]
                } else {
                    dict set row $y $g
                }
                lset neighbours $x $row
            }
        }
    }
    list $neighbours $diagonal
}

# Reverse Cuthill-McKee order of the nodes 1 .. n-1, one connected part after another. Each
# part starts from a node of least degree in the last level of a breadth-first search from
# the least-degree node that is left, a node near the part's far end.
proc ::irteb::mesh::rcm {neighbours} {
    set count [llength $neighbours]
    set degree [lmap row $neighbours {dict size $row}]
    set done [lrepeat $count 0]
    lset done 0 1
    set order {}
    set candidates {}
    for {set k 1} {$k < $count} {incr k} {
        lappend candidates [list $k [lindex $degree $k]]
    }
    foreach candidate [lsort -integer -index 1 $candidates] {
        set start [lindex $candidate 0]
        if {[lindex $done $start]} {
            continue
        }
        set last [lindex [levels $neighbours $degree $done $start] 1]
        set start [lindex [lsort -integer -index 1 [lmap node $last {list $node [lindex $degree $node]}]] 0 0]
        foreach node [lindex [levels $neighbours $degree $done $start] 0] {
            lset done $node 1
            lappend order $node
        }
    }
    lreverse $order
}

# Breadth-first visit from START of the nodes not done, each node's new neighbours by rising
# degree (the Cuthill-McKee order). Returns the visit and its last level.
proc ::irteb::mesh::levels {neighbours degree done start} {
    set seen [dict create $start 1]
    set visit [list $start]
    set level [list $start]
    set last $level
    while {[llength $level]} {
        set next {}
        foreach node $level {
            set fresh {}
            foreach other [dict keys [lindex $neighbours $node]] {
                if {![lindex $done $other] && ![dict exists $seen $other]} {
                    dict set seen $other 1
                    lappend fresh [list $other [lindex $degree $other]]
                }
            }
            foreach pair [lsort -integer -index 1 $fresh] {
                lappend next [lindex $pair 0]
            }
        }
        if {[llength $next]} {
            set last $next
        }
        lappend visit {*}$next
        set level $next
    }
    list $visit $last
}

# Factor G once. ORDER lists the nodes 1 .. n-1 in the order of the factor's rows (reverse
# Cuthill-McKee when empty). Returns a dict: order, row (node -> row), first (first column
# of each row), lower (each row's entries of L from its first column to the diagonal, the
# diagonal left out), pivot (D), diagonal (R_kk by node, 0 at the driver node).
proc ::irteb::mesh::factor {tree {order {}}} {
    variable singular
    lassign [conductances $tree] neighbours diagonal
    if {![llength $order]} {
        set order [rcm $neighbours]
    }
    set count [llength $neighbours]
    if {[lsort -integer $order] ne [lsort -integer [lrange [dict get $tree order] 1 end]]} {
        error "the node order is not a permutation of the nodes 1 to [expr {$count - 1}]"
    }
    set row [lrepeat $count -1]
    set index 0
    foreach node $order {
        lset row $node $index
        incr index
    }
    set first {}
    set lower {}
    set pivot {}
    set index 0
    foreach node $order {
        set entries [dict create]
        set start $index
        dict for {other g} [lindex $neighbours $node] {
            set column [lindex $row $other]
            if {$column < $index} {
                dict set entries $column $g
                set start [expr {min($start, $column)}]
            }
        }
        # w holds L_ij D_j for the columns j done so far
        set w {}
        set values {}
        set pivot_value [lindex $diagonal $node]
        for {set j $start} {$j < $index} {incr j} {
            set sum [expr {[dict exists $entries $j] ? -[dict get $entries $j] : 0.0}]
            set from [expr {max($start, [lindex $first $j])}]
            foreach a [lrange $w [expr {$from - $start}] end] b [lrange [lindex $lower $j] [expr {$from - [lindex $first $j]}] end] {
                set sum [expr {$sum - $a * $b}]
            }
            set value [expr {$sum / [lindex $pivot $j]}]
            lappend w $sum
            lappend values $value
            set pivot_value [expr {$pivot_value - $sum * $value}]
        }
        if {!($pivot_value > $singular * [lindex $diagonal $node])} {
            fail $tree $node "the conductance matrix is singular at node [lindex [dict get $tree names] $node]: it has no resistor path to the driver node"
        }
        lappend first $start
        lappend lower $values
        lappend pivot $pivot_value
        incr index
    }
    set factor [dict create order $order row $row first $first lower $lower pivot $pivot]
    dict set factor diagonal [selected_diagonal $factor $count]
    return $factor
}

# Diagonal of R = G^-1 by the Takahashi equations on L D L^T, from the last row to the
# first: Z_ij = -sum over k > j of Z_ik L_kj for i > j, and
# Z_jj = 1 / D_j - sum over k > j of L_kj Z_kj, where k runs over the rows whose envelope
# reaches column j. Every Z_ik that this needs lies inside the envelope, so Z is kept there.
proc ::irteb::mesh::selected_diagonal {factor count} {
    set first [dict get $factor first]
    set lower [dict get $factor lower]
    set pivot [dict get $factor pivot]
    set rows [llength $pivot]
    # the rows below each column that reach it
    set reach [lrepeat $rows {}]
    for {set i 0} {$i < $rows} {incr i} {
        for {set j [lindex $first $i]} {$j < $i} {incr j} {
            lset reach $j [concat [lindex $reach $j] $i]
        }
    }
    set z [lmap values $lower {lmap value $values {expr {0.0}}}]
    set zdiag [lrepeat $rows 0.0]
    for {set j [expr {$rows - 1}]} {$j >= 0} {incr j -1} {
        set below [lindex $reach $j]
        set coefficients [lmap k $below {lindex $lower $k [expr {$j - [lindex $first $k]}]}]
        set column {}
        foreach i $below {
            set sum 0.0
            foreach k $below l $coefficients {
                if {$k == $i} {
                    set zik [lindex $zdiag $i]
                } elseif {$k < $i} {
                    set zik [lindex $z $i [expr {$k - [lindex $first $i]}]]
                } else {
                    set zik [lindex $z $k [expr {$i - [lindex $first $k]}]]
                }
                set sum [expr {$sum - $zik * $l}]
            }
            lappend column $sum
        }
        set value [expr {1.0 / [lindex $pivot $j]}]
        foreach i $below zij $column l $coefficients {
            lset z $i [expr {$j - [lindex $first $i]}] $zij
            set value [expr {$value - $l * $zij}]
        }
        lset zdiag $j $value
    }
    set diagonal [lrepeat $count 0.0]
    foreach node [dict get $factor order] value $zdiag {
        lset diagonal $node $value
    }
    return $diagonal
}

# Solve G x = b for b given by node; x by node, 0 at the driver node. The driver node's
# entry of b is ignored, because the driver holds that node and G has no row for it.
proc ::irteb::mesh::solve {factor values} {
    set first [dict get $factor first]
    set lower [dict get $factor lower]
    set pivot [dict get $factor pivot]
    set z {}
    foreach node [dict get $factor order] start $first values_row $lower {
        set sum [lindex $values $node]
        foreach l $values_row y [lrange $z $start end] {
            set sum [expr {$sum - $l * $y}]
        }
        lappend z $sum
    }
    set z [lmap y $z d $pivot {expr {$y / $d}}]
    for {set i [expr {[llength $z] - 1}]} {$i >= 0} {incr i -1} {
        set x [lindex $z $i]
        set start [lindex $first $i]
        set k $start
        foreach l [lindex $lower $i] {
            lset z $k [expr {[lindex $z $k] - $l * $x}]
            incr k
        }
    }
    set result [lrepeat [llength $values] 0.0]
    foreach node [dict get $factor order] x $z {
        lset result $node $x
    }
    return $result
}

# Column i of R: the node voltages for a unit current into node i.
proc ::irteb::mesh::column {factor count i} {
    set unit [lrepeat $count 0.0]
    lset unit $i 1.0
    solve $factor $unit
}

# Every output's constants for one edge, in the form of ::irteb::rctree::analyse, from the
# given factor, or else the one that the net reader kept. A mesh gets the original bound only: Theorem 1 of the Standley and Wyatt memo is proved for
# trees, so T_Pi is not computed and tpi and tp_component are T_P of the whole net.
proc ::irteb::mesh::analyse {tree edge {factor {}}} {
    if {![llength $factor] && [dict exists $tree factor]} {
        set factor [dict get $tree factor]
    } elseif {![llength $factor]} {
        set factor [factor $tree]
    }
    set caps [::irteb::rctree::caps $tree $edge]
    set count [llength $caps]
    set td [solve $factor $caps]
    set tp 0.0
    foreach rkk [lrange [dict get $factor diagonal] 1 end] c [lrange $caps 1 end] {
        set tp [expr {$tp + $rkk * $c}]
    }
    set columns [dict create]
    set results {}
    foreach output [dict get $tree outputs] {
        set i [dict get $output node]
        if {![dict exists $columns $i]} {
            set r [column $factor $count $i]
            set squares 0.0
            foreach rki [lrange $r 1 end] c [lrange $caps 1 end] {
                set squares [expr {$squares + $rki * $rki * $c}]
            }
            dict set columns $i [list [lindex $r $i] $squares]
        }
        lassign [dict get $columns $i] rii squares
        set delay [lindex $td $i]
        set tr [expr {min($squares / $rii, $delay)}]
        lappend results [dict create td $delay tr $tr tpi $tp rii $rii tp $tp tp_component $tp mesh 1 \
            output $output]
    }
    return $results
}
