namespace eval ::irteb::real {}

# LOG

# Lines "real RUN driver INDEX NAME VALUE ..." and "real RUN pin INDEX LOAD NAME VALUE ..."
# of one run log, RUN counting the deck's input ramps TSATS from 1. LOADS gives the count
# of load pins of each net index. Returns INDEX -> TSAT -> {driver {NAME VALUE ...} pins
# {LOAD {NAME VALUE ...}}}.
proc ::irteb::real::read_log {log tsats loads} {
    set layouts {
        driver {delay_rise slew_rise first_rise high delay_fall slew_fall first_fall low}
        pin {wire_rise stage_rise high wire_fall stage_fall low}
    }
    set found {}
    foreach pair [::irteb::spice::tagged $log real] {
        lassign $pair number words
        set where $log:$number
        lassign $words - run kind index
        if {![dict exists $layouts $kind]} {
            fail $where "\"$kind\" is neither driver nor pin: \"$words\""
        }
        set expected [dict get $layouts $kind]
        set head [expr {$kind eq "driver" ? 4 : 5}]
        if {[llength $words] != $head + 2 * [llength $expected]} {
            fail $where "$kind line with [llength $words] words: \"$words\""
        }
        if {![string is integer -strict $run] || $run < 1 || $run > [llength $tsats]} {
            fail $where "run $run is outside 1 to [llength $tsats]"
        }
        set matched [lindex $tsats $run-1]
        if {![string is integer -strict $index] || ![dict exists $loads $index]} {
            fail $where "net index $index is not one of the deck's"
        }
        set key [list $index $matched driver]
        if {$kind eq "pin"} {
            set load [lindex $words 4]
            if {![string is integer -strict $load] || $load < 1 || $load > [dict get $loads $index]} {
                fail $where "load $load of net $index is outside 1 to [dict get $loads $index]"
            }
            set key [list $index $matched pins $load]
        }
        if {[dict exists $found {*}$key]} {
            fail $where "$kind [lrange $key 3 end] of net $index in run $run is printed twice"
        }
        dict set found {*}$key [::irteb::spice::named_values $where [lrange $words $head end] $expected "of net $index"]
    }
    dict for {index count} $loads {
        foreach tsat $tsats {
            if {![dict exists $found $index $tsat driver]} {
                fail $log "no driver measurement of net $index at input ramp [spice_value $tsat]"
            }
            for {set load 1} {$load <= $count} {incr load} {
                if {![dict exists $found $index $tsat pins $load]} {
                    fail $log "no measurement of load $load of net $index at input ramp [spice_value $tsat]"
                }
            }
        }
    }
    return $found
}

# Checks of one net's measurement at one input ramp; returns per edge the driver delay,
# slew, T_sat and the start of the saturating ramp with the same slew crossings (origin),
# and each load pin's wire and stage delays.
proc ::irteb::real::check {where measured vdd thresholds} {
    set driver [dict get $measured driver]
    foreach name {delay_rise slew_rise delay_fall slew_fall} {
        if {!([dict get $driver $name] > 0)} {
            fail $where "driver $name is [dict get $driver $name], not positive"
        }
    }
    ::irteb::drive::settle $where "the driver pin" [dict get $driver high] [dict get $driver low] $vdd
    set result {}
    foreach edge {rise fall} {
        set time [dict get $driver slew_$edge]
        set tsat [expr {$time / [::irteb::drive::threshold_span $thresholds $edge]}]
        if {$edge eq "rise"} {
            set share [expr {[dict get $thresholds slew_lower_rise] / 100.0}]
        } else {
            set share [expr {1.0 - [dict get $thresholds slew_upper_fall] / 100.0}]
        }
        dict set result $edge [dict create delay [dict get $driver delay_$edge] \
            slew [::irteb::drive::time_to_slew $thresholds $edge $time] tsat $tsat \
            origin [expr {[dict get $driver first_$edge] - $share * $tsat}] pins {}]
    }
    dict for {load values} [dict get $measured pins] {
        foreach name {wire_rise stage_rise wire_fall stage_fall} {
            if {!([dict get $values $name] > 0)} {
                fail $where "load $load: $name is [dict get $values $name], not positive"
            }
        }
        ::irteb::drive::settle $where "load $load" [dict get $values high] [dict get $values low] $vdd
        foreach edge {rise fall} {
            dict set result $edge pins $load [dict create wire [dict get $values wire_$edge] stage [dict get $values stage_$edge]]
        }
    }
    return $result
}

# WAVEFORMS

# Columns of the wrdata files of one run, by lower-case vector name
proc ::irteb::real::columns {folder files} {
    set columns {}
    foreach file $files {
        set waves [::irteb::waves::read [file join $folder $file]]
        set times [dict get $waves time]
        dict for {name column} $waves {
            if {$name ne "time"} {
                dict set columns [string tolower $name] [list $times $column]
            }
        }
    }
    return $columns
}

# Samples of one edge of a load pin, from START to just before END, as time after the
# ramp's origin and share of the swing travelled.
proc ::irteb::real::window {times volts start end origin vdd edge} {
    set first [lsearch -sorted -real -bisect $times $start]
    set last [lsearch -sorted -real -bisect $times $end]
    if {[lindex $times $last] == $end} {
        incr last -1
    }
    set first [expr {max($first, 0)}]
    set shifted {}
    set levels {}
    foreach time [lrange $times $first $last] volt [lrange $volts $first $last] {
        lappend shifted [expr {$time - $origin}]
        lappend levels [expr {$edge eq "rise" ? $volt / $vdd : 1.0 - $volt / $vdd}]
    }
    list $shifted $levels
}

# Shares of the swing travelled between the Liberty slew thresholds of one edge
proc ::irteb::real::slew_window {thresholds edge} {
    if {$edge eq "rise"} {
        return [list [expr {[dict get $thresholds slew_lower_rise] / 100.0}] [expr {[dict get $thresholds slew_upper_rise] / 100.0}]]
    }
    list [expr {1.0 - [dict get $thresholds slew_upper_fall] / 100.0}] [expr {1.0 - [dict get $thresholds slew_lower_fall] / 100.0}]
}

# Worst distance outside the tightened band, and its level, over the samples whose level
# lies in WINDOW. A waveform's flat tail turns millivolts into nanoseconds, so this figure
# tells an escape on the edge from one in the tail.
proc ::irteb::real::edge_escape {values times levels tsat window} {
    lassign $window from to
    set inside_times {}
    set inside_levels {}
    foreach time $times level $levels {
        if {$level >= $from && $level <= $to} {
            lappend inside_times $time
            lappend inside_levels $level
        }
    }
    if {![llength $inside_times]} {
        return -code error -errorcode {IRTEB JUDGE} "no sample lies between [expr {$from * 100}]% and [expr {$to * 100}]% of the swing"
    }
    set verdict [::irteb::enclosure::judge_samples $values $inside_times $inside_levels $tsat]
    list [dict get $verdict tightened] [dict get $verdict tightened_level]
}

# Every load pin's waveform of one net at one input ramp against the ramp bounds of its
# linear tree, the pin capacitances taken at the T_sat that this run measured. Adds
# original, tightened (signed distances), tightened_level (the level of its worst sample),
# outside, samples and beyond to each pin, the worst distance between the slew thresholds
# and its level (edge_tightened, edge_level), and the distance of its wire delay outside
# the delay bounds at that T_sat (delay_original, delay_tightened).
#
# A real pin is pulled past the rails by the cells' own coupling (tens of mV), and no
# bound leaves the rails, so such a sample would lie infinitely far outside the band. The
# largest excursion past a rail is kept apart (beyond, in V), and the samples are judged
# with their levels held to the rails.
proc ::irteb::real::escapes {where figures columns parsed tech loadcaps loads fall_at stop} {
    variable rise_at
    set vdd [dict get $tech corner vdd]
    set thresholds [dict get $tech thresholds]
    set caps [::irteb::loads::pincaps $loadcaps [dict get $figures rise tsat] [dict get $figures fall tsat] [dict get $parsed net]]
    set tree [::irteb::rctree::build $parsed $tech $caps]
    foreach edge {rise fall} {
        set analysed [::irteb::rctree::analyse $tree $edge]
        set tsat [dict get $figures $edge tsat]
        set origin [dict get $figures $edge origin]
        lassign [expr {$edge eq "rise" ? [list $rise_at $fall_at] : [list $fall_at $stop]}] start end
        lassign [levels $thresholds $edge] from to
        set load 0
        foreach output $loads values $analysed {
            incr load
            set vector [string tolower "v([dict get $output prefix]_[dict get $output node])"]
            if {![dict exists $columns $vector]} {
                fail $where "no column $vector in the waveform files"
            }
            lassign [dict get $columns $vector] times volts
            lassign [window $times $volts $start $end $origin $vdd $edge] shifted levels
            set beyond 0.0
            set held {}
            foreach level $levels {
                set beyond [expr {max($beyond, $level - 1.0, -$level)}]
                lappend held [expr {min(max($level, 0.0), 1.0)}]
            }
            if {[catch {::irteb::enclosure::judge $values $shifted $held $tsat} verdict options]} {
                return -code error -errorcode [dict get $options -errorcode] "$where: load $load $edge: $verdict"
            }
            foreach name {original tightened outside samples tightened_level} {
                dict set figures $edge pins $load $name [dict get $verdict $name]
            }
            dict set figures $edge pins $load beyond [expr {$beyond * $vdd}]
            if {[catch {edge_escape $values $shifted $held $tsat [slew_window $thresholds $edge]} escape options]} {
                return -code error -errorcode [dict get $options -errorcode] "$where: load $load $edge: $escape"
            }
            lassign $escape distance level
            dict set figures $edge pins $load edge_tightened $distance
            dict set figures $edge pins $load edge_level $level

            set bounds [::irteb::bounds::delays [dict get $values td] [dict get $values tr] [dict get $values tp] \
                [dict get $values tpi] $tsat $from $to]
            set wire [dict get $figures $edge pins $load wire]
            dict set figures $edge pins $load delay_original [expr {max([dict get $bounds min_original] - $wire, $wire - [dict get $bounds max_original])}]
            dict set figures $edge pins $load delay_tightened [expr {max([dict get $bounds min] - $wire, $wire - [dict get $bounds max])}]
        }
    }
    return $figures
}
