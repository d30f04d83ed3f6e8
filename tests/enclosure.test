source [file join [file dirname [info script]] setup.tcl]

# A single RC of 10 ps, whose two bands both close on the exponential
set tau 10e-12
set rc [dict create td $tau tr $tau tp $tau tpi $tau]

proc exact {t} {
    expr {$t <= 0 ? 0.0 : 1.0 - exp(-$t / $::tau)}
}

# One sample late by the given time, judged after the mirror of a falling edge where asked.
proc judge_late {late edge} {
    set t 12e-12
    set level [exact [expr {$t - $late}]]
    set volts [expr {$edge eq "rise" ? $level : 1.0 - $level}]
    set origin [expr {$::irteb::enclosure::step_at + 0.5 * $::irteb::enclosure::edge_time}]
    lassign [::irteb::enclosure::normalize [list [expr {$t + $origin}]] [list $volts] $edge] times levels
    ::irteb::enclosure::judge_samples $::rc $times $levels
}

# A sample near the rail, above the band shifted by 0.5 ps by the given share of the swing.
proc judge_above {excess edge} {
    set t 100e-12
    set levels [list [exact 5e-12] [expr {[exact [expr {$t + 0.5e-12}]] + $excess}]]
    set volts [lmap level $levels {expr {$edge eq "rise" ? $level : 1.0 - $level}}]
    set origin [expr {$::irteb::enclosure::step_at + 0.5 * $::irteb::enclosure::edge_time}]
    lassign [::irteb::enclosure::normalize [list [expr {5e-12 + $origin}] [expr {$t + $origin}]] $volts $edge] times levels
    ::irteb::enclosure::judge_samples $::rc $times $levels
}

# First time a bound exceeds level (lower) or reaches it (upper), in [0, 1 ns].
proc bisect {kind td tr tc level} {
    set low 0.0
    set high 1e-9
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set value [::irteb::bounds::$kind $td $tr $tc $middle]
        if {$kind eq "upper" ? $value >= $level : $value > $level} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# HALF A PICOSECOND

foreach edge {rise fall} {
    test enclosure-shift-$edge-1 "$edge: a sample 0.49 ps late is inside the widened band, 0.49 ps out" -body {
        set verdict [judge_late 0.49e-12 $edge]
        list [dict get $verdict outside] [dict get $verdict floored] [format %.3f [expr {[dict get $verdict tightened] * 1e12}]]
    } -result {0 0 0.490}

    test enclosure-shift-$edge-2 "$edge: a sample 0.51 ps late is outside and escapes by 0.51 ps" -body {
        set verdict [judge_late 0.51e-12 $edge]
        list [expr {[dict get $verdict outside] > 0}] [format %.3f [expr {[dict get $verdict tightened] * 1e12}]]
    } -result {1 0.510}

    test enclosure-shift-$edge-3 "$edge: a sample 0.3 ps early is outside a band that has closed" -body {
        set verdict [judge_late -0.3e-12 $edge]
        format %.3f [expr {[dict get $verdict original] * 1e12}]
    } -result 0.300

    test enclosure-margin-$edge-1 "$edge: a sample on the single-pole estimate is inside, its margin by bisection" -body {
        set values [dict create td 2.5e-12 tr [expr {41.0 / 18 * 1e-12}] tp 3.5e-12 tpi [expr {59.0 / 18 * 1e-12}]]
        set t 2e-12
        set level [::irteb::bounds::single 2.5e-12 0 0 $t]
        set volts [expr {$edge eq "rise" ? $level : 1.0 - $level}]
        set origin [expr {$::irteb::enclosure::step_at + 0.5 * $::irteb::enclosure::edge_time}]
        lassign [::irteb::enclosure::normalize [list [expr {$t + $origin}]] [list $volts] $edge] times levels
        set verdict [::irteb::enclosure::judge_samples $values $times $levels]
        # the nearer edge of the tightened band, by bisection on the bounds themselves
        set floor $::irteb::enclosure::floor
        set earliest [bisect upper 2.5e-12 [dict get $values tr] [dict get $values tpi] [expr {$level - $floor}]]
        set latest [bisect lower 2.5e-12 [dict get $values tr] [dict get $values tpi] [expr {$level + $floor}]]
        list [expr {[dict get $verdict tightened] < 0}] [expr {abs([dict get $verdict tightened] + min($t - $earliest, $latest - $t)) < 1e-18}]
    } -result {1 1}

# FLOOR

    test enclosure-floor-$edge-1 "$edge: 0.9e-5 of the swing above the shifted band is decided by the floor" -body {
        set verdict [judge_above 0.9e-5 $edge]
        list [dict get $verdict floored] [dict get $verdict outside]
    } -result {2 0}

    test enclosure-floor-$edge-2 "$edge: 1.1e-5 of the swing above the shifted band is outside" -body {
        set verdict [judge_above 1.1e-5 $edge]
        list [dict get $verdict floored] [dict get $verdict outside] [expr {[dict get $verdict tightened] > 0.5e-12}]
    } -result {0 2 1}
}

# LOOSER

test enclosure-looser-1 {equal time constants give no looser time} -body {
    set values [dict create td 2e-12 tr 1e-12 tp 5e-12 tpi 5e-12]
    set times [lmap step [lrepeat 200 0] {expr {0.0}}]
    set times {}
    for {set n 0} {$n < 200} {incr n} {lappend times [expr {$n * 0.1e-12}]}
    set levels [lmap t $times {::irteb::bounds::lower 2e-12 1e-12 5e-12 $t}]
    dict get [::irteb::enclosure::judge_samples $values $times $levels] looser
} -result 0.0

test enclosure-looser-2 {a tightened T above T_P shows as a positive looser time, in both orders} -body {
    set times {}
    for {set n 0} {$n < 200} {incr n} {lappend times [expr {$n * 0.1e-12}]}
    set levels [lmap t $times {::irteb::bounds::lower 2e-12 1e-12 5e-12 $t}]
    set above [dict get [::irteb::enclosure::judge_samples [dict create td 2e-12 tr 1e-12 tp 5e-12 tpi 6e-12] $times $levels] looser]
    set below [dict get [::irteb::enclosure::judge_samples [dict create td 2e-12 tr 1e-12 tp 6e-12 tpi 5e-12] $times $levels] looser]
    list [expr {$above > 0.1e-12}] $below
} -result {1 0.0}

test enclosure-looser-3 {where the lower pieces coincide nothing is looser} -body {
    # between T_D - T_R and T_Pi - T_R the lower bound does not depend on T
    set times {}
    for {set n 11} {$n < 40} {incr n} {lappend times [expr {$n * 0.1e-12}]}
    set levels [lmap t $times {::irteb::bounds::lower 2e-12 1e-12 4.5e-12 $t}]
    dict get [::irteb::enclosure::judge_samples [dict create td 2e-12 tr 1e-12 tp 5e-12 tpi 4.5e-12] $times $levels] looser
} -result 0.0

# FIGURES

test enclosure-figures-1 {the worst escape and least tightening are taken in both orders} -body {
    set first [dict create original -1e-12 tightened 0.2e-12 looser 0.0 values {tp 2.0 tpi 1.0} floored 1 outside 0 samples 10 tsat 0]
    set second [dict create original -2e-12 tightened -0.1e-12 looser 0.0 values {tp 2.0 tpi 1.5} floored 0 outside 0 samples 10 tsat 0]
    set one [::irteb::enclosure::figures [list $first $second]]
    set two [::irteb::enclosure::figures [list $second $first]]
    list [expr {$one eq $two}] [format %.3f [dict get $one escape_ps]] [dict get $one tightening_min] [dict get $one floor_samples]
} -result {1 0.200 0.5 1}

test enclosure-figures-3 {a mesh record counts toward the escape but not toward looser or tightening, and its outputs are counted} -body {
    set tree [dict create original -1e-12 tightened -0.5e-12 looser 0.0 values {tp 2.0 tpi 1.5} floored 0 outside 0 samples 10 tsat 0 net a]
    set mesh [dict create original 0.3e-12 tightened 0.3e-12 looser 0.4e-12 values {tp 2.0 tpi 1.0 mesh 1 output {node 4}} \
        floored 0 outside 1 samples 10 tsat 0 net m]
    set again [dict set mesh tsat 20e-12]
    set one [::irteb::enclosure::figures [list $tree $mesh $again]]
    set two [::irteb::enclosure::figures [list $again $mesh $tree]]
    list [expr {$one eq $two}] [format %.3f [dict get $one escape_ps]] [format %.3f [dict get $one escape_tightened_ps]] \
        [dict get $one tightening_min] [format %.3f [dict get $one looser_ps]] [dict get $one mesh_outputs] [dict get $one mesh_waveforms]
} -result {1 0.300 -0.500 0.75 0.000 1 2}

test enclosure-mesh-1 {a mesh waveform is judged against the original band alone, whatever tpi holds} -body {
    set times {}
    for {set n 0} {$n < 200} {incr n} {lappend times [expr {$n * 0.1e-12}]}
    set levels [lmap t $times {::irteb::bounds::lower 2e-12 1e-12 5e-12 $t}]
    set verdict [::irteb::enclosure::judge_samples [dict create td 2e-12 tr 1e-12 tp 5e-12 tpi 6e-12 mesh 1] $times $levels]
    list [dict get $verdict looser] [expr {[dict get $verdict tightened] == [dict get $verdict original]}]
} -result {0.0 1}

test enclosure-mesh-2 {ngspice: the hand square behind a step and a ramp lies inside its original band} -body {
    set build [file join [temporaryDirectory] mesh_build]
    file delete -force $build
    set tree [::irteb::rctree::read [case_path hand square.net] {} {}]
    set entries [list [::irteb::enclosure::entry 1 square $tree step 0 0] [::irteb::enclosure::entry 2 square $tree ramp 30e-12 60e-12]]
    set figures [dict get [::irteb::enclosure::run_entries $build $entries] figures]
    list [dict get $figures mesh_outputs] [dict get $figures mesh_waveforms] [dict get $figures outside_samples] \
        [expr {[dict get $figures escape_ps] < 0}]
} -cleanup {
    file delete -force $build
} -result {3 12 0 1}

test enclosure-figures-2 {no waveform is an error, not a pass} -body {
    ::irteb::enclosure::figures {}
} -returnCodes error -result {no waveform was judged}

# DECKS

proc hand_entry {name id {tsat_rise 0} {tsat_fall 0}} {
    set tree [::irteb::rctree::read [case_path hand $name.net] {} {}]
    ::irteb::enclosure::entry $id $name $tree step $tsat_rise $tsat_fall
}

test enclosure-deck-1 {a single RC gives one resistor and one capacitor an edge with its own values} -body {
    set job [lindex [::irteb::enclosure::decks [list [hand_entry single_rc 1]] unit] 0]
    set deck [dict get $job deck]
    list [regexp -all -line {^rt1r_1 t1r_0 t1r_1 1\.000000000000e\+03$} $deck] [regexp -all -line {^ct1f_1 t1f_1 0 1\.000000000000e-14$} $deck] \
        [regexp -all -line {^vt1f t1f_0 0 pwl\(0 1 } $deck] [llength [dict get $job waves]] [dict get $job outputs]
} -result {1 1 1 2 waves0.raw}

test enclosure-deck-2 {trees are cut into decks of at most 5000 linear nodes} -body {
    set saved $::irteb::enclosure::batch_nodes
    set ::irteb::enclosure::batch_nodes 14
    set entries [list [hand_entry example21 1] [hand_entry example21 2] [hand_entry single_rc 3]]
    set jobs [::irteb::enclosure::decks $entries unit]
    set ::irteb::enclosure::batch_nodes $saved
    lmap job $jobs {llength [dict get $job waves]}
} -result {2 2 2}

test enclosure-deck-4 {two trees whose nodes times steps pass the deck's work limit take a deck each} -body {
    set entries [list [hand_entry single_rc 1] [hand_entry single_rc 2]]
    set stop [::irteb::enclosure::stop_time [lindex $entries 0]]
    set work [expr {8 * 1.2 * $stop / $::irteb::enclosure::max_step}]
    set saved $::irteb::enclosure::batch_work
    set result {}
    foreach share {1.001 0.999} {
        set ::irteb::enclosure::batch_work [expr {$share * $work}]
        lappend result [llength [::irteb::enclosure::decks $entries unit]]
    }
    set ::irteb::enclosure::batch_work $saved
    set result
} -result {1 2}

test enclosure-deck-3 {a tree larger than one deck fails} -body {
    set entry [hand_entry example21 1]
    set saved $::irteb::enclosure::batch_nodes
    set ::irteb::enclosure::batch_nodes 13
    catch {::irteb::enclosure::decks [list $entry] unit} message
    set ::irteb::enclosure::batch_nodes $saved
    set message
} -match glob -result {*example21.net: 14 linear nodes do not fit one deck of 13}

test enclosure-deck-5 {steps and ramps take decks of their own, and the step decks are those of the steps alone} -body {
    set steps [list [hand_entry single_rc 1] [hand_entry example21 3]]
    set ramps [list [hand_entry single_rc 2 30e-12 30e-12] [hand_entry example21 4 40e-12 50e-12]]
    set alone [lmap job [::irteb::enclosure::decks $steps unit] {dict get $job deck}]
    set result {}
    foreach entries [list [concat $steps $ramps] [concat $ramps $steps] [list [lindex $ramps 0] [lindex $steps 0] [lindex $ramps 1] [lindex $steps 1]]] {
        set jobs [::irteb::enclosure::decks $entries unit]
        set step_decks [lmap job $jobs {expr {[string match unit_step_* [dict get $job name]] ? [dict get $job deck] : [continue]}}]
        lappend result [lmap job $jobs {
            set tsats [lsort -unique [lmap wave [dict get $job waves] {expr {[dict get $wave tsat] == 0}}]]
            list [dict get $job name] $tsats
        }] [expr {$step_decks eq $alone}]
    }
    set result
} -result [lrepeat 3 {{unit_step_1 1} {unit_step_2 1} {unit_ramp_1 0} {unit_ramp_2 0}} 1]

# SETTLING
# A single RC of 10 ps reaches 1 - 1e-5 on its original lower bound at 10 ps * ln(1e5).

proc rc_wave {end count} {
    set times {}
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        lappend times [expr {$end - $k * 0.2e-12}]
    }
    list $times [lmap t $times {exact $t}]
}

test enclosure-settle-1 {the settled time of a single RC is 10 ps * ln(1e5)} -body {
    format %.4f [expr {[::irteb::enclosure::settled_time $rc] * 1e12}]
} -result 115.1293

test enclosure-settle-2 {a waveform whose last sample is at the settled time is judged} -body {
    lassign [rc_wave [::irteb::enclosure::settled_time $rc] 600] times levels
    dict get [::irteb::enclosure::judge $rc $times $levels] outside
} -result 0

test enclosure-settle-3 {the same waveform one sample short is refused} -body {
    lassign [rc_wave [::irteb::enclosure::settled_time $rc] 600] times levels
    ::irteb::enclosure::judge $rc [lrange $times 0 end-1] [lrange $levels 0 end-1]
} -returnCodes error -match glob -result {the waveform stops 114.9293 ps after the edge, before the original lower bound settles within 1e-05 of the rail at 115.1293 ps}

test enclosure-settle-4 {times and levels of unequal length are refused} -body {
    ::irteb::enclosure::judge $rc {1e-12 2e-12} {0.1}
} -returnCodes error -result {2 sample times against 1 levels}

test enclosure-settle-5 {a waveform with no samples is refused} -body {
    ::irteb::enclosure::judge $rc {} {}
} -returnCodes error -result {0 sample times against 0 levels}

test enclosure-settle-6 {ngspice: the linear deck of a single RC runs long enough to be judged whole} -body {
    set build [file join [temporaryDirectory] settle_build]
    file delete -force $build
    set result [::irteb::enclosure::run $build {} {} [list [case_path hand single_rc.net]]]
    list [dict get $result figures waveforms] [expr {[dict get $result figures escape_ps] < 0.5}]
} -cleanup {
    file delete -force $build
} -result {2 1}

# RAMPS
# The single RC of 10 ps behind a 30 ps saturating ramp: both bands close on its exact
# ramp response, which lib/loads.tcl also gives in closed form.

set ramp 30e-12

proc ramp_exact {t} {
    ::irteb::loads::response $t $::tau $::ramp
}

# A sample at 20 ps late by the given time, after one sample before the ramp.
proc ramp_late {late edge} {
    set times [list -1e-12 20e-12]
    set levels [list 0.0 [ramp_exact [expr {20e-12 - $late}]]]
    set volts [lmap level $levels {expr {$edge eq "rise" ? $level : 1.0 - $level}}]
    set origin [::irteb::enclosure::origin $::ramp]
    lassign [::irteb::enclosure::normalize [lmap t $times {expr {$t + $origin}}] $volts $edge $::ramp] times levels
    ::irteb::enclosure::judge_samples $::rc $times $levels $::ramp
}

foreach edge {rise fall} {
    test enclosure-ramp-$edge-1 "$edge: a ramp sample 0.49 ps late is inside the widened band, 0.49 ps out" -body {
        set verdict [ramp_late 0.49e-12 $edge]
        list [dict get $verdict outside] [format %.3f [expr {[dict get $verdict tightened] * 1e12}]] \
            [format %.3f [expr {[dict get $verdict original] * 1e12}]]
    } -result {0 0.490 0.490}

    test enclosure-ramp-$edge-2 "$edge: a ramp sample 0.51 ps late is outside and escapes by 0.51 ps" -body {
        set verdict [ramp_late 0.51e-12 $edge]
        list [expr {[dict get $verdict outside] > 0}] [format %.3f [expr {[dict get $verdict tightened] * 1e12}]]
    } -result {1 0.510}

    test enclosure-ramp-$edge-3 "$edge: a ramp sample 0.3 ps early escapes by 0.3 ps" -body {
        set verdict [ramp_late -0.3e-12 $edge]
        format %.3f [expr {[dict get $verdict original] * 1e12}]
    } -result 0.300
}

# First time a ramp bound reaches level, by bisection in [0, 1 ns].
proc ramp_cross {kind values band tsat level} {
    set low 0.0
    set high 1e-9
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[::irteb::bounds::response $kind [dict get $values td] [dict get $values tr] [dict get $values $band] $tsat $middle] >= $level} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

test enclosure-ramp-4 {a whole ramp waveform on the single-pole estimate of Example 2.1 gets the bisected margin of its worst sample} -body {
    set values [dict create td 2.5e-12 tr [expr {41.0 / 18 * 1e-12}] tp 3.5e-12 tpi [expr {59.0 / 18 * 1e-12}]]
    set tsat 4e-12
    set times {}
    set levels {}
    for {set k -5} {$k <= 400} {incr k} {
        set t [expr {$k * 0.2e-12}]
        lappend times $t
        lappend levels [::irteb::bounds::response single 2.5e-12 0 0 $tsat $t]
    }
    set verdict [::irteb::enclosure::judge $values $times $levels $tsat]
    # every sample's exact distance from the tightened band, by the test's own bisection
    set floor $::irteb::enclosure::floor
    set worst -Inf
    foreach t $times level $levels {
        set above [expr {$level - $floor}]
        set below [expr {$level + $floor}]
        set earliest [expr {$above <= 0 ? -Inf : [ramp_cross upper $values tpi $tsat $above]}]
        set latest [expr {$below >= 1 ? Inf : [ramp_cross lower $values tpi $tsat $below]}]
        set worst [expr {max($worst, $earliest - $t, $t - $latest)}]
    }
    list [dict get $verdict outside] [expr {$worst < 0}] [expr {abs([dict get $verdict tightened] - $worst) < 1e-16}]
} -result {0 1 1}

test enclosure-ramp-5 {a tightened constant above the original shows as a looser ramp band, in one order only} -body {
    set times {}
    set levels {}
    for {set k 0} {$k <= 100} {incr k} {
        set t [expr {$k * 0.5e-12}]
        lappend times $t
        lappend levels [::irteb::bounds::response single 2e-12 0 0 3e-12 $t]
    }
    set above [dict get [::irteb::enclosure::judge_samples [dict create td 2e-12 tr 1e-12 tp 5e-12 tpi 6e-12] $times $levels 3e-12] looser]
    set below [dict get [::irteb::enclosure::judge_samples [dict create td 2e-12 tr 1e-12 tp 6e-12 tpi 5e-12] $times $levels 3e-12] looser]
    list [expr {$above > 1e-14}] [expr {$below == 0.0}]
} -result {1 1}

test enclosure-ramp-6 {a ramp waveform one sample short of the settled time is refused} -body {
    set end [::irteb::enclosure::settled_time $rc $ramp]
    set times {}
    for {set k 1000} {$k >= 1} {incr k -1} {
        lappend times [expr {$end - $k * 0.2e-12}]
    }
    ::irteb::enclosure::judge $rc $times [lmap t $times {ramp_exact $t}] $ramp
} -returnCodes error -match glob -result {the waveform stops 144.9293 ps after the edge, before the original lower bound settles within 1e-05 of the rail at 145.1293 ps}

test enclosure-ramp-7 {ngspice: the separable star behind a step and unequal rise and fall ramps is judged inside both bands} -body {
    set build [file join [temporaryDirectory] ramp_build]
    file delete -force $build
    set tree [::irteb::rctree::read [case_path hand separable_star.net] {} {}]
    set entries [list [::irteb::enclosure::entry 1 star $tree step 0 0] [::irteb::enclosure::entry 2 star $tree ramp 30e-12 60e-12]]
    set figures [dict get [::irteb::enclosure::run_entries $build $entries] figures]
    list [dict get $figures step_waveforms] [dict get $figures ramp_waveforms] [dict get $figures outside_samples] \
        [expr {[dict get $figures escape_ramp_ps] < 0.5}] [format %.6f [dict get $figures looser_ramp_ps]]
} -cleanup {
    file delete -force $build
} -result {6 6 0 1 0.000000}

# BLOCKS
# The block judge against a plain loop that tests and inverts every sample, on waveforms
# that cross both bands: the single-pole response of Example 2.1 scaled to ps, shifted
# and with a fixed wobble added.

proc every_sample {values times levels tsat} {
    set shift $::irteb::enclosure::shift
    set floor $::irteb::enclosure::floor
    set result [dict create floored 0 outside 0]
    foreach band {original tightened} key {tp tpi} {
        set tc [dict get $values $key]
        set worst -Inf
        foreach time $times level $levels {
            set low [::irteb::bounds::response lower [dict get $values td] [dict get $values tr] $tc $tsat [expr {$time - $shift}]]
            set high [::irteb::bounds::response upper [dict get $values td] [dict get $values tr] $tc $tsat [expr {$time + $shift}]]
            if {$level < $low || $level > $high} {
                if {$level >= $low - $floor && $level <= $high + $floor} {
                    dict incr result floored
                } else {
                    dict incr result outside
                }
            }
            set worst [expr {max($worst, [::irteb::enclosure::distance [dict get $values td] [dict get $values tr] $tc $time $level $tsat])}]
        }
        dict set result $band $worst
    }
    return $result
}

foreach {name tsat late} {step 0 0.8e-12 ramp 7e-12 0.8e-12 step_early 0 -1.5e-12 ramp_early 7e-12 -1.5e-12} {
    test enclosure-block-$name "the block judge gives every figure of a sample-by-sample loop ($name)" -body {
        set values [dict create td 2.5e-12 tr [expr {41.0 / 18 * 1e-12}] tp 3.5e-12 tpi [expr {59.0 / 18 * 1e-12}]]
        set times {}
        set levels {}
        for {set k -20} {$k <= 600} {incr k} {
            set t [expr {$k * 0.1e-12}]
            lappend times $t
            set level [::irteb::bounds::response single 2.5e-12 0 0 $tsat [expr {$t - $late}]]
            lappend levels [expr {$level + 0.002 * sin($k * 0.7) * $level * (1.0 - $level)}]
        }
        set blocks [::irteb::enclosure::judge_samples $values $times $levels $tsat]
        set plain [every_sample $values $times $levels $tsat]
        list [dict get $blocks outside] [expr {[dict get $blocks outside] == [dict get $plain outside]}] \
            [expr {[dict get $blocks floored] == [dict get $plain floored]}] \
            [expr {[dict get $blocks original] == [dict get $plain original]}] \
            [expr {[dict get $blocks tightened] == [dict get $plain tightened]}]
    } -match glob -result {[1-9]* 1 1 1 1}
}

test enclosure-block-settled {a ramp waveform settled at exactly 1 is floored as a sample-by-sample loop floors it} -body {
    set values [dict create td 9.83e-12 tr 7.57e-12 tp 33.0e-12 tpi 24.5e-12]
    set times {}
    set levels {}
    for {set k 0} {$k < 320} {incr k} {
        lappend times [expr {270e-12 + $k * 0.1e-12}]
        lappend levels 1.0
    }
    set blocks [::irteb::enclosure::judge_samples $values $times $levels 35.8e-12]
    set plain [every_sample $values $times $levels 35.8e-12]
    list [expr {[dict get $blocks floored] > 0}] [expr {[dict get $blocks floored] == [dict get $plain floored]}] \
        [dict get $blocks outside] [dict get $plain outside]
} -result {1 1 0 0}

# Under the max-over-leaves fault most samples of a waveform lie outside the band (here over
# 90% of them on both bands), and the judge must still give exactly the worst distance of
# a plain loop.
foreach {name tsat} {step 0 ramp 7e-12} {
    test enclosure-block-outside-$name "most samples outside: the block judge equals a sample-by-sample loop ($name)" -body {
        set values [dict create td 2.5e-12 tr [expr {41.0 / 18 * 1e-12}] tp 3.5e-12 tpi [expr {59.0 / 18 * 1e-12}]]
        set times {}
        set levels {}
        for {set k -20} {$k <= 600} {incr k} {
            set t [expr {$k * 0.1e-12}]
            lappend times $t
            set level [::irteb::bounds::response single 25e-12 0 0 $tsat [expr {$t - 3e-12}]]
            lappend levels [expr {$level + 0.002 * sin($k * 0.7) * $level * (1.0 - $level)}]
        }
        set blocks [::irteb::enclosure::judge_samples $values $times $levels $tsat]
        set plain [every_sample $values $times $levels $tsat]
        list [expr {[dict get $blocks outside] > 1.8 * [llength $times]}] \
            [expr {[dict get $blocks outside] == [dict get $plain outside]}] \
            [expr {[dict get $blocks floored] == [dict get $plain floored]}] \
            [expr {[dict get $blocks original] == [dict get $plain original]}] \
            [expr {[dict get $blocks tightened] == [dict get $plain tightened]}]
    } -result {1 1 1 1 1}
}

# SEARCH ORDER
# The search inverts the samples of a block from the last to the first, and must still
# keep the sample that a visit of the seeds and then of every sample in time order meets
# first among equal distances.

test enclosure-order-1 {a seed comes before any other sample, and samples of one kind in time order, in both orders} -body {
    lmap pair {{8 3} {3 8} {16 8} {8 16} {3 5} {5 3}} {::irteb::enclosure::earlier {*}$pair 8}
} -result {1 0 0 1 1 0}

test enclosure-order-2 {of two equal samples the earlier is kept, and a seed before an earlier sample} -body {
    # one pair late of the lower bound, one pair early of the upper bound
    set result {}
    foreach {times levels} {{0.0 20e-12 20e-12 30e-12} {0.0 0.1 0.1 0.9} {0.0 2e-12 2e-12 30e-12} {0.0 0.9 0.9 0.95}} {
        foreach stride {100 2} {
            lappend result [lindex [::irteb::enclosure::search $tau $tau $tau 0 $times $levels 0 3 0.0 1.0 {-Inf -1} $stride] 1]
        }
    }
    set result
} -result {1 2 1 2}

# The worst distance of a waveform with a flat foot and its level, by a plain loop that
# visits the seeds and then every sample in time order and keeps the first of equals.
proc first_worst {values band times levels tsat} {
    set count [llength $times]
    set stride [expr {max(1, $count / $::irteb::enclosure::seeds)}]
    set order [concat [lmap k [lsearch -all $times *] {expr {$k % $stride == 0 ? $k : [continue]}}] [lsearch -all $times *]]
    set worst -Inf
    set at -1
    foreach k $order {
        set here [::irteb::enclosure::distance [dict get $values td] [dict get $values tr] [dict get $values $band] \
            [lindex $times $k] [lindex $levels $k] $tsat]
        if {$here > $worst} {
            set worst $here
            set at $k
        }
    }
    list $worst [lindex $levels $at]
}

foreach {name tsat} {step 0 ramp 7e-12} {
    test enclosure-order-foot-$name "a flat foot and an edge give the worst distance and level of a loop in time order ($name)" -body {
        set values [dict create td 2.5e-12 tr [expr {41.0 / 18 * 1e-12}] tp 3.5e-12 tpi [expr {59.0 / 18 * 1e-12}]]
        set times {}
        set levels {}
        for {set k -200} {$k <= 600} {incr k} {
            set t [expr {$k * 0.1e-12}]
            lappend times $t
            lappend levels [::irteb::bounds::response single 2.5e-12 0 0 $tsat [expr {$t - 0.8e-12}]]
        }
        set verdict [::irteb::enclosure::judge_samples $values $times $levels $tsat]
        set result {}
        foreach {band key} {original tp tightened tpi} {
            lassign [first_worst $values $key $times $levels $tsat] worst level
            lappend result [expr {[dict get $verdict $band] == $worst}] [expr {[dict get $verdict ${band}_level] == $level}]
        }
        set result
    } -result {1 1 1 1}
}

# A whole block in the settled tail above the upper bound: within the floor it is counted
# floored from its ends alone, and just past the floor every sample is outside. The tail
# of the single RC moves by less than 1e-9 across the block, so the block's ends decide it.
foreach {name excess floored outside} {inside_floor 0.99e-5 64 0 past_floor 1.01e-5 0 64} {
    foreach {part tsat} {step 0 ramp 30e-12} {
        test enclosure-block-floor-$name-$part "a settled block above the band by $excess of the swing equals a sample-by-sample loop ($part)" -body {
            set times {}
            set levels {}
            for {set k 0} {$k < 32} {incr k} {
                set t [expr {400e-12 + $k * 0.2e-12}]
                lappend times $t
                lappend levels [expr {[::irteb::bounds::response upper $tau $tau $tau $tsat [expr {$t + 0.5e-12}]] + $excess}]
            }
            set blocks [::irteb::enclosure::judge_samples $rc $times $levels $tsat]
            set plain [every_sample $rc $times $levels $tsat]
            list [dict get $blocks floored] [dict get $blocks outside] \
                [expr {[dict get $blocks floored] == [dict get $plain floored]}] \
                [expr {[dict get $blocks outside] == [dict get $plain outside]}] \
                [expr {[dict get $blocks original] == [dict get $plain original]}]
        } -result [list $floored $outside 1 1 1]
    }
}

cleanupTests
