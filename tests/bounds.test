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

# RAMP AGAINST THE MEMO
# Equations (75) to (83) of Signal Delay in Leaky RC Mesh Models for Bipolar Interconnect,
# Section VII, worked by hand at T_R = 2 ps, T_D = 3 ps and T = 5 ps. T_sat = 0.4 ps meets
# condition (73), T_sat < min(T_D - T_R, T - T_D) = 1 ps, and the doubled 0.8 ps of the guard
# test meets it too. The memo's K_i = V_sat x_i / T_sat is 1 / T_sat for a unit swing. The
# scanned equations are garbled in several places, so each form below was derived again from
# the convolution (68) of the step bound with the ramp slope, and the corrections are noted
# where they fall.

proc relative {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc memo_ramp_points {} {
    set tr 2e-12
    set td 3e-12
    set tc 5e-12
    set tsat 0.4e-12
    set k [expr {1.0 / $tsat}]
    set start [expr {$td - $tr}]
    set knee [expr {$tc - $tr}]
    set points {}

    # UPPER BOUND
    # (75), 0 < t <= T_sat. The scan prints (1 - t/T_p) t where the integral gives (1 - T_D/T) t.
    set t 0.25e-12
    lappend points upper 75 $t 0.0 $tsat [expr {$k * ((1.0 - $td / $tc) * $t + $t * $t / (2.0 * $tc))}]

    # (76), T_sat < t <= T_D - T_R. At 0.7 ps the bound is exactly 0.5, where a mirrored edge would pass.
    set t 0.9e-12
    lappend points upper 76 $t $tsat $start [expr {$k * ((1.0 - $td / $tc - $tsat / (2.0 * $tc)) * $tsat + $tsat / $tc * $t)}]

    # (77), T_D - T_R < t <= T_D - T_R + T_sat. The scan prints T_R^2/(2T) [1 - exp(-(T_D - T_R)/T_R)].
    # Splitting (68) at t' = t - (T_D - T_R) gives T_R^2/T [1 - exp(-(t - (T_D - T_R))/T_R)], which
    # joins (76) at the start of the piece and (78) at its end.
    set t 1.15e-12
    lappend points upper 77 $t $start [expr {$start + $tsat}] [expr {$k * (
        ($td - $t) * ($t - $start) / $tc + ($t - $start) ** 2 / (2.0 * $tc)
        - $tr * $tr / $tc * (1.0 - exp(-($t - $start) / $tr))
        + (1.0 - $td / $tc - $tsat / (2.0 * $tc)) * $tsat + $tsat / $tc * $t)}]

    # (78), t >= T_D - T_R + T_sat. The scan drops t from the exponent, which must read
    # -(t - (T_D - T_R) - T_sat)/T_R for the bound to rise to 1.
    foreach t {1.9e-12 6e-12} {
        lappend points upper 78 $t [expr {$start + $tsat}] Inf [expr {$k * (
            $tsat - $tr * $tr / $tc * exp(-($t - $start - $tsat) / $tr) * (1.0 - exp(-$tsat / $tr)))}]
    }

    # LOWER BOUND
    # (79), 0 < t <= T_D - T_R. The scan divides the piece ends of (79) and (80) by T_D.
    set t 0.6e-12
    lappend points lower 79 $t 0.0 $start 0.0

    # (80), T_D - T_R < t <= T_D - T_R + T_sat. The scan shows the integrand as 1 - ((t - t') + T_R)/T_R
    # over 0 to t. It is 1 - T_D/((t - t') + T_R) over 0 to t - (T_D - T_R), and the printed result holds.
    set t 1.25e-12
    lappend points lower 80 $t $start [expr {$start + $tsat}] [expr {$k * (($t - $start) - $td * log(($t + $tr) / $td))}]

    # (81), T_D - T_R + T_sat < t <= T - T_R. The scan prints T_D/T_R ln((t' + T_R)/(t + T_R - T_sat))
    # where the integral gives T_D ln((t + T_R)/(t + T_R - T_sat)).
    set t 2.2e-12
    lappend points lower 81 $t [expr {$start + $tsat}] $knee [expr {$k * ($tsat - $td * log(($t + $tr) / ($t + $tr - $tsat)))}]

    # (82), T - T_R < t <= T - T_R + T_sat. The scan repeats the logarithm of (81). Splitting (68) at
    # t' = t - (T - T_R) gives ln(T/(t + T_R - T_sat)), the only form that joins (81) and (83).
    set t 3.1e-12
    lappend points lower 82 $t $knee [expr {$knee + $tsat}] [expr {$k * (
        $tsat - $td * log($tc / ($t + $tr - $tsat)) - $td * (1.0 - exp(-($t - $knee) / $tc)))}]

    # (83), t >= T - T_R + T_sat. The scan prints T_sat - T_D [1 - exp(-(T - T_R + T_sat)/T)], which
    # does not depend on t. The integral gives T_sat - T_D exp(-(t - (T - T_R) - T_sat)/T) [1 - exp(-T_sat/T)].
    foreach t {4.5e-12 12e-12} {
        lappend points lower 83 $t [expr {$knee + $tsat}] Inf [expr {$k * (
            $tsat - $td * exp(-($t - $knee - $tsat) / $tc) * (1.0 - exp(-$tsat / $tc)))}]
    }
    return $points
}

# Each point against the antiderivative form at the given T_sat, equation by equation.
proc memo_ramp_compare {tsat} {
    set result {}
    foreach {kind equation t from to expected} [memo_ramp_points] {
        set value [::irteb::bounds::response $kind 3e-12 2e-12 5e-12 $tsat $t]
        lappend result $equation [relative $value $expected 1e-9]
    }
    return $result
}

test bounds-memo-1 {T_sat meets (73) and every point lies on its own piece} -body {
    set result [lmap tsat {0.4e-12 0.8e-12} {expr {$tsat < min(3e-12 - 2e-12, 5e-12 - 3e-12)}}]
    foreach {kind equation t from to expected} [memo_ramp_points] {
        lappend result $equation [expr {$t > $from && $t <= $to}]
    }
    set result
} -result {1 1 75 1 76 1 77 1 78 1 78 1 79 1 80 1 81 1 82 1 83 1 83 1}

test bounds-memo-2 {the ramp bounds match (75) to (83) at a point on every piece} -body {
    memo_ramp_compare 0.4e-12
} -result {75 1 76 1 77 1 78 1 78 1 79 1 80 1 81 1 82 1 83 1 83 1}

test bounds-memo-3 {the comparison fails when only the bounds see a doubled T_sat} -body {
    memo_ramp_compare 0.8e-12
} -result {75 0 76 0 77 0 78 0 78 0 79 1 80 0 81 0 82 0 83 0 83 0}

# A ramp response is the mean of the step bound over the last T_sat, and no piece of any bound
# rises faster than 1/T_R, so it lies within T_sat/T_R of the step bound.
test bounds-ramp-2 {a ramp far shorter than every time constant gives the step bound} -body {
    set tsat 2e-18
    set result {}
    foreach kind {lower upper single} {
        foreach t {0.5e-12 1.2e-12 2.2e-12 3.5e-12 9e-12} {
            set step [::irteb::bounds::$kind 3e-12 2e-12 5e-12 $t]
            set ramp [::irteb::bounds::response $kind 3e-12 2e-12 5e-12 $tsat $t]
            lappend result [expr {abs($ramp - $step) <= $tsat / 2e-12}]
        }
    }
    lsort -unique $result
} -result 1

test bounds-ramp-3 {both ramp bounds are nondecreasing in t, inside and beyond (73)} -body {
    set result {}
    foreach kind {lower upper} {
        foreach tsat {0.4e-12 7e-12} {
            set last [::irteb::bounds::response $kind 3e-12 2e-12 5e-12 $tsat 0.0]
            set falls 0
            # 0.01 ps steps to 30 ps
            for {set step 1} {$step <= 3000} {incr step} {
                set value [::irteb::bounds::response $kind 3e-12 2e-12 5e-12 $tsat [expr {$step * 0.01e-12}]]
                if {$value < $last} {
                    incr falls
                }
                set last $value
            }
            lappend result $falls
        }
    }
    set result
} -result {0 0 0 0}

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

# With T_D = T_R = T = tau every bound is the exponential, and a ramp of T_sat gives
# 1 - (tau / T_sat) (exp(T_sat / tau) - 1) exp(-t / tau) once t >= T_sat. In units of
# T_sat = tau it stands at 1/e when the ramp ends, so it crosses 60% at ln((e - 1) / 0.4).
test bounds-cross-6 {a ramp delay starts at the input threshold's share of T_sat, 30% here} -body {
    set delays [::irteb::bounds::delays 1.0 1.0 1.0 1.0 1.0 0.3 0.6]
    set expected [expr {log((exp(1.0) - 1.0) / 0.4) - 0.3}]
    lmap name {min single max_original max min_original} {near [dict get $delays $name] $expected 1e-12}
} -result {1 1 1 1 1}

test bounds-cross-3 {a crossing level outside (0, 1) fails} -body {
    ::irteb::bounds::cross lower $td $tr $tp 0 1.0
} -returnCodes error -match glob -result {*not inside (0, 1)}

test bounds-cross-4 {time constants out of order fail} -body {
    ::irteb::bounds::cross lower $td $tr 2.0 0 0.5
} -returnCodes error -match glob -result {time constants out of order*}

# The crossings before the closed forms and the Newton inversion took over: bisection with a
# fixed count of 100 halvings. Every bound is nondecreasing in t.
proc bisect_cross {kind td tr tc tsat level} {
    set low 0.0
    set high [expr {$tsat + ($td + $tc) * (2.0 + log(1.0 / (1.0 - $level)))}]
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[::irteb::bounds::response $kind $td $tr $tc $tsat $middle] >= $level} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

test bounds-cross-7 {on every generated tree the closed forms and the Newton inversion meet the old bisection within 1e-6 ps} -body {
    set tech [::irteb::tech::load tt]
    set pins {}
    foreach key [::irteb::loads::pins] {
        dict set pins $key {rise 1.8e-15 fall 1.7e-15}
    }
    set worst 0.0
    set count 0
    foreach file [lsort [concat [glob [case_path seen *.net]] [glob [case_path unseen *.net]]]] {
        set tree [::irteb::rctree::read $file $tech $pins]
        foreach edge {rise fall} {
            foreach values [::irteb::rctree::analyse $tree $edge] {
                lassign [lmap key {td tr tp tpi} {dict get $values $key}] td tr tp tpi
                foreach tsat {0 60e-12 400e-12 3e-9} {
                    foreach {kind tc} [list upper $tpi upper $tp lower $tpi lower $tp single $td] {
                        set new [::irteb::bounds::cross $kind $td $tr $tc $tsat 0.5]
                        set old [bisect_cross $kind $td $tr $tc $tsat 0.5]
                        set worst [expr {max($worst, abs($new - $old))}]
                        incr count
                    }
                }
            }
        }
    }
    list [expr {$count > 5000}] [expr {$worst < 1e-18}]
} -result {1 1}

cleanupTests
