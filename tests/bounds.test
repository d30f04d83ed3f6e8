source [file join [file dirname [info script]] setup.tcl]

proc near {value expected {tolerance 1e-12}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

# Example 2.1 constants in units of one RC
set td 2.5
set tr [expr {41.0 / 18}]
set tp 3.5
set tpi [expr {59.0 / 18}]

# SINGLE RC

test bounds-single-1 {with T = T_D = T_R the band closes on the exponential} -body {
    set tau 10e-12
    set result {}
    foreach t {3e-12 10e-12 30e-12} {
        set exact [expr {1.0 - exp(-$t / $tau)}]
        lappend result [near [::irteb::bounds::lower $tau $tau $tau $t] $exact] [near [::irteb::bounds::upper $tau $tau $tau $t] $exact]
    }
    lsort -unique $result
} -result 1

# CLOSED FORMS
# Each piece of (56) and (58) is checked against the maximum- and minimum-time
# trajectories (50) to (54): the bound at t_max(g) or t_min(g) is 1 - g.

test bounds-piece-1 {lower bound, first piece of t_max: t = T_D/g - T_R} -body {
    set g 0.9
    near [::irteb::bounds::lower $td $tr $tp [expr {$td / $g - $tr}]] [expr {1 - $g}]
} -result 1

test bounds-piece-2 {lower bound, second piece of t_max: t = T - T_R + T ln(T_D / (T g))} -body {
    set g 0.3
    near [::irteb::bounds::lower $td $tr $tp [expr {$tp - $tr + $tp * log($td / ($tp * $g))}]] [expr {1 - $g}]
} -result 1

test bounds-piece-3 {lower bound is zero before T_D - T_R} -body {
    ::irteb::bounds::lower $td $tr $tp [expr {0.99 * ($td - $tr)}]
} -result 0.0

test bounds-piece-4 {upper bound jumps to 1 - T_D/T at the step} -body {
    near [::irteb::bounds::upper $td $tr $tp 0.0] [expr {1 - $td / $tp}]
} -result 1

test bounds-piece-5 {upper bound, second piece of t_min: t = T_D - T g} -body {
    set g 0.68
    list [expr {$g > $tr / $tp && $g < $td / $tp}] [near [::irteb::bounds::upper $td $tr $tp [expr {$td - $tp * $g}]] [expr {1 - $g}]]
} -result {1 1}

test bounds-piece-6 {upper bound, third piece of t_min: t = T_D - T_R + T_R ln(T_R / (T g))} -body {
    set g 0.2
    near [::irteb::bounds::upper $td $tr $tp [expr {$td - $tr + $tr * log($tr / ($tp * $g))}]] [expr {1 - $g}]
} -result 1

# INVERSES

test bounds-inverse-1 {the band edges at a level come back from the bounds at a point on every piece} -body {
    set result {}
    # levels on the lower bound's middle and last pieces and the upper bound's jump, middle and last pieces
    foreach level {0.05 0.2 0.5 0.9 0.999} {
        set late [::irteb::bounds::lower_time $td $tr $tp $level]
        set early [::irteb::bounds::upper_time $td $tr $tp $level]
        lappend result [near [::irteb::bounds::lower $td $tr $tp $late] $level 1e-12]
        if {$early > 0} {
            lappend result [near [::irteb::bounds::upper $td $tr $tp $early] $level 1e-12]
        } else {
            lappend result [expr {[::irteb::bounds::upper $td $tr $tp 0.0] >= $level}]
        }
    }
    lsort -unique $result
} -result 1

test bounds-inverse-2 {levels at and beyond the rails give infinite band edges} -body {
    list [::irteb::bounds::upper_time $td $tr $tp 0.0] [::irteb::bounds::upper_time $td $tr $tp 1.0] \
        [::irteb::bounds::lower_time $td $tr $tp -1e-9] [::irteb::bounds::lower_time $td $tr $tp 1.0] \
        [near [::irteb::bounds::lower_time $td $tr $tp 0.0] [expr {$td - $tr}]]
} -result {-Inf Inf -Inf Inf 1}

# TIGHTENING

test bounds-tighter-1 {the band with T_Pi lies inside the band with T_P} -body {
    set result {}
    for {set step 0} {$step <= 400} {incr step} {
        set t [expr {$step * 0.05}]
        lappend result [expr {[::irteb::bounds::lower $td $tr $tpi $t] >= [::irteb::bounds::lower $td $tr $tp $t] &&
                              [::irteb::bounds::upper $td $tr $tpi $t] <= [::irteb::bounds::upper $td $tr $tp $t]}]
    }
    lsort -unique $result
} -result 1

# ANTIDERIVATIVES

proc simpson {kind td tr tc from to} {
    set steps 20000
    set h [expr {($to - $from) / $steps}]
    set sum [expr {[::irteb::bounds::$kind $td $tr $tc $from] + [::irteb::bounds::$kind $td $tr $tc $to]}]
    for {set n 1} {$n < $steps} {incr n} {
        set sum [expr {$sum + (($n % 2) ? 4 : 2) * [::irteb::bounds::$kind $td $tr $tc [expr {$from + $n * $h}]]}]
    }
    expr {$sum * $h / 3}
}

test bounds-integral-1 {each antiderivative equals a numerical integral at a point on every piece} -body {
    set result {}
    foreach kind {lower upper single} {
        set tc [expr {$kind eq "single" ? $td : $tp}]
        set lasttime 0.0
        set total 0.0
        # piece ends of both bounds lie at T_D - T_R and T - T_R
        foreach t [list [expr {0.5 * ($td - $tr)}] [expr {$td - $tr}] [expr {0.5 * ($td + $tp) - $tr}] [expr {$tp - $tr}] 9.0] {
            set total [expr {$total + [simpson $kind $td $tr $tc $lasttime $t]}]
            set lasttime $t
            lappend result [near [::irteb::bounds::${kind}_integral $td $tr $tc $t] $total 1e-9]
        }
    }
    lsort -unique $result
} -result 1

test bounds-ramp-1 {a ramp response is the convolution of the step bound with the ramp slope} -body {
    set tsat 1.7
    set result {}
    foreach t {0.8 2.0 4.4} {
        set from [expr {max(0.0, $t - $tsat)}]
        set convolved [expr {[simpson lower $td $tr $tp $from $t] / $tsat}]
        lappend result [near [::irteb::bounds::response lower $td $tr $tp $tsat $t] $convolved 1e-9]
    }
    lsort -unique $result
} -result 1

# CROSSINGS

test bounds-cross-1 {the single-pole estimate crosses 50% at T_D ln 2} -body {
    near [::irteb::bounds::cross single $td $td $td 0 0.5] [expr {$td * log(2)}] 1e-12
} -result 1

test bounds-cross-2 {delays: the lower delay bound comes from the upper voltage bound} -body {
    set delays [::irteb::bounds::delays $td $tr $tp $tpi 0 0.5 0.5]
    # g = 0.5 is under T_R/T for both T, so 50% of the upper bound is on its third piece
    set expected [lmap tc [list $tpi $tp] {expr {$td - $tr + $tr * log($tr / ($tc * 0.5))}}]
    list [near [dict get $delays min] [lindex $expected 0] 1e-12] [near [dict get $delays min_original] [lindex $expected 1] 1e-12] \
        [expr {[dict get $delays min] < [dict get $delays single] && [dict get $delays single] < [dict get $delays max]}] \
        [expr {[dict get $delays max] < [dict get $delays max_original]}]
} -result {1 1 1 1}

test bounds-cross-5 {a ramp delay is measured from the input's own threshold crossing} -body {
    set step [::irteb::bounds::delays $td $td $td $td 0 0.5 0.5]
    set ramp [::irteb::bounds::delays $td $td $td $td 1e-6 0.5 0.5]
    near [dict get $ramp single] [dict get $step single] 1e-6
} -result 1

test bounds-cross-3 {a crossing level outside (0, 1) fails} -body {
    ::irteb::bounds::cross lower $td $tr $tp 0 1.0
} -returnCodes error -match glob -result {*not inside (0, 1)}

test bounds-cross-4 {time constants out of order fail} -body {
    ::irteb::bounds::cross lower $td $tr 2.0 0 0.5
} -returnCodes error -match glob -result {time constants out of order*}

cleanupTests
