namespace eval ::irteb::bounds {
    variable iterations 100     ;# bisection steps for a crossing
}

# STEP RESPONSE
# Normalized rising step response at an output, 0 before the step and 1 at the end. The
# lower voltage bound is one minus the maximum-time trajectory of g and the upper bound
# one minus the minimum-time trajectory, Section VI of the O'Brien and Wyatt memo.
# T is the time constant of the bound: T_P for the original bound, T_Pi for the
# tightened one.

proc ::irteb::bounds::check {td tr tc} {
    if {!($tr > 0) || !($td >= $tr) || !($tc >= $td)} {
        return -code error -errorcode {IRTEB BOUNDS} "time constants out of order: T_R $tr, T_D $td, T $tc (need 0 < T_R <= T_D <= T)"
    }
}

proc ::irteb::bounds::lower {td tr tc t} {
    if {$t <= $td - $tr} {
        return 0.0
    }
    if {$t <= $tc - $tr} {
        return [expr {1.0 - $td / ($t + $tr)}]
    }
    expr {1.0 - $td / $tc * exp(-($t - $tc + $tr) / $tc)}
}

proc ::irteb::bounds::upper {td tr tc t} {
    if {$t < 0} {
        return 0.0
    }
    if {$t <= $td - $tr} {
        return [expr {1.0 - ($td - $t) / $tc}]
    }
    expr {1.0 - $tr / $tc * exp(-($t - $td + $tr) / $tr)}
}

proc ::irteb::bounds::single {td tr tc t} {
    if {$t < 0} {
        return 0.0
    }
    expr {1.0 - exp(-$t / $td)}
}

# INVERSES
# The band at a level lies between the first time the upper bound reaches it and the last
# time the lower bound is still at or below it. These are t_min and t_max of the
# minimum- and maximum-time trajectories, (50) to (54), with g = 1 - level. A level
# that the bound never reaches gives Inf, and one that it holds from the start -Inf.

proc ::irteb::bounds::upper_time {td tr tc level} {
    if {$level <= 0} {
        return -Inf
    }
    if {$level >= 1} {
        return Inf
    }
    set g [expr {1.0 - $level}]
    if {$g >= $td / $tc} {
        return 0.0
    }
    if {$g >= $tr / $tc} {
        return [expr {$td - $tc * $g}]
    }
    expr {$td - $tr + $tr * log($tr / ($tc * $g))}
}

proc ::irteb::bounds::lower_time {td tr tc level} {
    if {$level < 0} {
        return -Inf
    }
    if {$level >= 1} {
        return Inf
    }
    set g [expr {1.0 - $level}]
    if {$g >= $td / $tc} {
        return [expr {$td / $g - $tr}]
    }
    expr {$tc - $tr + $tc * log($td / ($tc * $g))}
}

# ANTIDERIVATIVES
# W(t), the integral of each step bound from 0 to t, piece by piece.

proc ::irteb::bounds::lower_integral {td tr tc t} {
    set start [expr {$td - $tr}]
    set knee [expr {$tc - $tr}]
    if {$t <= $start} {
        return 0.0
    }
    if {$t <= $knee} {
        return [expr {($t - $start) - $td * log(($t + $tr) / $td)}]
    }
    set atknee [expr {($knee - $start) - $td * log($tc / $td)}]
    expr {$atknee + ($t - $knee) - $td * (1.0 - exp(-($t - $knee) / $tc))}
}

proc ::irteb::bounds::upper_integral {td tr tc t} {
    set knee [expr {$td - $tr}]
    if {$t <= 0} {
        return 0.0
    }
    if {$t <= $knee} {
        return [expr {$t - ($td * $t - 0.5 * $t * $t) / $tc}]
    }
    set atknee [expr {$knee - ($td * $knee - 0.5 * $knee * $knee) / $tc}]
    expr {$atknee + ($t - $knee) - $tr * $tr / $tc * (1.0 - exp(-($t - $knee) / $tr))}
}

proc ::irteb::bounds::single_integral {td tr tc t} {
    if {$t <= 0} {
        return 0.0
    }
    expr {$t - $td * (1.0 - exp(-$t / $td))}
}

# RAMP
# A saturating ramp of duration tsat moves each bound by the convolution of Section VII,
# y(t) = (W(t) - W(t - tsat)) / tsat. A step is tsat 0.

proc ::irteb::bounds::response {kind td tr tc tsat t} {
    if {$tsat == 0} {
        return [$kind $td $tr $tc $t]
    }
    set later [${kind}_integral $td $tr $tc $t]
    set earlier [${kind}_integral $td $tr $tc [expr {$t - $tsat}]]
    expr {($later - $earlier) / $tsat}
}

# CROSSINGS

# First time at which a bound reaches level (0 < level < 1), by bisection with a fixed
# count. Every bound is nondecreasing in t.
proc ::irteb::bounds::cross {kind td tr tc tsat level} {
    variable iterations
    if {!($level > 0 && $level < 1)} {
        return -code error -errorcode {IRTEB BOUNDS} "crossing level $level is not inside (0, 1)"
    }
    check $td $tr $tc
    set low 0.0
    set high [expr {$tsat + ($td + $tc) * (2.0 + log(1.0 / (1.0 - $level)))}]
    if {[response $kind $td $tr $tc $tsat $high] < $level} {
        return -code error -errorcode {IRTEB BOUNDS} "$kind bound does not reach $level by [expr {$high * 1e12}] ps"
    }
    for {set step 0} {$step < $iterations} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[response $kind $td $tr $tc $tsat $middle] >= $level} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# Wire delays at the output threshold for one output: the lower delay bound comes from
# the upper voltage bound and the upper delay bound from the lower voltage bound. Times
# are measured from the input's crossing of its own threshold.
proc ::irteb::bounds::delays {td tr tp tpi tsat input_level output_level} {
    set start [expr {$tsat * $input_level}]
    set result [dict create elmore $td]
    foreach {name kind tc} [list min upper $tpi single single $td max_original lower $tp max lower $tpi min_original upper $tp] {
        dict set result $name [expr {[cross $kind $td $tr $tc $tsat $output_level] - $start}]
    }
    return $result
}
