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
# so that the SPEF holds the circuit of the bounds less the pin capacitances.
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

# Resistance along the *RES path of one read net from its driver pin to every other pin:
# PIN -> ohms. The resistors must form a tree that reaches every pin.
proc ::irteb::spef::pin_resistances {where net} {
    set adjacent [dict create]
    foreach resistor [dict get $net res] {
        lassign $resistor a b ohms line
        if {$a eq $b} {
            fail $where:$line "resistor from $a to itself"
        }
        dict lappend adjacent $a [list $b $ohms]
        dict lappend adjacent $b [list $a $ohms]
    }
    set drivers {}
    dict for {pin direction} [dict get $net pins] {
        if {$direction eq "O"} {
            lappend drivers $pin
        }
    }
    if {[llength $drivers] != 1} {
        fail $where "[llength $drivers] driver pins, not one"
    }
    set root [lindex $drivers 0]
    set distance [dict create $root 0.0]
    set queue [list $root]
    while {[llength $queue]} {
        set queue [lassign $queue here]
        if {![dict exists $adjacent $here]} {
            continue
        }
        foreach pair [dict get $adjacent $here] {
            lassign $pair there ohms
            set through [expr {[dict get $distance $here] + $ohms}]
            if {[dict exists $distance $there]} {
                # the resistor back to the node that reached here is the only one allowed
                continue
            }
            dict set distance $there $through
            lappend queue $there
        }
    }
    if {[llength [dict get $net res]] != [dict size $distance] - 1} {
        fail $where "the resistors do not form one tree from $root: [llength [dict get $net res]] resistors reach [dict size $distance] nodes"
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

# Largest relative difference, in percent, between the resistance from the driver to a load
# pin along the written file's *RES path and the tree's own R_ii, over every load pin of the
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
        foreach output $loads {
            set pin [::irteb::verilog::load_instance $tree $output]:[dict get $output pin]
            if {![dict exists $resistances $pin]} {
                fail $path "net $net: no load pin $pin"
            }
            set rii [lindex [dict get $tree rroot] [dict get $output node]]
            set error [expr {abs([dict get $resistances $pin] - $rii) / $rii * 100.0}]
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
