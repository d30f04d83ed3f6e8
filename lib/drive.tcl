namespace eval ::irteb::drive {
    # Clock gates, their output pin and the inputs held for the measurement (1 is the supply)
    variable drivers {
        sky130_fd_sc_hd__dlclkp_2 {pin GCLK clock CLK held {GATE 1}}
        sky130_fd_sc_hd__sdlclkp_4 {pin GCLK clock CLK held {GATE 1 SCE 0}}
    }
    variable supply_ports {VPWR VPB}
    variable ground_ports {VGND VNB}

    variable default_slews {50e-12 250e-12}    ;# CLK input slews, 20% to 80%

    # TRANSIENT
    variable rise_at 20e-12
    # Later passes hold tstep and tmax at ramp_steps to the shortest output ramp of the
    # batch that the pass before measured, within time_step and longest_step. ngspice's
    # meas reads a crossing off the straight line between two time points, and its own
    # truncation-error control, even tightened, moved a slew by more than 0.1% on about
    # as many points as this step takes (Method, section Clock gates).
    variable time_step 1e-12        ;# shortest
    variable longest_step 5e-12
    variable ramp_steps 40
    # The first pass only picks the pin capacitances for the second, and has no measured
    # ramp to size a step on, so ngspice sizes its steps from the truncation error up to
    # first_longest. The default chgtol of 1e-14 C is more than the charge of a whole
    # femtofarad pin at the rail, and left that control idle on these nets.
    variable first_step 10e-12      ;# tstep
    variable first_longest 100e-12  ;# tmax
    variable first_options {chgtol=1e-18}

    # GAP AFTER EACH CLK EDGE
    # Every input ramp of a deck gets its own gap: the ramp itself plus, on the first pass,
    # 1 ns and five time constants of the net's total capacitance behind settle_ohms (twice
    # the output resistance of dlclkp_2 at ss in a trial run), and on later passes the
    # driver delay and settle_ramps output ramps that the pass before measured plus
    # window_margin. An exponential tail is within 1% after 4.6 time constants, and T_sat
    # is 2.3 of them. Batches are cut on the gap of the slowest ramp with settle_margin
    # instead. The deck checks that every driver pin has settled, so a gap that is too
    # short stops the stage.
    variable settle_ohms 10e3
    variable settle_margin 0.2e-9   ;# batches only
    variable settle_ramps 2.5
    variable window_margin 50e-12
    variable settled 0.01           ;# share of the swing left at the end of a gap

    # A deck of 17 nets (850 transistors) over a 1.9 ns gap took 87 s at ff, three times
    # any other drive deck, so transistors times gap is also held to batch_work.
    variable batch_transistors 1000
    variable batch_work 0.7e-6      ;# transistor seconds
    variable gap_spread 1.5
    variable batch_nodes 5000
    variable passes 2               ;# the pin capacitances follow the measured slew
}

proc ::irteb::drive::fail {where message} {
    return -code error -errorcode {IRTEB DRIVE} "$where: $message"
}

proc ::irteb::drive::spice_value {value} {
    format %.6e $value
}

# SLEWS
# A Liberty slew is the time between the slew thresholds divided by slew_derate_from_library.
# The saturating ramp with the same threshold crossings lasts that time over the share of
# the swing between the thresholds.

proc ::irteb::drive::threshold_span {thresholds edge} {
    expr {([dict get $thresholds slew_upper_$edge] - [dict get $thresholds slew_lower_$edge]) / 100.0}
}

proc ::irteb::drive::slew_to_tsat {thresholds edge slew} {
    if {!($slew > 0)} {
        fail slew "slew $slew is not positive"
    }
    expr {$slew * [dict get $thresholds slew_derate] / [threshold_span $thresholds $edge]}
}

# The Liberty slew of an input ramp of T_sat, the inverse of slew_to_tsat
proc ::irteb::drive::tsat_to_slew {thresholds edge tsat} {
    expr {$tsat * [threshold_span $thresholds $edge] / [dict get $thresholds slew_derate]}
}

proc ::irteb::drive::time_to_slew {thresholds edge time} {
    expr {$time / [dict get $thresholds slew_derate]}
}

# NETLISTS

# Driver instance on net prefix; CLK is clk and the output is node 0 of the tree.
proc ::irteb::drive::instance {cell prefix netlist} {
    variable drivers
    variable supply_ports
    variable ground_ports
    set held [dict get $drivers $cell held]
    set nodes {}
    foreach port [::irteb::loads::subckt_ports $netlist $cell] {
        if {$port eq [dict get $drivers $cell clock]} {
            lappend nodes clk
        } elseif {$port eq [dict get $drivers $cell pin]} {
            lappend nodes ${prefix}_0
        } elseif {[dict exists $held $port]} {
            lappend nodes [expr {[dict get $held $port] ? "supply" : "0"}]
        } elseif {$port in $supply_ports} {
            lappend nodes supply
        } elseif {$port in $ground_ports} {
            lappend nodes 0
        } else {
            fail $netlist "port $port of $cell is neither CLK, the output, held nor a supply"
        }
    }
    return "x$prefix [join $nodes] $cell"
}

# DECKS

# Time after a CLK edge that the slowest net of BATCH needs, with MARGIN added to the
# measured part
proc ::irteb::drive::settle_time {batch margin} {
    variable settle_ohms
    variable settle_ramps
    set need 0.0
    foreach entry $batch {
        set previous [dict get $entry previous]
        if {![dict size $previous]} {
            set need [expr {max($need, 1e-9 + 5.0 * $settle_ohms * [dict get $entry total])}]
            continue
        }
        dict for {tsat last} $previous {
            set need [expr {max($need, max([dict get $last rise delay], [dict get $last fall delay])
                + $settle_ramps * max([dict get $last rise tsat], [dict get $last fall tsat]) + $margin)}]
        }
    }
    return $need
}

# Gap of the slowest input ramp, on which the batches are cut
proc ::irteb::drive::gap {batch tsats} {
    variable settle_margin
    expr {[settle_time $batch $settle_margin] + [tcl::mathfunc::max {*}$tsats]}
}

# Gap after each CLK edge at every input ramp of TSATS, in their order
proc ::irteb::drive::windows {batch tsats} {
    variable window_margin
    set need [settle_time $batch $window_margin]
    lmap tsat $tsats {expr {$tsat + $need}}
}

# One deck a batch of nets, each placed twice: a rising copy with the rise pin
# capacitances and a falling copy with the fall ones. A net's trees differ between input
# ramps in their pin capacitances only, so the deck loads the models once and alters
# those and the falling CLK edge for each input ramp before its transient. TIMING holds
# tstep, tmax and the options line of every transient.
proc ::irteb::drive::deck {corner thresholds batch tsats netlists timing} {
    variable rise_at

    set gaps [windows $batch $tsats]
    set tstep [dict get $timing tstep]

    set includes {}
    set circuits {}
    set saves {}
    set measures {}
    set index 0
    foreach entry $batch {
        incr index
        set cell [dict get $entry driver]
        set netlist [file join $netlists $cell.spice]
        set line ".include \"[file normalize $netlist]\""
        if {$line ni $includes} {
            lappend includes $line
        }
        set first [dict get $entry trees [lindex $tsats 0]]
        foreach edge {rise fall} {
            set prefix [string index $edge 0]$index
            lappend circuits "* [dict get $entry net] $edge"
            lappend circuits [instance $cell $prefix $netlist]
            lappend circuits {*}[::irteb::rctree::spice_lines $first $edge $prefix 1]
            lappend saves "v(${prefix}_0)"
        }
        set r "v(r${index}_0)"
        set f "v(f${index}_0)"
        lappend measures \
            "meas tran dr$index trig v(clk) val=\$&vin_rise rise=1 targ $r val=\$&vout_rise rise=1" \
            "meas tran sr$index trig $r val=\$&vlow_rise rise=1 targ $r val=\$&vhigh_rise rise=1" \
            "meas tran hr$index find $r at=@FALL_AT@" \
            "meas tran hf$index find $f at=@FALL_AT@" \
            "meas tran df$index trig v(clk) val=\$&vin_fall fall=1 targ $f val=\$&vout_fall fall=1" \
            "meas tran sf$index trig $f val=\$&vhigh_fall fall=1 targ $f val=\$&vlow_fall fall=1" \
            "meas tran lf$index find $f at=@END@" \
            "echo \"drive @RUN@ $index delay_rise \$&dr$index slew_rise \$&sr$index high_rise \$&hr$index high_fall \$&hf$index delay_fall \$&df$index slew_fall \$&sf$index low_fall \$&lf$index\""
    }

    # RUNS
    set runs {}
    # Each run echoes its own position in the list, because ngspice prints a number back
    # with 6 digits and a T_sat would not match itself.
    foreach tsat $tsats gap $gaps {
        set value [spice_value $tsat]
        set run [llength [lsearch -all $runs reset]]
        set fall_at [expr {$rise_at + $gap}]
        set stop [expr {$fall_at + $gap}]
        lappend runs "alterparam tclk=$value" "alterparam tfall=[spice_value $fall_at]"
        set index 0
        foreach entry $batch {
            incr index
            set tree [dict get $entry trees $tsat]
            foreach edge {rise fall} {
                dict for {name farads} [::irteb::rctree::pin_values $tree $edge [string index $edge 0]$index] {
                    lappend runs "alterparam $name=[spice_value $farads]"
                }
            }
        }
        set times [list @RUN@ $run @FALL_AT@ [spice_value $fall_at] @END@ [spice_value [expr {$stop - 2.0 * $tstep}]]]
        lappend runs reset "tran [spice_value $tstep] [spice_value $stop] 0 [spice_value [dict get $timing tmax]]" \
            {*}[thresholds_lines $thresholds] {*}[string map $times $measures] "destroy all"
    }

    ::irteb::spice::template drive [dict create \
        HEADER [::irteb::spice::header $corner] \
        NETLISTS [join $includes \n] \
        FIRST_TSAT [spice_value [lindex $tsats 0]] \
        RISE_AT [spice_value $rise_at] FALL_AT [spice_value [expr {$rise_at + [lindex $gaps 0]}]] \
        OPTIONS [dict get $timing options] \
        CIRCUITS [join $circuits \n] \
        SAVES [join $saves] \
        RUNS [join $runs \n]]
}

proc ::irteb::drive::thresholds_lines {thresholds} {
    set lines {}
    foreach edge {rise fall} {
        foreach {name value} [list \
            vin_$edge [dict get $thresholds input_$edge] vout_$edge [dict get $thresholds output_$edge] \
            vlow_$edge [dict get $thresholds slew_lower_$edge] vhigh_$edge [dict get $thresholds slew_upper_$edge]] {
            lappend lines "let $name = v(supply)\[0\] * [expr {$value / 100.0}]"
        }
    }
    return $lines
}

# Transient settings of one batch's deck on a pass
proc ::irteb::drive::timing {pass batch} {
    variable first_step
    variable first_longest
    variable first_options
    if {$pass == 1} {
        return [dict create tstep $first_step tmax $first_longest options ".options $first_options"]
    }
    set step [pass_step $batch]
    dict create tstep $step tmax $step options ""
}

# Step of a later pass: the shortest output T_sat of the batch, either edge and every
# input ramp, over ramp_steps, kept within time_step and longest_step
proc ::irteb::drive::pass_step {batch} {
    variable time_step
    variable longest_step
    variable ramp_steps
    set shortest Inf
    foreach entry $batch {
        dict for {tsat last} [dict get $entry previous] {
            foreach edge {rise fall} {
                set shortest [expr {min($shortest, [dict get $last $edge tsat])}]
            }
        }
    }
    if {$shortest == Inf} {
        fail [dict get [lindex $batch 0] net] "no output ramp from the pass before, so no step"
    }
    expr {min($longest_step, max($time_step, $shortest / $ramp_steps))}
}

# Cut the nets into batches of at most batch_transistors driver transistors, batch_nodes
# linear nodes and batch_work transistor seconds, in order of the gap that each needs, and
# start a new batch where a net needs more than gap_spread times the batch's first, so
# that one slow net does not lengthen the transient of many fast ones. A net larger than a
# batch runs in a deck of its own.
proc ::irteb::drive::batches {entries counts} {
    variable batch_transistors
    variable batch_work
    variable batch_nodes
    variable gap_spread
    set sorted [lsort -real -index 1 [lmap entry $entries {list $entry [gap [list $entry] 0.0] [dict get $entry total]}]]
    set batches {}
    set current {}
    set transistors 0
    set nodes 0
    foreach pair $sorted {
        lassign $pair entry need
        if {![llength $current]} {
            set shortest $need
        }
        set size [expr {2 * [dict get $counts [dict get $entry driver]]}]
        set linear [expr {2 * [llength [dict get $entry trees [dict get $entry first] parent]]}]
        if {[llength $current] && ($transistors + $size > $batch_transistors || $nodes + $linear > $batch_nodes
                || $need > $gap_spread * $shortest || ($transistors + $size) * $need > $batch_work)} {
            set shortest $need
            lappend batches $current
            set current {}
            set transistors 0
            set nodes 0
        }
        lappend current $entry
        incr transistors $size
        incr nodes $linear
    }
    if {[llength $current]} {
        lappend batches $current
    }
    return $batches
}

# Lines "drive RUN INDEX NAME VALUE ..." of one run log, RUN the position of the input
# ramp in tsats; returns INDEX -> TSAT -> NAME -> VALUE.
proc ::irteb::drive::read_log {log tsats count} {
    set expected {delay_rise slew_rise high_rise high_fall delay_fall slew_fall low_fall}
    set found {}
    foreach pair [::irteb::spice::tagged $log drive] {
        lassign $pair number words
        set where $log:$number
        if {[llength $words] != 3 + 2 * [llength $expected]} {
            fail $where "drive line with [llength $words] words: \"$words\""
        }
        lassign $words - run index
        if {![string is integer -strict $run] || $run < 0 || $run >= [llength $tsats]} {
            fail $where "run $run is not one of the deck's [llength $tsats] input ramps"
        }
        set matched [lindex $tsats $run]
        if {![string is integer -strict $index] || $index < 1 || $index > $count} {
            fail $where "net index $index is outside 1 to $count"
        }
        set values [::irteb::spice::named_values $where [lrange $words 3 end] $expected "of net $index"]
        if {[dict exists $found $index $matched]} {
            fail $where "[lindex $expected 0] of net $index at input ramp [spice_value $matched] is printed twice"
        }
        dict set found $index $matched $values
    }
    for {set index 1} {$index <= $count} {incr index} {
        foreach tsat $tsats {
            if {![dict exists $found $index $tsat]} {
                fail $log "no measurement of net $index at input ramp [spice_value $tsat]"
            }
        }
    }
    return $found
}

# A pin must be within settled of the supply before the falling CLK edge and of ground
# at the end of the transient.
proc ::irteb::drive::settle {where what high low vdd} {
    variable settled
    if {$high < (1.0 - $settled) * $vdd} {
        fail $where "$what is at $high V before the falling CLK edge, not settled within $settled of $vdd V"
    }
    if {$low > $settled * $vdd} {
        fail $where "$what is at $low V at the end, not settled within $settled of 0 V"
    }
}

# Checks of one net's measurement at one input ramp; returns the rise and fall figures.
proc ::irteb::drive::judge {where values vdd thresholds} {
    foreach name {delay_rise slew_rise delay_fall slew_fall} {
        if {!([dict get $values $name] > 0)} {
            fail $where "$name is [dict get $values $name], not positive"
        }
    }
    settle $where "the driver pin" [expr {min([dict get $values high_rise], [dict get $values high_fall])}] \
        [dict get $values low_fall] $vdd
    set result {}
    foreach edge {rise fall} {
        set time [dict get $values slew_$edge]
        dict set result $edge [dict create delay [dict get $values delay_$edge] \
            slew [time_to_slew $thresholds $edge $time] \
            tsat [expr {$time / [threshold_span $thresholds $edge]}]]
    }
    return $result
}

# STAGE

# Every net's clock gate on its linear tree, at each CLK input slew. LOADCAPS are the
# charge-matched pin capacitances of the loads stage, because they give the clock gate the
# charge that the real pins draw up to its 50% point (Method, section Load pins), where
# the delay-matched ones of the trees overstate it. The pin capacitances depend on the
# driver's own slew, so the first pass takes them at the middle probe ramp
# and every later pass at the slew that the pass before measured. Returns a dict with
# nets (NET -> driver, file, inputs {TSAT_IN -> {rise {delay slew tsat} fall {...}}},
# pincaps {TSAT_IN -> {rise ... fall ...}}), refused and figures. With REFUSE, a net
# whose measured slew lies outside the probe ramps is left out of the passes after and
# named in refused with the reason, where it would otherwise stop the stage.
proc ::irteb::drive::measure {build tech loadcaps files slews netlists {refuse 0}} {
    variable passes
    set corner [dict get $tech corner]
    set thresholds [dict get $tech thresholds]
    if {![llength $slews]} {
        fail $build "no input slews"
    }
    set tsats [lmap slew $slews {slew_to_tsat $thresholds rise $slew}]
    set sorted [lsort -real -unique $tsats]
    if {[llength $sorted] != [llength $tsats]} {
        fail $build "input slews [join $slews {, }] are given twice"
    }
    lassign [read_nets $files $netlists] parsed counts

    # PASSES
    # The first pass runs the first input ramp alone, because the clock gate's output slew
    # hardly depends on its input ramp, and every pass after it runs them all.
    set previous {}
    set refused {}
    set peak 0.0
    set decks 0
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set inputs [expr {$pass == 1 ? [lrange $tsats 0 0] : $tsats}]
        set entries [pass_entries $parsed $tech $loadcaps $tsats $inputs $previous $refuse refused]
        if {![llength $entries]} {
            fail $build "every net was refused: [join [dict values $refused] {; }]"
        }
        lassign [run_pass $build $pass $entries $counts $corner $thresholds $inputs $netlists] previous pass_peak pass_decks
        set peak [expr {max($peak, $pass_peak)}]
        incr decks $pass_decks
    }

    set residual [residual $previous $loadcaps $refuse refused]
    dict for {net reason} $refused {
        dict unset previous $net
    }
    return [dict create nets $previous inputs $tsats refused $refused \
        figures [dict create ngspice_peak_mb $peak decks $decks pincap_residual_pct $residual]]
}

# A net file's driver must be a clock gate that the stage drives, from its output pin
proc ::irteb::drive::check_driver {file parsed} {
    variable drivers
    set cell [dict get $parsed driver cell]
    set where $file:[dict get $parsed driver line]
    if {![dict exists $drivers $cell]} {
        fail $where "$cell is not a clock gate that IRTEB drives ([join [dict keys $drivers] {, }])"
    }
    if {[dict get $parsed driver pin] ne [dict get $drivers $cell pin]} {
        fail $where "$cell drives from [dict get $drivers $cell pin], not [dict get $parsed driver pin]"
    }
}

# Parsed net files, each driven from the pin of a known clock gate, and the transistor
# count of each clock gate
proc ::irteb::drive::read_nets {files netlists} {
    set parsed {}
    set counts {}
    foreach file $files {
        set net [::irteb::rctree::parse $file]
        check_driver $file $net
        set cell [dict get $net driver cell]
        if {![dict exists $counts $cell]} {
            dict set counts $cell [::irteb::netlist::transistors [file join $netlists $cell.spice] $cell]
        }
        lappend parsed $net
    }
    list $parsed $counts
}

# One entry a net for a pass over INPUTS, with its tree at each input ramp. The first pass
# takes the pin capacitances at the middle probe ramp, a later one at the slews that the
# pass before (PREVIOUS) measured. A net whose pins cannot be taken there is added to the
# caller's REFUSED dict when REFUSE is set, and stops the stage otherwise.
proc ::irteb::drive::pass_entries {parsed tech loadcaps tsats inputs previous refuse refused_name} {
    upvar 1 $refused_name refused
    set ramps [lindex [dict values $loadcaps] 0 1]
    set middle [lindex $ramps [expr {[llength $ramps] / 2}] 0]
    set entries {}
    foreach net $parsed {
        set name [dict get $net net]
        if {[dict exists $refused $name]} {
            continue
        }
        set entry [dict create net $name file [dict get $net path] driver [dict get $net driver cell] \
            first [lindex $inputs 0] trees {} pincaps {} previous {}]
        foreach tsat $inputs {
            if {![llength $previous]} {
                set caps [::irteb::loads::pincaps $loadcaps $middle $middle $name]
            } else {
                set known [expr {[dict exists $previous $name inputs $tsat] ? $tsat : [lindex $tsats 0]}]
                set last [dict get $previous $name inputs $known]
                if {![pin_caps $loadcaps $last $name $refuse refused caps]} {
                    break
                }
                dict set entry previous $tsat $last
            }
            dict set entry trees $tsat [::irteb::rctree::build $net $tech $caps]
            dict set entry pincaps $tsat $caps
        }
        if {[dict exists $refused $name]} {
            continue
        }
        dict set entry total [::irteb::rctree::total [dict get $entry trees [lindex $inputs 0]] rise]
        lappend entries $entry
    }
    return $entries
}

# Pin capacitances of net NAME at the T_sat of each edge in FIGURES, into the caller's
# CAPS. A T_sat outside the probe ramps refuses the net (0) when REFUSE is set and stops
# the stage otherwise.
proc ::irteb::drive::pin_caps {loadcaps figures name refuse refused_name caps_name} {
    upvar 1 $refused_name refused $caps_name caps
    if {[catch {::irteb::loads::pincaps $loadcaps [dict get $figures rise tsat] [dict get $figures fall tsat] $name} caps options]} {
        if {!$refuse || [dict get $options -errorcode] ne {IRTEB LOADS}} {
            return -options $options $caps
        }
        dict set refused $name $caps
        return 0
    }
    return 1
}

# Decks of one pass, run and judged. Returns the nets' figures, as measure gives them,
# the peak ngspice memory and the number of decks.
proc ::irteb::drive::run_pass {build pass entries counts corner thresholds inputs netlists} {
    set jobs {}
    set members {}
    set number 0
    foreach batch [batches $entries $counts] {
        set name "drive_p${pass}_[incr number]"
        set size 0
        foreach entry $batch {
            incr size [dict get $counts [dict get $entry driver]]
        }
        lappend jobs [dict create name $name deck [deck $corner $thresholds $batch $inputs $netlists [timing $pass $batch]] outputs {} \
            cost [expr {$size * [gap $batch $inputs]}]]
        dict set members $name $batch
    }
    set folders [::irteb::spice::run $build $jobs "drive pass $pass"]

    # MEASUREMENTS
    set current {}
    set peak 0.0
    dict for {name batch} $members {
        set log [file join [dict get $folders $name] run.log]
        set peak [expr {max($peak, [::irteb::spice::peak_mb $log])}]
        set found [read_log $log $inputs [llength $batch]]
        set index 0
        foreach entry $batch {
            incr index
            set net [dict get $entry net]
            dict set current $net driver [dict get $entry driver]
            dict set current $net file [dict get $entry file]
            foreach tsat $inputs {
                set figures [judge "[dict get $folders $name]: $net" [dict get $found $index $tsat] [dict get $corner vdd] $thresholds]
                dict set current $net inputs $tsat $figures
                dict set current $net pincaps $tsat [dict get $entry pincaps $tsat]
            }
        }
    }
    list $current $peak [llength $jobs]
}

# Largest move of a pin capacitance between what the last pass used and the value at
# the slew it measured, in percent. A net whose measured slew lies outside the probe ramps
# is refused as in pass_entries.
proc ::irteb::drive::residual {nets loadcaps refuse refused_name} {
    upvar 1 $refused_name refused
    set residual 0.0
    dict for {net record} $nets {
        dict for {tsat figures} [dict get $record inputs] {
            if {![pin_caps $loadcaps $figures $net $refuse refused now]} {
                continue
            }
            dict for {key edges} $now {
                foreach edge {rise fall} {
                    set used [dict get $record pincaps $tsat $key $edge]
                    set residual [expr {max($residual, abs([dict get $edges $edge] - $used) / $used * 100.0)}]
                }
            }
        }
    }
    return $residual
}
