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
    # value by value.
    set width [llength $names]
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
