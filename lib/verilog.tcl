namespace eval ::irteb::verilog {
    variable module nets
    # Words that Verilog reserves and a net file could use as a net name
    variable keywords {
        always and assign begin buf case default else end endcase endmodule for function if
        initial inout input integer module nand nor not or output parameter reg supply0 supply1
        tri wire xor
    }
}

proc ::irteb::verilog::fail {where message} {
    return -code error -errorcode {IRTEB OUTPUTS} "$where: $message"
}

# NAMES
# Instances of the top are the net files' own, prefixed with the net's name so that every
# net's drv and ff1 stay apart. The clock gate's instance takes the name of its node.

proc ::irteb::verilog::driver_instance {tree} {
    return [dict get $tree net]_[dict get $tree driver node]
}

proc ::irteb::verilog::load_instance {tree output} {
    return [dict get $tree net]_[dict get $output instance]
}

proc ::irteb::verilog::clock_port {tree} {
    return [dict get $tree net]_CLK
}

# Load pins of a tree (outputs with a cell), in file order
proc ::irteb::verilog::loads {tree} {
    set loads {}
    foreach output [dict get $tree outputs] {
        if {[dict get $output cell] ne ""} {
            lappend loads $output
        }
    }
    return $loads
}

# Every name of the top must be a plain Verilog identifier, and no two may be equal.
proc ::irteb::verilog::check_names {trees} {
    variable keywords
    variable module
    set seen [dict create $module "the module"]
    foreach tree $trees {
        set path [dict get $tree path]
        set line [dict get $tree driver line]
        set names [list [dict get $tree net] "net" [clock_port $tree] "clock port" [driver_instance $tree] "clock gate"]
        foreach output [loads $tree] {
            lappend names [load_instance $tree $output] "load instance"
        }
        foreach {name what} $names {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name] || $name in $keywords} {
                fail $path:$line "$what name $name is not a Verilog identifier"
            }
            if {[dict exists $seen $name]} {
                fail $path:$line "$what name $name is already used by [dict get $seen $name]"
            }
            dict set seen $name "the $what of [dict get $tree net] in $path"
        }
    }
}

# Level that a held input keeps in the top: the level through the measured edges, the
# second of a pair (lib/loads.tcl switches a pair before any measured edge).
proc ::irteb::verilog::tie {levels} {
    expr {[lindex $levels end] ? "1'b1" : "1'b0"}
}

# Port connections of one instance: the clock pin on NET, the held inputs tied off and the
# outputs left open.
proc ::irteb::verilog::connections {pin net held} {
    set connections [list ".$pin\($net\)"]
    dict for {port levels} $held {
        lappend connections ".$port\([tie $levels]\)"
    }
    return [join $connections ", "]
}

# TOP
# One module: an input port for each clock gate's CLK, each clock gate with its held
# inputs tied as in the drive stage (GATE high, SCE low), its GCLK on the net, and each
# load cell with the held inputs of the loads stage and its outputs left open.
proc ::irteb::verilog::lines {trees} {
    variable module
    check_names $trees
    set ports [lmap tree $trees {clock_port $tree}]
    set lines [list "// Written by lib/verilog.tcl: the clock-gate nets of one study as one top for OpenSTA." \
        "module $module ([join $ports {, }]);"]
    foreach port $ports {
        lappend lines "  input $port;"
    }
    foreach tree $trees {
        lappend lines "  wire [dict get $tree net];"
    }
    foreach tree $trees {
        set net [dict get $tree net]
        set cell [dict get $tree driver cell]
        if {![dict exists $::irteb::drive::drivers $cell]} {
            fail [dict get $tree path]:[dict get $tree driver line] "$cell is not a clock gate that IRTEB drives"
        }
        set driver [dict get $::irteb::drive::drivers $cell]
        set connections [connections [dict get $driver clock] [clock_port $tree] [dict get $driver held]]
        lappend lines "  $cell [driver_instance $tree] ($connections, .[dict get $driver pin]($net));"
        foreach output [loads $tree] {
            set cell [dict get $output cell]
            if {![dict exists $::irteb::loads::cells $cell]} {
                fail [dict get $tree path] "$cell is not a load cell that IRTEB measures"
            }
            set held [dict get $::irteb::loads::cells $cell held]
            lappend lines "  $cell [load_instance $tree $output] ([connections [dict get $output pin] $net $held]);"
        }
    }
    lappend lines "endmodule"
    return $lines
}

proc ::irteb::verilog::write {path trees} {
    ::irteb::spice::write_lines $path [lines $trees]
}
