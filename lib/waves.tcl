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
        set values {}
        set appends {}
        set columns {}
        for {set index 0} {$index < $width} {incr index} {
            lappend values value$index
            append appends "lappend column$index \$value$index\n"
            append columns " \$column$index"
        }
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
