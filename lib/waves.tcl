namespace eval ::irteb::waves {}

proc ::irteb::waves::fail {where message} {
    return -code error -errorcode {IRTEB WAVES} "$where: $message"
}

proc ::irteb::waves::read {path} {
    if {![file isfile $path]} {
        fail $path "no such waveform file"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    # HEADER
    set row 0
    set names {}
    foreach line $lines {
        incr row
        if {[string trim $line] ne ""} {
            set names [regexp -all -inline {\S+} $line]
            break
        }
    }
    if {![llength $names]} {
        fail $path "empty waveform file"
    }
    if {[lindex $names 0] ne "time"} {
        fail $path:$row "first column is \"[lindex $names 0]\", not time (wrdata needs wr_vecnames and wr_singlescale)"
    }
    if {[llength $names] < 2} {
        fail $path:$row "no vector after time"
    }
    foreach name $names {
        if {[info exists seen($name)]} {
            fail $path:$row "column $name is named twice"
        }
        set seen($name) {}
    }

    # ROWS
    # Only digits, signs, points and exponents may pass, so that no hex, nan or inf is read
    # as a number. A row is converted as it stands unless a value in it has a leading zero,
    # which expr would take as octal, or a value does not convert; such a row is read again
    # value by value. A clean file is read whole first, and anything that file-wide pass
    # does not accept is read row by row, which names the line.
    set width [llength $names]
    set whole [whole $width [lrange $lines $row end]]
    if {[llength $whole]} {
        set columns {}
        foreach name $names column $whole {
            dict set columns $name $column
        }
        return $columns
    }
    set samples 0
    foreach line [lrange $lines $row end] {
        incr row
        if {[regexp {[^-0-9eE.+\s]} $line character]} {
            fail $path:$row "\"$character\" in a row of numbers"
        }
        set values [string trim $line]
        if {$values eq ""} {
            continue
        }
        if {[llength $values] != $width} {
            fail $path:$row "[llength $values] values where the header names $width"
        }
        if {[regexp {(^|\s)[-+]?0[0-9]} $values]
                || [catch {lmap value $values {expr {double($value)}}} numbers]} {
            set numbers {}
            set index 0
            foreach value $values {
                if {![string is double -strict $value]} {
                    fail $path:$row "\"$value\" in column [lindex $names $index] is not a number"
                }
                lappend numbers [scan $value %g]
                incr index
            }
        }
        set index 0
        foreach number $numbers {
            lappend column($index) $number
            incr index
        }
        incr samples
    }
    if {!$samples} {
        fail $path "no samples"
    }
    set columns {}
    set index 0
    foreach name $names {
        dict set columns $name $column($index)
        incr index
    }
    return $columns
}

# Pieces of a loop body that splits rows of WIDTH values into columns: the loop
# variables, the appends and the column list
proc ::irteb::waves::loop_parts {width} {
    set variables {}
    set appends {}
    set columns {}
    for {set index 0} {$index < $width} {incr index} {
        lappend variables value$index
        append appends "lappend column$index \$value$index\n"
        append columns " \$column$index"
    }
    list $variables $appends $columns
}

# Columns of the rows after the header when every row holds width plain decimals, read
# in one pass; an empty list for any other text. Each row is scanned as width decimals
# that must take the whole row, and the file must hold width tokens a row, so that no
# token was read as two numbers (1-2) or a number and a rest. scan reads decimals only, so
# a leading zero is not octal here.
proc ::irteb::waves::whole {width lines} {
    variable lambdas
    set text [join $lines \n]
    if {[regexp {[^-0-9eE.+\s]} $text]} {
        return {}
    }

    # One compiled loop a width
    if {![info exists lambdas($width)]} {
        lassign [loop_parts $width] values appends columns
        set lambdas($width) [list lines [string map [list FORMAT [string repeat %g $width]%n VALUES $values \
                APPENDS $appends COLUMNS $columns CONVERSIONS [expr {$width + 1}]] {
            set rows 0
            foreach line $lines {
                set count [scan $line FORMAT VALUES end]
                if {$count == -1} {
                    continue
                }
                if {$count != CONVERSIONS || $end != [string length [string trimright $line]]} {
                    return {}
                }
                APPENDS
                incr rows
            }
            if {!$rows} {
                return {}
            }
            list $rows COLUMNS
        }] ::irteb::waves]
    }
    set columns [apply $lambdas($width) $lines]
    if {![llength $columns] || [regexp -all {\S+} $text] != [lindex $columns 0] * $width} {
        return {}
    }
    lrange $columns 1 end
}

# BINARY RAWFILE
# ngspice's `write` with filetype=binary: a text header up to the line "Binary:", then
# every point's values in variable order as little-endian doubles.
proc ::irteb::waves::read_raw {path} {
    variable raw_lambdas
    if {![file isfile $path]} {
        fail $path "no such rawfile"
    }
    if {![file size $path]} {
        fail $path "empty rawfile"
    }
    set channel [open $path rb]
    try {
        lassign [raw_header $path $channel] fields names data
    } finally {
        close $channel
    }
    set count [llength $names]

    # VALUES
    lassign [dict get $fields {No. Points}] points_row points
    set bytes [string length $data]
    set needed [expr {8 * $count * $points}]
    if {$bytes != $needed} {
        fail $path:$points_row "$points points of $count variables need $needed bytes after Binary:, the file holds $bytes"
    }
    binary scan $data q* values

    # NOT FINITE
    # lsearch -real fails on a NaN and finds either infinity, so two passes in C check
    # every value; the slow loop only runs to name the first value at fault.
    if {[catch {lsearch -exact -real $values Inf} found] || $found >= 0 || [lsearch -exact -real $values -Inf] >= 0} {
        set index 0
        foreach value $values {
            if {$value != $value || $value > 1.7976931348623157e308 || $value < -1.7976931348623157e308} {
                fail $path "[lindex $names [expr {$index % $count}]] at point [expr {$index / $count}] is $value"
            }
            incr index
        }
    }

    # One compiled loop a width
    if {![info exists raw_lambdas($count)]} {
        lassign [loop_parts $count] variables appends columns
        set raw_lambdas($count) [list values [string map [list VARIABLES $variables APPENDS $appends \
                COLUMNS $columns] {
            foreach {VARIABLES} $values {
                APPENDS
            }
            list COLUMNS
        }] ::irteb::waves]
    }
    set columns [apply $raw_lambdas($count) $values]
    set waves {}
    foreach name $names column $columns {
        dict set waves $name $column
    }
    return $waves
}

# Fields, variable names and the bytes after Binary: of the rawfile open on CHANNEL.
proc ::irteb::waves::raw_header {path channel} {
    set fields {}
    set names {}
    set row 0
    while {[gets $channel line] >= 0} {
        incr row
        if {[dict exists $fields Variables]} {
            if {[llength $names] < $count} {
                if {[catch {llength $line} size] || $size < 3 || [lindex $line 0] ne [llength $names]} {
                    fail $path:$row "\"$line\" is not variable [llength $names] as index, name and type"
                }
                set name [lindex $line 1]
                if {![llength $names] && $name ne "time"} {
                    fail $path:$row "first variable is \"$name\", not time"
                }
                if {$name in $names} {
                    fail $path:$row "variable $name is named twice"
                }
                lappend names $name
                continue
            }
            if {$line ne "Binary:"} {
                fail $path:$row "\"$line\" where Binary: should follow the $count variables"
            }
            return [list $fields $names [::read $channel]]
        }
        if {![regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            fail $path:$row "\"$line\" is not a header field"
        }
        if {[dict exists $fields $key]} {
            fail $path:$row "field $key is given twice"
        }
        dict set fields $key [list $row [string trim $value]]
        switch -- $key {
            Binary {
                fail $path:$row "Binary: before Variables:"
            }
            Values {
                fail $path:$row "ASCII values, not Binary:"
            }
            Flags {
                if {[string trim $value] ne "real"} {
                    fail $path:$row "flags \"[string trim $value]\", not real"
                }
            }
            {No. Variables} {
                if {![regexp {^[0-9]+$} [string trim $value]] || [scan $value %d] < 2} {
                    fail $path:$row "No. Variables \"[string trim $value]\" is not time and at least one vector"
                }
            }
            {No. Points} {
                if {![regexp {^[0-9]+$} [string trim $value]] || [scan $value %d] < 1} {
                    fail $path:$row "No. Points \"[string trim $value]\" is not a positive count"
                }
            }
            Variables {
                foreach needed {Title Date Plotname Flags {No. Variables} {No. Points}} {
                    if {![dict exists $fields $needed]} {
                        fail $path:$row "no $needed: field before Variables:"
                    }
                }
                set count [lindex [dict get $fields {No. Variables}] 1]
            }
        }
    }
    foreach needed {Title Date Plotname Flags {No. Variables} {No. Points} Variables} {
        if {![dict exists $fields $needed]} {
            fail $path "no $needed: field"
        }
    }
    if {[llength $names] < $count} {
        fail $path "[llength $names] of $count variables before the end"
    }
    fail $path "no Binary: line"
}
