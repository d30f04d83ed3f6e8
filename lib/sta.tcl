namespace eval ::irteb::sta {
    variable program sta
    # The Dartu, Menezes and Pileggi effective capacitance with Elmore wire delays, named so
    # that the session does not depend on OpenSTA's default.
    variable calculator dmp_ceff_elmore
    variable period 2000.0          ;# ps; every arrival stays within a few periods
    variable phases {liberty verilog link spef constraints report sdf}
    variable number {[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
    variable script [file join [file dirname [file dirname [file normalize [info script]]]] sta wire_delay.tcl]
}

proc ::irteb::sta::fail {where message} {
    return -code error -errorcode {IRTEB STA} "$where: $message"
}

# SESSION

# Nets of the session as NET {CLK_PORT DRIVER_PIN {LOAD_PIN ...}}, pins as INSTANCE/PIN
proc ::irteb::sta::pins {trees} {
    set nets {}
    foreach tree $trees {
        set driver [dict get $::irteb::drive::drivers [dict get $tree driver cell] pin]
        set loads [lmap output [::irteb::verilog::loads $tree] {
            string cat [::irteb::verilog::load_instance $tree $output] / [dict get $output pin]
        }]
        lappend nets [dict get $tree net] [list [::irteb::verilog::clock_port $tree] \
            [::irteb::verilog::driver_instance $tree]/$driver $loads]
    }
    return $nets
}

proc ::irteb::sta::label {slew} {
    format %.6f [expr {$slew * 1e12}]
}

# The SDF part of a session: SLEW {BOUNDS_SDF TYP_SDF BACK_SDF} for each input slew (label
# in ps), and the timed nets, NET {CLK_PORT {LOAD_PIN ...}}, those of TREES in WRITTEN.
proc ::irteb::sta::sdf_inputs {files trees written} {
    set sdfs {}
    dict for {slew paths} $files {
        lappend sdfs [label $slew] [lmap path $paths {file normalize $path}]
    }
    set timed {}
    foreach {net figures} [pins $trees] {
        if {$net in $written} {
            lappend timed $net [list [lindex $figures 0] [lindex $figures 2]]
        }
    }
    dict create sdfs $sdfs timed $timed
}

proc ::irteb::sta::session_lines {liberty verilog spef trees slews {sdf {}}} {
    variable calculator
    variable period
    set lines [list "# Written by lib/sta.tcl: the inputs of sta/wire_delay.tcl for one study."]
    if {![dict size $sdf]} {
        set sdf [dict create sdfs {} timed {}]
    }
    foreach {name value} [list liberty [file normalize $liberty] verilog [file normalize $verilog] \
            top $::irteb::verilog::module spef [file normalize $spef] calculator $calculator period $period \
            slews [lmap slew $slews {label $slew}] nets [pins $trees] sdfs [dict get $sdf sdfs] timed [dict get $sdf timed]] {
        lappend lines [list set $name $value]
    }
    lappend lines [list source $::irteb::sta::script]
    return $lines
}

# The top and the SPEF of TREES in BUILD (nets.v and nets.spef). Returns their paths.
proc ::irteb::sta::outputs {build trees} {
    dict create verilog [::irteb::verilog::write [file join $build nets.v] $trees] \
        spef [::irteb::spef::write [file join $build nets.spef] $trees]
}

# One OpenSTA session on the written top and SPEF of TREES with the corner's kit Liberty,
# in FOLDER. SLEWS are the CLK input slews in seconds. SDF, from sdf_inputs, adds the SDF
# files and the timed nets. Returns the parsed session.
proc ::irteb::sta::run {folder liberty verilog spef trees slews {sdf {}}} {
    variable program
    ::irteb::spice::need $program
    set session [file join $folder session.tcl]
    set log [file join $folder session.log]
    ::irteb::spice::write_lines $session [session_lines $liberty $verilog $spef $trees $slews $sdf]
    set status [catch {exec $program -no_init -no_splash -exit $session >& $log} message options]
    if {$status} {
        set errors {}
        if {[file isfile $log]} {
            set errors [lsearch -all -inline -regexp [split [::irteb::spice::read_file $log] \n] {^Error}]
        }
        if {![llength $errors]} {
            set errors [list $message]
        }
        fail $log "OpenSTA stopped: [lindex $errors 0]"
    }
    set session [parse $log [pins $trees] [lmap slew $slews {label $slew}] $sdf]
    dict set session liberty [file normalize $liberty]
}

# PARSER
# Every line of the session's log is known: the step lines of sta/wire_delay.tcl, warnings
# and errors, and the lines of report_net, report_arrival and report_annotated_delay. Any
# other line, a missing net, pin or arrival, or a number that does not read stops the study
# with the file and line.
proc ::irteb::sta::parse {log nets slews {sdf {}}} {
    if {![file isfile $log]} {
        fail $log "no OpenSTA log"
    }
    if {![dict size $sdf]} {
        set sdf [dict create sdfs {} timed {}]
    }
    set state [dict create nets $nets slews $slews sdf_slews [dict keys [dict get $sdf sdfs]] timed_nets [dict get $sdf timed] \
        phase "" warnings {} reports {} arrivals {} timed {} annotations {} net "" slew "" kind "" pin "" block "" ended 0 program ""]
    set line 0
    foreach text [split [::irteb::spice::read_file $log] \n] {
        incr line
        set where $log:$line
        if {[string trim $text] eq ""} {
            continue
        }
        if {[dict get $state ended]} {
            fail $where "a line after the session's end: $text"
        }
        if {![session_line state $where $text] && ![block_marker state $where $line $text]} {
            block_line state $where $text
        }
    }
    dict with state {}
    if {!$ended} {
        fail $log "the session did not reach its end"
    }
    if {$program eq ""} {
        fail $log "no program line"
    }
    check_reports $log $nets $slews $reports $arrivals
    check_sdf $log $sdf_slews $timed_nets $timed $annotations
    set liberty [expr {[dict exists $warnings liberty] ? [dict get $warnings liberty] : {}}]
    set ours [dict remove $warnings liberty]
    dict create program $program warnings $ours liberty_warnings $liberty reports $reports arrivals $arrivals \
        nets $nets slews $slews timed $timed annotations $annotations sdf $sdf
}

# A line that frames the session, into the parser's STATE: the program, a step, a warning or
# error, a slew, an SDF file or the end. Returns 0 for any other line; before the first step
# there is none.
proc ::irteb::sta::session_line {state_name where text} {
    variable phases
    upvar 1 $state_name state
    dict with state {
        if {[regexp {^IRTEB program (.+)$} $text -> name]} {
            if {$phase ne "" || $program ne ""} {
                fail $where "the program line out of place"
            }
            set program $name
        } elseif {[regexp {^IRTEB phase (\S+)$} $text -> name]} {
            set next [lindex $phases [expr {[lsearch -exact $phases $phase] + 1}]]
            if {$name ne $next} {
                fail $where "step $name where $next was due"
            }
            set phase $name
            set block ""
        } elseif {[regexp {^(Warning|Error)( [0-9]+)?: (.*)$} $text -> level code message]} {
            if {$phase eq ""} {
                fail $where "OpenSTA printed before the session began: $text"
            }
            dict lappend warnings $phase [string trim "$level$code: $message"]
        } elseif {$phase eq ""} {
            fail $where "not a line of the session: $text"
        } elseif {[regexp {^IRTEB slew (\S+)$} $text -> slew]} {
            if {$phase ne "report" || $slew ni $slews || [dict exists $arrivals $slew]} {
                fail $where "slew $slew out of place"
            }
            dict set arrivals $slew {}
            set block ""
        } elseif {[regexp {^IRTEB sdf (\S+) (bounds|typ)$} $text -> slew kind]} {
            if {$phase ne "sdf" || $slew ni $sdf_slews || [dict exists $timed $slew $kind]} {
                fail $where "SDF $kind at slew $slew out of place"
            }
            dict set timed $slew $kind {}
            set block ""
        } elseif {$text eq "IRTEB end"} {
            if {$phase ne [expr {[llength $sdf_slews] ? "sdf" : "report"}]} {
                fail $where "the session ended in step $phase"
            }
            set ended 1
        } else {
            return 0
        }
    }
    return 1
}

# A line that opens a block, into the parser's STATE: a net's report_net, a pin's arrivals,
# the annotation report or a pin's timed arrivals. Returns 0 for any other line.
proc ::irteb::sta::block_marker {state_name where line text} {
    upvar 1 $state_name state
    dict with state {
        if {[regexp {^IRTEB net (\S+)$} $text -> net]} {
            if {$phase ne "report" || ![dict exists $nets $net] || [dict exists $reports $net]} {
                fail $where "report of net $net out of place"
            }
            dict set reports $net [dict create wire {} drivers {} loads {} line $line]
            set block net
        } elseif {[regexp {^IRTEB arrival (\S+) (\S+)$} $text -> net pin]} {
            if {$phase ne "report" || $slew eq "" || ![dict exists $nets $net]} {
                fail $where "arrival of $net $pin out of place"
            }
            lassign [dict get $nets $net] port driver loads
            if {$pin ne $driver && $pin ni $loads} {
                fail $where "$pin is not a pin of net $net"
            }
            if {[dict exists $arrivals $slew $net $pin]} {
                fail $where "a second arrival of $pin at slew $slew"
            }
            dict set arrivals $slew $net $pin {}
            set block arrival
        } elseif {[regexp {^IRTEB annotation (\S+)$} $text -> name]} {
            if {$phase ne "sdf" || $name ne $slew || $kind ne "bounds" || [dict exists $annotations $slew]} {
                fail $where "annotation at slew $name out of place"
            }
            dict set annotations $slew [dict create table {} arcs {}]
            set block annotation
        } elseif {[regexp {^IRTEB timed (\S+) (\S+) (\S+) (\S+)$} $text -> name which net pin]} {
            if {$phase ne "sdf" || $name ne $slew || $which ne $kind || ![dict exists $timed_nets $net]} {
                fail $where "timed arrival of $net $pin out of place"
            }
            lassign [dict get $timed_nets $net] port loads
            if {$pin ne $port && $pin ni $loads} {
                fail $where "$pin is not the clock port or a load pin of net $net"
            }
            if {[dict exists $timed $slew $kind $net $pin]} {
                fail $where "a second timed arrival of $pin"
            }
            dict set timed $slew $kind $net $pin {}
            set block timed
        } else {
            return 0
        }
    }
    return 1
}

# A line inside the block that block_marker opened last, into the parser's STATE: an arrival,
# a timed arrival, a line of the annotation report or of report_net
proc ::irteb::sta::block_line {state_name where text} {
    upvar 1 $state_name state
    dict with state {
        if {$block eq "arrival"} {
            lassign [arrival_line $where $text [lindex [dict get $nets $net] 0] 0] edge least greatest
            if {[dict exists $arrivals $slew $net $pin $edge]} {
                fail $where "a second $edge arrival of $pin"
            }
            dict set arrivals $slew $net $pin $edge $greatest
        } elseif {$block eq "timed"} {
            # the bounds' SDF gives min and max apart; the typ SDF holds one value
            lassign [arrival_line $where $text [lindex [dict get $timed_nets $net] 0] [expr {$kind eq "bounds"}]] \
                edge least greatest
            if {[dict exists $timed $slew $kind $net $pin $edge]} {
                fail $where "a second $edge timed arrival of $pin"
            }
            dict set timed $slew $kind $net $pin $edge [list $least $greatest]
        } elseif {$block eq "annotation"} {
            annotation_line $where $text annotations $slew
        } elseif {$block eq "net"} {
            parse_net_line $where $text reports $net
        } else {
            fail $where "not a line of step $phase: $text"
        }
    }
}

# Every net reported with its pins, every pin with both arrivals at every slew
proc ::irteb::sta::check_reports {log nets slews reports arrivals} {
    dict for {net figures} $nets {
        lassign $figures port driver loads
        if {![dict exists $reports $net]} {
            fail $log "no report_net of net $net"
        }
        set report [dict get $reports $net]
        if {[llength [dict get $report wire]] != 2} {
            fail $log "report_net of $net gives no wire capacitance"
        }
        if {[dict get $report drivers] ne [list $driver]} {
            fail $log "report_net of $net gives driver pins [dict get $report drivers], not $driver"
        }
        if {[lsort [dict keys [dict get $report loads]]] ne [lsort $loads]} {
            fail $log "report_net of $net gives load pins [dict keys [dict get $report loads]], not $loads"
        }
        foreach slew $slews {
            foreach pin [concat [list $driver] $loads] {
                foreach edge {rise fall} {
                    if {![dict exists $arrivals $slew $net $pin $edge]} {
                        fail $log "no $edge arrival of $pin at slew $slew ps"
                    }
                }
            }
        }
    }
}

# Every SDF slew annotated and counted, every timed pin with both edges of both SDF files
proc ::irteb::sta::check_sdf {log sdf_slews timed_nets timed annotations} {
    foreach slew $sdf_slews {
        if {![dict exists $annotations $slew]} {
            fail $log "no annotation report at slew $slew ps"
        }
        set annotation [dict get $annotations $slew]
        if {[llength [dict get $annotation table]] != 3} {
            fail $log "the annotation report at slew $slew ps has no total line"
        }
        if {[llength [dict get $annotation arcs]] != [lindex [dict get $annotation table] 2]} {
            fail $log "the annotation report at slew $slew ps lists [llength [dict get $annotation arcs]] arcs not annotated and counts [lindex [dict get $annotation table] 2]"
        }
        foreach kind {bounds typ} {
            dict for {net figures} $timed_nets {
                lassign $figures port loads
                foreach pin [concat [list $port] $loads] {
                    foreach edge {rise fall} {
                        if {![dict exists $timed $slew $kind $net $pin $edge]} {
                            fail $log "no $edge timed arrival of $pin with the $kind SDF at slew $slew ps"
                        }
                    }
                }
            }
        }
    }
}

# One line of report_arrival, "(CLOCK ^) r MIN:MAX f MIN:MAX", for the clock PORT. The clock
# gates do not invert, so a rising clock edge gives only a rising arrival. Returns the edge
# and its min and max in seconds; with SPREAD 0 they must be equal.
proc ::irteb::sta::arrival_line {where text port spread} {
    variable number
    if {![regexp {^\((\S+) ([\^v])\) r (\S+):(\S+) f (\S+):(\S+)$} $text -> clock sense rise_min rise_max fall_min fall_max]} {
        fail $where "not an arrival line: $text"
    }
    if {$clock ne $port} {
        fail $where "arrival of clock $clock where $port was due"
    }
    set edge [expr {$sense eq "^" ? "rise" : "fall"}]
    set other [expr {$sense eq "^" ? "fall" : "rise"}]
    set values [dict create rise [list $rise_min $rise_max] fall [list $fall_min $fall_max]]
    if {[dict get $values $other] ne {--- ---}} {
        fail $where "a $other arrival from the clock's $edge edge: $text"
    }
    lassign [dict get $values $edge] least greatest
    foreach value [list $least $greatest] {
        if {![regexp "^-?$number\$" $value]} {
            fail $where "arrival \"$value\" is not a number"
        }
    }
    if {!$spread && $least != $greatest} {
        fail $where "min and max arrivals differ with one Liberty: $text"
    }
    if {$least > $greatest} {
        fail $where "a min arrival after the max: $text"
    }
    list $edge [expr {$least * 1e-12}] [expr {$greatest * 1e-12}]
}

# One line of report_annotated_delay -report_unannotated into the annotation of SLEW: the
# table's lines, its total (TOTAL ANNOTATED NOT), and each arc not annotated as {KIND FROM TO}.
proc ::irteb::sta::annotation_line {where text annotations_name slew} {
    upvar 1 $annotations_name annotations
    if {[regexp {^\s+Not\s*$} $text] || [regexp {^Delay type\s+Total\s+Annotated\s+Annotated\s*$} $text]
            || [regexp {^-+$} $text] || $text eq "Unannotated Arcs"} {
    } elseif {[regexp {^(cell arcs|internal net arcs|net arcs from primary inputs|net arcs to primary outputs)\s+[0-9]+\s+[0-9]+\s+[0-9]+\s*$} $text]} {
    } elseif {[regexp {^\s+([0-9]+)\s+([0-9]+)\s+([0-9]+)\s*$} $text -> total annotated missing]} {
        if {[llength [dict get $annotations $slew table]]} {
            fail $where "a second total line"
        }
        dict set annotations $slew table [list $total $annotated $missing]
    } elseif {[regexp {^ (\S.*?)\s+(\S+) -> (\S+)\s*$} $text -> kind from to]} {
        dict with annotations $slew {
            lappend arcs [list $kind $from $to]
        }
    } else {
        fail $where "not a line of report_annotated_delay: $text"
    }
}

# One line of report_net into the report of NET
proc ::irteb::sta::parse_net_line {where text reports_name net} {
    variable number
    upvar 1 $reports_name reports
    if {[regexp "^Net (\\S+)\$" $text -> name]} {
        if {$name ne $net} {
            fail $where "report of net $name where $net was asked for"
        }
    } elseif {[regexp "^ (Pin|Wire|Total) capacitance: ($number)(?:-($number))?\$" $text -> kind least greatest]} {
        if {$greatest eq ""} {
            set greatest $least
        }
        if {$kind eq "Wire"} {
            dict set reports $net wire [list [expr {$least * 1e-15}] [expr {$greatest * 1e-15}]]
        }
    } elseif {[regexp {^ Number of (drivers|loads|pins): [0-9]+$} $text]} {
    } elseif {$text in {"Driver pins" "Load pins"}} {
    } elseif {[regexp {^ (\S+) output \((\S+)\)$} $text -> pin cell]} {
        dict with reports $net {
            lappend drivers $pin
        }
    } elseif {[regexp "^ (\\S+) input \\((\\S+)\\) ($number)(?:-($number))?\$" $text -> pin cell least greatest]} {
        if {$greatest eq ""} {
            set greatest $least
        }
        dict set reports $net loads $pin [dict create cell $cell capacitance [list [expr {$least * 1e-15}] [expr {$greatest * 1e-15}]]]
    } else {
        fail $where "not a line of report_net: $text"
    }
}

# FIGURES

# Warnings and errors of the session, other than the kit Liberty's: their count and texts
proc ::irteb::sta::warnings {session} {
    set texts {}
    dict for {phase list} [dict get $session warnings] {
        foreach text $list {
            lappend texts "$phase: $text"
        }
    }
    return $texts
}

# Every warning of the session on stderr, the kit Liberty's marked as such. LABEL names the
# session where a run has more than one.
proc ::irteb::sta::tell {session {label OpenSTA}} {
    foreach text [warnings $session] {
        puts stderr "$label: $text"
    }
    foreach text [dict get $session liberty_warnings] {
        puts stderr "$label, kit Liberty: $text"
    }
}

# Largest relative difference, in percent, between OpenSTA's wire capacitance of a net (both
# ends of what report_net gives) and the tree's own total. Returns the percentage and the net.
proc ::irteb::sta::cap_error {session trees} {
    set worst -1.0
    set at ""
    foreach tree $trees {
        set net [dict get $tree net]
        if {![dict exists $session reports $net]} {
            fail $net "OpenSTA did not report this net"
        }
        set total [::irteb::spef::wire_total $tree]
        if {!($total > 0)} {
            fail [dict get $tree path] "net $net has no wire capacitance to compare"
        }
        foreach value [dict get $session reports $net wire] {
            set error [expr {abs($value - $total) / $total * 100.0}]
            if {$error > $worst} {
                set worst $error
                set at $net
            }
        }
    }
    if {$at eq ""} {
        fail sta "no net to compare"
    }
    list $worst $at
}

# OpenSTA's wire delay of every load pin: the arrival at the load pin less the arrival at
# the driver pin, per edge. Inputs are keyed by the CLK ramp's T_sat, as in the drive stage.
# Returns NET -> TSAT -> EDGE -> LOAD (1, 2, ... in file order) -> seconds.
proc ::irteb::sta::wire_delays {session thresholds slews} {
    set result [dict create]
    foreach slew $slews label [dict get $session slews] {
        set input [::irteb::drive::slew_to_tsat $thresholds rise $slew]
        dict for {net figures} [dict get $session nets] {
            lassign $figures port driver loads
            set arrivals [dict get $session arrivals $label $net]
            foreach edge {rise fall} {
                set start [dict get $arrivals $driver $edge]
                set load 0
                foreach pin $loads {
                    dict set result $net $input $edge [incr load] [expr {[dict get $arrivals $pin $edge] - $start}]
                }
            }
        }
    }
    return $result
}

# Accuracy records of the real stage with OpenSTA's wire delay of the same pin, edge and input
# added as sta_wire.
proc ::irteb::sta::join_records {records wires} {
    lmap record $records {
        set key [list [dict get $record net] [dict get $record input] [dict get $record edge] [dict get $record load]]
        if {![dict exists $wires {*}$key]} {
            fail [dict get $record net] "no OpenSTA wire delay for [dict get $record instance]/[dict get $record pin], [dict get $record edge], CLK T_sat [::irteb::real::ps [dict get $record input]] ps"
        }
        dict set record sta_wire [dict get $wires {*}$key]
    }
}

# MESHES
# OpenSTA's pi-Elmore reduction walks each net from its driver pin and drops every resistor
# that meets a node already reached, with no warning. A mesh is timed on the spanning tree
# that the order of its *RES lines gives, so OpenSTA's wire delay of a mesh pin is set beside
# our T_D and never judged.

# OpenSTA's wire delay of every load pin of a mesh from the SPEF alone (the arrivals before
# any SDF) beside the pin's T_D, per edge and input slew. T_D takes the kit Liberty's pin
# capacitance of each edge, as OpenSTA does. Returns one record a pin, edge and slew: net,
# pin, edge, slew (label in ps), td and sta in seconds, error_pct.
proc ::irteb::sta::mesh_delays {session trees} {
    set liberty [dict get $session liberty]
    set records {}
    set kit [dict create]
    foreach tree $trees {
        set loads [::irteb::verilog::loads $tree]
        if {![::irteb::rctree::mesh $tree] || ![llength $loads]} {
            continue
        }
        set net [dict get $tree net]
        if {![dict exists $session nets $net]} {
            fail $net "OpenSTA did not time this net"
        }

        # pin capacitance of the kit Liberty
        set pins {}
        foreach output $loads {
            set key [dict get $output cell]/[dict get $output pin]
            if {![dict exists $kit $key]} {
                dict set kit $key [::irteb::liberty::pin_caps $liberty [dict get $output cell] [dict get $output pin]]
            }
            lappend pins [list [dict get $output node] [dict get $kit $key rise_capacitance] [dict get $kit $key fall_capacitance]]
        }
        dict set tree pins $pins

        lassign [dict get $session nets $net] port driver names
        foreach edge {rise fall} {
            set delays [lrange [::irteb::rctree::analyse $tree $edge] 0 [llength $loads]-1]
            foreach label [dict get $session slews] {
                set arrivals [dict get $session arrivals $label $net]
                set start [dict get $arrivals $driver $edge]
                foreach pin $names result $delays {
                    set td [dict get $result td]
                    set wire [expr {[dict get $arrivals $pin $edge] - $start}]
                    lappend records [dict create net $net pin $pin edge $edge slew $label td $td sta $wire \
                        error_pct [expr {($wire - $td) / $td * 100.0}]]
                }
            }
        }
    }
    return $records
}

# The mesh record of largest relative difference, or none without a mesh pin
proc ::irteb::sta::mesh_worst {records} {
    set worst {}
    foreach record $records {
        if {![llength $worst] || abs([dict get $record error_pct]) > abs([dict get $worst error_pct])} {
            set worst $record
        }
    }
    return $worst
}

# Figures of one session on the written SPEF of TREES: OpenSTA's warnings, the kit Liberty's
# apart, the largest capacitance and resistance differences and OpenSTA's wire delays of the
# mesh pins.
proc ::irteb::sta::figures {session trees spef} {
    lassign [cap_error $session $trees] cap cap_net
    lassign [::irteb::spef::res_error $spef $trees] res res_net res_pin
    dict create sta_warnings [llength [warnings $session]] liberty_warnings [llength [dict get $session liberty_warnings]] \
        spef_cap_error_pct $cap cap_net $cap_net spef_res_error_pct $res res_net $res_net res_pin $res_pin \
        meshes [mesh_delays $session $trees]
}

# Load-pin capacitances that OpenSTA added from the kit Liberty, CELL/PIN -> {least greatest}
proc ::irteb::sta::pin_caps {session} {
    set result [dict create]
    dict for {net report} [dict get $session reports] {
        dict for {pin values} [dict get $report loads] {
            dict set result [dict get $values cell]/[lindex [split $pin /] end] [dict get $values capacitance]
        }
    }
    return $result
}

# REPORT
# The OpenSTA section of a study or of the accuracy bench: the session's figures and per pin,
# edge and input slew Elmore, single-pole, the four bound delays, OpenSTA's wire delay and the
# real stage's.
proc ::irteb::sta::report_lines {session figures records thresholds} {
    variable calculator
    set ps ::irteb::real::ps
    set lines [list "## OpenSTA" ""]
    lappend lines "[dict get $session program] read the corner's kit Liberty, the top (nets.v) and the SPEF (nets.spef) that this run wrote, with the delay calculator $calculator. Each clock gate's CLK port is a propagated clock whose input transition is the CLK slew. OpenSTA's wire delay of a load pin is its arrival less the arrival at the driver pin (report_arrival). The SPEF holds the wire alone; OpenSTA adds the kit Liberty's pin capacitance." ""
    lappend lines "| Figure | Value |" "|---|---|"
    lappend lines "| warnings and errors of OpenSTA on the top, the SPEF, the link and the timing | [dict get $figures sta_warnings] |"
    lappend lines "| warnings of the kit Liberty | [dict get $figures liberty_warnings] |"
    lappend lines "| largest difference of OpenSTA's wire capacitance from the tree's (%) | [format %.6f [dict get $figures spef_cap_error_pct]] ([dict get $figures cap_net]) |"
    lappend lines "| largest difference of the SPEF's driver-to-pin resistance from the tree's R_ii (%) | [format %.6f [dict get $figures spef_res_error_pct]] ([dict get $figures res_net] [dict get $figures res_pin]) |"
    set meshes [expr {[dict exists $figures meshes] ? [dict get $figures meshes] : {}}]
    if {[llength $meshes]} {
        set worst [mesh_worst $meshes]
        lappend lines "| largest difference of OpenSTA's wire delay on a mesh from T_D (%) | [format %.2f [dict get $worst error_pct]] ([dict get $worst net] [dict get $worst pin], [dict get $worst edge]) |"
    }
    if {[llength $records]} {
        foreach unit {ps pct} {
            lassign [::irteb::real::worst $records wire $unit sta] - record signed
            lappend lines "| largest OpenSTA wire-delay error against the real stage ([expr {$unit eq "ps" ? "ps" : "%"}]) | [format %.3f $signed] ([dict get $record net] [dict get $record instance]/[dict get $record pin], [dict get $record edge]) |"
        }
    }
    lappend lines ""
    set texts [concat [warnings $session] [lmap text [dict get $session liberty_warnings] {string cat "kit Liberty: " $text}]]
    if {[llength $texts]} {
        lappend lines "Warnings:" ""
        foreach text $texts {
            lappend lines "- $text"
        }
        lappend lines ""
    }
    lappend lines "Pin capacitance that OpenSTA took from the kit Liberty (fF, least and greatest that report_net gives):" ""
    lappend lines "| Pin | Least | Greatest |" "|---|---|---|"
    dict for {pin values} [pin_caps $session] {
        lappend lines "| $pin | [format %.4f [expr {[lindex $values 0] * 1e15}]] | [format %.4f [expr {[lindex $values 1] * 1e15}]] |"
    }
    lappend lines ""
    lappend lines {*}[mesh_lines $meshes]
    if {![llength $records]} {
        lappend lines "No real stage ran, so OpenSTA's wire delays are not set beside ngspice here."
        return $lines
    }
    lappend lines "### Wire delays by method" ""
    lappend lines "Wire delays in ps from the driver pin at its output threshold to the load pin at its input threshold. Elmore is T_D. Single-pole and the bounds are taken at the T_sat that the drive stage measured; a lower delay bound comes from the upper voltage bound and the other way round. The CLK slew is the Liberty slew set on the port. Errors are OpenSTA less real." ""
    lappend lines "| Net | CLK slew (ps) | Edge | Pin | Elmore | Single-pole | Lower, original | Lower, tightened | Upper, tightened | Upper, original | OpenSTA | Real | Error (ps) | Error (%) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach record $records {
        set slew [::irteb::drive::tsat_to_slew $thresholds rise [dict get $record input]]
        set bounds [dict get $record bounds]
        set error [expr {[dict get $record sta_wire] - [dict get $record real_wire]}]
        set row "| [dict get $record net] | [$ps $slew] | [dict get $record edge] | [dict get $record instance]/[dict get $record pin] |"
        foreach key {elmore single min_original min max max_original} {
            append row " [$ps [dict get $bounds $key]] |"
        }
        append row " [$ps [dict get $record sta_wire]] | [$ps [dict get $record real_wire]] | [$ps $error] | [format %.2f [expr {$error / [dict get $record real_wire] * 100.0}]] |"
        lappend lines $row
    }
    lappend lines ""
    return $lines
}

# The meshes' part of the OpenSTA section, none without a mesh pin
proc ::irteb::sta::mesh_lines {meshes} {
    if {![llength $meshes]} {
        return {}
    }
    set lines [list "### Meshes" ""]
    lappend lines "OpenSTA reduces each net to a pi model with Elmore wire delays by a walk from the driver pin, and this walk opens each loop of a mesh into a spanning tree without a warning. OpenSTA's wire delay on a mesh therefore depends on the order of the *RES lines and can be far from T_D. The table gives OpenSTA's wire delay from the SPEF alone, before any SDF is read, beside T_D with the kit Liberty's pin capacitance, as OpenSTA takes it. Timed paths with the SDF annotated take the wire delay from the SDF and do not depend on the order of the *RES lines." ""
    lappend lines "| Net | CLK slew (ps) | Edge | Pin | T_D (ps) | OpenSTA (ps) | Difference (%) |" "|---|---|---|---|---|---|---|"
    foreach record $meshes {
        lappend lines "| [dict get $record net] | [format %.3f [dict get $record slew]] | [dict get $record edge] | [dict get $record pin] | [format %.3f [expr {[dict get $record td] * 1e12}]] | [format %.3f [expr {[dict get $record sta] * 1e12}]] | [format %.2f [dict get $record error_pct]] |"
    }
    lappend lines ""
    return $lines
}
