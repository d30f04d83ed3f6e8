source [file join [file dirname [info script]] setup.tcl]
package require math::linearalgebra

# HELPERS

set pincaps [dict create sky130_fd_sc_hd__dfrtp_2/CLK {rise 1.7e-15 fall 1.9e-15} \
    sky130_fd_sc_hd__sdfxtp_1/CLK {rise 1.8e-15 fall 1.6e-15} sky130_fd_sc_hd__edfxtp_1/CLK {rise 2.1e-15 fall 2.0e-15} \
    sky130_fd_sc_hd__dlxtp_1/GATE {rise 1.5e-15 fall 1.65e-15}]

proc near {value expected {relative 1e-12}} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

proc hand_net {name} {
    ::irteb::rctree::read [case_path hand $name.net] {} $::pincaps
}

proc by_name {results} {
    set named [dict create]
    foreach values $results {
        dict set named [dict get $values output name] $values
    }
    return $named
}

# Dense G over nodes 1 .. n-1 and its inverse by Gaussian elimination with pivoting
proc dense_inverse {tree} {
    set count [llength [dict get $tree parent]]
    set size [expr {$count - 1}]
    set g [::math::linearalgebra::mkMatrix $size $size 0.0]
    set branches {}
    for {set k 1} {$k < $count} {incr k} {
        lappend branches [list $k [lindex [dict get $tree parent] $k] [lindex [dict get $tree resistance] $k]]
    }
    lappend branches {*}[::irteb::rctree::links $tree]
    foreach branch $branches {
        lassign $branch a b ohms
        set y [expr {1.0 / $ohms}]
        foreach {x z} [list $a $b $b $a] {
            if {$x == 0} {
                continue
            }
            set row [expr {$x - 1}]
            lset g $row $row [expr {[lindex $g $row $row] + $y}]
            if {$z != 0} {
                lset g $row [expr {$z - 1}] [expr {[lindex $g $row [expr {$z - 1}]] - $y}]
            }
        }
    }
    set inverse [::math::linearalgebra::solvePGauss $g [::math::linearalgebra::mkIdentity $size]]
    # bordered by the driver node, whose row and column are 0
    set result [list [lrepeat $count 0.0]]
    foreach row $inverse {
        lappend result [concat 0.0 $row]
    }
    return $result
}

# T_D, T_R and T_P of every output from a dense R
proc dense_constants {tree edge} {
    set r [dense_inverse $tree]
    set caps [::irteb::rctree::caps $tree $edge]
    set tp 0.0
    for {set k 1} {$k < [llength $caps]} {incr k} {
        set tp [expr {$tp + [lindex $r $k $k] * [lindex $caps $k]}]
    }
    set results {}
    foreach output [dict get $tree outputs] {
        set i [dict get $output node]
        set td 0.0
        set squares 0.0
        foreach rki [lindex $r $i] c $caps {
            set td [expr {$td + $rki * $c}]
            set squares [expr {$squares + $rki * $rki * $c}]
        }
        lappend results [dict create td $td tr [expr {$squares / [lindex $r $i $i]}] tp $tp rii [lindex $r $i $i]]
    }
    return $results
}

# A random connected resistor net of SIZE file nodes and EXTRA further resistors (some in
# parallel), capacitors at every node and outputs at three of them, from a fixed seed
proc random_mesh {seed size extra} {
    set state $seed
    set draw {apply {{stateVar} {
        upvar 1 $stateVar state
        set state [expr {(6364136223846793005 * $state + 1442695040888963407) % (1 << 64)}]
        expr {($state >> 11) / double(1 << 53)}
    }}}
    set branches {}
    set lumps {}
    set line 3
    for {set k 1} {$k < $size} {incr k} {
        set to [expr {entier([{*}$draw state] * $k)}]
        lappend branches [dict create kind resistor from n$k to n$to ohms [expr {10.0 + 990.0 * [{*}$draw state]}] line [incr line]]
    }
    for {set e 0} {$e < $extra} {incr e} {
        set a [expr {1 + entier([{*}$draw state] * ($size - 1))}]
        set b [expr {entier([{*}$draw state] * $size)}]
        if {$a == $b} {
            set b [expr {($a + 1) % $size}]
        }
        lappend branches [dict create kind resistor from n$a to n$b ohms [expr {10.0 + 990.0 * [{*}$draw state]}] line [incr line]]
    }
    for {set k 1} {$k < $size} {incr k} {
        lappend lumps [dict create node n$k farads [expr {1e-15 + 9e-15 * [{*}$draw state]}] line [incr line]]
    }
    set outputs [lmap k [list 1 [expr {$size / 2}] [expr {$size - 1}]] {dict create node n$k line [incr line]}]
    set parsed [dict create path random_$seed.net net random_$seed driver {node n0 cell sky130_fd_sc_hd__dlclkp_2 pin GCLK line 2} \
        branches $branches lumps $lumps loads {} outputs $outputs]
    ::irteb::rctree::build $parsed {} {}
}

set tech [::irteb::tech::load tt]

# HAND SQUARE
# Four resistors R = 1 kohm (a-b, b-d, a-c, c-d) fed at a, C = 10 fF at b, c and d. With
# G = (1/R) [2 0 -1; 0 2 -1; -1 -1 2] over b, c, d, R = G^-1 = (R/4) [3 1 2; 1 3 2; 2 2 4].

test mesh-hand-1 {hand square: R by hand} -body {
    set tree [hand_net square]
    set factor [::irteb::mesh::factor $tree]
    set id [dict create]
    foreach name {b c d} {
        dict set id $name [lsearch -exact [dict get $tree names] $name]
    }
    set result [list [::irteb::rctree::mesh $tree]]
    foreach {row expected} {b {750 250 500} c {250 750 500} d {500 500 1000}} {
        set column [::irteb::mesh::column $factor [llength [dict get $tree names]] [dict get $id $row]]
        foreach name {b c d} value $expected {
            lappend result [near [lindex $column [dict get $id $name]] $value]
        }
        lappend result [near [lindex [dict get $factor diagonal] [dict get $id $row]] [lindex $expected [lsearch {b c d} $row]]]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1}

test mesh-hand-2 {hand square: T_D 1.5RC at b and c and 2RC at d, T_R 7RC/6 and 1.5RC, T_P 2.5RC} -body {
    set values [by_name [::irteb::rctree::analyse [hand_net square] rise]]
    set result {}
    foreach {name td tr} {b 15e-12 11.666666666666667e-12 c 15e-12 11.666666666666667e-12 d 20e-12 15e-12} {
        lappend result $name [near [dict get $values $name td] $td] [near [dict get $values $name tr] $tr] \
            [near [dict get $values $name tp] 25e-12] [near [dict get $values $name tpi] 25e-12]
    }
    set result
} -result {b 1 1 1 1 c 1 1 1 1 d 1 1 1 1}

test mesh-hand-3 {a loop closed by parallel resistors of one pair of nodes is a mesh} -body {
    set parsed [dict create path parallel.net net parallel driver {node a cell sky130_fd_sc_hd__dlclkp_2 pin GCLK line 2} \
        branches [list [dict create kind resistor from a to b ohms 2000.0 line 3] [dict create kind resistor from a to b ohms 2000.0 line 4]] \
        lumps [list [dict create node b farads 10e-15 line 5]] loads {} outputs [list [dict create node b line 6]]]
    set tree [::irteb::rctree::build $parsed {} {}]
    set values [lindex [::irteb::rctree::analyse $tree rise] 0]
    list [::irteb::rctree::mesh $tree] [near [dict get $values td] 10e-12] [near [dict get $values tr] 10e-12] [near [dict get $values rii] 1000]
} -result {1 1 1 1}

test mesh-hand-4 {the min and max that the SDF writes for a mesh are the original delay bounds} -body {
    set result {}
    foreach values [::irteb::rctree::analyse [hand_net square] fall] {
        set bounds [::irteb::bounds::delays [dict get $values td] [dict get $values tr] [dict get $values tp] \
            [dict get $values tpi] 40e-12 0.5 0.5]
        lappend result [expr {[dict get $bounds min] == [dict get $bounds min_original]}] \
            [expr {[dict get $bounds max] == [dict get $bounds max_original]}] \
            [expr {[dict get $bounds max] > [dict get $bounds min]}]
    }
    lsort -unique $result
} -result 1

# TREES THROUGH THE MESH CODE

test mesh-tree-1 {every generated tree: the mesh code gives the tree code's T_D, T_R and T_P within 1e-11} -body {
    set worst 0.0
    set count 0
    foreach file [generated_files tree] {
        set tree [::irteb::rctree::read $file $tech $pincaps]
        set factor [::irteb::mesh::factor $tree]
        foreach edge {rise fall} {
            foreach tree_values [::irteb::rctree::analyse $tree $edge] mesh_values [::irteb::mesh::analyse $tree $edge $factor] {
                foreach name {td tr tp} {
                    set worst [expr {max($worst, abs([dict get $tree_values $name] - [dict get $mesh_values $name]) / [dict get $tree_values $name])}]
                }
                incr count
            }
        }
    }
    list [expr {$count > 300}] [expr {$worst <= 1e-11}]
} -result {1 1}

test mesh-tree-2 {the hand trees through the mesh code, R_ii equal to the path resistance} -body {
    set result {}
    foreach name {branch_loads separable_star line_end_load} {
        set tree [::irteb::rctree::read [case_path hand $name.net] $tech $pincaps]
        foreach tree_values [::irteb::rctree::analyse $tree rise] mesh_values [::irteb::mesh::analyse $tree rise] {
            lappend result [near [dict get $mesh_values td] [dict get $tree_values td] 1e-11] \
                [near [dict get $mesh_values rii] [dict get $tree_values rii] 1e-11]
        }
    }
    lsort -unique $result
} -result 1

# DENSE INVERSE

test mesh-dense-1 {small meshes: the factor agrees with a dense inverse of G} -body {
    set result {}
    foreach {seed size extra} {1 6 3 2 12 6 3 20 12 4 30 5} {
        set tree [random_mesh $seed $size $extra]
        set same 1
        foreach edge {rise fall} {
            foreach mine [::irteb::rctree::analyse $tree $edge] dense [dense_constants $tree $edge] {
                foreach name {td tr tp rii} {
                    set same [expr {$same && [near [dict get $mine $name] [dict get $dense $name] 1e-10]}]
                }
            }
        }
        lappend result [::irteb::rctree::mesh $tree] $same
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test mesh-dense-2 {the hand square and a mesh cut into sections agree with a dense inverse} -body {
    set result {}
    set parsed [dict create path cut.net net cut driver {node a cell sky130_fd_sc_hd__dlclkp_2 pin GCLK line 2} \
        branches [list [dict create kind segment from a to b layer met2 length 23.0 line 3] \
            [dict create kind segment from b to c layer met2 length 17.0 line 4] \
            [dict create kind segment from c to a layer met3 length 31.0 line 5] \
            [dict create kind via from c to d cut via2 count 1 line 6]] \
        lumps {} loads [list [dict create node d instance u1 cell sky130_fd_sc_hd__dfrtp_2 pin CLK line 7]] \
        outputs [list [dict create node b line 8]]]
    foreach tree [list [hand_net square] [::irteb::rctree::build $parsed $tech $pincaps]] {
        foreach mine [::irteb::rctree::analyse $tree fall] dense [dense_constants $tree fall] {
            foreach name {td tr tp rii} {
                lappend result [near [dict get $mine $name] [dict get $dense $name] 1e-10]
            }
        }
    }
    lsort -unique $result
} -result 1

test mesh-cut-1 {a segment that closes a loop is cut into sections: its resistance and capacitance are kept} -body {
    set parsed [dict create path cut.net net cut driver {node a cell sky130_fd_sc_hd__dlclkp_2 pin GCLK line 2} \
        branches [list [dict create kind segment from a to b layer met2 length 23.0 line 3] \
            [dict create kind segment from a to c layer met2 length 12.0 line 4] \
            [dict create kind segment from b to c layer met3 length 31.0 line 5]] \
        lumps {} loads {} outputs [list [dict create node c line 6]]]
    set tree [::irteb::rctree::build $parsed $tech {}]
    lassign [::irteb::tech::wire $tech met3 31.0] ohms farads
    set total 0.0
    foreach {layer length} {met2 23.0 met2 12.0 met3 31.0} {
        set total [expr {$total + [lindex [::irteb::tech::wire $tech $layer $length] 1]}]
    }
    # the loop segment: six sections on their own nodes and the seventh the link
    set chain 0.0
    foreach name [dict get $tree names] r [dict get $tree resistance] {
        if {[string match b_c_L5_* $name]} {
            set chain [expr {$chain + $r}]
        }
    }
    lassign [lindex [dict get $tree links] 0] from to link
    list [llength [dict get $tree links]] [near [expr {$chain + $link}] $ohms] [near $link [expr {$ohms / 7}]] \
        [near [::irteb::rctree::total $tree rise] $total] [lindex [dict get $tree names] $to]
} -result {1 1 1 1 c}

# ORDER

test mesh-order-1 {a node order that widens the factor gives the same figures} -body {
    set result {}
    set profiles {}
    foreach tree [list [random_mesh 5 40 15] [hand_net square]] {
        set count [llength [dict get $tree parent]]
        set natural {}
        for {set k 1} {$k < $count} {incr k} {
            lappend natural $k
        }
        # the nodes from both ends at once, which puts neighbours far apart
        set scattered {}
        for {set low 0; set high [expr {[llength $natural] - 1}]} {$low <= $high} {incr low; incr high -1} {
            lappend scattered [lindex $natural $low]
            if {$low != $high} {
                lappend scattered [lindex $natural $high]
            }
        }
        set narrow [::irteb::mesh::factor $tree]
        set wide [::irteb::mesh::factor $tree $scattered]
        lappend profiles [lmap factor [list $narrow $wide] {::tcl::mathop::+ {*}[lmap row [dict get $factor lower] {llength $row}]}]
        set same 1
        foreach a [::irteb::mesh::analyse $tree rise $narrow] b [::irteb::mesh::analyse $tree rise $wide] {
            foreach name {td tr tp rii} {
                set same [expr {$same && [near [dict get $a $name] [dict get $b $name] 1e-11]}]
            }
        }
        lappend result $same
    }
    # the random mesh's factor is at least twice as wide in the scattered order
    lassign [lindex $profiles 0] narrow_size wide_size
    lappend result [expr {$wide_size > 2 * $narrow_size}]
} -result {1 1 1}

test mesh-order-2 {an order that is not a permutation of the nodes is refused} -body {
    ::irteb::mesh::factor [hand_net square] {1 2 2}
} -returnCodes error -result {the node order is not a permutation of the nodes 1 to 3}

# FACT 1

test mesh-fact-1 {Fact 1 on every generated mesh: 0 <= R_ki <= R_ii and R_ki <= R_kk} -body {
    set result {}
    foreach file [generated_files mesh] {
        set tree [::irteb::rctree::read $file $tech $pincaps]
        set count [llength [dict get $tree parent]]
        set factor [::irteb::mesh::factor $tree]
        set diagonal [dict get $factor diagonal]
        set holds 1
        for {set i 1} {$i < $count} {incr i} {
            set column [::irteb::mesh::column $factor $count $i]
            set rii [lindex $column $i]
            set holds [expr {$holds && [near [lindex $diagonal $i] $rii 1e-10]}]
            foreach rki $column rkk $diagonal {
                if {$rki < 0 || $rki > $rii * (1 + 1e-12) || $rki > $rkk * (1 + 1e-12)} {
                    set holds 0
                }
            }
        }
        lappend result [::irteb::rctree::mesh $tree] $holds
    }
    lsort -unique $result
} -result 1

# ERRORS

test mesh-error-1 {a floating island makes G singular: the file and line of its node} -body {
    # an island c-d-e with a loop, cut off from the driver after the tree was built
    set parsed [dict create path island.net net island driver {node a cell sky130_fd_sc_hd__dlclkp_2 pin GCLK line 2} \
        branches [list [dict create kind resistor from a to b ohms 100.0 line 3] [dict create kind resistor from b to c ohms 100.0 line 4] \
            [dict create kind resistor from c to d ohms 100.0 line 5] [dict create kind resistor from d to e ohms 100.0 line 6] \
            [dict create kind resistor from e to c ohms 100.0 line 7]] \
        lumps {} loads {} outputs [list [dict create node d line 8]]]
    set tree [::irteb::rctree::build $parsed {} {}]
    # the resistor b-c opened to an infinite resistance leaves c, d and e floating
    dict set tree resistance [lreplace [dict get $tree resistance] 2 2 Inf]
    ::irteb::mesh::factor $tree
} -returnCodes error -match glob -result {island.net:*: the conductance matrix is singular at node *: it has no resistor path to the driver node}

test mesh-error-2 {a net file whose loop does not reach the driver fails with the file and line} -body {
    set folder [makeDirectory mesh_error]
    set path [file join $folder island.net]
    set handle [open $path w]
    puts $handle "net island\ndriver a sky130_fd_sc_hd__dlclkp_2 GCLK\nresistor a b 100\nresistor c d 100\nresistor d e 100\nresistor e c 100\noutput b"
    close $handle
    ::irteb::rctree::read $path {} {}
} -returnCodes error -match glob -result {*island.net:4: node c does not reach the driver node a}

test mesh-error-3 {a loop branch of zero resistance is refused with its line} -body {
    set folder [makeDirectory mesh_error]
    set path [file join $folder zero.net]
    set handle [open $path w]
    puts $handle "net zero\ndriver a sky130_fd_sc_hd__dlclkp_2 GCLK\nresistor a b 100\nresistor b c 100\nresistor c a 0\noutput b"
    close $handle
    ::irteb::rctree::read $path {} {}
} -returnCodes error -match glob -result {*zero.net:5: resistance 0.0 is not positive}

# SECOND SIMULATION
# T_D at d of the hand square against the area above its linear ngspice step response,
# on the test's own deck: the 1 fs edge is centred at 1.0005 ps, and 600 ps is 24 T_P.

set square_deck {* hand square, area above the step response at d
va a 0 pwl(0 0 1p 0 1.001p 1)
r1 a b 1k
r2 b d 1k
r3 a c 1k
r4 c d 1k
c1 b 0 10f
c2 c 0 10f
c3 d 0 10f
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
tran 0.01p 601.0005p 0 0.01p
meas tran square_d_integral integ v(d) from=1.0005p to=601.0005p
meas tran square_b_integral integ v(b) from=1.0005p to=601.0005p
.endc
.end
}

test mesh-second-1 {ngspice: T_D of the hand square at d and b is the area above the step response within 0.1%} -body {
    set scratch [makeDirectory mesh_second]
    set folders [::irteb::spice::run [file join $scratch runs] [list [dict create name square deck $square_deck outputs {}]]]
    set measured [::irteb::spice::measures [file join [dict get $folders square] run.log]]
    set values [by_name [::irteb::rctree::analyse [hand_net square] rise]]
    set result {}
    foreach name {d b} {
        set area [expr {600e-12 - [dict get $measured square_${name}_integral]}]
        lappend result $name [expr {abs($area - [dict get $values $name td]) <= 1e-3 * [dict get $values $name td]}]
    }
    # d and b differ by a third, so a swapped pin would fail
    lappend result [expr {[dict get $values d td] > 1.3 * [dict get $values b td]}]
} -result {d 1 b 1 1}

cleanupTests
