namespace eval ::irteb::cases {
    variable layers {li1 met1 met2 met3 met4}
    variable cuts {mcon via via2 via3}          ;# cut above each layer of layers
    variable drivers {sky130_fd_sc_hd__dlclkp_2 sky130_fd_sc_hd__sdlclkp_4}
    variable load_pins {
        sky130_fd_sc_hd__dfrtp_2 CLK ff
        sky130_fd_sc_hd__sdfxtp_1 CLK ff
        sky130_fd_sc_hd__edfxtp_1 CLK ff
        sky130_fd_sc_hd__dlxtp_1 GATE lat
    }                                           ;# cell pin instance-prefix
    variable max_loads 12
    variable limits {
        short {nodes 200 wire 90000}
        long {nodes 500 wire 215000}
        mesh {nodes 400 wire 150000}
    }                                           ;# nodes after cutting, wire in hundredths of um
    variable section 500                        ;# hundredths of um
    variable shapes {line fanout deep stubs chain}
    variable long_period 8                      ;# index modulo and remainder of the long nets
    variable long_phase 6
    variable sets {seen 1 16 unseen 2 16}       ;# prefix seed count
    variable mesh_sets {seen 11 3 unseen 12 3}  ;# prefix seed count
    variable mesh_shapes {ring grid quarter}
    variable mesh_max_loads 16
    variable command {tclsh irteb.tcl cases}
    variable state 0
}

# RANDOM NUMBERS
# A 64-bit linear congruential generator with Knuth's MMIX constants, in Tcl integer
# arithmetic, so every machine and Tcl build draws the same numbers. Only the top 32
# bits are used, because the low bits of a power-of-two modulus have short periods.

proc ::irteb::cases::seed {value} {
    variable state
    set state [expr {$value & 0xFFFFFFFFFFFFFFFF}]
}

proc ::irteb::cases::draw {} {
    variable state
    set state [expr {($state * 6364136223846793005 + 1442695040888963407) & 0xFFFFFFFFFFFFFFFF}]
    return [expr {$state >> 32}]
}

proc ::irteb::cases::pick {low high} {
    return [expr {$low + (([draw] * ($high - $low + 1)) >> 32)}]
}

proc ::irteb::cases::chance {percent} {
    return [expr {[pick 0 99] < $percent}]
}

proc ::irteb::cases::choose {items} {
    return [lindex $items [pick 0 [expr {[llength $items] - 1}]]]
}

# Long wires scale with the tree's reach; stubs do not.
proc ::irteb::cases::span {low high} {
    variable reach
    return [expr {max(20, [pick $low $high] * $reach / 100)}]
}

# TREE UNDER CONSTRUCTION

proc ::irteb::cases::start {} {
    variable node_layer [dict create drv 0]
    variable wires {}
    variable pins {}
    variable node_count 0
    variable load_count 0
    variable wire_length 0
    variable inner_nodes 0
    variable loops 0
}

proc ::irteb::cases::new_node {layer} {
    variable node_layer
    variable node_count
    set name n[incr node_count]
    dict set node_layer $name $layer
    return $name
}

proc ::irteb::cases::segment {from length} {
    variable node_layer
    variable layers
    variable wires
    variable wire_length
    variable inner_nodes
    variable section
    set layer [dict get $node_layer $from]
    set to [new_node $layer]
    lappend wires [format "segment %s %s %s %d.%02d" $from $to [lindex $layers $layer] \
        [expr {$length / 100}] [expr {$length % 100}]]
    incr wire_length $length
    incr inner_nodes [expr {($length + $section - 1) / $section - 1}]
    return $to
}

# One via line per cut, through a new node on every layer passed.
proc ::irteb::cases::climb {from layer} {
    variable node_layer
    variable cuts
    variable wires
    set node $from
    set level [dict get $node_layer $from]
    while {$level < $layer} {
        set next [new_node [expr {$level + 1}]]
        lappend wires "via $node $next [lindex $cuts $level]"
        set node $next
        incr level
    }
    while {$level > $layer} {
        incr level -1
        set next [new_node $level]
        lappend wires "via $node $next [lindex $cuts $level]"
        set node $next
    }
    return $node
}

proc ::irteb::cases::wire {from layer length} {
    return [segment [climb $from $layer] $length]
}

# Legs alternate between the two layers of a pair, starting on either.
proc ::irteb::cases::run {from pair legs low high} {
    set node $from
    set first [pick 0 1]
    for {set leg 0} {$leg < $legs} {incr leg} {
        set node [wire $node [lindex $pair [expr {($leg + $first) % 2}]] [span $low $high]]
    }
    return $node
}

proc ::irteb::cases::load_at {node} {
    variable pins
    variable load_count
    variable load_pins
    set first [expr {3 * [pick 0 [expr {[llength $load_pins] / 3 - 1}]]}]
    lassign [lrange $load_pins $first [expr {$first + 2}]] cell pin prefix
    incr load_count
    lappend pins "load $node $prefix$load_count $cell $pin"
}

# Down to li1 and, mostly, a short li1 stub into the pin. A node already on li1
# always gets the stub, so that the pin never lands on a branching node by accident.
proc ::irteb::cases::pin {from} {
    set node [climb $from 0]
    if {$node eq $from || [chance 70]} {
        set node [segment $node [pick 20 150]]
    }
    load_at $node
    return 1
}

# SHAPES
# Each shape grows from a node, places between one and BUDGET loads and returns how many.

proc ::irteb::cases::shape_line {from budget} {
    set pair [choose {{1 2} {2 3} {3 4}}]
    set total [span 25000 88000]
    set weights {}
    for {set leg [pick 2 6]} {$leg > 0} {incr leg -1} {
        lappend weights [pick 1 4]
    }
    set sum [tcl::mathop::+ {*}$weights]
    set first [pick 0 1]
    set node $from
    foreach weight $weights {
        set node [wire $node [lindex $pair $first] [expr {max(20, $total * $weight / $sum)}]]
        set first [expr {1 - $first}]
    }
    return [pin $node]
}

proc ::irteb::cases::shape_fanout {from budget} {
    set count [pick [expr {min(2, $budget)}] [expr {min(8, $budget)}]]
    set hub [climb [run $from [choose {{2 3} {3 4}}] [pick 1 3] 3000 20000] 2]
    for {set branch 0} {$branch < $count} {incr branch} {
        pin [run $hub {1 2} [pick 1 2] 300 4000]
    }
    return $count
}

proc ::irteb::cases::shape_deep {from budget} {
    return [split_tree $from [pick [expr {min(4, $budget)}] $budget] 0]
}

# Upper layers and longer wires near the root; a split is unequal more often than not.
proc ::irteb::cases::split_tree {from count level} {
    set depth [expr {min($level, 4)}]
    set layer [lindex {4 3 2 1 1} $depth]
    set longest [lindex {20000 9000 4000 1500 800} $depth]
    set node [wire $from $layer [span [expr {$longest / 3}] $longest]]
    if {$count == 1} {
        return [pin $node]
    }
    if {$count >= 6 && [chance 30]} {
        set first [pick 1 [expr {$count - 2}]]
        set second [pick 1 [expr {$count - $first - 1}]]
        set parts [list $first $second [expr {$count - $first - $second}]]
    } else {
        set first [pick 1 [expr {$count - 1}]]
        set parts [list $first [expr {$count - $first}]]
    }
    foreach part $parts {
        split_tree $node $part [expr {$level + 1}]
    }
    return $count
}

# Taps along the trunk, each a short met1 stub to one pin; the trunk end is the last tap.
proc ::irteb::cases::shape_stubs {from budget} {
    set count [pick [expr {min(3, $budget)}] [expr {min(10, $budget)}]]
    set pair [choose {{2 3} {3 4}}]
    set side 0
    set node [climb $from [lindex $pair $side]]
    set trunk [span 20000 85000]
    for {set tap 0} {$tap < $count} {incr tap} {
        if {$tap > 0 && [chance 35]} {
            set side [expr {1 - $side}]
            set node [climb $node [lindex $pair $side]]
        }
        set piece [expr {$trunk / $count}]
        set node [segment $node [expr {max(20, [pick [expr {$piece / 2}] [expr {$piece * 3 / 2}]])}]]
        pin [segment [climb $node 1] [pick 50 800]]
    }
    return $count
}

# The route passes through every pin but the last on li1, so those loads sit on inner nodes.
proc ::irteb::cases::shape_chain {from budget} {
    set count [pick [expr {min(2, $budget)}] [expr {min(6, $budget)}]]
    set node $from
    for {set stop 1} {$stop <= $count} {incr stop} {
        set node [segment [climb [run $node {1 2} [pick 1 2] 500 6000] 0] [pick 20 120]]
        load_at $node
        if {$stop < $count} {
            set node [segment $node [pick 20 120]]
        }
    }
    return $count
}

# A single-layer trunk on met2 or met3 with unevenly spaced taps, the last at its far end.
# Each tap drops to a met1 stub of at most 10 um, and the pin sits on the stub's end or
# on li1 below it. The trunk ranges differ by layer, because met3 has about a sixth of
# met2's resistance per um, and each keeps the far pin's T_D at tt above 10 ps from the
# trunk's own wire alone.
proc ::irteb::cases::shape_long {from budget} {
    set count [pick [expr {min(2, $budget)}] [expr {min(12, $budget)}]]
    set layer [choose {2 3}]
    set trunk [expr {$layer == 2 ? [pick 60000 140000] : [pick 140000 200000]}]
    set weights {}
    for {set tap 0} {$tap < $count} {incr tap} {
        lappend weights [pick 1 4]
    }
    set sum [tcl::mathop::+ {*}$weights]
    set node [climb $from $layer]
    set laid 0
    set share 0
    foreach weight $weights {
        incr share $weight
        set piece [expr {$trunk * $share / $sum - $laid}]
        incr laid $piece
        set node [segment $node $piece]
        set stub [segment [climb $node 1] [pick 50 1000]]
        if {[chance 50]} {
            load_at $stub
        } else {
            pin $stub
        }
    }
    return $count
}

# LOOPS
# A segment or via between two nodes already placed closes a loop.

proc ::irteb::cases::close_segment {from to length} {
    variable node_layer
    variable layers
    variable wires
    variable wire_length
    variable inner_nodes
    variable section
    variable loops
    set layer [dict get $node_layer $from]
    if {[dict get $node_layer $to] != $layer} {
        error "segment $from-$to would join [lindex $layers $layer] to [lindex $layers [dict get $node_layer $to]]"
    }
    lappend wires [format "segment %s %s %s %d.%02d" $from $to [lindex $layers $layer] \
        [expr {$length / 100}] [expr {$length % 100}]]
    incr wire_length $length
    incr inner_nodes [expr {($length + $section - 1) / $section - 1}]
    incr loops
}

proc ::irteb::cases::close_via {from to} {
    variable node_layer
    variable cuts
    variable wires
    variable loops
    set low [expr {min([dict get $node_layer $from], [dict get $node_layer $to])}]
    if {abs([dict get $node_layer $from] - [dict get $node_layer $to]) != 1} {
        error "via $from-$to would not cross exactly one cut"
    }
    lappend wires "via $from $to [lindex $cuts $low]"
    incr loops
}

# Marks a free spot from LOW to HIGH um on a line of stops (a dict from the position in
# hundredths of um to its kind) with KIND, and returns the position.
proc ::irteb::cases::place {stops_name low high kind} {
    upvar 1 $stops_name stops
    while 1 {
        set spot [expr {100 * [pick $low $high]}]
        if {![dict exists $stops $spot]} {
            dict set stops $spot $kind
            return $spot
        }
    }
}

# A met1 stub of 0.5 to 10 um from a ring or strap node to one pin
proc ::irteb::cases::tap {node} {
    pin [segment [climb $node 1] [pick 50 1000]]
}

# Lays a straight strap both ways from NODE at position AT through its STOPS (see place).
# Returns the strap's node at each crossing, keyed by the crossing's name.
proc ::irteb::cases::lay_strap {node at stops} {
    set crossings [dict create]
    set spots [lsort -integer [dict keys $stops]]
    set ahead [lmap spot $spots {expr {$spot > $at ? $spot : [continue]}}]
    set behind [lreverse [lmap spot $spots {expr {$spot < $at ? $spot : [continue]}}]]
    foreach way [list $ahead $behind] {
        set here $node
        set laid $at
        foreach spot $way {
            set here [segment $here [expr {abs($spot - $laid)}]]
            set laid $spot
            set kind [dict get $stops $spot]
            switch -- [lindex $kind 0] {
                cross {dict set crossings [lindex $kind 1] $here}
                tap {tap $here}
            }
        }
    }
    return $crossings
}

# MESHES
# Each mesh grows from a node and places between six and BUDGET loads. The loop count
# goes into the file's shape line.

# A rectangle with met3 across and met2 up the sides, fed from met4 at one point of its
# bottom side. One to three met2 bridges join the bottom and top sides, so the ring
# holds two to four loops. A bridge keeps a fifth of the width clear of either corner and
# a tenth of it clear of the other bridges.
proc ::irteb::cases::mesh_ring {from budget} {
    set width [expr {100 * [pick 60 160]}]
    set height [expr {100 * [pick 40 120]}]
    set perimeter [expr {2 * ($width + $height)}]
    set top [expr {2 * $width + $height}]
    set stops [dict create 0 corner $width corner [expr {$width + $height}] corner $top corner]

    # feed, bridges and taps
    set feed [place stops 1 [expr {$width / 100 - 1}] feed]
    set bridges [pick 1 3]
    set placed {}
    while {[llength $placed] < $bridges} {
        set spot [expr {100 * [pick [expr {$width / 500}] [expr {4 * $width / 500}]]}]
        set near [lmap other $placed {expr {abs($other - $spot) < $width / 10 ? 1 : [continue]}}]
        if {![llength $near] && ![dict exists $stops $spot] && ![dict exists $stops [expr {$top - $spot}]]} {
            dict set stops $spot [list bridge [llength $placed] bottom]
            dict set stops [expr {$top - $spot}] [list bridge [llength $placed] top]
            lappend placed $spot
        }
    }
    set count [pick [expr {min(6, $budget)}] $budget]
    for {set load 0} {$load < $count} {incr load} {
        place stops 1 [expr {$perimeter / 100 - 1}] tap
    }

    # round the ring from the feed and back to it
    set node [climb [wire $from 4 [pick 2000 12000]] 3]
    set start $node
    set layer 3
    set spots [lsort -integer [dict keys $stops]]
    set at [lsearch -exact $spots $feed]
    set laid $feed
    set ends [dict create]
    foreach spot [concat [lrange $spots [expr {$at + 1}] end] [lrange $spots 0 [expr {$at - 1}]]] {
        set node [segment $node [expr {($spot - $laid + $perimeter) % $perimeter}]]
        set laid $spot
        set kind [dict get $stops $spot]
        switch -- [lindex $kind 0] {
            corner {
                set layer [expr {5 - $layer}]       ;# met3 and met2 take turns
                set node [climb $node $layer]
            }
            tap {tap $node}
            bridge {dict set ends [lrange $kind 1 2] $node}
        }
    }
    close_segment $node $start [expr {($feed - $laid + $perimeter) % $perimeter}]

    # bridges
    for {set bridge 0} {$bridge < $bridges} {incr bridge} {
        set up [segment [climb [dict get $ends [list $bridge bottom]] 2] $height]
        close_via $up [dict get $ends [list $bridge top]]
    }
    return $count
}

# Three or four met2 straps up and two or three met3 straps across, with a via2 at every
# crossing, so the grid holds two to six loops. Each strap runs 2 to 15 um past its outer
# crossings. Met4 feeds one met3 strap, and the taps are placed on any strap.
proc ::irteb::cases::mesh_grid {from budget} {
    set columns [pick 3 4]
    set rows [pick 2 3]
    set xs {0}
    for {set column 1} {$column < $columns} {incr column} {
        lappend xs [expr {[lindex $xs end] + 100 * [pick 20 50]}]
    }
    set ys {0}
    for {set row 1} {$row < $rows} {incr row} {
        lappend ys [expr {[lindex $ys end] + 100 * [pick 20 50]}]
    }

    # stops of every strap, the met3 rows first
    set straps {}
    foreach {count crossings} [list $rows $xs $columns $ys] {
        for {set strap 0} {$strap < $count} {incr strap} {
            set stops [dict create]
            set index 0
            foreach spot $crossings {
                dict set stops $spot [list cross $index]
                incr index
            }
            set low [expr {-[pick 2 15]}]
            set high [expr {[lindex $crossings end] / 100 + [pick 2 15]}]
            dict set stops [expr {100 * $low}] end
            dict set stops [expr {100 * $high}] end
            lappend straps [list $stops [expr {$low + 1}] [expr {$high - 1}]]
        }
    }
    set feed_row [pick 0 [expr {$rows - 1}]]
    lassign [lindex $straps $feed_row] stops low high
    set feed [place stops $low $high feed]
    lset straps $feed_row 0 $stops
    set count [pick [expr {min(6, $budget)}] $budget]
    for {set load 0} {$load < $count} {incr load} {
        set strap [pick 0 [expr {$rows + $columns - 1}]]
        lassign [lindex $straps $strap] stops low high
        place stops $low $high tap
        lset straps $strap 0 $stops
    }

    # the fed row, every column from it, then the other rows
    set node [climb [wire $from 4 [pick 2000 12000]] 3]
    set across [lay_strap $node $feed [lindex $straps $feed_row 0]]
    set up [dict create]
    for {set column 0} {$column < $columns} {incr column} {
        set node [climb [dict get $across $column] 2]
        dict set up $column [lay_strap $node [lindex $ys $feed_row] [lindex $straps [expr {$rows + $column}] 0]]
    }
    for {set row 0} {$row < $rows} {incr row} {
        if {$row == $feed_row} {
            continue
        }
        set node [climb [dict get $up 0 $row] 3]
        dict for {column crossing} [lay_strap $node 0 [lindex $straps $row 0]] {
            close_via $crossing [dict get $up $column $row]
        }
    }
    return $count
}

# Binary branching in the manner of deep branching, met4 at the root down to met1. One
# strap on the layer of the first or second level joins a node of one half of the tree to
# a node of the other, which closes exactly one loop.
proc ::irteb::cases::mesh_quarter {from budget} {
    variable branch_ends {}
    set count [pick [expr {min(6, $budget)}] $budget]
    quarter_branch $from $count 0 {}
    set ends [dict create]
    foreach end $branch_ends {
        lassign $end level half node
        if {$level in {1 2}} {
            dict lappend ends [list $level $half] $node
        }
    }
    set levels {1}
    if {[dict exists $ends {2 0}] && [dict exists $ends {2 1}]} {
        lappend levels 2
    }
    set level [choose $levels]
    set longest [lindex {20000 9000 4000} $level]
    close_segment [choose [dict get $ends [list $level 0]]] [choose [dict get $ends [list $level 1]]] \
        [pick [expr {$longest / 2}] [expr {2 * $longest}]]
    return $count
}

proc ::irteb::cases::quarter_branch {from count level half} {
    variable branch_ends
    set depth [expr {min($level, 4)}]
    set longest [lindex {20000 9000 4000 1500 800} $depth]
    set node [wire $from [lindex {4 3 2 1 1} $depth] [pick [expr {$longest / 3}] $longest]]
    lappend branch_ends [list $level $half $node]
    if {$count == 1} {
        return [pin $node]
    }
    set first [pick 1 [expr {$count - 1}]]
    foreach part [list $first [expr {$count - $first}]] side {0 1} {
        quarter_branch $node $part [expr {$level + 1}] [expr {$level == 0 ? $side : $half}]
    }
    return $count
}

# NETS

proc ::irteb::cases::describe {shape} {
    return [dict get {
        line {single load at the end of a long line}
        fanout {fan-out from a trunk}
        deep {deep branching}
        stubs {short stubs off a long trunk}
        chain {loads at inner nodes of a chain}
        long {taps off a trunk of 0.6 to 2 mm}
    } $shape]
}

proc ::irteb::cases::fits {class nodes wire} {
    variable limits
    expr {$nodes <= [dict get $limits $class nodes] && $wire <= [dict get $limits $class wire]}
}

# Shapes and separability follow the net's index, so that every mix holds each shape
# and about a third of the nets are separable at the root. The long trunk takes the turn
# of every eighth net from the seventh on, and those nets are never separable. A draw
# that breaks the node or wire limits is thrown away and drawn again from where the
# generator stands.
proc ::irteb::cases::build_net {path index} {
    variable shapes
    variable long_period
    variable long_phase
    variable max_loads
    variable limits
    variable reach
    variable node_count
    variable inner_nodes
    variable wire_length
    set class short
    set shape [lindex $shapes [expr {$index % [llength $shapes]}]]
    if {$index % $long_period == $long_phase} {
        set class long
        set shape long
    }
    set roots [expr {$class eq "short" && $index % 3 == 1 ? [pick 2 3] : 1}]
    for {set attempt 1} {$attempt <= 1000} {incr attempt} {
        start
        set reach [expr {[pick {*}[lindex {{10 40} {35 65} {60 90} {85 100}} [expr {$index % 4}]]] / $roots}]
        set placed 0
        set kinds {}
        for {set root 0} {$root < $roots} {incr root} {
            set kind [expr {$root == 0 ? $shape : [choose $shapes]}]
            lappend kinds $kind
            set budget [expr {$max_loads - $placed - ($roots - $root - 1)}]
            incr placed [shape_$kind [segment drv [pick 30 120]] $budget]
        }
        if {[fits $class [expr {$node_count + 1 + $inner_nodes}] $wire_length]} {
            return $kinds
        }
    }
    error "$path: no net within [dict get $limits $class nodes] nodes and\
        [expr {[dict get $limits $class wire] / 100}] um in 1000 draws" {} {IRTEB CASES}
}

# Checks the arguments of generate and generate_meshes and returns the command for the header.
proc ::irteb::cases::arguments {seed count folder prefix options command} {
    if {![string is entier -strict $seed] || $seed < 0 || $seed > 0xFFFFFFFFFFFFFFFF} {
        error "$folder: seed '$seed' is not an integer from 0 to 2^64-1" {} {IRTEB CASES}
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "$folder: count '$count' is not a positive integer" {} {IRTEB CASES}
    }
    if {![regexp {^[A-Za-z0-9_]+$} $prefix]} {
        error "$folder: prefix '$prefix' is not a word of letters, digits and _" {} {IRTEB CASES}
    }
    if {[llength $options] % 2} {
        error "$folder: option '[lindex $options end]' has no value" {} {IRTEB CASES}
    }
    foreach {option value} $options {
        switch -- $option {
            -command {
                if {[string match *\n* $value] || [string trim $value] eq ""} {
                    error "$folder: -command must be one line of text" {} {IRTEB CASES}
                }
                set command $value
            }
            default {
                error "$folder: unknown option '$option'" {} {IRTEB CASES}
            }
        }
    }
    return $command
}

proc ::irteb::cases::write_net {path text} {
    set handle [open $path w]
    fconfigure $handle -translation lf -encoding ascii
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc ::irteb::cases::generate {seed count folder prefix args} {
    variable drivers
    variable wires
    variable pins
    set command [arguments $seed $count $folder $prefix $args \
        "::irteb::cases::generate $seed $count $folder $prefix"]

    # nets
    file mkdir $folder
    seed $seed
    set written {}
    for {set index 0} {$index < $count} {incr index} {
        set name [format %s_%02d $prefix [expr {$index + 1}]]
        set path [file join $folder $name.net]
        set driver [choose $drivers]
        set kinds [build_net $path $index]
        set shape [describe [lindex $kinds 0]]
        if {[llength $kinds] > 1} {
            set shape "separable at the root into [join [lmap kind $kinds {describe $kind}] {, }]"
        }
        set text "# written by lib/cases.tcl from seed $seed (net [expr {$index + 1}] of $count),\
            regenerate with $command\n# $shape\nnet $name\ndriver drv $driver GCLK\n"
        append text [join $wires \n] \n [join $pins \n] \n
        lappend written [write_net $path $text]
    }
    return $written
}

# MESH NETS

proc ::irteb::cases::describe_mesh {shape} {
    return [dict get {
        ring {ring fed at one point with stubs to the pins}
        grid {grid of met2 and met3 straps with met1 taps to the pins}
        quarter {H-tree quarter with one shorting strap}
    } $shape]
}

# Shapes take turns by index. A draw that breaks the mesh limits is thrown away and drawn
# again from where the generator stands.
proc ::irteb::cases::build_mesh {path index} {
    variable mesh_shapes
    variable mesh_max_loads
    variable limits
    variable node_count
    variable inner_nodes
    variable wire_length
    set shape [lindex $mesh_shapes [expr {$index % [llength $mesh_shapes]}]]
    for {set attempt 1} {$attempt <= 1000} {incr attempt} {
        start
        mesh_$shape [segment drv [pick 30 120]] $mesh_max_loads
        if {[fits mesh [expr {$node_count + 1 + $inner_nodes}] $wire_length]} {
            return $shape
        }
    }
    error "$path: no mesh within [dict get $limits mesh nodes] nodes and\
        [expr {[dict get $limits mesh wire] / 100}] um in 1000 draws" {} {IRTEB CASES}
}

# Writes PREFIX_mesh_01.net and on, which never clash with the trees of generate. Every
# other mesh takes the clock gate that the one before it did not, so that a set of two
# or more holds both.
proc ::irteb::cases::generate_meshes {seed count folder prefix args} {
    variable drivers
    variable wires
    variable pins
    variable loops
    set command [arguments $seed $count $folder $prefix $args \
        "::irteb::cases::generate_meshes $seed $count $folder $prefix"]

    file mkdir $folder
    seed $seed
    set written {}
    set driver ""
    for {set index 0} {$index < $count} {incr index} {
        set name [format %s_mesh_%02d $prefix [expr {$index + 1}]]
        set path [file join $folder $name.net]
        if {$index % 2} {
            set driver [lindex [lsearch -all -inline -not -exact $drivers $driver] 0]
        } else {
            set driver [choose $drivers]
        }
        set shape [build_mesh $path $index]
        set text "# written by lib/cases.tcl from seed $seed (mesh [expr {$index + 1}] of $count),\
            regenerate with $command\n# mesh, [describe_mesh $shape], $loops\
            [expr {$loops == 1 ? "loop" : "loops"}]\nnet $name\ndriver drv $driver GCLK\n"
        append text [join $wires \n] \n [join $pins \n] \n
        lappend written [write_net $path $text]
    }
    return $written
}

# Rewrites the seen and unseen sets under ROOT (the project folder or a copy of its
# layout). Old nets of a set, trees and meshes alike, are removed first, so a shorter set
# leaves no strays.
proc ::irteb::cases::regenerate {root} {
    variable sets
    variable mesh_sets
    variable command
    if {![file isdirectory $root]} {
        error "$root: no such folder" {} {IRTEB CASES}
    }
    set written {}
    foreach {prefix seed count} [concat $sets $mesh_sets] {
        set folder [file join $root tests cases $prefix]
        set old [glob -nocomplain -directory $folder ${prefix}_*.net]
        if {[llength $old]} {
            file delete {*}$old
        }
    }
    foreach {prefix seed count} $sets {
        lappend written {*}[generate $seed $count [file join $root tests cases $prefix] $prefix \
            -command $command]
    }
    foreach {prefix seed count} $mesh_sets {
        lappend written {*}[generate_meshes $seed $count [file join $root tests cases $prefix] $prefix \
            -command $command]
    }
    return $written
}
