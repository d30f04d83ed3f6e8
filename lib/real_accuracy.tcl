namespace eval ::irteb::real {}

# ACCURACY

# The specification's transistor-level limit on an error against an ngspice delay
proc ::irteb::real::limit {reference} {
    variable limit_share
    variable limit_floor
    expr {max($limit_share * abs($reference), $limit_floor)}
}

# Error beyond the limit, positive for a miss
proc ::irteb::real::excess {estimate reference} {
    expr {abs($estimate - $reference) - [limit $reference]}
}

# Shares of the swing at which a wire delay starts and ends on one edge: the driver pin at
# the driver's output threshold, the load pin at the load's input threshold
proc ::irteb::real::levels {thresholds edge} {
    set from [expr {[dict get $thresholds output_$edge] / 100.0}]
    set to [expr {[dict get $thresholds input_$edge] / 100.0}]
    if {$edge eq "fall"} {
        return [list [expr {1.0 - $from}] [expr {1.0 - $to}]]
    }
    list $from $to
}

# Single-pole wire delay (typ) of every load pin, at the T_sat that the drive stage
# measured on the linear tree with the pin capacitances taken at that T_sat, and the typ
# stage delay, the drive stage's driver delay plus that, with Elmore and the bound delays of
# the same pin at the same T_sat. Returns NET -> TSAT_IN -> EDGE -> {delay D pins {LOAD
# {instance cell pin wire stage bounds}}}, bounds as ::irteb::bounds::delays gives them.
proc ::irteb::real::typ {tech loadcaps files drive} {
    set thresholds [dict get $tech thresholds]
    set result {}
    foreach file $files {
        set parsed [::irteb::rctree::parse $file]
        set net [dict get $parsed net]
        if {![dict exists $drive $net]} {
            fail $file "the drive stage has no figures for net $net"
        }
        dict for {input figures} [dict get $drive $net inputs] {
            set caps [::irteb::loads::pincaps $loadcaps [dict get $figures rise tsat] [dict get $figures fall tsat] $net]
            set tree [::irteb::rctree::build $parsed $tech $caps]
            foreach edge {rise fall} {
                lassign [levels $thresholds $edge] from to
                set delay [dict get $figures $edge delay]
                set tsat [dict get $figures $edge tsat]
                dict set result $net $input $edge delay $delay
                dict set result $net $input $edge pins {}
                set load 0
                foreach output [dict get $tree outputs] values [::irteb::rctree::analyse $tree $edge] {
                    if {[dict get $output cell] eq ""} {
                        continue
                    }
                    incr load
                    set bounds [::irteb::bounds::delays [dict get $values td] [dict get $values tr] \
                        [dict get $values tp] [dict get $values tpi] $tsat $from $to]
                    set wire [dict get $bounds single]
                    dict set result $net $input $edge pins $load [dict create instance [dict get $output instance] \
                        cell [dict get $output cell] pin [dict get $output pin] wire $wire stage [expr {$delay + $wire}] \
                        bounds $bounds]
                }
            }
        }
    }
    return $result
}

# One record a net, input slew, edge and load pin: the typ wire and stage delays against
# the real stage's. Every typ figure must have its measurement and the other way round.
proc ::irteb::real::compare {typ real} {
    set records {}
    dict for {net inputs} $typ {
        if {![dict exists $real $net]} {
            fail $net "no real-stage measurement of this net"
        }
        set measured [dict get $real $net inputs]
        if {[lsort -real [dict keys $inputs]] ne [lsort -real [dict keys $measured]]} {
            fail $net "input ramps [dict keys $inputs] of the typ figures differ from [dict keys $measured] of the real stage"
        }
        dict for {input edges} $inputs {
            foreach edge {rise fall} {
                set estimates [dict get $edges $edge pins]
                set references [dict get $measured $input $edge pins]
                if {[lsort [dict keys $estimates]] ne [lsort [dict keys $references]]} {
                    fail $net "load pins [dict keys $estimates] of the typ figures differ from [dict keys $references] of the real stage"
                }
                dict for {load estimate} $estimates {
                    set reference [dict get $references $load]
                    foreach key {wire stage} {
                        if {![dict exists $reference $key] || ![string is double -strict [dict get $reference $key]]} {
                            fail $net "load $load $edge: no real-stage $key delay"
                        }
                    }
                    if {[dict exists $reference instance] && [dict get $reference instance] ne [dict get $estimate instance]} {
                        fail $net "load $load is [dict get $estimate instance] in the typ figures and [dict get $reference instance] in the real stage"
                    }
                    set wire [dict get $reference wire]
                    set stage [dict get $reference stage]
                    set record [dict create net $net input $input edge $edge load $load \
                        instance [dict get $estimate instance] cell [dict get $estimate cell] pin [dict get $estimate pin] \
                        typ_wire [dict get $estimate wire] real_wire $wire wire_excess [excess [dict get $estimate wire] $wire] \
                        typ_stage [dict get $estimate stage] real_stage $stage stage_excess [excess [dict get $estimate stage] $stage]]
                    if {[dict exists $estimate bounds]} {
                        dict set record bounds [dict get $estimate bounds]
                    }
                    lappend records $record
                }
            }
        }
    }
    dict for {net -} $real {
        if {![dict exists $typ $net]} {
            fail $net "a real-stage measurement without typ figures"
        }
    }
    return $records
}

# Accuracy figures over the records: the largest excess of the typ wire and stage delays
# over the nets that are not listed, the listed nets that now meet the limit, and every
# net that misses with its largest excess.
proc ::irteb::real::figures {records listed} {
    set typ -Inf
    set stage -Inf
    set worst {}
    set nets {}
    foreach record $records {
        set net [dict get $record net]
        set miss [expr {max([dict get $record wire_excess], [dict get $record stage_excess])}]
        if {![dict exists $worst $net] || $miss > [dict get $worst $net]} {
            dict set worst $net $miss
        }
        if {$net ni $listed} {
            set typ [expr {max($typ, [dict get $record wire_excess])}]
            set stage [expr {max($stage, [dict get $record stage_excess])}]
        }
    }
    foreach net $listed {
        if {![dict exists $worst $net]} {
            fail $net "listed, but not in the accuracy sample, so it can never be judged"
        }
    }
    if {$typ == -Inf} {
        fail accuracy "every net with typ figures is listed, so the typ and stage rows have nothing to judge"
    }
    set passing 0
    set misses {}
    dict for {net value} $worst {
        if {$value > 0} {
            dict set misses $net $value
        } elseif {$net in $listed} {
            incr passing
        }
    }
    return [dict create typ_excess_ps [expr {$typ * 1e12}] stage_excess_ps [expr {$stage * 1e12}] \
        listed_passing $passing misses $misses]
}

# Record with the largest error of KIND (wire or stage, or delay or slew of the driver
# records), in ps or in percent of the real-stage figure (UNIT ps or pct), of the typ figure
# or of another ESTIMATE (sta for OpenSTA's wire delay). Returns the error's magnitude, the
# record and the error with its sign, estimate less real.
proc ::irteb::real::worst {records kind unit {estimate typ}} {
    set best ""
    set largest -Inf
    set signed 0.0
    foreach record $records {
        set error [expr {[dict get $record ${estimate}_$kind] - [dict get $record real_$kind]}]
        if {$unit eq "pct"} {
            set error [expr {$error / [dict get $record real_$kind] * 100.0}]
        } else {
            set error [expr {$error * 1e12}]
        }
        if {abs($error) > $largest} {
            set largest [expr {abs($error)}]
            set signed $error
            set best $record
        }
    }
    if {$best eq ""} {
        fail accuracy "no record to take the worst $kind error of"
    }
    list $largest $best $signed
}

# The drive stage's clock gate on the linear tree against the real stage's clock gate on the
# real cells: one record a net, input ramp and edge with both driver delays and slews. Every
# net of the real stage must have its drive-stage figures at the same input ramps.
proc ::irteb::real::drivers {drive real} {
    set records {}
    dict for {net record} $real {
        if {![dict exists $drive $net inputs]} {
            fail $net "no drive-stage figures for this net of the real stage"
        }
        dict for {input edges} [dict get $record inputs] {
            if {![dict exists $drive $net inputs $input]} {
                fail $net "no drive-stage figures at input ramp [ps $input] ps"
            }
            foreach edge {rise fall} {
                set row [dict create net $net input $input edge $edge]
                foreach key {delay slew} {
                    foreach {side source} [list typ [dict get $drive $net inputs $input] real $edges] {
                        if {![dict exists $source $edge $key] || ![string is double -strict [dict get $source $edge $key]]
                                || !([dict get $source $edge $key] > 0)} {
                            fail $net "no positive $side driver $key at input ramp [ps $input] ps, $edge"
                        }
                        dict set row ${side}_$key [dict get $source $edge $key]
                    }
                }
                lappend records $row
            }
        }
    }
    return $records
}

# Nets listed for CORNER in a pending file, from rows "nets:NAME/CORNER reason"
proc ::irteb::real::listed {path corner} {
    if {![file isfile $path]} {
        fail $path "no pending file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set nets {}
    set number 0
    foreach line $lines {
        incr number
        set key [lindex [regexp -all -inline {\S+} $line] 0]
        if {$key eq "" || [string index $key 0] eq "#" || ![string match nets:* $key]} {
            continue
        }
        if {![regexp {^nets:([A-Za-z0-9_]+)/([A-Za-z0-9_]+)$} $key -> net net_corner]} {
            fail $path:$number "\"$key\" is not nets:NAME/CORNER"
        }
        if {[llength [regexp -all -inline {\S+} $line]] < 2} {
            fail $path:$number "$key gives no measured error"
        }
        if {$net_corner eq $corner} {
            if {$net in $nets} {
                fail $path:$number "$key is listed twice"
            }
            lappend nets $net
        }
    }
    return $nets
}
