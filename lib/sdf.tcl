namespace eval ::irteb::sdf {
    variable timescales {1ps 1e-12 1ns 1e-9 10ps 1e-11 100ps 1e-10 1fs 1e-15}
}

proc ::irteb::sdf::fail {where message} {
    return -code error -errorcode {IRTEB SDF} "$where: $message"
}

# LEAVE-OUT
# Nets whose single-pole wire delay or typ stage delay misses the limit at any pin, edge or
# input slew by the run's own real-stage errors, with the largest excess (seconds). They
# are left out of the SDF, INTERCONNECT and IOPATH alike, whatever the pending list says.
proc ::irteb::sdf::left_out {records} {
    set worst [dict create]
    foreach record $records {
        set net [dict get $record net]
        set miss [expr {max([dict get $record wire_excess], [dict get $record stage_excess])}]
        if {![dict exists $worst $net] || $miss > [dict get $worst $net]} {
            dict set worst $net $miss
        }
    }
    dict filter $worst script {net miss} {expr {$miss > 0}}
}

# WRITER

proc ::irteb::sdf::value {seconds} {
    format %.6f [expr {$seconds * 1e12}]
}

proc ::irteb::sdf::triple {least typical greatest} {
    return "([value $least]:[value $typical]:[value $greatest])"
}

# Arcs of one input ramp: KEY -> {rise {MIN TYP MAX} fall {MIN TYP MAX}} in seconds, KEY
# "INTERCONNECT FROM TO" or "IOPATH INSTANCE CLK GCLK". Per load pin the triple is the lower
# delay bound, the single-pole estimate and the tightened upper delay bound; per clock gate
# the driver delay in all three, unless IOPATH is 0. KIND typ puts the single-pole estimate
# in all three fields. TYP is the dict of ::irteb::real::typ, WRITTEN the nets to write.
proc ::irteb::sdf::arcs {trees typ input written kind {iopath 1}} {
    set arcs [dict create]
    foreach tree $trees {
        set net [dict get $tree net]
        if {$net ni $written} {
            continue
        }
        if {![dict exists $typ $net $input]} {
            fail $net "no typ figures at CLK T_sat [::irteb::real::ps $input] ps"
        }
        set driver [::irteb::verilog::driver_instance $tree]
        set gate [dict get $::irteb::drive::drivers [dict get $tree driver cell]]
        if {$iopath} {
            set key [list IOPATH $driver [dict get $gate clock] [dict get $gate pin]]
            foreach edge {rise fall} {
                dict set arcs $key $edge [lrepeat 3 [dict get $typ $net $input $edge delay]]
            }
        }
        set load 0
        foreach output [::irteb::verilog::loads $tree] {
            incr load
            set key [list INTERCONNECT $driver/[dict get $gate pin] \
                [::irteb::verilog::load_instance $tree $output]/[dict get $output pin]]
            foreach edge {rise fall} {
                set figures [dict get $typ $net $input $edge]
                if {![dict exists $figures pins $load bounds]} {
                    fail $net "no bound delays of load $load, $edge"
                }
                set bounds [dict get $figures pins $load bounds]
                if {$kind eq "typ"} {
                    set values [lrepeat 3 [dict get $bounds single]]
                } else {
                    set values [list [dict get $bounds min] [dict get $bounds single] [dict get $bounds max]]
                }
                dict set arcs $key $edge $values
            }
        }
    }
    return $arcs
}

# Lines of an SDF file with ARCS; CELLS gives each clock gate's cell type by instance.
proc ::irteb::sdf::lines {arcs cells} {
    set lines {
        {(DELAYFILE}
        {  (SDFVERSION "3.0")}
        {  (DESIGN "nets")}
        {  (VENDOR "IRTEB")}
        {  (PROGRAM "lib/sdf.tcl")}
        {  (VERSION "1")}
        {  (DIVIDER /)}
        {  (TIMESCALE 1ps)}
    }
    set interconnects {}
    set iopaths {}
    dict for {key edges} $arcs {
        set values "[triple {*}[dict get $edges rise]] [triple {*}[dict get $edges fall]]"
        if {[lindex $key 0] eq "INTERCONNECT"} {
            lappend interconnects "      (INTERCONNECT [lindex $key 1] [lindex $key 2] $values)"
        } else {
            lassign $key - instance from to
            dict lappend iopaths $instance "      (IOPATH $from $to $values)"
        }
    }
    if {[llength $interconnects]} {
        lappend lines "  (CELL" "    (CELLTYPE \"$::irteb::verilog::module\")" "    (INSTANCE)" "    (DELAY" "     (ABSOLUTE"
        lappend lines {*}$interconnects "     )" "    )" "  )"
    }
    dict for {instance entries} $iopaths {
        lappend lines "  (CELL" "    (CELLTYPE \"[dict get $cells $instance]\")" "    (INSTANCE $instance)" "    (DELAY" "     (ABSOLUTE"
        lappend lines {*}$entries "     )" "    )" "  )"
    }
    lappend lines ")"
    return $lines
}

# The SDF of one input ramp in PATH. Returns the arcs written.
proc ::irteb::sdf::write {path trees typ input written kind {iopath 1}} {
    set cells [dict create]
    foreach tree $trees {
        dict set cells [::irteb::verilog::driver_instance $tree] [dict get $tree driver cell]
    }
    set arcs [arcs $trees $typ $input $written $kind $iopath]
    ::irteb::spice::write_lines $path [lines $arcs $cells]
    return $arcs
}

# READER
# Our own reading of an SDF file, ours or OpenSTA's: every INTERCONNECT and IOPATH of the
# DELAY ABSOLUTE blocks as arcs keyed as above, each edge's triple in seconds, an empty
# field as "". TIMINGCHECK blocks are passed over unread: OpenSTA writes the cells' setup,
# hold and width checks into them, no file of ours writes one, and no figure reads them.
# A garbled file stops with its line.

proc ::irteb::sdf::tokens {path text} {
    set tokens {}
    set line 1
    set index 0
    set length [string length $text]
    while {$index < $length} {
        set char [string index $text $index]
        if {$char eq "\n"} {
            incr line
            incr index
        } elseif {[string is space $char]} {
            incr index
        } elseif {$char in {( )}} {
            lappend tokens [list $char $line]
            incr index
        } elseif {$char eq "\""} {
            set end [string first "\"" $text [expr {$index + 1}]]
            if {$end < 0} {
                fail $path:$line "a string that does not end"
            }
            lappend tokens [list [string range $text $index $end] $line]
            set index [expr {$end + 1}]
        } else {
            regexp -start $index {[^\s()"]+} $text word
            lappend tokens [list $word $line]
            incr index [string length $word]
        }
    }
    return $tokens
}

# Nested lists of the tokens; each list is {LINE WORD ...} with its opening line first.
proc ::irteb::sdf::tree {path tokens} {
    set stack [list [list 0]]
    foreach token $tokens {
        lassign $token word line
        if {$word eq "("} {
            lappend stack [list $line]
        } elseif {$word eq ")"} {
            if {[llength $stack] < 2} {
                fail $path:$line "a ')' without its '('"
            }
            set done [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            lset stack end [concat [lindex $stack end] [list [list sexp $done]]]
        } else {
            lset stack end [concat [lindex $stack end] [list [list word $word]]]
        }
    }
    if {[llength $stack] != 1} {
        fail $path "[expr {[llength $stack] - 1}] '(' without their ')'"
    }
    set top [lrange [lindex $stack 0] 1 end]
    if {[llength $top] != 1 || [lindex $top 0 0] ne "sexp"} {
        fail $path "not one (DELAYFILE ...)"
    }
    lindex $top 0 1
}

# The head word of an expression and its items
proc ::irteb::sdf::head {expression} {
    set items [lrange $expression 1 end]
    set first [lindex $items 0]
    if {[lindex $first 0] ne "word"} {
        return [list "" $items]
    }
    list [string toupper [lindex $first 1]] [lrange $items 1 end]
}

# A triple (MIN:TYP:MAX) or a single value, in seconds; an empty field is ""
proc ::irteb::sdf::read_triple {path line item scale} {
    if {[lindex $item 0] ne "sexp"} {
        fail $path:$line "a delay value must be in parentheses"
    }
    set inside [lrange [lindex $item 1] 1 end]
    if {![llength $inside]} {
        # an arc without a value for this edge, as OpenSTA writes for the load cells
        return [list "" "" ""]
    }
    if {[llength $inside] != 1 || [lindex $inside 0 0] ne "word"} {
        fail $path:$line "a delay value must be one triple"
    }
    set fields [split [lindex $inside 0 1] :]
    if {[llength $fields] == 1} {
        set fields [lrepeat 3 [lindex $fields 0]]
    }
    if {[llength $fields] != 3} {
        fail $path:$line "\"[lindex $inside 0 1]\" is not MIN:TYP:MAX"
    }
    lmap field $fields {
        if {$field eq ""} {
            string cat ""
        } elseif {[::irteb::loads::number $field]} {
            expr {[scan $field %g] * $scale}
        } else {
            fail $path:$line "\"$field\" is not a number"
        }
    }
}

proc ::irteb::sdf::read {path} {
    variable timescales
    if {![file isfile $path]} {
        fail $path "no such SDF file"
    }
    set top [tree $path [tokens $path [::irteb::spice::read_file $path]]]
    lassign [head $top] name items
    if {$name ne "DELAYFILE"} {
        fail $path:[lindex $top 0] "not a DELAYFILE"
    }
    set scale ""
    set arcs [dict create]
    foreach item $items {
        if {[lindex $item 0] ne "sexp"} {
            fail $path "a word outside any entry: [lindex $item 1]"
        }
        set expression [lindex $item 1]
        set line [lindex $expression 0]
        lassign [head $expression] name fields
        switch -- $name {
            TIMESCALE {
                set unit [join [lmap field $fields {lindex $field 1}] ""]
                if {![dict exists $timescales $unit]} {
                    fail $path:$line "unknown TIMESCALE $unit"
                }
                set scale [dict get $timescales $unit]
            }
            SDFVERSION - DESIGN - DATE - VENDOR - PROGRAM - VERSION - DIVIDER - VOLTAGE - PROCESS - TEMPERATURE {
            }
            CELL {
                if {$scale eq ""} {
                    fail $path:$line "a CELL before the TIMESCALE"
                }
                set arcs [dict merge $arcs [read_cell $path $expression $scale]]
            }
            default {
                fail $path:$line "unknown entry ($name"
            }
        }
    }
    return $arcs
}

proc ::irteb::sdf::read_cell {path cell scale} {
    set instance ""
    set arcs [dict create]
    lassign [head $cell] - items
    foreach item $items {
        set expression [lindex $item 1]
        set line [lindex $expression 0]
        lassign [head $expression] name fields
        switch -- $name {
            CELLTYPE {}
            INSTANCE {
                set instance [join [lmap field $fields {lindex $field 1}] ""]
            }
            TIMINGCHECK {}
            DELAY {
                foreach block $fields {
                    lassign [head [lindex $block 1]] kind entries
                    if {$kind ne "ABSOLUTE"} {
                        fail $path:[lindex $block 1 0] "only ABSOLUTE delays are read, not $kind"
                    }
                    foreach entry $entries {
                        set where [lindex $entry 1 0]
                        lassign [head [lindex $entry 1]] type words
                        set names [lmap word [lrange $words 0 1] {lindex $word 1}]
                        set values [lrange $words 2 end]
                        if {[llength $values] ni {1 2}} {
                            fail $path:$where "$type needs a rise and a fall triple"
                        }
                        if {[llength $values] == 1} {
                            lappend values [lindex $values 0]
                        }
                        switch -- $type {
                            INTERCONNECT {set key [list INTERCONNECT {*}$names]}
                            IOPATH {set key [list IOPATH $instance {*}$names]}
                            default {fail $path:$where "unknown delay $type"}
                        }
                        if {[dict exists $arcs $key]} {
                            fail $path:$where "$key twice"
                        }
                        foreach edge {rise fall} value $values {
                            dict set arcs $key $edge [read_triple $path $where $value $scale]
                        }
                    }
                }
            }
            default {
                fail $path:$line "unknown entry ($name in a CELL"
            }
        }
    }
    return $arcs
}

# COMPARISONS

# Largest difference, in ps, between the min and max of every arc WRITTEN and what OpenSTA
# wrote back of it (write_sdf). OpenSTA keeps min and max only, so typ is not compared here.
# Returns the difference and the arc.
proc ::irteb::sdf::readback_error {written back_path} {
    set back [read $back_path]
    set worst -1.0
    set at ""
    dict for {key edges} $written {
        if {![dict exists $back $key]} {
            fail $back_path "OpenSTA wrote no $key"
        }
        foreach edge {rise fall} {
            foreach slot {0 2} {
                set ours [lindex [dict get $edges $edge] $slot]
                set theirs [lindex [dict get $back $key $edge] $slot]
                if {$theirs eq ""} {
                    fail $back_path "$key $edge: no [lindex {min - max} $slot] value"
                }
                set error [expr {abs($theirs - $ours) * 1e12}]
                if {$error > $worst} {
                    set worst $error
                    set at "$key $edge"
                }
            }
        }
    }
    if {$at eq ""} {
        fail $back_path "no arc to compare"
    }
    list $worst $at
}

# Largest difference, in ps, between every field of the written file, in our own reading,
# and the arcs that it was written from; this is the check of the typ field.
proc ::irteb::sdf::file_error {path arcs} {
    set read [read $path]
    if {[lsort [dict keys $read]] ne [lsort [dict keys $arcs]]} {
        fail $path "the file holds other arcs than were written"
    }
    set worst 0.0
    dict for {key edges} $arcs {
        foreach edge {rise fall} {
            foreach ours [dict get $edges $edge] theirs [dict get $read $key $edge] {
                set worst [expr {max($worst, abs($theirs - $ours) * 1e12)}]
            }
        }
    }
    return $worst
}

# ANNOTATION AND TIMED PATHS

# Arcs that the SDF writes and that OpenSTA reports as not annotated, at every SDF slew.
# ARCS are SLEW -> KIND -> arcs as ::irteb::sdf::write returned them; the bounds' arcs are the
# ones read when OpenSTA reports. The top's input nets, the load cells' own arcs and the
# CLK to GCLK arc of a clock gate whose IOPATH is not written are not counted. Returns
# {SLEW FROM TO} for each.
proc ::irteb::sdf::unannotated {session arcs} {
    set result {}
    dict for {slew kinds} $arcs {
        set label [::irteb::sta::label $slew]
        if {![dict exists $session annotations $label]} {
            fail sdf "no annotation report at slew $label ps"
        }
        if {![dict exists $kinds bounds]} {
            fail sdf "no arcs of the bounds' SDF at slew $label ps"
        }
        set ours [dict create]
        set timed_gates [dict create]
        set drivers [dict create]
        dict for {key edges} [dict get $kinds bounds] {
            switch -- [lindex $key 0] {
                IOPATH {
                    lassign $key - instance from to
                    dict set ours [list $instance/$from $instance/$to] 1
                    dict set timed_gates $instance/$to 1
                }
                INTERCONNECT {
                    dict set ours [lrange $key 1 2] 1
                    dict set drivers [lindex $key 1] 1
                }
                default {
                    fail sdf "unknown arc $key at slew $label ps"
                }
            }
        }

        # driver pins that OpenSTA must time from the kit's table
        set open [dict filter $drivers script {pin flag} {expr {![dict exists $timed_gates $pin]}}]
        foreach arc [dict get $session annotations $label arcs] {
            lassign $arc kind from to
            if {[dict exists $ours [list $from $to]]} {
                lappend result [list $label $from $to]
            }
            dict unset open $to
        }

        # OpenSTA keeps an IOPATH from an earlier read_sdf of the same session, and the timed
        # paths would then carry our driver delay instead of the kit's.
        if {[dict size $open]} {
            fail sdf "the SDF at slew $label ps writes no IOPATH to [lindex [dict keys $open] 0], yet OpenSTA reports every arc into it annotated"
        }
    }
    return $result
}

# Read-back, file and annotation figures of several SDFs taken together, so that a fault in
# any one of them shows: the largest read-back and file differences with the SDF that gave
# them, every arc not annotated with its SDF, and the sum of the sessions' OpenSTA warnings.
# SETS are SDF dicts as ::irteb::study::outputs and ::irteb::study::delivered return them;
# one without figures adds its warnings only. Returns sta_warnings and figures, the latter
# empty when no SDF was judged.
proc ::irteb::sdf::joint {sets} {
    if {![llength $sets]} {
        fail sdf "no SDF to take figures of"
    }
    set warnings 0
    set readback -1.0
    set written -1.0
    set unannotated {}
    set judged 0
    foreach sdf $sets {
        foreach key {kind sta_warnings figures} {
            if {![dict exists $sdf $key]} {
                fail sdf "an SDF without its $key"
            }
        }
        set kind [dict get $sdf kind]
        if {![string is integer -strict [dict get $sdf sta_warnings]]} {
            fail sdf "$kind SDF: \"[dict get $sdf sta_warnings]\" is not a count of warnings"
        }
        incr warnings [dict get $sdf sta_warnings]
        set figures [dict get $sdf figures]
        if {![dict size $figures]} {
            continue
        }
        incr judged
        if {[dict get $figures sdf_error_ps] > $readback} {
            set readback [dict get $figures sdf_error_ps]
            set readback_at "$kind SDF: [dict get $figures readback_at]"
        }
        set written [expr {max($written, [dict get $figures sdf_file_error_ps])}]
        foreach arc [dict get $figures unannotated] {
            lappend unannotated [list $kind {*}$arc]
        }
    }
    if {!$judged} {
        return [dict create sta_warnings $warnings figures {}]
    }
    dict create sta_warnings $warnings figures [dict create sdf_error_ps $readback readback_at $readback_at \
        sdf_file_error_ps $written unannotated $unannotated]
}

# Timed paths of every accuracy record whose net the SDF holds: OpenSTA's min and max
# arrival at the load pin with the bounds' SDF and its typ arrival with the typ SDF, each
# less the arrival at the clock gate's CLK port on the same edge, beside the real stage
# delay. Adds min_path, max_path and typ_path (seconds) to each record kept.
proc ::irteb::sdf::paths {session records thresholds} {
    set timed_nets [dict get $session sdf timed]
    set result {}
    foreach record $records {
        set net [dict get $record net]
        if {![dict exists $timed_nets $net]} {
            continue
        }
        lassign [dict get $timed_nets $net] port loads
        set load [dict get $record load]
        if {$load < 1 || $load > [llength $loads]} {
            fail $net "no load $load among the timed pins"
        }
        set pin [lindex $loads [expr {$load - 1}]]
        set slew [::irteb::sta::label [::irteb::drive::tsat_to_slew $thresholds rise [dict get $record input]]]
        set edge [dict get $record edge]
        foreach kind {bounds typ} {
            if {![dict exists $session timed $slew $kind $net $pin $edge]} {
                fail $net "no timed arrival of $pin, $edge, at slew $slew ps with the $kind SDF"
            }
            set start [lindex [dict get $session timed $slew $kind $net $port $edge] 1]
            lassign [dict get $session timed $slew $kind $net $pin $edge] least greatest
            if {$kind eq "typ"} {
                dict set record typ_path [expr {$greatest - $start}]
            } else {
                dict set record min_path [expr {$least - [lindex [dict get $session timed $slew $kind $net $port $edge] 0]}]
                dict set record max_path [expr {$greatest - $start}]
            }
        }
        lappend result $record
    }
    return $result
}

# Largest error of the typ arrival against the real stage delay, in percent of it, and the
# largest time by which the real stage delay lies outside [min, max] (negative when every
# one lies inside). Returns path_error_pct, path_outside_ps and the records that set them.
proc ::irteb::sdf::path_figures {paths} {
    if {![llength $paths]} {
        fail sdf "no timed path to judge"
    }
    set error -1.0
    set outside -Inf
    foreach record $paths {
        set real [dict get $record real_stage]
        set value [expr {abs([dict get $record typ_path] - $real) / $real * 100.0}]
        if {$value > $error} {
            set error $value
            set error_at $record
        }
        set value [expr {max([dict get $record min_path] - $real, $real - [dict get $record max_path]) * 1e12}]
        if {$value > $outside} {
            set outside $value
            set outside_at $record
        }
    }
    dict create path_error_pct $error path_outside_ps $outside error_at $error_at outside_at $outside_at
}

# REPORT

# Heading and opening paragraph of an SDF section: which SDF it is, with or without the
# clock gates' IOPATH, and why.
proc ::irteb::sdf::kind_lines {sdf} {
    set corner [dict get $sdf corner]
    set reason [dict get $sdf unlike_kit]
    set interconnect "One SDF file a CLK input slew, TIMESCALE 1ps. Each load pin has an INTERCONNECT from the clock gate's GCLK with a rise and a fall triple: min is the tightened lower delay bound (from the upper voltage bound), typ the single-pole estimate and max the tightened upper delay bound, each at the driver T_sat that the drive stage measured with ngspice on libs.tech/combined for that net, edge and slew. The bounds hold for the linear tree; typ is an estimate. A mesh has no tightened bound, because Theorem 1 of the Standley and Wyatt memo is proved for trees, so the min and max of a mesh net are its original delay bounds (from T_P)."
    set measured "Each clock gate has an IOPATH CLK GCLK with the drive stage's driver delay in all three fields, a measurement and not a bound."
    if {[dict get $sdf kind] eq "measured"} {
        set lines [list "## SDF with the measured IOPATH" ""]
        set text "This is the accuracy bench's own SDF. $measured It holds the IOPATH at every corner, because the real stage runs on the same models as the drive stage and can judge only a path made of our own arcs (path_error)."
        if {$reason ne ""} {
            append text " The locked limits mark corner $corner unlike the kit, so the delivered SDF of this corner leaves the IOPATH out (section SDF)."
        } else {
            append text " At corner $corner the delivered SDF holds the same IOPATH."
        }
    } elseif {[dict get $sdf iopath]} {
        set lines [list "## SDF" ""]
        set text "This is the delivered SDF. The locked limits do not mark corner $corner unlike the kit, so each clock gate has an IOPATH CLK GCLK with the drive stage's driver delay in all three fields, a measurement and not a bound."
    } else {
        set lines [list "## SDF" ""]
        set text "This is the delivered SDF, and it holds no IOPATH. The locked limits mark corner $corner unlike the kit: $reason. The kit's tables of this corner are therefore not the reference for the clock gates, and OpenSTA times each clock gate from the kit Liberty's table with the SPEF load, like every other cell of a design. A driver delay measured on libs.tech/combined would time the gated branches on other models than the rest of the design. The INTERCONNECT triples stay, and their driver T_sat still comes from ngspice on libs.tech/combined."
    }
    lappend lines "$interconnect $text OpenSTA keeps only the min and max of a triple and ignores typ, so the read-back compares min and max, and our own reading of the written files checks every field. A second file a slew, with typ in all three fields, gives OpenSTA's typ arrival." ""
    return $lines
}

# Nets left out of the SDF, with their largest excess
proc ::irteb::sdf::left_out_lines {sdf} {
    set lines [list "### Nets left out" ""]
    if {![dict size [dict get $sdf left_out]]} {
        lappend lines "None: every net meets the limit in this run." ""
        return $lines
    }
    if {[dict get $sdf iopath]} {
        lappend lines "These nets miss the limit at some pin, edge or slew by this run's own real stage (wire or stage delay), so they are not in the SDF, INTERCONNECT and IOPATH alike." ""
    } else {
        lappend lines "These nets miss the limit at some pin, edge or slew by this run's own real stage (wire or stage delay), so their INTERCONNECT entries are not in the SDF." ""
    }
    lappend lines "| Net | Largest excess over the limit (ps) |" "|---|---|"
    dict for {net excess} [dict get $sdf left_out] {
        lappend lines "| $net | [::irteb::real::ps $excess] |"
    }
    lappend lines ""
    return $lines
}

# The SDF section of a study or of the accuracy bench
proc ::irteb::sdf::report_lines {sdf thresholds} {
    set ps ::irteb::real::ps
    set lines [kind_lines $sdf]
    lappend lines "| CLK slew (ps) | Bounds | Typ in all fields |" "|---|---|---|"
    dict for {slew paths} [dict get $sdf files] {
        lappend lines "| [$ps $slew] | [file tail [lindex $paths 0]] | [file tail [lindex $paths 1]] |"
    }
    lappend lines ""
    lappend lines {*}[left_out_lines $sdf]
    set figures [dict get $sdf figures]
    if {![dict size $figures]} {
        if {[llength [dict get $sdf nets]]} {
            lappend lines "The written nets have no load pin and this SDF holds no IOPATH, so no SDF file is written and there is no read-back, annotation or timed path to judge."
        } else {
            lappend lines "No net is in the SDF, so there is no read-back, annotation or timed path to judge."
        }
        return $lines
    }
    set arcs [expr {[dict get $sdf iopath] ? "CLK to GCLK and GCLK to load-pin arcs" : "GCLK to load-pin arcs"}]
    lappend lines "### Read-back and annotation" ""
    lappend lines "| Figure | Value |" "|---|---|"
    lappend lines "| largest difference of a written min or max from OpenSTA's read-back (ps) | [format %.6f [dict get $figures sdf_error_ps]] ([dict get $figures readback_at]) |"
    lappend lines "| largest difference of a written field from the figures it was written from, our own reading (ps) | [format %.6f [dict get $figures sdf_file_error_ps]] |"
    lappend lines "| $arcs that this SDF writes and OpenSTA did not annotate | [llength [dict get $figures unannotated]] |"
    lappend lines "| largest error of the typ arrival against the real stage delay (%) | [format %.3f [dict get $figures path_error_pct]] |"
    lappend lines "| largest time by which the real stage delay lies outside \[min, max\] (ps) | [format %.3f [dict get $figures path_outside_ps]] |"
    lappend lines ""
    foreach arc [dict get $figures unannotated] {
        lappend lines "- not annotated at [lindex $arc 0] ps: [lindex $arc 1] -> [lindex $arc 2]"
    }
    lappend lines {*}[path_lines $sdf $thresholds]
    return $lines
}

# Timed paths of an SDF section, one row a pin, edge and slew
proc ::irteb::sdf::path_lines {sdf thresholds} {
    set ps ::irteb::real::ps
    set lines [list "### Timed paths" ""]
    if {[dict get $sdf iopath]} {
        lappend lines "OpenSTA's arrival at each load pin from its clock gate's CLK port with the SDF annotated, the IOPATH plus the INTERCONNECT, min and max from the bounds' file and typ from the typ file, beside the real stage delay from CLK to the pin. Outside is the time by which the real stage delay lies outside \[min, max\], negative inside." ""
    } else {
        lappend lines "OpenSTA's arrival at each load pin from its clock gate's CLK port with the SDF annotated, min and max from the bounds' file and typ from the typ file, beside the real stage delay from CLK to the pin. With no IOPATH the clock gate's delay is OpenSTA's own from the kit Liberty's table, so each arrival is the kit's gate delay of this corner plus our INTERCONNECT, and its error against the real stage is a finding that judges no arc of ours alone. Outside is the time by which the real stage delay lies outside \[min, max\], negative inside." ""
    }
    lappend lines "| Net | CLK slew (ps) | Edge | Pin | Min (ps) | Typ (ps) | Max (ps) | Real (ps) | Typ error (%) | Outside (ps) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    foreach record [dict get $sdf figures paths] {
        set slew [::irteb::drive::tsat_to_slew $thresholds rise [dict get $record input]]
        set real [dict get $record real_stage]
        set outside [expr {max([dict get $record min_path] - $real, $real - [dict get $record max_path])}]
        lappend lines "| [dict get $record net] | [$ps $slew] | [dict get $record edge] | [dict get $record instance]/[dict get $record pin] | [$ps [dict get $record min_path]] | [$ps [dict get $record typ_path]] | [$ps [dict get $record max_path]] | [$ps $real] | [format %.2f [expr {([dict get $record typ_path] - $real) / $real * 100.0}]] | [$ps $outside] |"
    }
    lappend lines ""
    return $lines
}
