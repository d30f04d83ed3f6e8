namespace eval ::irteb::netlist {
    variable library sky130_fd_sc_hd
    variable scale {t g meg k m u n p f mil}
}

proc ::irteb::netlist::fail {where message} {
    return -code error -errorcode {IRTEB NETLIST} "$where: $message"
}

proc ::irteb::netlist::read_text {path} {
    if {![file isfile $path]} {
        fail $path "no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Cards with their continuation lines joined; each is {line text}.
proc ::irteb::netlist::cards {path text} {
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line "\r"]
        if {[string index $line 0] eq "+"} {
            if {![llength $cards] || [string index [lindex $cards end 1] 0] eq "*"} {
                fail $path:$number "continuation line follows no card"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }
    return $cards
}

proc ::irteb::netlist::is_value {text} {
    variable scale
    if {![regexp -nocase {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?([a-z]*)$} $text -> - - suffix]} {
        return 0
    }
    expr {$suffix eq "" || [string tolower $suffix] in $scale}
}

proc ::irteb::netlist::ports {cell {kit sky130A}} {
    variable library
    set path [file join [::irteb::tech::kit_root $kit] libs.ref $library spice $library.spice]
    set found {}
    foreach card [cards $path [read_text $path]] {
        lassign $card line text
        if {![string match -nocase .subckt* $text]} {
            continue
        }
        set words [regexp -all -inline {\S+} $text]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            if {[llength $found]} {
                fail $path:$line "$cell is defined twice, first on line [lindex $found 0]"
            }
            set found [list $line [lrange $words 2 end]]
        }
    }
    if {![llength $found]} {
        fail $path "no .subckt $cell"
    }
    lassign $found line names
    if {![llength $names] || [string first = $names] >= 0} {
        fail $path:$line "$cell has no plain port list"
    }
    return $names
}

# CHECKED COPY OF AN EXTRACTED NETLIST
proc ::irteb::netlist::prepare {cell extracted_dir out_dir {kit sky130A}} {
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
        fail $cell "not a cell name"
    }
    set source [file join $extracted_dir $cell.spice]
    set target [file join $out_dir $cell.spice]
    if {[file normalize $source] eq [file normalize $target]} {
        fail $source "the extracted and the prepared netlist would be the same file"
    }

    # A netlist that fails its checks must not leave an older copy behind for the decks.
    file delete $target
    set expected [ports $cell $kit]
    set text [read_text $source]

    set state before
    set names {}
    set nodes {}
    foreach card [cards $source $text] {
        lassign $card line card_text
        set words [regexp -all -inline {\S+} $card_text]
        set first [string tolower [lindex $words 0]]
        if {![llength $words] || [string index $first 0] eq "*"} {
            continue
        }
        switch -- $state {
            before {
                if {$first ne ".subckt"} {
                    fail $source:$line "expected .subckt $cell, found \"[lindex $words 0]\""
                }
                if {[lindex $words 1] ne $cell} {
                    fail $source:$line "subcircuit [lindex $words 1] is not $cell"
                }
                if {[lrange $words 2 end] ne $expected} {
                    fail $source:$line "ports \"[lrange $words 2 end]\" differ from the kit's \"$expected\""
                }
                set state inside
            }
            inside {
                if {$first eq ".ends"} {
                    if {[llength $words] > 2 || ([llength $words] == 2 && [lindex $words 1] ne $cell)} {
                        fail $source:$line "\"[join $words]\" does not close $cell"
                    }
                    set state after
                    continue
                }
                set name [string tolower [lindex $words 0]]
                if {$name in $names} {
                    fail $source:$line "device [lindex $words 0] is given twice"
                }
                lappend names $name
                lappend nodes {*}[device $source:$line $words]
            }
            after {
                fail $source:$line "\"[lindex $words 0]\" follows .ends"
            }
        }
    }
    switch -- $state {
        before {fail $source "no .subckt $cell"}
        inside {fail $source "no .ends, so the file is cut off"}
    }
    foreach port $expected {
        if {$port ni $nodes} {
            fail $source "port $port connects to no device"
        }
    }

    # Write through a temporary name so that a reader never sees half a file
    file mkdir $out_dir
    set partial $target.partial
    set channel [open $partial w]
    puts $channel "* written by lib/netlist.tcl from $source"
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $target
    return $target
}

# One device card; returns its nodes.
proc ::irteb::netlist::device {where words} {
    set kind [string toupper [string index [lindex $words 0] 0]]
    switch -- $kind {
        C - R {
            if {[llength $words] != 4 || ![is_value [lindex $words 3]]} {
                fail $where "\"[join $words]\" is not a $kind card of the form NAME NODE NODE VALUE"
            }
            return [lrange $words 1 2]
        }
        X - M {
            set end [lsearch -glob $words *=*]
            if {$end < 0} {
                set end [llength $words]
            }
            foreach parameter [lrange $words $end end] {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*=(.+)$} $parameter -> value] || ![is_value $value]} {
                    fail $where "parameter \"$parameter\" of [lindex $words 0] is not NAME=NUMBER"
                }
            }
            set nodes [lrange $words 1 $end-2]
            if {($kind eq "M" && [llength $nodes] != 4) || ($kind eq "X" && ![llength $nodes])} {
                fail $where "\"[join [lrange $words 0 $end-1]]\" is not a $kind card with its nodes and model"
            }
            return $nodes
        }
        default {
            fail $where "\"[lindex $words 0]\" is not a device (X, M, C or R) or a comment"
        }
    }
}

# Transistors of one subcircuit of a netlist file
proc ::irteb::netlist::transistors {path cell} {
    if {![file isfile $path]} {
        fail $path "no netlist for $cell"
    }
    set inside 0
    set found 0
    set count 0
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set found 1
        } elseif {$inside && $first eq ".ends"} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^\s*[xm]\S*\s.*\s(sky130_fd_pr__\S+)} $line]} {
            incr count
        }
    }
    if {!$found} {
        fail $path "no .subckt $cell"
    }
    if {!$count} {
        fail $path "$cell has no transistor"
    }
    return $count
}
