namespace eval ::irteb::histogram {
    # Bin edges, fixed per unit so that corners and studies compare. A bin holds the values
    # from its lower edge up to but not including its upper edge; the first bin holds every
    # value below the first edge and the last every value at or above the last edge.
    variable edges {
        ps  {-20 -10 -5 -2 -1 -0.5 -0.2 0 0.2 0.5 1 2 5 10 20}
        pct {-100 -50 -20 -10 -5 -2 -1 0 1 2 5 10 20 50 100}
    }
    # Methods in report order: the record key of the wire delay and its name
    variable methods {
        elmore       "Elmore"
        single       "single-pole (typ)"
        min_original "original lower bound"
        max_original "original upper bound"
        min          "tightened lower bound"
        max          "tightened upper bound"
        sta          "OpenSTA"
    }
    # A lower delay bound above the real delay, or an upper one below it, is on the wrong side
    variable sides {min_original lower max_original upper min lower max upper}
}

proc ::irteb::histogram::fail {where message} {
    return -code error -errorcode {IRTEB HISTOGRAM} "$where: $message"
}

# Wire delay of METHOD in one record: Elmore, single-pole and the bounds from its bounds,
# OpenSTA's from sta_wire.
proc ::irteb::histogram::estimate {record method} {
    if {$method eq "sta"} {
        if {![dict exists $record sta_wire]} {
            fail [dict get $record net] "no OpenSTA wire delay"
        }
        return [dict get $record sta_wire]
    }
    if {![dict exists $record bounds $method]} {
        fail [dict get $record net] "no $method wire delay"
    }
    dict get $record bounds $method
}

# Signed errors of METHOD against the real wire delay over every record, in ps or in percent
# of the real delay. No record is an error, never an empty histogram.
proc ::irteb::histogram::errors {records method unit} {
    if {![llength $records]} {
        fail $method "no wire delay to take a histogram of"
    }
    lmap record $records {
        set error [expr {[estimate $record $method] - [dict get $record real_wire]}]
        if {$unit eq "pct"} {
            expr {$error / [dict get $record real_wire] * 100.0}
        } else {
            expr {$error * 1e12}
        }
    }
}

# Counts of VALUES in the bins of UNIT
proc ::irteb::histogram::counts {values unit} {
    variable edges
    set limits [dict get $edges $unit]
    set counts [lrepeat [expr {[llength $limits] + 1}] 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            fail histogram "\"$value\" is not a number"
        }
        set bin 0
        foreach edge $limits {
            if {$value < $edge} {
                break
            }
            incr bin
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return $counts
}

# Labels of the bins of UNIT
proc ::irteb::histogram::labels {unit} {
    variable edges
    set limits [dict get $edges $unit]
    set labels [list "below [lindex $limits 0]"]
    foreach low [lrange $limits 0 end-1] high [lrange $limits 1 end] {
        lappend labels "$low to $high"
    }
    lappend labels "[lindex $limits end] and above"
    return $labels
}

proc ::irteb::histogram::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}
}

# The signed error of the largest magnitude; of two equal magnitudes the first
proc ::irteb::histogram::worst {values} {
    set worst 0.0
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Records on the wrong side of the real delay for each bound
proc ::irteb::histogram::wrong_side {records} {
    variable sides
    set result [dict create]
    dict for {method side} $sides {
        set count 0
        foreach error [errors $records $method ps] {
            if {($side eq "lower" && $error > 0) || ($side eq "upper" && $error < 0)} {
                incr count
            }
        }
        dict set result $method $count
    }
    return $result
}

# REPORT

# Markdown lines: one table a unit with a column a method, and a summary of each method
proc ::irteb::histogram::lines {records {pngs {}}} {
    variable methods
    set lines {}
    set wrong [wrong_side $records]
    foreach unit {ps pct} {
        set name [expr {$unit eq "ps" ? "ps" : "%"}]
        lappend lines "Signed error of the wire delay against the real stage ($name), estimate less real, over [llength $records] pins, edges and input slews." ""
        set header "| Error ($name) |"
        set rule "|---|"
        set columns {}
        dict for {method label} $methods {
            append header " $label |"
            append rule "---:|"
            lappend columns [counts [errors $records $method $unit] $unit]
        }
        lappend lines $header $rule
        set row 0
        foreach label [labels $unit] {
            set text "| $label |"
            foreach column $columns {
                append text " [lindex $column $row] |"
            }
            lappend lines $text
            incr row
        }
        lappend lines ""
    }
    lappend lines "| Method | Median (ps) | Worst (ps) | Median (%) | Worst (%) | Wrong side of the real delay |"
    lappend lines "|---|---:|---:|---:|---:|---:|"
    dict for {method label} $methods {
        set ps [errors $records $method ps]
        set pct [errors $records $method pct]
        set side [expr {[dict exists $wrong $method] ? [dict get $wrong $method] : "-"}]
        lappend lines [format "| %s | %.3f | %.3f | %.2f | %.2f | %s |" $label [median $ps] [worst $ps] [median $pct] [worst $pct] $side]
    }
    lappend lines ""
    if {[llength $pngs]} {
        lappend lines "Plots: [join [lmap path $pngs {file tail $path}] {, }]." ""
    }
    return $lines
}

# One PNG a method and unit in FOLDER, drawn by one gnuplot run. Returns the paths.
proc ::irteb::histogram::plots {folder records corner} {
    variable methods
    ::irteb::spice::need gnuplot
    file mkdir $folder
    set script {}
    set paths {}
    dict for {method label} $methods {
        foreach unit {ps pct} {
            set name [expr {$unit eq "ps" ? "ps" : "%"}]
            set data [file join $folder hist_${method}_$unit.dat]
            set rows {}
            foreach text [labels $unit] count [counts [errors $records $method $unit] $unit] {
                lappend rows "\"$text\" $count"
            }
            ::irteb::spice::write_lines $data $rows
            set path [file join $folder hist_${method}_$unit.png]
            lappend paths $path
            lappend script "set output '$path'" \
                "set title '$label at $corner: error against the real stage ($name)'" \
                "plot '$data' using 2:xtic(1) with boxes notitle"
        }
    }
    set lines [list "set terminal png size 720,400" "set style fill solid 0.6" "set boxwidth 0.8" \
        "set xtics rotate by -45" "set rmargin 8" "set bmargin 6" "set ylabel 'pins, edges and slews'" \
        "set yrange \[0:*\]" {*}$script]
    set gp [file join $folder histograms.gp]
    ::irteb::spice::write_lines $gp $lines
    if {[catch {exec gnuplot $gp 2>@1} message]} {
        fail $gp "gnuplot failed: $message"
    }
    foreach path $paths {
        if {![file isfile $path] || [file size $path] == 0} {
            fail $path "gnuplot wrote no plot"
        }
    }
    foreach data [glob -nocomplain -directory $folder hist_*.dat] {
        file delete $data
    }
    return $paths
}

# ERROR FILE
# The records that the histograms count, one line a pin, edge and input slew, so that a
# committed copy can be counted again: NET INPUT EDGE PIN REAL then each method's delay (s).
proc ::irteb::histogram::write_errors {path records command} {
    variable methods
    set lines [list "# Written by lib/histogram.tcl from `$command`: wire delays (s) of each method and of the real stage" \
        "# net input edge pin real [join [dict keys $methods]]"]
    foreach record $records {
        set row [list [dict get $record net] [dict get $record input] [dict get $record edge] \
            [dict get $record instance]/[dict get $record pin] [dict get $record real_wire]]
        foreach method [dict keys $methods] {
            lappend row [estimate $record $method]
        }
        lappend lines [join $row " "]
    }
    ::irteb::spice::write_lines $path $lines
}

proc ::irteb::histogram::read_errors {path} {
    variable methods
    if {![file isfile $path]} {
        fail $path "no error file"
    }
    set records {}
    set number 0
    foreach line [split [::irteb::spice::read_file $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 5 + [dict size $methods]} {
            fail $path:$number "expected [expr {5 + [dict size $methods]}] fields"
        }
        lassign $words net input edge pin real
        foreach value [lrange $words 4 end] {
            if {![string is double -strict $value]} {
                fail $path:$number "\"$value\" is not a number"
            }
        }
        lassign [split $pin /] instance name
        set record [dict create net $net input $input edge $edge instance $instance pin $name real_wire $real]
        foreach method [dict keys $methods] value [lrange $words 5 end] {
            if {$method eq "sta"} {
                dict set record sta_wire $value
            } else {
                dict set record bounds $method $value
            }
        }
        lappend records $record
    }
    return $records
}
