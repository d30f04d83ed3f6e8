namespace eval ::irteb::loads {
    # PROBE
    # 2.5 kohm and a 240 ps ramp (144 ps from 20% to 80%) are the mean drive resistance and
    # output slew of dlclkp_2 in the kit's tt tables at 35 fF, about a median generated net.
    variable probe_ohms 2500.0
    variable ramp_time 240e-12      ;# 0 to 100%

    # TRANSIENT
    variable first_edge 0.2e-9
    variable edge_gap 1.0e-9        ;# settling time after every edge
    variable time_step 0.1e-12      ;# tstep and tmax
    variable iterations 100         ;# bisection steps, each halves the interval

    # Held levels (1 is the supply) and open outputs of every cell whose pins can be measured
    variable cells {
        sky130_fd_sc_hd__dfrtp_2 {pin CLK held {D 0 RESET_B 1} open {Q}}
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

proc ::irteb::loads::deck {corner cell pin held open netlist} {
    variable probe_ohms
    variable ramp_time
    variable first_edge
    variable edge_gap
    variable time_step
    variable supply_ports
    variable ground_ports

    # PORTS
    set nodes {}
    set holds {}
    foreach port [subckt_ports $netlist $cell] {
        if {$port eq $pin} {
            lappend nodes pin
        } elseif {[dict exists $held $port]} {
            set level [dict get $held $port]
            if {$level ni {0 1}} {
                fail $cell "held level of $port is $level, not 0 or 1"
            }
            lappend nodes hold_$port
            lappend holds "Vhold_$port hold_$port 0 [expr {$level ? {{vdd}} : 0}]"
        } elseif {$port in $supply_ports} {
            lappend nodes supply
        } elseif {$port in $ground_ports} {
            lappend nodes 0
        } elseif {$port in $open} {
            lappend nodes open_$port
        } else {
            fail $netlist "port $port of $cell is neither the measured pin, held, a supply nor an open output"
        }
    }
    if {"pin" ni $nodes} {
        fail $netlist "$cell has no port $pin"
    }
    foreach port [concat [dict keys $held] $open] {
        if {"hold_$port" ni $nodes && "open_$port" ni $nodes} {
            fail $netlist "$cell has no port $port"
        }
    }

    # RAMP
    # Settling cycle, then the measured rise and fall
    set points {0 0}
    set level 0
    for {set edge 0} {$edge < 4} {incr edge} {
        set start [expr {$first_edge + $edge * $edge_gap}]
        set end [expr {$start + $ramp_time}]
        set from [expr {$level ? "{vdd}" : 0}]
        set level [expr {!$level}]
        set to [expr {$level ? "{vdd}" : 0}]
        lappend points [format %.6e $start] $from [format %.6e $end] $to
    }
    set rise_after [expr {$first_edge + 2 * $edge_gap - $edge_gap / 2.0}]
    set fall_after [expr {$first_edge + 3 * $edge_gap - $edge_gap / 2.0}]
    set stop [expr {$first_edge + 3 * $edge_gap + $ramp_time + $edge_gap / 4.0}]

    return [::irteb::spice::template load_cap [dict create \
        CELL $cell PIN $pin \
        HEADER [::irteb::spice::header $corner] \
        NETLIST [file normalize $netlist] \
        HOLDS [join $holds \n] \
        RAMP [join $points] \
        PROBE [format %.6e $probe_ohms] \
        PORTS [join $nodes] \
        STEP [format %.6e $time_step] \
        STOP [format %.6e $stop] \
        RISE_AFTER [format %.6e $rise_after] \
        FALL_AFTER [format %.6e $fall_after] \
        OUTPUT pin.txt]]
}

# MEASUREMENT
proc ::irteb::loads::measure {build corner pins netlist_dir} {
    variable cells
    variable probe_ohms
    variable ramp_time
    if {![llength $pins]} {
        fail $build "no load pins to measure"
    }
    set jobs {}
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
        set netlist [file join $netlist_dir $cell.spice]
        set text [deck $corner $cell $pin [dict get $cells $cell held] [dict get $cells $cell open] $netlist]
        lappend jobs [dict create name load_${cell}_$pin deck $text outputs {pin.txt}]
    }

    set folders [::irteb::spice::run $build $jobs]

    set caps {}
    foreach job $jobs key $keys {
        set folder [dict get $folders [dict get $job name]]
        set values [::irteb::spice::measures [file join $folder run.log]]
        foreach edge {rise fall} {
            if {![dict exists $values delay_$edge]} {
                fail $folder "no delay_$edge in run.log"
            }
            set delay [dict get $values delay_$edge]
            if {$delay <= 0} {
                fail $folder "delay_$edge is $delay, not positive"
            }
            dict set caps $key $edge [linear_cap $probe_ohms $delay $ramp_time]
        }
    }
    set path [file join $build loads.txt]
    store $path $caps
    return [read $path]
}

# CAPACITANCE FILE
proc ::irteb::loads::store {path caps} {
    set channel [open $path.partial w]
    puts $channel "# written by lib/loads.tcl"
    dict for {key edges} $caps {
        lassign [split $key /] cell pin
        puts $channel [format "%s %s rise %.9e" $cell $pin [dict get $edges rise]]
        puts $channel [format "%s %s fall %.9e" $cell $pin [dict get $edges fall]]
    }
    close $channel
    file rename -force $path.partial $path
}

proc ::irteb::loads::read {path} {
    if {![file isfile $path]} {
        fail $path "no capacitance file"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel
    set caps {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $text]
        if {[llength $words] != 4} {
            fail $path:$number "expected CELL PIN rise|fall FARADS, found \"$text\""
        }
        lassign $words cell pin edge value
        if {$edge ni {rise fall}} {
            fail $path:$number "edge \"$edge\" is neither rise nor fall"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            fail $path:$number "capacitance \"$value\" is not a number"
        }
        set farads [scan $value %g]
        if {$farads <= 0} {
            fail $path:$number "capacitance $value is not positive"
        }
        if {[dict exists $caps $cell/$pin $edge]} {
            fail $path:$number "$cell $pin $edge is given twice"
        }
        dict set caps $cell/$pin $edge $farads
    }
    if {![dict size $caps]} {
        fail $path "no load pins"
    }
    dict for {key edges} $caps {
        foreach edge {rise fall} {
            if {![dict exists $edges $edge]} {
                fail $path "$key has no $edge capacitance"
            }
        }
    }
    return $caps
}
