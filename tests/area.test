source [file join [file dirname [info script]] setup.tcl]

# HAND RC
# One resistor of 1 kohm into 10 fF: the step response 1 - exp(-t / RC) has the area RC
# = 10 ps above it.

set tau 10e-12

# The exact response sampled every step from a tenth of a picosecond before the origin
# to END; the origin itself is a sample.
proc rc_wave {end {step 0.05e-12}} {
    set times {}
    set levels {}
    for {set k -2} {$k * $step <= $end} {incr k} {
        set time [expr {$k * $step}]
        lappend times $time
        lappend levels [expr {$time <= 0 ? 0.0 : 1.0 - exp(-$time / $::tau)}]
    }
    list $times $levels
}

test area-rc-1 {the area above the sampled response of one R and one C is RC within 1e-5} -body {
    lassign [rc_wave 150e-12] times levels
    set area [::irteb::area::above $times $levels]
    expr {abs($area - $tau) <= 1e-5 * $tau}
} -result 1

test area-rc-2 {samples before the origin are left out, and the level at the origin is interpolated} -body {
    # a level of 1 before the origin would add its own time if it were counted
    lassign [rc_wave 150e-12] times levels
    set times [linsert $times 0 -50e-12]
    set levels [linsert $levels 0 1.0]
    list [format %.4f [expr {[::irteb::area::above $times $levels] * 1e12}]] \
        [format %.4f [expr {[::irteb::area::above {-1e-12 1e-12 2e-12} {0.0 1.0 1.0}] * 1e12}]]
} -result {10.0000 0.2500}

test area-rc-3 {ngspice: the step decks of the hand RC give RC on both edges} -body {
    set build [file join [temporaryDirectory] rc_build]
    set tree [::irteb::rctree::read [case_path hand single_rc.net] {} {}]
    set result [::irteb::area::run $build [list [::irteb::enclosure::entry 1 single_rc.net $tree step 0 0]]]
    set figures [dict get $result figures]
    list {*}[lmap record [dict get $result records] {
        list [dict get $record pin] [dict get $record edge] [expr {abs([dict get $record area] - $tau) <= 1e-4 * $tau}]
    }] [dict get $figures outputs] [dict get $figures waveforms] [expr {[dict get $figures td_area_excess_ps] < 0}]
} -cleanup {
    file delete -force $build
} -result {{out rise 1} {out fall 1} 1 2 1}

test area-ramp-1 {a ramp entry is refused, because the area above a ramp response is not T_D} -body {
    set tree [::irteb::rctree::read [case_path hand single_rc.net] {} {}]
    ::irteb::area::run [file join [temporaryDirectory] ramp_build] [list [::irteb::enclosure::entry 3 single_rc.net $tree 50 30e-12 30e-12]]
} -returnCodes error -result {single_rc.net: entry 3 is driven by a ramp, not a step}

# LIMIT
# An excess is |T_D - area| less the larger of 0.5% of T_D and 0.005 ps. At 10 ps the
# share sets the limit (0.05 ps), at 0.5 ps the least value (0.005 ps).

proc past {td area} {
    expr {[::irteb::area::excess $td $area] > 0}
}

test area-limit-1 {0.5% of T_D: just past fails on either side, just inside passes} -body {
    list [past 10e-12 10.0501e-12] [past 10e-12 9.9499e-12] [past 10e-12 10.0499e-12] [past 10e-12 9.9501e-12]
} -result {1 1 0 0}

test area-limit-2 {0.005 ps: just past fails on either side, just inside passes} -body {
    list [past 0.5e-12 0.50501e-12] [past 0.5e-12 0.49499e-12] [past 0.5e-12 0.50499e-12] [past 0.5e-12 0.49501e-12]
} -result {1 1 0 0}

test area-limit-3 {the excess is the difference less the larger part} -body {
    list [format %.6f [expr {[::irteb::area::excess 10e-12 10.08e-12] * 1e12}]] \
        [format %.6f [expr {[::irteb::area::excess 0.5e-12 0.49e-12] * 1e12}]]
} -result {0.030000 0.005000}

# REFUSED WAVEFORMS

test area-settle-1 {a waveform that stops within the floor of the rail is measured} -body {
    # 1 - exp(-11.6) is 9.2e-6 short of the rail
    lassign [rc_wave 116e-12] times levels
    string is double -strict [::irteb::area::above $times $levels]
} -result 1

test area-settle-2 {a waveform that stops before it settles fails} -body {
    # 1 - exp(-11.4) is 1.1e-5 short of the rail
    lassign [rc_wave 114.01e-12] times levels
    ::irteb::area::above $times $levels
} -returnCodes error -result {the waveform stops 114.0000 ps after the step at 0.999989 of the swing, not within 1e-05 of the rail}

test area-garbled-1 {a level that is no number fails with its sample} -body {
    lassign [rc_wave 150e-12] times levels
    lset levels 40 abc
    ::irteb::area::above $times $levels
} -returnCodes error -match glob -result {sample 41 is garbled or out of order (time "*", level "abc")}

test area-garbled-2 {times out of order fail} -body {
    ::irteb::area::above {0 2e-12 1e-12 3e-12} {0 0.5 0.6 1.0}
} -returnCodes error -result {sample 3 is garbled or out of order (time "1e-12", level "0.6")}

test area-garbled-3 {an empty waveform fails} -body {
    ::irteb::area::above {} {}
} -returnCodes error -result {no samples}

test area-garbled-4 {times and levels of unequal length fail} -body {
    ::irteb::area::above {0 1e-12} {0}
} -returnCodes error -result {2 sample times against 1 levels}

test area-garbled-5 {a waveform that starts after the origin fails} -body {
    ::irteb::area::above {1e-12 2e-12} {0.5 1.0}
} -returnCodes error -result {the samples run from 1.0000 ps to 2.0000 ps and do not span the step's origin}

test area-garbled-6 {an infinite level fails} -body {
    ::irteb::area::above {0 1e-12 2e-12} {0 Inf 1.0}
} -returnCodes error -result {sample 2 is garbled or out of order (time "1e-12", level "Inf")}

# A run folder with a hand-written rawfile in place of ngspice's, from the vector names
# and rows of TEXT
proc measure_file {text} {
    set tree [::irteb::rctree::read [case_path hand single_rc.net] {} {}]
    set entry [::irteb::enclosure::entry 1 single_rc.net $tree step 0 0]
    set job [lindex [::irteb::enclosure::decks [list $entry] unit] 0]
    set folder [file join [temporaryDirectory] measure_run]
    file mkdir $folder
    set rows [lassign [split [string trim $text] \n] names]
    set lines [list {Title: * hand} {Date: none} {Plotname: Transient Analysis} {Flags: real} \
        "No. Variables: [llength $names]" "No. Points: [llength $rows]" Variables:]
    set index 0
    foreach name $names {
        lappend lines "\t$index\t$name\tvoltage"
        incr index
    }
    lappend lines Binary:
    set channel [open [file join $folder waves0.raw] wb]
    puts -nonewline $channel "[join $lines \n]\n[binary format q* [join $rows]]"
    close $channel
    ::irteb::area::measure $job $folder [dict create 1 $entry]
}

test area-file-1 {an unsettled waveform in a run folder fails naming the file and vector} -body {
    measure_file "time v(t1r_1) v(t1f_1)\n0 0 1\n1.0005e-12 0 1\n2e-12 0.5 0.5\n"
} -cleanup {
    file delete -force [file join [temporaryDirectory] measure_run]
} -returnCodes error -match glob -result {*measure_run/waves0.raw: v(t1r_1): the waveform stops 0.9995 ps after the step at 0.5 of the swing, not within 1e-05 of the rail}

test area-file-2 {a missing column fails naming the folder and vector} -body {
    measure_file "time v(t1r_1)\n0 0\n1.0005e-12 0\n200e-12 1\n"
} -cleanup {
    file delete -force [file join [temporaryDirectory] measure_run]
} -returnCodes error -match glob -result {*measure_run: no column v(t1f_1) in waves0.raw}

test area-file-3 {a garbled waveform file fails} -body {
    measure_file "time v(t1r_1) v(t1f_1)\n0 0 1\n1.0005e-12 NaN 1\n"
} -cleanup {
    file delete -force [file join [temporaryDirectory] measure_run]
} -returnCodes error -match glob -result {*measure_run/waves0.raw: v(t1r_1) at point 1 is NaN}

test area-file-4 {a settled hand waveform gives one record an edge with the pin named} -body {
    set rows {}
    foreach time {0 1.0005e-12 11.0005e-12 200e-12} rise {0 0 0.5 1} {
        lappend rows "$time $rise [expr {1.0 - $rise}]"
    }
    set records [measure_file "time v(t1r_1) v(t1f_1)\n[join $rows \n]\n"]
    lmap record $records {list [dict get $record pin] [dict get $record edge] [format %.4f [expr {[dict get $record area] * 1e12}]]}
} -cleanup {
    file delete -force [file join [temporaryDirectory] measure_run]
} -result {{out rise 54.7499} {out fall 54.7499}}

# WORST

proc record {net pin edge td area} {
    dict create net $net pin $pin edge $edge td $td area $area excess [::irteb::area::excess $td $area]
}

test area-worst-1 {the worst excess is found over an unequal pair of pins in both orders} -body {
    set small [record mesh ff1/CLK rise 10e-12 10.02e-12]
    set large [record mesh ff2/CLK fall 20e-12 20.30e-12]
    set result {}
    foreach records [list [list $small $large] [list $large $small]] {
        set figures [::irteb::area::figures $records]
        lappend result [dict get $figures worst pin] [format %.3f [dict get $figures td_area_excess_ps]] \
            [format %.2f [dict get $figures difference_pct]]
    }
    set result
} -result {ff2/CLK 0.200 1.50 ff2/CLK 0.200 1.50}

test area-worst-2 {the largest relative difference need not be the largest excess, in both orders} -body {
    set relative [record tree a rise 0.1e-12 0.104e-12]
    set absolute [record tree b rise 100e-12 100.6e-12]
    set result {}
    foreach records [list [list $relative $absolute] [list $absolute $relative]] {
        set figures [::irteb::area::figures $records]
        lappend result [dict get $figures worst pin] [format %.1f [dict get $figures difference_pct]] [dict get $figures outputs]
    }
    set result
} -result {b 4.0 2 b 4.0 2}

test area-worst-3 {no waveform is an error, not a pass} -body {
    ::irteb::area::figures {}
} -returnCodes error -result {no waveform was measured}

# PLANTED FAULT
# tests/faults/mesh_links_open.patch on a copy of lib/ leaves the links out of G. On the
# hand square (1 kohm, 10 fF) the spanning tree a-b-d, a-c gives T_D of 20, 10 and 30 ps
# at b, c and d against the mesh's 15, 15 and 20 ps, and the area above its simulated step
# response follows the mesh.

proc square_area {library build} {
    set child [interp create]
    try {
        $child eval [list set library $library]
        $child eval [list set net [case_path hand square.net]]
        $child eval [list set build $build]
        $child eval {
            foreach file [lsort [glob -directory $library *.tcl]] {
                source $file
            }
            set ::irteb::spice::quiet 1
            set tree [::irteb::rctree::read $net {} {}]
            set delays [lmap values [::irteb::rctree::analyse $tree rise] {format %.3f [expr {[dict get $values td] * 1e12}]}]
            set result [::irteb::area::run $build [list [::irteb::enclosure::entry 1 square.net $tree step 0 0]]]
            list $delays [expr {[dict get $result figures td_area_excess_ps] > 0}]
        }
    } finally {
        interp delete $child
    }
}

test area-planted-1 {ngspice: the links left out of G move the hand square's T_D, and the area catches it} -setup {
    set copy [makeDirectory planted]
    # the decks' templates come with lib/, because the copy is a project of its own
    file copy [file join $::root lib] [file join $::root decks] $copy
    exec patch -s -p1 -d $copy < [file join $::root tests faults mesh_links_open.patch]
} -body {
    list [square_area [file join $copy lib] [file join $copy planted_build]] \
        [square_area [file join $::root lib] [file join $copy product_build]]
} -cleanup {
    removeDirectory planted
} -result {{{20.000 10.000 30.000} 1} {{15.000 15.000 20.000} 0}}

cleanupTests
