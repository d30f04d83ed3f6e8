namespace eval ::irteb::loads {
    # PROBE
    # 2.5 kohm is the mean drive resistance of dlclkp_2 in the kit's tt tables at 35 fF.
    variable probe_ohms 2500.0

    # Probe ramps, as the full-swing duration T_sat of the saturating source (0 to 100%).
    # They run geometrically from 40 ps to 3.2 ns, a factor of about 1.87 apart.
    variable probe_ramps {40e-12 75e-12 140e-12 260e-12 490e-12 920e-12 1.7e-9 3.2e-9}

    # TRANSIENT
    variable first_edge 0.1e-9
    variable settle 0.8e-9          ;# after the end of every edge
    variable tail 50e-12            ;# after the end of the measured fall
    variable switch_time 20e-12     ;# edge of a held input that changes after the settling rise
    variable ramp_steps 400         ;# tstep and tmax are T_sat over this
    variable min_step 0.5e-12       ;# but never below this
    variable iterations 100         ;# bisection steps, each halves the interval

    # Held levels (1 is the supply) and open outputs of every cell whose pins can be measured.
    # With DE low the enable flop keeps whatever Q the operating point gave it (0 at tt and ss,
    # 1 at ff), so DE is high while the settling cycle loads D and low for the measured edges.
    variable cells {
        sky130_fd_sc_hd__dfrtp_2  {pin CLK  held {D 0 RESET_B 1}   open {Q}}
        sky130_fd_sc_hd__sdfxtp_1 {pin CLK  held {D 0 SCD 0 SCE 0} open {Q}}
        sky130_fd_sc_hd__edfxtp_1 {pin CLK  held {D 0 DE {1 0}}    open {Q}}
        sky130_fd_sc_hd__dlxtp_1  {pin GATE held {D 0}             open {Q}}
    }
    variable supply_ports {VPWR VPB}
    variable ground_ports {VGND VNB}
}

proc ::irteb::loads::fail {where message} {
    return -code error -errorcode {IRTEB LOADS} "$where: $message"
}

# Load pins that can be measured, as CELL/PIN
proc ::irteb::loads::pins {} {
    variable cells
    set keys {}
    dict for {cell entry} $cells {
        lappend keys $cell/[dict get $entry pin]
    }
    return $keys
}

# LINEAR CASE
# Normalized response of R*C = TAU to a saturating ramp of duration T (0 for a step).
proc ::irteb::loads::response {time tau ramp} {
    if {$time <= 0} {
        return 0.0
    }
    if {$ramp == 0} {
        return [expr {1.0 - exp(-$time / $tau)}]
    }
    if {$time <= $ramp} {
        return [expr {($time - $tau * (1.0 - exp(-$time / $tau))) / $ramp}]
    }
    return [expr {1.0 - $tau / $ramp * (exp(($ramp - $time) / $tau) - exp(-$time / $tau))}]
}

# 50% delay of the linear case from the ramp's 50% point
proc ::irteb::loads::linear_delay {ohms farads ramp} {
    variable iterations
    if {$ohms <= 0 || $farads <= 0 || $ramp < 0} {
        fail linear_delay "needs R > 0, C > 0 and a ramp >= 0, got $ohms, $farads, $ramp"
    }
    set tau [expr {$ohms * $farads}]
    # The crossing lies between the ramp's own and that of the step response delayed by the ramp.
    set low [expr {$ramp / 2.0}]
    set high [expr {$ramp + $tau * log(2.0)}]
    for {set step 0} {$step < $iterations} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[response $middle $tau $ramp] < 0.5} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0 - $ramp / 2.0}]
}

# Linear C with the given 50% delay. The delay lies between R*C*ln2 (step) and R*C (slow ramp).
proc ::irteb::loads::linear_cap {ohms delay ramp} {
    variable iterations
    if {$ohms <= 0 || $delay <= 0 || $ramp < 0} {
        fail linear_cap "needs R > 0, a delay > 0 and a ramp >= 0, got $ohms, $delay, $ramp"
    }
    set low [expr {0.5 * $delay / $ohms}]
    set high [expr {2.0 * $delay / $ohms}]
    if {[linear_delay $ohms $low $ramp] > $delay || [linear_delay $ohms $high $ramp] < $delay} {
        fail linear_cap "delay $delay is outside the range of R = $ohms with a $ramp s ramp"
    }
    for {set step 0} {$step < $iterations} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[linear_delay $ohms $middle $ramp] < $delay} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}


# DECK
proc ::irteb::loads::subckt_ports {path cell} {
    if {![file isfile $path]} {
        fail $path "no netlist for $cell"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    fail $path "no .subckt $cell"
}

# Step, stop and the times after which the measured rise and fall are looked for, at one ramp
proc ::irteb::loads::timing {ramp} {
    variable first_edge
    variable settle
    variable tail
    variable ramp_steps
    variable min_step
    if {![string is double -strict $ramp] || $ramp <= 0} {
        fail timing "probe ramp \"$ramp\" is not a positive number"
    }
    set pitch [expr {$ramp + $settle}]
    return [dict create \
        step [expr {max($ramp / $ramp_steps, $min_step)}] \
        rise_after [expr {$first_edge + 2 * $pitch - $settle / 2.0}] \
        fall_after [expr {$first_edge + 3 * $pitch - $settle / 2.0}] \
        stop [expr {$first_edge + 3 * $pitch + $ramp + $tail}]]
}

# Source of a held input. A pair of levels holds the first through the settling cycle's
# rise and switches to the second while CLK is high, before any measured edge.
proc ::irteb::loads::hold {cell port levels {prefix ""}} {
    variable first_edge
    variable settle
    variable switch_time
    foreach level $levels {
        if {$level ni {0 1}} {
            fail $cell "held level of $port is $levels, not 0, 1 or a pair of them"
        }
    }
    if {[llength $levels] == 1} {
        return "V${prefix}hold_$port ${prefix}hold_$port 0 [expr {$levels ? {{vdd}} : 0}]"
    }
    if {[llength $levels] != 2} {
        fail $cell "held level of $port is $levels, not 0, 1 or a pair of them"
    }
    lassign [lmap level $levels {expr {$level ? "{vdd}" : 0}}] before after
    set start [format %.6e [expr {$first_edge + $settle / 2.0}]]
    set end [format %.6e [expr {$first_edge + $settle / 2.0 + $switch_time}]]
    return "V${prefix}hold_$port ${prefix}hold_$port 0 PWL(0 $before {$start+1*tsat} $before {$end+1*tsat} $after)"
}

# Circuit of one measured pin behind its own probe resistor from the shared ramp. Node and
# instance names start with PREFIX, so that several pins share one deck. Returns the
# circuit lines, the saved vectors and the measure lines of one probe ramp.
proc ::irteb::loads::circuit {cell pin held open netlist prefix} {
    variable probe_ohms
    variable supply_ports
    variable ground_ports

    # PORTS
    set nodes {}
    set lines {}
    foreach port [subckt_ports $netlist $cell] {
        if {$port eq $pin} {
            lappend nodes ${prefix}pin
        } elseif {[dict exists $held $port]} {
            lappend nodes ${prefix}hold_$port
            lappend lines [hold $cell $port [dict get $held $port] $prefix]
        } elseif {$port in $supply_ports} {
            lappend nodes supply
        } elseif {$port in $ground_ports} {
            lappend nodes 0
        } elseif {$port in $open} {
            lappend nodes ${prefix}open_$port
        } else {
            fail $netlist "port $port of $cell is neither the measured pin, held, a supply nor an open output"
        }
    }
    if {"${prefix}pin" ni $nodes} {
        fail $netlist "$cell has no port $pin"
    }
    foreach port [concat [dict keys $held] $open] {
        if {"${prefix}hold_$port" ni $nodes && "${prefix}open_$port" ni $nodes} {
            fail $netlist "$cell has no port $port"
        }
    }
    # The 0 V source carries the probe current, whose integral is the charge that the pin draws.
    lappend lines "V${prefix}sense ramp ${prefix}probe 0" "R${prefix}probe ${prefix}probe ${prefix}pin [format %.6e $probe_ohms]" \
        "X${prefix}cell [join $nodes] $cell"

    # MEASURES
    # Every open output is watched from before the measured rise to the end.
    # ngspice prints measure names in lower case.
    set measures {}
    # The charge runs from the settled pin before the edge to the pin's own 50% crossing,
    # and the pin's level at both ends is measured with it.
    foreach edge {rise fall} {
        set from "td=\$&${edge}_from"
        lappend measures "  meas tran ${prefix}delay_${edge}_\$&index trig v(ramp) val=\$&half $edge=1 $from targ v(${prefix}pin) val=\$&half $edge=1 $from" \
            "  meas tran ${prefix}cross_${edge}_\$&index when v(${prefix}pin)=\$&half $edge=1 $from" \
            "  let until = ${prefix}cross_${edge}_\$&index" \
            "  meas tran ${prefix}start_${edge}_\$&index find v(${prefix}pin) at=\$&${edge}_from" \
            "  meas tran ${prefix}level_${edge}_\$&index find v(${prefix}pin) at=\$&until" \
            "  meas tran ${prefix}charge_${edge}_\$&index integ i(v${prefix}sense) from=\$&${edge}_from to=\$&until"
    }
    foreach port $open {
        set label [string tolower $port]
        foreach {name function} {high max low min} {
            lappend measures "  meas tran ${prefix}open_${label}_${name}_\$&index $function v(${prefix}open_$port) from=\$&rise_from to=\$&stop"
        }
    }
    lappend measures "  wrdata ${prefix}pin{\$&index}.txt v(ramp) v(${prefix}pin)"
    set saves [concat [list v(${prefix}pin) i(v${prefix}sense)] [lmap port $open {string cat v(${prefix}open_$port)}]]
    list $lines $saves $measures
}

# One deck for a single pin, with its names unprefixed
proc ::irteb::loads::deck {corner cell pin held open netlist {ramps {}}} {
    pins_deck $corner [list [dict create cell $cell pin $pin held $held open $open netlist $netlist prefix ""]] $ramps
}

# One deck for every pin of UNITS (dicts of cell, pin, held, open, netlist and prefix),
# so that the device models are loaded once for all of them.
proc ::irteb::loads::pins_deck {corner units {ramps {}}} {
    variable probe_ramps
    variable first_edge
    variable settle
    if {![llength $ramps]} {
        set ramps $probe_ramps
    }

    set includes {}
    set circuits {}
    set saves {}
    set measures {}
    set titles {}
    foreach unit $units {
        dict with unit {}
        lassign [circuit $cell $pin $held $open $netlist $prefix] lines unit_saves unit_measures
        set line ".include \"[file normalize $netlist]\""
        if {$line ni $includes} {
            lappend includes $line
        }
        lappend circuits {*}$lines
        lappend saves {*}$unit_saves
        lappend measures {*}$unit_measures
        lappend titles "$cell pin $pin"
    }

    # RAMP
    # Settling cycle, then the measured rise and fall. Edge k starts at
    # first_edge + k * (settle + tsat), and tsat is changed by alterparam for every ramp.
    set points {0 0}
    set level 0
    for {set edge 0} {$edge < 4} {incr edge} {
        set offset [format %.6e [expr {$first_edge + $edge * $settle}]]
        set start [expr {$edge ? "{$offset+$edge*tsat}" : $offset}]
        set end "{$offset+[expr {$edge + 1}]*tsat}"
        set from [expr {$level ? "{vdd}" : 0}]
        set level [expr {!$level}]
        set to [expr {$level ? "{vdd}" : 0}]
        lappend points $start $from $end $to
    }

    # PER RAMP
    set columns {ramps {} step {} stop {} rise_after {} fall_after {}}
    foreach ramp $ramps {
        set times [timing $ramp]
        dict lappend columns ramps [format %.6e $ramp]
        foreach name {step stop rise_after fall_after} {
            dict lappend columns $name [format %.6e [dict get $times $name]]
        }
    }

    return [::irteb::spice::template load_cap [dict create \
        TITLE [join $titles {, }] \
        HEADER [::irteb::spice::header $corner] \
        INCLUDES [join $includes \n] \
        FIRST_RAMP [lindex [dict get $columns ramps] 0] \
        RAMP [join $points] \
        CIRCUITS [join $circuits \n] \
        RAMPS [dict get $columns ramps] \
        STEPS [dict get $columns step] \
        STOPS [dict get $columns stop] \
        RISE_AFTER [dict get $columns rise_after] \
        FALL_AFTER [dict get $columns fall_after] \
        SAVES [join $saves] \
        MEASURES [join $measures \n]]]
}

# MEASUREMENT
# Every pin is in the same decks, so that the device models are loaded once a deck. The
# probe ramps are cut into two decks of about equal time steps (ramp_groups), so that
# the stage takes half as long where two cores are free.

# Time steps of the transients of a list of probe ramps
proc ::irteb::loads::ramp_work {ramps} {
    set work 0.0
    foreach ramp $ramps {
        set times [timing $ramp]
        set work [expr {$work + [dict get $times stop] / [dict get $times step]}]
    }
    return $work
}

# The probe ramps in order, cut where the first part's time steps reach half of all
proc ::irteb::loads::ramp_groups {ramps} {
    set total [ramp_work $ramps]
    set first {}
    foreach ramp $ramps {
        if {[llength $first] && [ramp_work $first] >= $total / 2.0} {
            break
        }
        lappend first $ramp
    }
    set rest [lrange $ramps [llength $first] end]
    if {![llength $rest]} {
        return [list $first]
    }
    list $first $rest
}
proc ::irteb::loads::measure {build corner pins netlist_dir} {
    variable cells
    variable probe_ohms
    variable probe_ramps
    if {![llength $pins]} {
        fail $build "no load pins to measure"
    }
    # Pins go into the decks in the order of the cells table whatever order they come in,
    # so that every bench writes the same decks for the same pins.
    set known [pins]
    set pins [lsort -command [list apply {{known first second} {
        expr {[lsearch -exact $known [join $first /]] - [lsearch -exact $known [join $second /]]}
    }} $known] $pins]
    set units {}
    set keys {}
    foreach entry $pins {
        if {[llength $entry] != 2} {
            fail $build "load pin \"$entry\" is not a CELL PIN pair"
        }
        lassign $entry cell pin
        if {![dict exists $cells $cell]} {
            fail $cell "no held levels for this cell, so its pins cannot be measured"
        }
        if {$pin ne [dict get $cells $cell pin]} {
            fail $cell "$pin is not the load pin [dict get $cells $cell pin] that is measured on this cell"
        }
        set key $cell/$pin
        if {$key in $keys} {
            fail $build "load pin $key is given twice"
        }
        lappend keys $key
        set prefix p[llength $keys]_
        lappend units [dict create cell $cell pin $pin held [dict get $cells $cell held] open [dict get $cells $cell open] \
            netlist [file join $netlist_dir $cell.spice] prefix $prefix]
    }
    set groups [ramp_groups $probe_ramps]
    set jobs {}
    set number 0
    foreach group $groups {
        incr number
        set outputs {}
        foreach unit $units {
            for {set index 0} {$index < [llength $group]} {incr index} {
                lappend outputs [dict get $unit prefix]pin$index.txt
            }
        }
        lappend jobs [dict create name load_pins_$number deck [pins_deck $corner $units $group] outputs $outputs \
            cost [ramp_work $group]]
    }
    set folders [::irteb::spice::run $build $jobs "load pins"]

    set caps {}
    set charged {}
    foreach unit $units key $keys {
        dict set caps $key {rise {} fall {}}
        dict set charged $key {rise {} fall {}}
    }
    foreach job $jobs group $groups {
        set folder [dict get $folders [dict get $job name]]
        set values [::irteb::spice::measures [file join $folder run.log]]
        foreach unit $units key $keys {
            set prefix [dict get $unit prefix]
            foreach edge {rise fall} {
                set index 0
                foreach ramp $group {
                    set delay [measured $folder $values ${prefix}delay_${edge}_$index]
                    if {$delay <= 0} {
                        fail $folder "${prefix}delay_${edge}_$index is $delay, not positive"
                    }
                    dict set caps $key $edge [concat [dict get $caps $key $edge] [list [list $ramp [linear_cap $probe_ohms $delay $ramp]]]]
                    dict set charged $key $edge [concat [dict get $charged $key $edge] \
                        [list [list $ramp [charge_cap $folder $values $prefix $edge $index [dict get $corner vdd]]]]]
                    incr index
                }
            }
            check_state $folder [dict get $unit open] $values $corner $prefix $group
        }
    }
    set path [file join $build loads.txt]
    store $path $caps "delay-matched load-pin capacitances, read by the trees of the bounds"
    set charge_path [file join $build loads_charge.txt]
    store $charge_path $charged "charge-matched load-pin capacitances, read by the drive stage"
    dict create delay [read $path] charge [read $charge_path]
}

# One measure of a run log, which must be there
proc ::irteb::loads::measured {folder values name} {
    if {![dict exists $values $name]} {
        fail $folder "no $name in run.log"
    }
    dict get $values $name
}

# Charge-matched capacitance of one pin, edge and probe ramp: the charge that the pin drew
# through its probe from the settled level before the edge to its own 50% crossing, over
# the voltage that it moved. A linear capacitor gives back its own value. The charge must
# flow in the sense of the edge and the pin must have moved by more than a tenth of the
# supply, or the measurement is not of this edge.
proc ::irteb::loads::charge_cap {folder values prefix edge index vdd} {
    set charge [measured $folder $values ${prefix}charge_${edge}_$index]
    set moved [expr {[measured $folder $values ${prefix}level_${edge}_$index]
        - [measured $folder $values ${prefix}start_${edge}_$index]}]
    set sense [expr {$edge eq "rise" ? 1.0 : -1.0}]
    if {!($sense * $moved > 0.1 * $vdd)} {
        fail $folder "the pin moves by $moved V from ${prefix}start_${edge}_$index to ${prefix}level_${edge}_$index, not by a tenth of the supply with the $edge edge"
    }
    if {!($sense * $charge > 0)} {
        fail $folder "${prefix}charge_${edge}_$index is $charge C, not with the $edge edge"
    }
    expr {$charge / $moved}
}

# Run logs of the load-pin decks in a build folder
proc ::irteb::loads::logs {build} {
    set logs [lsort [glob -nocomplain -directory [file join $build runs] -type f load_*/run.log]]
    if {![llength $logs]} {
        fail $build "no load-pin run logs"
    }
    return $logs
}

# An open output that swings by more than a tenth of the supply during the measured
# edges means that the cell changed state, so its edges measured more than the clock pin.
proc ::irteb::loads::check_state {folder open values corner {prefix ""} {ramps {}}} {
    variable probe_ramps
    if {![llength $ramps]} {
        set ramps $probe_ramps
    }
    set limit [expr {0.1 * [dict get $corner vdd]}]
    foreach port $open {
        set label [string tolower $port]
        set index 0
        foreach ramp $ramps {
            set swing [expr {[measured $folder $values ${prefix}open_${label}_high_$index]
                - [measured $folder $values ${prefix}open_${label}_low_$index]}]
            if {$swing > $limit} {
                fail $folder [format "%s swings by %.3f V during the measured edges of the %g ps ramp, so the cell changed state" \
                    $prefix$port $swing [expr {$ramp * 1e12}]]
            }
            incr index
        }
    }
}

# CAPACITANCE FILE
proc ::irteb::loads::store {path caps {about ""}} {
    set channel [open $path.partial w]
    puts $channel "# written by lib/loads.tcl[expr {$about eq "" ? "" : ": $about"}]"
    dict for {key edges} $caps {
        lassign [split $key /] cell pin
        foreach {edge points} [list rise [dict get $edges rise] fall [dict get $edges fall]] {
            foreach point $points {
                lassign $point ramp farads
                puts $channel [format "%s %s %s %.9e %.9e" $cell $pin $edge $ramp $farads]
            }
        }
    }
    close $channel
    file rename -force $path.partial $path
}

proc ::irteb::loads::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc ::irteb::loads::read {path} {
    if {![file isfile $path]} {
        fail $path "no capacitance file"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    # LINES
    set entries {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $text]
        if {[llength $words] != 5} {
            fail $path:$number "expected CELL PIN rise|fall T_SAT FARADS, found \"$text\""
        }
        lassign $words cell pin edge ramp_text farads_text
        if {$edge ni {rise fall}} {
            fail $path:$number "edge \"$edge\" is neither rise nor fall"
        }
        if {![number $ramp_text]} {
            fail $path:$number "probe ramp \"$ramp_text\" is not a number"
        }
        if {![number $farads_text]} {
            fail $path:$number "capacitance \"$farads_text\" is not a number"
        }
        set ramp [scan $ramp_text %g]
        set farads [scan $farads_text %g]
        if {$ramp <= 0} {
            fail $path:$number "probe ramp $ramp_text is not positive"
        }
        if {$farads <= 0} {
            fail $path:$number "capacitance $farads_text is not positive"
        }
        set key $cell/$pin
        if {[dict exists $entries $key $edge $ramp]} {
            fail $path:$number "$cell $pin $edge at $ramp_text s is given twice"
        }
        dict set entries $key $edge $ramp [list $farads $number]
    }
    if {![dict size $entries]} {
        fail $path "no load pins"
    }

    # PER PIN
    # A pin needs both edges at the same ramps, and at least two of them to interpolate.
    set caps {}
    dict for {key edges} $entries {
        lassign [split $key /] cell pin
        foreach edge {rise fall} other {fall rise} {
            if {![dict exists $edges $edge]} {
                set line [lindex [lsort -integer [lmap {ramp entry} [dict get $edges $other] {lindex $entry 1}]] 0]
                fail $path:$line "$cell $pin has $other capacitances and no $edge"
            }
        }
        foreach edge {rise fall} other {fall rise} {
            dict for {ramp entry} [dict get $edges $edge] {
                if {![dict exists $edges $other $ramp]} {
                    fail $path:[lindex $entry 1] "$cell $pin $edge at $ramp s has no $other at the same ramp"
                }
            }
            if {[dict size [dict get $edges $edge]] < 2} {
                set line [lindex [dict values [dict get $edges $edge]] 0 1]
                fail $path:$line "$cell $pin $edge has one probe ramp, and interpolation needs two"
            }
        }
        foreach edge {rise fall} {
            set points [lmap {ramp entry} [dict get $edges $edge] {list $ramp [lindex $entry 0]}]
            dict set caps $key $edge [lsort -real -index 0 $points]
        }
    }
    return $caps
}

# INTERPOLATION
proc ::irteb::loads::picoseconds {seconds} {
    format %.9g [expr {$seconds * 1e12}]
}

# Capacitance of one pin and edge at ramp TSAT, linear in T_sat between probe ramps.
# WHERE (the net) heads every error.
proc ::irteb::loads::at {caps key edge tsat where} {
    if {![dict exists $caps $key]} {
        fail $where "no measured capacitance for load pin $key"
    }
    if {$edge ni {rise fall}} {
        fail $where "edge \"$edge\" is neither rise nor fall"
    }
    if {![string is double -strict $tsat]} {
        fail $where "T_sat \"$tsat\" is not a number"
    }
    set points [dict get $caps $key $edge]
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {!($tsat >= $first && $tsat <= $last)} {
        fail $where "T_sat [picoseconds $tsat] ps of the $edge edge at $key is outside the probe ramps,\
            [picoseconds $first] to [picoseconds $last] ps"
    }
    foreach point $points {
        if {$tsat == [lindex $point 0]} {
            return [lindex $point 1]
        }
    }
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low low_ramp low_farads
        lassign $high high_ramp high_farads
        if {$tsat < $high_ramp} {
            return [expr {$low_farads + ($high_farads - $low_farads) * ($tsat - $low_ramp) / ($high_ramp - $low_ramp)}]
        }
    }
}

# Every pin of CAPS as {rise F fall F}, each edge at its own T_sat
proc ::irteb::loads::pincaps {caps tsat_rise tsat_fall where} {
    set result {}
    foreach key [dict keys $caps] {
        dict set result $key [dict create \
            rise [at $caps $key rise $tsat_rise $where] \
            fall [at $caps $key fall $tsat_fall $where]]
    }
    return $result
}
