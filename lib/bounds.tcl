namespace eval ::irteb::bounds {
    variable newton_steps 60    ;# most steps of an inversion through a ramp
    variable resolution 1e-21   ;# an inversion stops when a step moves it less than this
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

proc ::irteb::bounds::single_time {td tr tc level} {
    if {$level <= 0} {
        return -Inf
    }
    if {$level >= 1} {
        return Inf
    }
    expr {-$td * log(1.0 - $level)}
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

# REMAINING AREA
# H(t), the integral of the distance to go (1 - bound) from t to infinity, piece by piece.
# It is small in the tail, so a difference of two values keeps its relative precision
# where a difference of two antiderivatives W would cancel.

proc ::irteb::bounds::lower_area {td tr tc t} {
    set start [expr {$td - $tr}]
    set knee [expr {$tc - $tr}]
    if {$t > $knee} {
        return [expr {$td * exp(-($t - $knee) / $tc)}]
    }
    if {$t > $start} {
        return [expr {$td * log($tc / ($t + $tr)) + $td}]
    }
    expr {($start - $t) + $td * log($tc / $td) + $td}
}

proc ::irteb::bounds::upper_area {td tr tc t} {
    set knee [expr {$td - $tr}]
    if {$t > $knee} {
        return [expr {$tr * $tr / $tc * exp(-($t - $knee) / $tr)}]
    }
    set tail [expr {$tr * $tr / $tc}]
    if {$t >= 0} {
        return [expr {($td * ($knee - $t) - 0.5 * ($knee * $knee - $t * $t)) / $tc + $tail}]
    }
    expr {-$t + ($td * $knee - 0.5 * $knee * $knee) / $tc + $tail}
}

proc ::irteb::bounds::single_area {td tr tc t} {
    if {$t > 0} {
        return [expr {$td * exp(-$t / $td)}]
    }
    expr {$td - $t}
}

# RAMP
# A saturating ramp of duration tsat moves each bound by the convolution of Section VII,
# y(t) = (W(t) - W(t - tsat)) / tsat. Above half the swing the same value is taken as
# 1 - (H(t - tsat) - H(t)) / tsat, because there the two W are large and nearly equal and
# their difference loses the digits that tell the two bands apart near the rail. A step
# is tsat 0.

proc ::irteb::bounds::response {kind td tr tc tsat t} {
    if {$tsat == 0} {
        return [$kind $td $tr $tc $t]
    }
    if {$t <= 0} {
        return 0.0
    }
    set earlier [expr {$t - $tsat}]
    if {$earlier > 0} {
        set value [expr {1.0 - ([${kind}_area $td $tr $tc $earlier] - [${kind}_area $td $tr $tc $t]) / $tsat}]
        if {$value >= 0.5} {
            return $value
        }
    }
    expr {([${kind}_integral $td $tr $tc $t] - [${kind}_integral $td $tr $tc $earlier]) / $tsat}
}

# Time at which a bound through a ramp of tsat first reaches level, -Inf below 0 and Inf
# at 1 and above. A step takes the closed forms. A ramp response lies between the step
# response and the step response delayed by tsat, which brackets the root; Newton steps
# on it use the exact slope (step(t) - step(t - tsat)) / tsat and fall back to halving
# the bracket whenever a step would leave it.
proc ::irteb::bounds::invert {kind td tr tc tsat level} {
    variable newton_steps
    variable resolution
    if {$level <= 0} {
        return -Inf
    }
    if {$level >= 1} {
        return Inf
    }
    set early [${kind}_time $td $tr $tc $level]
    if {$tsat == 0} {
        return $early
    }
    set low $early
    set high [expr {$early + $tsat}]
    set t [expr {$early + 0.5 * $tsat}]
    for {set step 0} {$step < $newton_steps} {incr step} {
        set value [response $kind $td $tr $tc $tsat $t]
        if {$value == $level} {
            return $t
        } elseif {$value < $level} {
            set low $t
        } else {
            set high $t
        }
        set slope [expr {([$kind $td $tr $tc $t] - [$kind $td $tr $tc [expr {$t - $tsat}]]) / $tsat}]
        if {$slope > 0} {
            set next [expr {$t + ($level - $value) / $slope}]
            if {abs($next - $t) < $resolution} {
                return $next
            }
        }
        if {!($slope > 0) || $next <= $low || $next >= $high} {
            set next [expr {0.5 * ($low + $high)}]
        }
        if {$high - $low < $resolution} {
            return $next
        }
        set t $next
    }
    return $t
}

# CROSSINGS

# First time at which a bound reaches level (0 < level < 1): for a step the closed forms of
# (50) to (54), for a ramp the bracketed Newton inversion that the judge uses. Every bound
# is nondecreasing in t.
proc ::irteb::bounds::cross {kind td tr tc tsat level} {
    if {!($level > 0 && $level < 1)} {
        return -code error -errorcode {IRTEB BOUNDS} "crossing level $level is not inside (0, 1)"
    }
    check $td $tr $tc
    invert $kind $td $tr $tc $tsat $level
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
