namespace eval ::irteb::limits {
    variable path [file join [file dirname [file dirname [file normalize [info script]]]] signoff irteb.limits.toml]
}

proc ::irteb::limits::fail {where message} {
    return -code error -errorcode {IRTEB LIMITS} "$where: $message"
}

# CORNER MARKS
# The [[corner]] tables of the locked limits, as NAME {KEY VALUE ...}. Only keys of the
# form key = "string" or key = number are read there; any other line inside a corner
# table stops with its line. Other tables are not ours to read and are passed over.
proc ::irteb::limits::corners {{file {}}} {
    variable path
    if {$file eq ""} {
        set file $path
    }
    if {![file isfile $file]} {
        fail $file "no such limits file"
    }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel

    set corners [dict create]
    set current ""
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {[regexp {^\[\[?([^\]]*)\]\]?\s*(#.*)?$} $text -> table]} {
            if {$current ne "" && ![dict exists $corners $current]} {
                fail $file:$started "a \[\[corner\]\] table without a name"
            }
            set current [expr {[string trim $table] eq "corner" ? "-" : ""}]
            set keys [dict create]
            set started $number
            continue
        }
        if {$current eq "" || $text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[regexp {^([A-Za-z0-9_]+)\s*=\s*"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> key value]} {
            set value [string map {\\\" \" \\\\ \\} $value]
        } elseif {![regexp {^([A-Za-z0-9_]+)\s*=\s*([-+]?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)\s*(#.*)?$} $text -> key value]} {
            fail $file:$number "not a key of a corner: $text"
        }
        if {[dict exists $keys $key]} {
            fail $file:$number "$key is given twice in one corner"
        }
        dict set keys $key $value
        if {$key eq "name"} {
            if {[dict exists $corners $value]} {
                fail $file:$number "corner $value is given twice"
            }
            set current $value
        }
        if {$current ne "-"} {
            dict set corners $current $keys
        }
    }
    if {$current eq "-"} {
        fail $file:$started "a \[\[corner\]\] table without a name"
    }
    if {![dict size $corners]} {
        fail $file "no \[\[corner\]\] table"
    }
    return $corners
}

# The reason of a corner marked unlike the kit, or "" when the corner is not marked. A
# corner missing from the limits stops, because its mark cannot be known.
proc ::irteb::limits::unlike_kit {corner {file {}}} {
    variable path
    set corners [corners $file]
    if {![dict exists $corners $corner]} {
        fail [expr {$file eq "" ? $path : $file}] "no corner $corner among [join [dict keys $corners] {, }]"
    }
    if {[dict exists $corners $corner unlike_kit]} {
        set reason [dict get $corners $corner unlike_kit]
        if {[string trim $reason] eq ""} {
            fail [expr {$file eq "" ? $path : $file}] "corner $corner gives unlike_kit without a reason"
        }
        return $reason
    }
    return ""
}
