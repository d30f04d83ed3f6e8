namespace eval ::irteb::liberty {
    # Per path: stamp, units, where each cell starts and the cells read so far
    variable files {}
    variable delay_tables {cell_rise cell_fall rise_transition fall_transition}
}

proc ::irteb::liberty::fail {where message} {
    return -code error -errorcode {IRTEB LIBERTY} "$where: $message"
}

proc ::irteb::liberty::number {text where what} {
    try {
        ::irteb::tech::number $text $where $what
    } trap {IRTEB TECH} {message} {
        return -code error -errorcode {IRTEB LIBERTY} $message
    }
}

# TOKENS
# Each token is {line text}. Strings keep their quotes, comments and line continuations are dropped.
# A string ends on its own line unless the newline is escaped.
proc ::irteb::liberty::tokens {path text line} {
    set pattern {"(?:[^"\\\n]|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|/\*|"|\n|[{}();:,\\]|(?:[^\s"{}();:,\\/]|/(?!\*))+}
    set tokens {}
    foreach token [regexp -all -inline $pattern $text] {
        switch -glob -- $token {
            "\n" {
                incr line
            }
            "\\\\" {}
            "/\\*" {
                fail $path:$line "a comment that does not end"
            }
            "/\\**" {
                incr line [regexp -all \n $token]
            }
            "\"" {
                fail $path:$line "a string that does not end"
            }
            "\"*" {
                lappend tokens [list $line $token]
                incr line [regexp -all \n $token]
            }
            default {
                lappend tokens [list $line $token]
            }
        }
    }
    return $tokens
}

proc ::irteb::liberty::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

proc ::irteb::liberty::is_word {token} {
    expr {$token ne "" && ([string index $token 0] eq "\"" || $token ni {\{ \} ( ) ; : ,})}
}

# STATEMENTS
# A statement is a dict with kind (simple, complex or group), name and line; a simple
# attribute has its value, the others their args with the line of each, and a group its body.
proc ::irteb::liberty::statement {path tokens index} {
    lassign [lindex $tokens $index] line name
    if {![is_word $name] || [string index $name 0] eq "\""} {
        fail $path:$line "expected an attribute or a group, found \"$name\""
    }
    set next [lindex $tokens $index+1 1]
    if {$next eq ":"} {
        set value [lindex $tokens $index+2 1]
        if {![is_word $value]} {
            fail $path:$line "$name has no value"
        }
        set index [expr {$index + 3}]
        if {[lindex $tokens $index 1] eq ";"} {
            incr index
        }
        return [list [dict create kind simple name $name line $line value [unquote $value]] $index]
    }
    if {$next ne "("} {
        fail $path:$line "expected \":\" or \"(\" after $name"
    }

    # Arguments
    set args {}
    set lines {}
    incr index 2
    while 1 {
        lassign [lindex $tokens $index] token_line token
        if {$token eq ")" && ![llength $args]} {
            break
        }
        if {![is_word $token]} {
            fail $path:$line "$name has a garbled argument list"
        }
        lappend args [unquote $token]
        lappend lines $token_line
        incr index
        set token [lindex $tokens $index 1]
        if {$token eq ")"} {
            break
        }
        if {$token ne ","} {
            fail $path:$line "$name has a garbled argument list"
        }
        incr index
    }
    incr index

    if {[lindex $tokens $index 1] ne "\{"} {
        if {[lindex $tokens $index 1] eq ";"} {
            incr index
        }
        return [list [dict create kind complex name $name line $line args $args lines $lines] $index]
    }
    lassign [statements $path $tokens [expr {$index + 1}]] body index
    if {[lindex $tokens $index 1] ne "\}"} {
        fail $path:$line "$name ([join $args {, }]) has no closing brace"
    }
    incr index
    return [list [dict create kind group name $name line $line args $args lines $lines body $body] $index]
}

# Statements up to a closing brace or the end of the tokens; returns {statements next}
proc ::irteb::liberty::statements {path tokens index} {
    set statements {}
    set count [llength $tokens]
    while {$index < $count} {
        set token [lindex $tokens $index 1]
        if {$token eq "\}"} {
            break
        }
        if {$token eq ";"} {
            incr index
            continue
        }
        lassign [statement $path $tokens $index] node index
        lappend statements $node
    }
    return [list $statements $index]
}

# FILES
# The file is read once when it is new or changed, to find its units and where each
# cell starts. A cell is parsed from its own span of the file the first time it is asked
# for. Reading is binary, so that string offsets are byte offsets for the seek.
proc ::irteb::liberty::library {path} {
    variable files
    if {![file isfile $path]} {
        fail $path "no such file"
    }
    file stat $path status
    set stamp [list $status(mtime) $status(size)]
    if {[dict exists $files $path] && [dict get $files $path stamp] eq $stamp} {
        return [dict get $files $path]
    }

    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel

    # Cell spans
    set places {}
    set line 1
    set previous 0
    set starts {}
    foreach {whole name} [regexp -all -indices -inline {\mcell\s*\(\s*"?([^"()\s]+)"?\s*\)\s*\{} $text] {
        set offset [lindex $whole 0]
        incr line [regexp -all \n [string range $text $previous $offset-1]]
        set previous $offset
        set cell [string range $text {*}$name]
        if {[dict exists $places $cell]} {
            fail $path:$line "cell $cell is given twice"
        }
        dict set places $cell [list $offset $line]
        lappend starts $offset
    }
    lappend starts [string length $text]
    set index 0
    foreach cell [dict keys $places] {
        incr index
        dict lappend places $cell [lindex $starts $index]
    }

    # Units
    set tokens [tokens $path [string range $text 0 [lindex $starts 0]-1] 1]
    if {![llength $tokens]} {
        fail $path "expected the library group"
    }
    lassign [lindex $tokens 0] line first
    if {$first ne "library" || [lindex $tokens 1 1] ne "(" || [lindex $tokens 3 1] ne ")"
            || [lindex $tokens 4 1] ne "\{"} {
        fail $path:$line "expected the library group"
    }
    set header [dict create kind group name library line $line args {} body [lindex [statements $path $tokens 5] 0]]
    set time [time_unit $path $header]
    set cap [cap_unit $path $header]

    set entry [dict create stamp $stamp time $time cap $cap places $places cells {}]
    dict set files $path $entry
    return $entry
}

proc ::irteb::liberty::time_unit {path header} {
    set node [needed $path $header time_unit]
    set value [simple $path $node]
    set where $path:[dict get $node line]
    if {![regexp {^([0-9.]+)\s*([a-z]+)$} $value -> factor unit]
            || ![dict exists $::irteb::tech::time_scale $unit]} {
        fail $where "time_unit \"$value\" is not understood"
    }
    expr {[number $factor $where time_unit] * [dict get $::irteb::tech::time_scale $unit]}
}

proc ::irteb::liberty::cap_unit {path header} {
    set node [needed $path $header capacitive_load_unit]
    set where $path:[dict get $node line]
    if {[dict get $node kind] ne "complex" || [llength [dict get $node args]] != 2
            || ![dict exists $::irteb::tech::cap_scale [string tolower [lindex [dict get $node args] 1]]]} {
        fail $where "capacitive_load_unit is not understood"
    }
    lassign [dict get $node args] factor unit
    expr {[number $factor $where capacitive_load_unit] * [dict get $::irteb::tech::cap_scale [string tolower $unit]]}
}

proc ::irteb::liberty::cell {path name} {
    variable files
    set entry [library $path]
    if {[dict exists $entry cells $name]} {
        return [dict get $entry cells $name]
    }
    if {![dict exists $entry places $name]} {
        fail $path "no cell $name"
    }
    lassign [dict get $entry places $name] offset line end

    set channel [open $path r]
    fconfigure $channel -translation binary
    seek $channel $offset
    set text [read $channel [expr {$end - $offset}]]
    close $channel

    set group [lindex [statement $path [tokens $path $text $line] 0] 0]
    dict set files $path cells $name $group
    return $group
}

# GROUPS AND ATTRIBUTES
proc ::irteb::liberty::label {group} {
    string trim "[dict get $group name] [join [dict get $group args] {, }]"
}

proc ::irteb::liberty::groups {group name} {
    lmap node [dict get $group body] {
        if {[dict get $node kind] ne "group" || [dict get $node name] ne $name} {
            continue
        }
        set node
    }
}

# The attribute of that name, or "" when the group has none
proc ::irteb::liberty::attribute {path group name} {
    set found ""
    foreach node [dict get $group body] {
        if {[dict get $node kind] eq "group" || [dict get $node name] ne $name} {
            continue
        }
        if {$found ne ""} {
            fail $path:[dict get $node line] "$name is given twice in [label $group], first on line [dict get $found line]"
        }
        set found $node
    }
    return $found
}

proc ::irteb::liberty::needed {path group name} {
    set node [attribute $path $group $name]
    if {$node eq ""} {
        fail $path:[dict get $group line] "[label $group] has no $name"
    }
    return $node
}

proc ::irteb::liberty::simple {path node} {
    if {[dict get $node kind] ne "simple"} {
        fail $path:[dict get $node line] "[dict get $node name] must be written \"[dict get $node name] : value ;\""
    }
    dict get $node value
}

proc ::irteb::liberty::pin {path cell name} {
    set group [cell $path $cell]
    foreach node [groups $group pin] {
        if {$name in [dict get $node args]} {
            return $node
        }
    }
    fail $path:[dict get $group line] "cell $cell has no pin $name"
}

proc ::irteb::liberty::related_pins {path timing} {
    set node [attribute $path $timing related_pin]
    if {$node eq ""} {
        return {}
    }
    regexp -all -inline {\S+} [simple $path $node]
}

# TABLES
# An index in the given unit; it must rise from entry to entry.
proc ::irteb::liberty::axis {path table name scale} {
    set node [needed $path $table $name]
    set where $path:[dict get $node line]
    if {[dict get $node kind] ne "complex"} {
        fail $where "$name of [label $table] is not a list"
    }
    set index {}
    foreach text [split [join [dict get $node args] ,] ,] {
        set value [expr {[number [string trim $text] $where "$name of [label $table]"] * $scale}]
        if {[llength $index] && $value <= [lindex $index end]} {
            fail $where "$name of [label $table] does not rise"
        }
        lappend index $value
    }
    return $index
}

proc ::irteb::liberty::table {path group} {
    set entry [library $path]
    set seconds [dict get $entry time]
    set rows [axis $path $group index_1 $seconds]
    set columns [axis $path $group index_2 [dict get $entry cap]]

    set node [needed $path $group values]
    if {[dict get $node kind] ne "complex"} {
        fail $path:[dict get $node line] "values of [label $group] is not a list"
    }
    if {[llength [dict get $node args]] != [llength $rows]} {
        fail $path:[dict get $node line] "values of [label $group] has [llength [dict get $node args]] rows for [llength $rows] index_1 entries"
    }
    set values {}
    foreach text [dict get $node args] line [dict get $node lines] {
        set row [split $text ,]
        if {[llength $row] != [llength $columns]} {
            fail $path:$line "a row of [label $group] has [llength $row] values for [llength $columns] index_2 entries"
        }
        lappend values [lmap value $row {
            expr {[number [string trim $value] $path:$line "value of [label $group]"] * $seconds}
        }]
    }
    dict create index_1 $rows index_2 $columns values $values
}

# PROCEDURES
proc ::irteb::liberty::pin_caps {path cell pin} {
    set farads [dict get [library $path] cap]
    set group [pin $path $cell $pin]
    set caps {}
    foreach name {capacitance rise_capacitance fall_capacitance} {
        set node [needed $path $group $name]
        set value [number [simple $path $node] $path:[dict get $node line] "$name of pin $pin"]
        dict set caps $name [expr {$value * $farads}]
    }
    return $caps
}

proc ::irteb::liberty::max_capacitance {path cell pin} {
    set farads [dict get [library $path] cap]
    set node [needed $path [pin $path $cell $pin] max_capacitance]
    set value [number [simple $path $node] $path:[dict get $node line] "max_capacitance of pin $pin"]
    expr {$value * $farads}
}

# A table may sit in any timing group of the pin related to RELATED, but only in one.
proc ::irteb::liberty::arc_tables {path cell pin related} {
    variable delay_tables
    set group [pin $path $cell $pin]
    set timings [lmap timing [groups $group timing] {
        if {$related ni [related_pins $path $timing]} {
            continue
        }
        set timing
    }]
    if {![llength $timings]} {
        fail $path:[dict get $group line] "pin $pin of cell $cell has no timing group related to $related"
    }

    set result {}
    foreach name $delay_tables {
        set found ""
        foreach timing $timings {
            foreach table [groups $timing $name] {
                if {$found ne ""} {
                    fail $path:[dict get $table line] "pin $pin of cell $cell gives $name related to $related twice, first on line [dict get $found line]"
                }
                set found $table
            }
        }
        if {$found eq ""} {
            fail $path:[dict get [lindex $timings 0] line] "pin $pin of cell $cell has no $name related to $related"
        }
        dict set result $name [table $path $found]
    }
    return $result
}

# Every group of a timing group that holds values is a table, constraints included.
proc ::irteb::liberty::clock_slew_range {path cell clock_pin} {
    set seconds [dict get [library $path] time]
    set group [cell $path $cell]
    set least ""
    set greatest ""
    foreach pin [groups $group pin] {
        foreach timing [groups $pin timing] {
            if {$clock_pin ni [related_pins $path $timing]} {
                continue
            }
            foreach table [dict get $timing body] {
                if {[dict get $table kind] ne "group" || [attribute $path $table values] eq ""} {
                    continue
                }
                set index [axis $path $table index_1 $seconds]
                if {$least eq "" || [lindex $index 0] < $least} {
                    set least [lindex $index 0]
                }
                if {$greatest eq "" || [lindex $index end] > $greatest} {
                    set greatest [lindex $index end]
                }
            }
        }
    }
    if {$least eq ""} {
        fail $path:[dict get $group line] "cell $cell has no timing table related to $clock_pin"
    }
    list $least $greatest
}

# INTERPOLATION
# Returns {lower upper weight of upper}. NaN fails the range test too.
proc ::irteb::liberty::interval {name index point} {
    set first [lindex $index 0]
    set last [lindex $index end]
    if {![string is double -strict $point]} {
        fail bilinear "$name point \"$point\" is not a number"
    }
    if {!($point >= $first && $point <= $last)} {
        fail bilinear "$name point $point is outside the table's range $first to $last"
    }
    set count [llength $index]
    if {$count == 1} {
        return {0 0 0.0}
    }
    set lower 0
    while {$lower < $count - 2 && $point >= [lindex $index $lower+1]} {
        incr lower
    }
    set low [lindex $index $lower]
    set high [lindex $index $lower+1]
    list $lower [expr {$lower + 1}] [expr {($point - $low) / ($high - $low)}]
}

# Weights rather than nested differences, so that a grid point returns its entry exactly.
proc ::irteb::liberty::bilinear {table x y} {
    lassign [interval index_1 [dict get $table index_1] $x] i0 i1 t
    lassign [interval index_2 [dict get $table index_2] $y] j0 j1 u
    set values [dict get $table values]
    expr {(1.0 - $t) * (1.0 - $u) * [lindex $values $i0 $j0] + $t * (1.0 - $u) * [lindex $values $i1 $j0]
        + (1.0 - $t) * $u * [lindex $values $i0 $j1] + $t * $u * [lindex $values $i1 $j1]}
}
