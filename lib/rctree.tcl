namespace eval ::irteb::rctree {
    variable section_um 5.0     ;# longest pi section of a cut segment
}

# NET FILES

proc ::irteb::rctree::fail {path line message} {
    if {$line eq ""} {
        return -code error -errorcode {IRTEB NETFILE} "$path: $message"
    }
    return -code error -errorcode {IRTEB NETFILE} "$path:$line: $message"
}

proc ::irteb::rctree::number {path line word what} {
    if {![string is double -strict $word] || [string match -nocase *n* $word]} {
        fail $path $line "$what '$word' is not a number"
    }
    return [expr {double($word)}]
}

proc ::irteb::rctree::node_name {path line word} {
    if {![regexp {^[A-Za-z0-9_]+$} $word]} {
        fail $path $line "'$word' is not a node name"
    }
    return $word
}

# Parse a net file into its statements, each with its line number. Values are not
# resolved against the technology here, so a file can be read without a kit.
proc ::irteb::rctree::parse {path} {
    if {![file isfile $path]} {
        fail $path "" "no such net file"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set parsed [dict create path $path net "" driver {} branches {} lumps {} loads {} outputs {}]
    set line 0
    foreach raw [split $text \n] {
        incr line
        set words [regexp -all -inline {\S+} [lindex [split $raw #] 0]]
        if {[llength $words]} {
            set parsed [statement $parsed $line $words]
        }
    }
    check_size $parsed
    check_complete $parsed
    return $parsed
}

# One statement of a net file added to the parsed dict
proc ::irteb::rctree::statement {parsed line words} {
    set path [dict get $parsed path]
    set words [lassign $words keyword]
    set count [llength $words]
    switch -- $keyword {
        net {
            if {$count != 1 || [dict get $parsed net] ne ""} {
                fail $path $line "expected one 'net NAME' line"
            }
            dict set parsed net [node_name $path $line [lindex $words 0]]
        }
        driver {
            if {$count != 3 || [llength [dict get $parsed driver]]} {
                fail $path $line "expected one 'driver NODE CELL PIN' line"
            }
            lassign $words node cell pin
            dict set parsed driver [dict create node [node_name $path $line $node] cell $cell pin $pin line $line]
        }
        segment {
            dict lappend parsed branches [segment_statement $path $line $words]
        }
        via {
            dict lappend parsed branches [via_statement $path $line $words]
        }
        resistor {
            if {$count != 3} {
                fail $path $line "expected 'resistor FROM TO OHMS'"
            }
            lassign $words from to ohms
            set ohms [number $path $line $ohms resistance]
            if {$ohms <= 0} {
                fail $path $line "resistance $ohms is not positive"
            }
            dict lappend parsed branches [dict create kind resistor from [node_name $path $line $from] \
                to [node_name $path $line $to] ohms $ohms line $line]
        }
        capacitor {
            if {$count != 2} {
                fail $path $line "expected 'capacitor NODE FARADS'"
            }
            lassign $words node farads
            set farads [number $path $line $farads capacitance]
            if {$farads < 0} {
                fail $path $line "capacitance $farads is negative"
            }
            dict lappend parsed lumps [dict create node [node_name $path $line $node] farads $farads line $line]
        }
        load {
            dict lappend parsed loads [load_statement $path $line $words [dict get $parsed loads]]
        }
        output {
            if {$count != 1} {
                fail $path $line "expected 'output NODE'"
            }
            dict lappend parsed outputs [dict create node [node_name $path $line [lindex $words 0]] line $line]
        }
        default {
            fail $path $line "unknown statement '$keyword'"
        }
    }
    return $parsed
}

proc ::irteb::rctree::segment_statement {path line words} {
    if {[llength $words] < 4 || [llength $words] > 5} {
        fail $path $line "expected 'segment FROM TO LAYER LENGTH_UM ?WIDTH_UM?'"
    }
    lassign $words from to layer length width
    set length [number $path $line $length length]
    if {$length <= 0} {
        fail $path $line "segment length $length is not positive"
    }
    set item [dict create kind segment from [node_name $path $line $from] to [node_name $path $line $to] \
        layer $layer length $length line $line]
    if {$width ne ""} {
        set width [number $path $line $width width]
        if {$width <= 0} {
            fail $path $line "segment width $width is not positive"
        }
        dict set item width $width
    }
    return $item
}

proc ::irteb::rctree::via_statement {path line words} {
    if {[llength $words] < 3 || [llength $words] > 4} {
        fail $path $line "expected 'via FROM TO CUT ?COUNT?'"
    }
    lassign $words from to cut cuts
    if {$cuts eq ""} {
        set cuts 1
    }
    if {![string is integer -strict $cuts] || $cuts < 1} {
        fail $path $line "via count '$cuts' is not a positive integer"
    }
    dict create kind via from [node_name $path $line $from] to [node_name $path $line $to] \
        cut $cut count $cuts line $line
}

# A load instance may appear once in a net, because the top for OpenSTA names each
# instance after it. The second use is refused here, before any deck runs.
proc ::irteb::rctree::load_statement {path line words loads} {
    if {[llength $words] != 4} {
        fail $path $line "expected 'load NODE INSTANCE CELL PIN'"
    }
    lassign $words node instance cell pin
    foreach load $loads {
        if {[dict get $load instance] eq $instance} {
            fail $path $line "load instance $instance is already used on line [dict get $load line]"
        }
    }
    dict create node [node_name $path $line $node] instance $instance cell $cell pin $pin line $line
}

# Count the cut tree's nodes before anything is cut, because a mistyped length would
# otherwise build millions of sections. A linear deck holds a rising and a falling copy
# of every tree, so a tree may fill half of it.
proc ::irteb::rctree::check_size {parsed} {
    set limit [expr {$::irteb::enclosure::batch_nodes / 2}]
    set nodes 1
    foreach branch [dict get $parsed branches] {
        set nodes [expr {$nodes + [sections $branch]}]
        if {$nodes > $limit} {
            fail [dict get $parsed path] [dict get $branch line] \
                "cut into sections, the tree reaches $nodes nodes here, more than the $limit that half a linear deck holds"
        }
    }
}

proc ::irteb::rctree::check_complete {parsed} {
    set path [dict get $parsed path]
    if {[dict get $parsed net] eq ""} {
        fail $path "" "no 'net' line"
    }
    if {![llength [dict get $parsed driver]]} {
        fail $path "" "no 'driver' line"
    }
    if {![llength [dict get $parsed branches]]} {
        fail $path "" "no segment, via or resistor"
    }
    if {![llength [dict get $parsed loads]] && ![llength [dict get $parsed outputs]]} {
        fail $path "" "no load or output"
    }
}

# TREE

# Build the discretized tree. TECH is the dict of ::irteb::tech::load (only needed for
# segment and via lines), PINCAPS the dict of ::irteb::loads::read. Node 0 is the driver
# pin. Each node has a parent, a branch resistance and a wire capacitance; pin
# capacitances are kept per edge and added by caps.
proc ::irteb::rctree::build {parsed tech pincaps} {
    set path [dict get $parsed path]
    lassign [adjacency $parsed] adjacent first_line
    set tree [walk $parsed $tech $adjacent]
    set id [dict get $tree id]
    dict for {node line} $first_line {
        if {![dict exists $id $node]} {
            fail $path $line "node $node does not reach the driver node [dict get $parsed driver node]"
        }
    }

    # lumped capacitors
    set wirecap [dict get $tree wirecap]
    foreach lump [dict get $parsed lumps] {
        set node [dict get $lump node]
        if {![dict exists $id $node]} {
            fail $path [dict get $lump line] "capacitor on missing node $node"
        }
        set k [dict get $id $node]
        lset wirecap $k [expr {[lindex $wirecap $k] + [dict get $lump farads]}]
    }

    lassign [place_outputs $parsed $id $pincaps] pins outputs
    set tree [dict create path $path net [dict get $parsed net] driver [dict get $parsed driver] \
        names [dict get $tree names] parent [dict get $tree parent] resistance [dict get $tree resistance] \
        wirecap $wirecap pins $pins outputs $outputs lines [dict get $tree lines] links [dict get $tree links]]
    set tree [finish $tree]

    # A mesh's factor of G serves every edge and pin capacitance, and a singular G stops the
    # net here, before any deck is written.
    if {[mesh $tree]} {
        dict set tree factor [::irteb::mesh::factor $tree]
    }
    return $tree
}

# Branches at each node of the file, by index, and the line where each node first appears
proc ::irteb::rctree::adjacency {parsed} {
    set path [dict get $parsed path]
    set adjacent [dict create]
    set first_line [dict create]
    set index 0
    foreach branch [dict get $parsed branches] {
        set from [dict get $branch from]
        set to [dict get $branch to]
        if {$from eq $to} {
            fail $path [dict get $branch line] "branch from $from to itself"
        }
        dict lappend adjacent $from $index
        dict lappend adjacent $to $index
        foreach node [list $from $to] {
            if {![dict exists $first_line $node]} {
                dict set first_line $node [dict get $branch line]
            }
        }
        incr index
    }
    set root_name [dict get $parsed driver node]
    if {![dict exists $adjacent $root_name]} {
        fail $path [dict get $parsed driver line] "driver node $root_name has no branch"
    }
    list $adjacent $first_line
}

# Breadth-first walk from the driver, cutting each branch into its sections. The first
# branch to reach a node makes it a node of the spanning tree. A branch that meets a node
# already reached closes a loop: its sections but the last hang from the node where the
# walk stands, and its last section is a link, a resistor between two nodes of the tree.
# A net with a link is a mesh. Returns the node lists, the links as {A B OHMS LINE}, the
# file line that made each node (lines) and the node index of every file node reached (id).
proc ::irteb::rctree::walk {parsed tech adjacent} {
    set path [dict get $parsed path]
    set root_name [dict get $parsed driver node]
    set branches [dict get $parsed branches]
    set names [list $root_name]
    set parent [list -1]
    set resistance [list 0.0]
    set wirecap [list 0.0]
    set lines [list [dict get $parsed driver line]]
    set links {}
    set id [dict create $root_name 0]
    set used [dict create]
    set queue [list $root_name]
    while {[llength $queue]} {
        set queue [lassign $queue here]
        foreach index [dict get $adjacent $here] {
            if {[dict exists $used $index]} {
                continue
            }
            dict set used $index 1
            set branch [lindex $branches $index]
            set line [dict get $branch line]
            set there [dict get $branch to]
            if {$there eq $here} {
                set there [dict get $branch from]
            }
            set closes [dict exists $id $there]
            set stem [expr {$closes ? "${here}_${there}_L${line}" : "${here}_${there}"}]

            # pi sections, half of each section's capacitance at either end
            lassign [branch_rc $path $branch $tech] ohms farads sections
            set ohms [expr {$ohms / $sections}]
            set farads [expr {$farads / $sections}]
            set previous [dict get $id $here]
            for {set section 1} {$section <= $sections} {incr section} {
                lset wirecap $previous [expr {[lindex $wirecap $previous] + 0.5 * $farads}]
                if {$closes && $section == $sections} {
                    set node [dict get $id $there]
                    lappend links [list $previous $node $ohms $line]
                    lset wirecap $node [expr {[lindex $wirecap $node] + 0.5 * $farads}]
                    break
                }
                set name [expr {$section == $sections ? $there : "${stem}_$section"}]
                set node [llength $names]
                lappend names $name
                lappend parent $previous
                lappend resistance $ohms
                lappend wirecap [expr {0.5 * $farads}]
                lappend lines $line
                set previous $node
            }
            if {!$closes} {
                dict set id $there $previous
                lappend queue $there
            }
        }
    }
    dict create names $names parent $parent resistance $resistance wirecap $wirecap lines $lines \
        links $links id $id
}

# Pins and outputs of the tree: load pins first, in file order, then bare output nodes
proc ::irteb::rctree::place_outputs {parsed id pincaps} {
    set path [dict get $parsed path]
    set outputs {}
    set pins {}
    foreach load [dict get $parsed loads] {
        set node [dict get $load node]
        set line [dict get $load line]
        if {![dict exists $id $node]} {
            fail $path $line "load on missing node $node"
        }
        set key "[dict get $load cell]/[dict get $load pin]"
        if {![dict exists $pincaps $key]} {
            fail $path $line "no measured capacitance for pin $key"
        }
        set k [dict get $id $node]
        if {$k == 0} {
            fail $path $line "load on the driver node"
        }
        lappend pins [list $k [dict get $pincaps $key rise] [dict get $pincaps $key fall]]
        lappend outputs [dict create node $k name $node instance [dict get $load instance] \
            cell [dict get $load cell] pin [dict get $load pin]]
    }
    foreach output [dict get $parsed outputs] {
        set node [dict get $output node]
        if {![dict exists $id $node] || [dict get $id $node] == 0} {
            fail $path [dict get $output line] "output on missing node $node"
        }
        lappend outputs [dict create node [dict get $id $node] name $node instance "" cell "" pin ""]
    }
    list $pins $outputs
}

proc ::irteb::rctree::branch_rc {path branch tech} {
    set line [dict get $branch line]
    switch -- [dict get $branch kind] {
        resistor {
            return [list [dict get $branch ohms] 0.0 1]
        }
        via {
            if {[catch {::irteb::tech::via $tech [dict get $branch cut] [dict get $branch count]} ohms]} {
                fail $path $line $ohms
            }
            return [list $ohms 0.0 1]
        }
        segment {
            set length [dict get $branch length]
            set arguments [list $tech [dict get $branch layer] $length]
            if {[dict exists $branch width]} {
                lappend arguments [dict get $branch width]
            }
            if {[catch {::irteb::tech::wire {*}$arguments} rc]} {
                fail $path $line $rc
            }
            lassign $rc ohms farads
            return [list $ohms $farads [sections $branch]]
        }
    }
}

# Nodes that a branch adds to the tree: one a pi section of a segment, one for any other
proc ::irteb::rctree::sections {branch} {
    variable section_um
    if {[dict get $branch kind] ne "segment"} {
        return 1
    }
    expr {max(1, entier(ceil([dict get $branch length] / $section_um - 1e-9)))}
}

# Children, a pre-order and each node's resistance to the root. Nodes are created in
# breadth-first order, so a parent always precedes its children and that order serves.
proc ::irteb::rctree::finish {tree} {
    set parent [dict get $tree parent]
    set resistance [dict get $tree resistance]
    set count [llength $parent]
    set children [lrepeat $count {}]
    set rroot [lrepeat $count 0.0]
    for {set k 1} {$k < $count} {incr k} {
        set p [lindex $parent $k]
        if {$p < 0 || $p >= $k} {
            error "node $k is not ordered after its parent"
        }
        if {[lindex $resistance $k] <= 0} {
            return -code error -errorcode {IRTEB NETFILE} "[dict get $tree path]: branch to node [lindex [dict get $tree names] $k] has resistance [lindex $resistance $k]"
        }
        lset children $p [concat [lindex $children $p] $k]
        lset rroot $k [expr {[lindex $rroot $p] + [lindex $resistance $k]}]
    }
    set order {}
    set stack {0}
    while {[llength $stack]} {
        set k [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        lappend order $k
        foreach child [lreverse [lindex $children $k]] {
            lappend stack $child
        }
    }
    set leaves {}
    set top [lrepeat $count 0]
    foreach k $order {
        if {$k != 0 && ![llength [lindex $children $k]]} {
            lappend leaves $k
        }
        set p [lindex $parent $k]
        if {$p == 0} {
            lset top $k $k
        } elseif {$p > 0} {
            lset top $k [lindex $top $p]
        }
    }
    # every node but the root from the last to the first, with its parent, for the passes
    # of constants that take children before parents
    set ascent {}
    for {set k [expr {$count - 1}]} {$k > 0} {incr k -1} {
        lappend ascent $k
    }
    dict set tree ascent $ascent
    dict set tree ascent_parent [lreverse [lrange $parent 1 end]]
    dict set tree top $top
    dict set tree children $children
    dict set tree rroot $rroot
    dict set tree order $order
    dict set tree leaves $leaves
    return $tree
}

proc ::irteb::rctree::read {path tech pincaps} {
    build [parse $path] $tech $pincaps
}

# Grounded capacitance of every node for one edge, wire plus pin.
proc ::irteb::rctree::caps {tree edge} {
    set caps [dict get $tree wirecap]
    set slot [dict get {rise 1 fall 2} $edge]
    foreach pin [dict get $tree pins] {
        set k [lindex $pin 0]
        lset caps $k [expr {[lindex $caps $k] + [lindex $pin $slot]}]
    }
    return $caps
}

# SPICE

proc ::irteb::rctree::spice_value {value} {
    format %.12e $value
}

# Resistor and capacitor cards of one tree for one edge, node k named PREFIX_k; node 0
# is the driver pin and carries no capacitor, because the source drives it. With
# pin_params set, a load pin's capacitance is a capacitor of its own whose value is the
# parameter pPREFIX_k, so that a deck can alter it; pin_values gives those values.
proc ::irteb::rctree::spice_lines {tree edge prefix {pin_params 0}} {
    if {$pin_params} {
        set caps [dict get $tree wirecap]
    } else {
        set caps [caps $tree $edge]
    }
    set parent [dict get $tree parent]
    set resistance [dict get $tree resistance]
    set lines {}
    for {set k 1} {$k < [llength $parent]} {incr k} {
        lappend lines "r${prefix}_$k ${prefix}_[lindex $parent $k] ${prefix}_$k [spice_value [lindex $resistance $k]]"
    }
    set index 0
    foreach link [links $tree] {
        lassign $link a b ohms
        lappend lines "r${prefix}_l[incr index] ${prefix}_$a ${prefix}_$b [spice_value $ohms]"
    }
    for {set k 1} {$k < [llength $caps]} {incr k} {
        if {[lindex $caps $k] > 0} {
            lappend lines "c${prefix}_$k ${prefix}_$k 0 [spice_value [lindex $caps $k]]"
        }
    }
    if {$pin_params} {
        foreach {name value} [pin_values $tree $edge $prefix] {
            set k [lindex [split $name _] end]
            lappend lines ".param $name=[spice_value $value]" "cpin${prefix}_$k ${prefix}_$k 0 {$name}"
        }
    }
    return $lines
}

# Parameter names and values of the pin capacitances of one edge, summed by node.
proc ::irteb::rctree::pin_values {tree edge prefix} {
    set slot [dict get {rise 1 fall 2} $edge]
    set values [dict create]
    foreach pin [dict get $tree pins] {
        set name p${prefix}_[lindex $pin 0]
        if {[dict exists $values $name]} {
            dict set values $name [expr {[dict get $values $name] + [lindex $pin $slot]}]
        } else {
            dict set values $name [lindex $pin $slot]
        }
    }
    return $values
}

# Capacitance of the whole net for one edge, wire and pins, the driver node's included.
proc ::irteb::rctree::total {tree edge} {
    set total 0.0
    foreach cap [caps $tree $edge] {
        set total [expr {$total + $cap}]
    }
    return $total
}

# The links of a mesh, resistors {A B OHMS LINE} that close loops over the spanning tree of
# parent and resistance; none for a tree.
proc ::irteb::rctree::links {tree} {
    if {[dict exists $tree links]} {
        return [dict get $tree links]
    }
    return {}
}

# A net whose resistors close a loop
proc ::irteb::rctree::mesh {tree} {
    expr {[llength [links $tree]] > 0}
}

# Index of the root's child whose subtree holds node i.
proc ::irteb::rctree::component {tree i} {
    lindex [dict get $tree top] $i
}

# Components at the root (Definition 2): a tree with more than one resistor on the root
# is separable into one nonseparable tree per resistor.
proc ::irteb::rctree::separable {tree} {
    expr {![mesh $tree] && [llength [lindex [dict get $tree children] 0]] > 1}
}

# TIME CONSTANTS
# Every sum over the tree runs over the resistors u in node order as r_u C_u, with C_u the
# capacitance below u: T_P is the sum over all u, T_D of an output the sum over its path.
# A line loaded only at its far end then has T_D = T_P bit for bit.

# Capacitance below every node, the node's own included
proc ::irteb::rctree::below {tree caps} {
    set below $caps
    foreach k [dict get $tree ascent] p [dict get $tree ascent_parent] {
        lset below $p [expr {[lindex $below $p] + [lindex $below $k]}]
    }
    return $below
}

# T_P of the whole tree, and of the root component whose first node is TOP
proc ::irteb::rctree::tp {tree caps} {
    set total 0.0
    foreach r [lrange [dict get $tree resistance] 1 end] c [lrange [below $tree $caps] 1 end] {
        set total [expr {$total + $r * $c}]
    }
    return $total
}

proc ::irteb::rctree::component_tp {tree caps top} {
    set total 0.0
    foreach r [lrange [dict get $tree resistance] 1 end] c [lrange [below $tree $caps] 1 end] \
            t [lrange [dict get $tree top] 1 end] {
        if {$t == $top} {
            set total [expr {$total + $r * $c}]
        }
    }
    return $total
}

# Every output's constants for one edge, with T_P of the whole tree and of the output's
# component. One pass over the tree gives, at every node k, T_D (the sum of r_u C_u over the
# path), S_k = sum over j of R_jk^2 C_j (from its parent's, because R_jk = R_kk for j below
# k and R_jp otherwise), so T_R = S / R_kk, and the greatest T_D of a leaf below k.
#
# T_Pi follows equation (1.1) of the Standley and Wyatt memo (Theorem 1) inside the root
# component that holds the output i. With B(u) the sum of R_ki C_k over k below u,
# F(l) = sum over the path to leaf l of r_u B(u). Below the node a where l leaves i's path,
# R_ki = R_aa, so F(l) / R_il = P(a) / R_aa + T_D(l) - T_D(a), with P(a) the sum of r_u B(u)
# over the path to a. The leaves that leave at a are those under a's other children (under
# i itself for a = i), so each node of i's path needs only the two greatest leaf T_D of its
# children, and an output costs one walk up its path.
#
# T_Pi is left as computed, even above T_P, so that tightened_looser sees any fault that
# raises it. T_R is capped at T_D because R_ki <= R_ii makes T_R > T_D a rounding only, and a
# lumped RC needs T_R = T_D to reach the bounds' closed form.
proc ::irteb::rctree::analyse {tree edge} {
    if {[mesh $tree]} {
        return [::irteb::mesh::analyse $tree $edge]
    }
    set caps [caps $tree $edge]
    set parent [dict get $tree parent]
    set resistance [dict get $tree resistance]
    set rroot [dict get $tree rroot]
    set tops [dict get $tree top]
    set count [llength $parent]
    set below [below $tree $caps]

    # T_D and S at every node, T_P of the tree and of each root component
    set td {0.0}
    set squares {0.0}
    set whole 0.0
    set parts [lrepeat $count 0.0]
    foreach p [lrange $parent 1 end] r [lrange $resistance 1 end] rr [lrange $rroot 1 end] \
            c [lrange $below 1 end] t [lrange $tops 1 end] {
        set term [expr {$r * $c}]
        lappend td [expr {[lindex $td $p] + $term}]
        set rp [lindex $rroot $p]
        lappend squares [expr {[lindex $squares $p] + ($rr * $rr - $rp * $rp) * $c}]
        set whole [expr {$whole + $term}]
        lset parts $t [expr {[lindex $parts $t] + $term}]
    }

    # greatest leaf T_D below each node, and the two greatest over each node's children
    set most [lrepeat $count -Inf]
    foreach leaf [dict get $tree leaves] {
        lset most $leaf [lindex $td $leaf]
    }
    set first [lrepeat $count -Inf]
    set first_child [lrepeat $count -1]
    set second [lrepeat $count -Inf]
    foreach k [dict get $tree ascent] p [dict get $tree ascent_parent] {
        set m [lindex $most $k]
        if {$m > [lindex $most $p]} {
            lset most $p $m
        }
        if {$m > [lindex $first $p]} {
            lset second $p [lindex $first $p]
            lset first $p $m
            lset first_child $p $k
        } elseif {$m > [lindex $second $p]} {
            lset second $p $m
        }
    }

    set results {}
    foreach output [dict get $tree outputs] {
        set i [dict get $output node]
        set rii [lindex $rroot $i]
        # the path from i up to its component's first node, and B on it
        set path {}
        set sums {}
        set sum [expr {$rii * [lindex $below $i]}]
        for {set k $i} {$k > 0} {set k [lindex $parent $k]} {
            if {$k != $i} {
                set sum [expr {$sum + [lindex $rroot $k] * ([lindex $below $k] - [lindex $below $next])}]
            }
            lappend path $k
            lappend sums $sum
            set next $k
        }
        # down the path: P and the best leaf that leaves the path at each node
        set reach 0.0
        set worst -Inf
        foreach k [lreverse $path] sum [lreverse $sums] child [lrange [concat [lreverse $path] -1] 1 end] {
            set reach [expr {$reach + [lindex $resistance $k] * $sum}]
            if {$child < 0} {
                set leaf [lindex $most $k]
            } elseif {[lindex $first_child $k] == $child} {
                set leaf [lindex $second $k]
            } else {
                set leaf [lindex $first $k]
            }
            if {$leaf > -Inf} {
                set worst [expr {max($worst, $reach / [lindex $rroot $k] + $leaf - [lindex $td $k])}]
            }
        }
        set delay [lindex $td $i]
        set tpi [expr {max($delay, $worst)}]
        set tr [expr {min([lindex $squares $i] / $rii, $delay)}]
        set top [lindex $tops $i]
        lappend results [dict create td $delay tr $tr tpi $tpi leafmax $worst rii $rii tp $whole \
            tp_component [lindex $parts $top] output $output]
    }
    return $results
}
