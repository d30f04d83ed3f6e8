namespace eval ::irteb::spef {}

proc ::irteb::spef::fail {where message} {
    return -code error -errorcode {IRTEB SPEF} "$where: $message"
}

# UNITS
# The header names fF, ohm and ps; these turn farads and ohms into those units.

proc ::irteb::spef::cap_value {farads} {
    format %.6f [expr {$farads * 1e15}]
}

proc ::irteb::spef::res_value {ohms} {
    format %.6f $ohms
}

proc ::irteb::spef::header {design} {
    list {*SPEF "IEEE 1481-1998"} "*DESIGN \"$design\"" {*DATE "not recorded"} {*VENDOR "IRTEB"} \
        {*PROGRAM "lib/spef.tcl"} {*VERSION "1"} {*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"} \
        {*DIVIDER /} {*DELIMITER :} {*BUS_DELIMITER [ ]} \
        {*T_UNIT 1 PS} {*C_UNIT 1 FF} {*R_UNIT 1 OHM} {*L_UNIT 1 HENRY}
}

# NODES
# The SPEF name of every node of a tree: the clock gate's GCLK for node 0, INSTANCE:PIN for
# a node that carries a load pin, NET:N with the tree's node index N for the others. Further
# pins on a node that already has one are joined to it by a resistor of 0 ohm, so every pin
# is a node of the network. Returns the names and the joins.
proc ::irteb::spef::nodes {tree} {
    set net [dict get $tree net]
    set names {}
    for {set k 0} {$k < [llength [dict get $tree parent]]} {incr k} {
        lappend names $net:$k
    }
    set driver [dict get $::irteb::drive::drivers [dict get $tree driver cell] pin]
    lset names 0 [::irteb::verilog::driver_instance $tree]:$driver
    set joins {}
    foreach output [::irteb::verilog::loads $tree] {
        set k [dict get $output node]
        set pin [::irteb::verilog::load_instance $tree $output]:[dict get $output pin]
        if {[lindex $names $k] eq "$net:$k"} {
            lset names $k $pin
        } else {
            lappend joins [list [lindex $names $k] $pin]
        }
    }
    list $names $joins
}

# Total wire capacitance of a tree, driver node included, in farads
proc ::irteb::spef::wire_total {tree} {
    set total 0.0
    foreach cap [dict get $tree wirecap] {
        set total [expr {$total + $cap}]
    }
    return $total
}

# One *D_NET: the tree's grounded wire capacitances and its section and via resistances,
# the links of a mesh among them, so that the SPEF holds the circuit of the bounds less the
# pin capacitances.
proc ::irteb::spef::net_lines {tree} {
    lassign [nodes $tree] names joins
    set net [dict get $tree net]
    set lines [list "*D_NET $net [cap_value [wire_total $tree]]" "" "*CONN"]
    lappend lines "*I [lindex $names 0] O"
    foreach output [::irteb::verilog::loads $tree] {
        lappend lines "*I [::irteb::verilog::load_instance $tree $output]:[dict get $output pin] I"
    }
    lappend lines "" "*CAP"
    set index 0
    foreach cap [dict get $tree wirecap] name $names {
        if {$cap > 0} {
            lappend lines "[incr index] $name [cap_value $cap]"
        }
    }
    lappend lines "" "*RES"
    set index 0
    foreach parent [lrange [dict get $tree parent] 1 end] ohms [lrange [dict get $tree resistance] 1 end] \
            name [lrange $names 1 end] {
        lappend lines "[incr index] [lindex $names $parent] $name [res_value $ohms]"
    }
    foreach link [::irteb::rctree::links $tree] {
        lassign $link a b ohms
        lappend lines "[incr index] [lindex $names $a] [lindex $names $b] [res_value $ohms]"
    }
    foreach join $joins {
        lappend lines "[incr index] [lindex $join 0] [lindex $join 1] [res_value 0.0]"
    }
    lappend lines "*END" ""
    return $lines
}

proc ::irteb::spef::lines {trees} {
    ::irteb::verilog::check_names $trees
    set lines [header $::irteb::verilog::module]
    lappend lines ""
    foreach tree $trees {
        lappend lines {*}[net_lines $tree]
    }
    return $lines
}

proc ::irteb::spef::write {path trees} {
    ::irteb::spice::write_lines $path [lines $trees]
}

# READER
# Our own reading of a SPEF file as written above, for the resistance check: header units,
# and per net its total, its *CONN pins with their direction, its *CAP and its *RES. Any
# line that it does not know stops it with the file and line.
proc ::irteb::spef::read {path} {
    if {![file isfile $path]} {
        fail $path "no such SPEF file"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    set units [dict create]
    set nets [dict create]
    set section header
    set net ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set where $path:$number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        set keyword [lindex $words 0]
        if {$section in {cap res} && [string is integer -strict $keyword]} {
            if {$section eq "cap"} {
                if {[llength $words] != 3} {
                    fail $where "expected INDEX NODE VALUE in *CAP"
                }
                dict set nets $net caps [lindex $words 1] [expr {[number $where [lindex $words 2]] * [dict get $units *C_UNIT]}]
            } else {
                if {[llength $words] != 4} {
                    fail $where "expected INDEX NODE NODE VALUE in *RES"
                }
                set ohms [expr {[number $where [lindex $words 3]] * [dict get $units *R_UNIT]}]
                dict with nets $net {
                    lappend res [list [lindex $words 1] [lindex $words 2] $ohms $number]
                }
            }
            continue
        }
        switch -exact -- "$section $keyword" {
            "header *T_UNIT" - "header *C_UNIT" - "header *R_UNIT" - "header *L_UNIT" {
                if {[llength $words] != 3} {
                    fail $where "expected $keyword VALUE UNIT"
                }
                set scales [dict get {
                    *T_UNIT {NS 1e-9 PS 1e-12} *C_UNIT {PF 1e-12 FF 1e-15} *R_UNIT {OHM 1.0 KOHM 1e3}
                    *L_UNIT {HENRY 1.0 MH 1e-3 UH 1e-6}
                } $keyword]
                set unit [string toupper [lindex $words 2]]
                if {![dict exists $scales $unit]} {
                    fail $where "unknown unit $unit"
                }
                dict set units $keyword [expr {[number $where [lindex $words 1]] * [dict get $scales $unit]}]
            }
            "header *SPEF" - "header *DESIGN" - "header *DATE" - "header *VENDOR" - "header *PROGRAM" -
            "header *VERSION" - "header *DESIGN_FLOW" - "header *DIVIDER" - "header *DELIMITER" -
            "header *BUS_DELIMITER" {
            }
            "header *D_NET" - "end *D_NET" {
                foreach unit {*C_UNIT *R_UNIT} {
                    if {![dict exists $units $unit]} {
                        fail $where "no $unit before the first net"
                    }
                }
                if {[llength $words] != 3} {
                    fail $where "expected *D_NET NAME TOTAL"
                }
                set net [lindex $words 1]
                if {[dict exists $nets $net]} {
                    fail $where "net $net is written twice"
                }
                dict set nets $net [dict create total [expr {[number $where [lindex $words 2]] * [dict get $units *C_UNIT]}] \
                    pins {} caps {} res {} line $number]
                set section net
            }
            "net *CONN" - "conn *CAP" - "cap *RES" {
                set section [dict get {*CONN conn *CAP cap *RES res} $keyword]
            }
            "conn *I" {
                if {[llength $words] != 3 || [lindex $words 2] ni {I O}} {
                    fail $where "expected *I INSTANCE:PIN I|O"
                }
                dict set nets $net pins [lindex $words 1] [lindex $words 2]
            }
            "res *END" {
                set section end
            }
            default {
                fail $where "unexpected line in the [dict get {header header net *D_NET conn *CONN cap *CAP res *RES end {net list}} $section]: [string trim $line]"
            }
        }
    }
    if {$section ni {end}} {
        fail $path "ends before the *END of a net"
    }
    return [dict create units $units nets $nets]
}

proc ::irteb::spef::number {where word} {
    if {![::irteb::loads::number $word]} {
        fail $where "\"$word\" is not a number"
    }
    return [scan $word %g]
}

# Resistance of one read net from its driver pin to every load pin: PIN -> ohms. Every node
# of *RES must reach the driver pin. Where the resistors form a tree this is the sum along
# the path, and where they close a loop it is R_ii of the file's own conductance matrix.
proc ::irteb::spef::pin_resistances {where net} {
    set root [driver_pin $where $net]
    set adjacent [dict create]
    set first [dict create]         ;# the first *RES line of every node
    foreach resistor [dict get $net res] {
        lassign $resistor a b ohms line
        if {$a eq $b} {
            fail $where:$line "resistor from $a to itself"
        }
        if {$ohms < 0} {
            fail $where:$line "negative resistance from $a to $b"
        }
        foreach node [list $a $b] {
            if {![dict exists $first $node]} {
                dict set first $node $line
            }
        }
        dict lappend adjacent $a [list $b $ohms]
        dict lappend adjacent $b [list $a $ohms]
    }

    # walk from the driver pin
    set distance [dict create $root 0.0]
    set queue [list $root]
    while {[llength $queue]} {
        set queue [lassign $queue here]
        if {![dict exists $adjacent $here]} {
            continue
        }
        foreach pair [dict get $adjacent $here] {
            lassign $pair there ohms
            if {![dict exists $distance $there]} {
                dict set distance $there [expr {[dict get $distance $here] + $ohms}]
                lappend queue $there
            }
        }
    }
    dict for {node line} $first {
        if {![dict exists $distance $node]} {
            fail $where:$line "node $node has no resistor path to the driver pin $root"
        }
    }

    # a tree keeps its path sums
    if {[llength [dict get $net res]] != [dict size $distance] - 1} {
        set distance [loop_resistances $where $net $root]
    }
    set result [dict create]
    dict for {pin direction} [dict get $net pins] {
        if {$direction eq "I"} {
            if {![dict exists $distance $pin]} {
                fail $where "no resistor path from $root to $pin"
            }
            dict set result $pin [dict get $distance $pin]
        }
    }
    return $result
}

proc ::irteb::spef::driver_pin {where net} {
    set drivers {}
    dict for {pin direction} [dict get $net pins] {
        if {$direction eq "O"} {
            lappend drivers $pin
        }
    }
    if {[llength $drivers] != 1} {
        fail $where "[llength $drivers] driver pins, not one"
    }
    lindex $drivers 0
}

# R_ii of every node of a read net whose *RES closes a loop: NODE -> ohms, from G over every
# node but the driver pin ROOT. A resistor of 0 ohm merges its two nodes first, and one that
# both ends of a merged node hold carries no current and is dropped. The graph is handed to
# the mesh factor as a spanning tree from the driver pin with the other resistors as links.
proc ::irteb::spef::loop_resistances {where net root} {
    set merged [dict create]
    foreach resistor [dict get $net res] {
        lassign $resistor a b ohms
        if {$ohms == 0} {
            set a [merged_node $merged $a]
            set b [merged_node $merged $b]
            if {$a ne $b} {
                # the driver pin stays the name of its own merged node
                if {$a eq $root} {
                    dict set merged $b $a
                } else {
                    dict set merged $a $b
                }
            }
        }
    }
    set adjacent [dict create]
    set resistors {}
    foreach resistor [dict get $net res] {
        lassign $resistor a b ohms line
        set a [merged_node $merged $a]
        set b [merged_node $merged $b]
        if {$ohms > 0 && $a ne $b} {
            set index [llength $resistors]
            lappend resistors [list $a $b $ohms $line]
            dict lappend adjacent $a $index
            dict lappend adjacent $b $index
        }
    }

    # spanning tree from the driver pin
    set index [dict create $root 0]
    set graph [dict create path $where names [list $root] parent {-1} resistance {0.0} \
        lines [list [dict get $net line]] links {}]
    set used [dict create]
    set queue [list $root]
    while {[llength $queue]} {
        set queue [lassign $queue here]
        if {![dict exists $adjacent $here]} {
            continue
        }
        foreach number [dict get $adjacent $here] {
            lassign [lindex $resistors $number] a b ohms line
            set there [expr {$a eq $here ? $b : $a}]
            if {![dict exists $index $there]} {
                dict set index $there [llength [dict get $graph names]]
                dict lappend graph names $there
                dict lappend graph parent [dict get $index $here]
                dict lappend graph resistance $ohms
                dict lappend graph lines $line
                dict set used $number 1
                lappend queue $there
            }
        }
    }
    set number 0
    foreach resistor $resistors {
        if {![dict exists $used $number]} {
            lassign $resistor a b ohms line
            dict lappend graph links [list [dict get $index $a] [dict get $index $b] $ohms $line]
        }
        incr number
    }
    dict set graph order [dict values $index]

    set diagonal [dict get [::irteb::mesh::factor $graph] diagonal]
    set result [dict create $root 0.0]
    foreach resistor [dict get $net res] {
        foreach node [lrange $resistor 0 1] {
            dict set result $node [lindex $diagonal [dict get $index [merged_node $merged $node]]]
        }
    }
    return $result
}

proc ::irteb::spef::merged_node {merged node} {
    while {[dict exists $merged $node]} {
        set node [dict get $merged $node]
    }
    return $node
}

# Largest relative difference, in percent, between the resistance from the driver to a load
# pin in the written file's *RES network and the tree's own R_ii, over every load pin of the
# trees. Returns the percentage, the net and the pin.
proc ::irteb::spef::res_error {path trees} {
    set read [read $path]
    set worst -1.0
    set at {}
    foreach tree $trees {
        set net [dict get $tree net]
        if {![dict exists $read nets $net]} {
            fail $path "no *D_NET $net"
        }
        set resistances [pin_resistances $path [dict get $read nets $net]]
        set loads [::irteb::verilog::loads $tree]
        if {[dict size $resistances] != [llength $loads]} {
            fail $path "net $net has [dict size $resistances] load pins, the tree [llength $loads]"
        }
        set rii [dict create]
        foreach result [::irteb::rctree::analyse $tree rise] {
            dict set rii [dict get $result output node] [dict get $result rii]
        }
        foreach output $loads {
            set pin [::irteb::verilog::load_instance $tree $output]:[dict get $output pin]
            if {![dict exists $resistances $pin]} {
                fail $path "net $net: no load pin $pin"
            }
            set expected [dict get $rii [dict get $output node]]
            set error [expr {abs([dict get $resistances $pin] - $expected) / $expected * 100.0}]
            if {$error > $worst} {
                set worst $error
                set at [list $net $pin]
            }
        }
    }
    if {$worst < 0} {
        fail $path "no load pin to compare"
    }
    list $worst {*}$at
}
