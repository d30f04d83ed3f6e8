source [file join [file dirname [info script]] setup.tcl]

set scratch [file join [temporaryDirectory] real]
file delete -force $scratch
file mkdir $scratch

set kit_thresholds {input_rise 50.0 input_fall 50.0 output_rise 50.0 output_fall 50.0
    slew_lower_rise 20.0 slew_lower_fall 20.0 slew_upper_rise 80.0 slew_upper_fall 80.0 slew_derate 1.0}

# Every load pin at 2 fF on both edges, with the probe ramps spanning the driver slews
set flat_caps {}
foreach key {sky130_fd_sc_hd__dfrtp_2/CLK sky130_fd_sc_hd__sdfxtp_1/CLK sky130_fd_sc_hd__edfxtp_1/CLK sky130_fd_sc_hd__dlxtp_1/GATE} {
    dict set flat_caps $key {rise {{40e-12 2e-15} {3.2e-9 2e-15}} fall {{40e-12 2e-15} {3.2e-9 2e-15}}}
}

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# CELLS

test real-hold-1 {held levels go to ground, the supply or a switching source, and anything else fails} -body {
    list [::irteb::real::hold_node cell D 0] [::irteb::real::hold_node cell RESET_B 1] [::irteb::real::hold_node cell DE {1 0}] \
        [catch {::irteb::real::hold_node cell D 2} first] $first [catch {::irteb::real::hold_node cell DE {1 0 1}} second] $second
} -result {0 supply hold_10 1 {cell: held level of D is "2", not 0, 1 or a pair of them} 1 {cell: held level of DE is "1 0 1", not 0, 1 or a pair of them}}

test real-instance-1 {a load cell's ports are tied in the kit's order, with its open output on a node of its own} -body {
    set netlists [file join $::root build netlists]
    list [::irteb::real::load_instance sky130_fd_sc_hd__dfrtp_2 n3 2 n3_7 [file join $netlists sky130_fd_sc_hd__dfrtp_2.spice]] \
        [::irteb::real::load_instance sky130_fd_sc_hd__dlxtp_1 n1 1 n1_4 [file join $netlists sky130_fd_sc_hd__dlxtp_1.spice]]
} -result {{xn3_l2 n3_7 0 supply 0 0 supply supply n3_l2_Q sky130_fd_sc_hd__dfrtp_2} {xn1_l1 0 n1_4 0 0 supply supply n1_l1_Q sky130_fd_sc_hd__dlxtp_1}}

test real-instance-2 {a port that is neither the pin, held, a supply nor open fails} -body {
    set path [write_file odd.spice ".subckt sky130_fd_sc_hd__dlxtp_1 D GATE SLEEP VGND VNB VPB VPWR Q\n.ends"]
    ::irteb::real::load_instance sky130_fd_sc_hd__dlxtp_1 n1 1 n1_4 $path
} -returnCodes error -match glob -result {*odd.spice: port SLEEP of sky130_fd_sc_hd__dlxtp_1 is neither the load pin, held, a supply nor an open output}

test real-transistors-1 {transistors are counted in one subcircuit of a file that holds two} -body {
    set path [write_file two.spice ".subckt first A Y VGND VPWR\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n.subckt second A Y VGND VPWR\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nX1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15\nC0 Y VGND 1f\n.ends"]
    list [::irteb::netlist::transistors $path first] [::irteb::netlist::transistors $path second] \
        [catch {::irteb::netlist::transistors $path third} message] [string match {*two.spice: no .subckt third} $message]
} -result {1 2 1 1}

test real-sources-1 {a folder gives each cell its own file and a single file serves every cell} -body {
    set folder [file join $::root build netlists]
    set single [file join $scratch two.spice]
    list [file tail [dict get [::irteb::real::sources $folder {sky130_fd_sc_hd__dfrtp_2}] sky130_fd_sc_hd__dfrtp_2]] \
        [dict values [::irteb::real::sources $single {first second}]] \
        [catch {::irteb::real::sources $scratch {nocell}} message] [string match {*nocell.spice: no netlist for nocell} $message]
} -result [list sky130_fd_sc_hd__dfrtp_2.spice [list [file join $scratch two.spice] [file join $scratch two.spice]] 1 1]

# LOG

proc log_file {name lines} {
    write_file $name [join $lines \n]
}

set driver_line {real 1 driver 1 delay_rise 2.1E-10 slew_rise 6.1E-11 first_rise 4.1E-10 high 1.8 delay_fall 2.2E-10 slew_fall 4.2E-11 first_fall 3.4E-09 low 1.2E-08}
set pin_line {real 1 pin 1 1 wire_rise 3.1E-11 stage_rise 2.41E-10 high 1.8 wire_fall 2.9E-11 stage_fall 2.49E-10 low 1.1E-08}

test real-log-1 {driver and pin lines are read by net, input ramp and load} -body {
    set found [::irteb::real::read_log [log_file good.log [list noise $driver_line $pin_line]] {1.666667e-10} {1 1}]
    list [dict get $found 1 1.666667e-10 driver slew_fall] [dict get $found 1 1.666667e-10 pins 1 wire_fall]
} -result {4.2e-11 2.9e-11}

foreach {name line pattern} {
    garbled {real 1 pin 1 1 wire_rise 3.1x-11 stage_rise 2.41E-10 high 1.8 wire_fall 2.9E-11 stage_fall 2.49E-10 low 1.1E-08} {*garbled.log:2: wire_rise of net 1 is "3.1x-11", not a number}
    short {real 1 pin 1 1 wire_rise 3.1E-11 stage_rise} {*short.log:2: pin line with 8 words*}
    kind {real 1 wire 1 1 wire_rise 3.1E-11} {*kind.log:2: "wire" is neither driver nor pin*}
    run {real 3 pin 1 1 wire_rise 3.1E-11 stage_rise 2.41E-10 high 1.8 wire_fall 2.9E-11 stage_fall 2.49E-10 low 1.1E-08} {*run.log:2: run 3 is outside 1 to 1}
    index {real 1 pin 2 1 wire_rise 3.1E-11 stage_rise 2.41E-10 high 1.8 wire_fall 2.9E-11 stage_fall 2.49E-10 low 1.1E-08} {*index.log:2: net index 2 is not one of the deck's}
    load {real 1 pin 1 2 wire_rise 3.1E-11 stage_rise 2.41E-10 high 1.8 wire_fall 2.9E-11 stage_fall 2.49E-10 low 1.1E-08} {*load.log:2: load 2 of net 1 is outside 1 to 1}
    order {real 1 pin 1 1 stage_rise 3.1E-11 wire_rise 2.41E-10 high 1.8 wire_fall 2.9E-11 stage_fall 2.49E-10 low 1.1E-08} {*order.log:2: found stage_rise where wire_rise was expected}
} {
    test real-log-$name "a $name line fails with its line" -body {
        ::irteb::real::read_log [log_file $name.log [list $driver_line $line]] {1.666667e-10} {1 1}
    } -returnCodes error -match glob -result $pattern
}

test real-log-twice {a load printed twice for one input ramp fails} -body {
    ::irteb::real::read_log [log_file twice.log [list $driver_line $pin_line $pin_line]] {1.666667e-10} {1 1}
} -returnCodes error -match glob -result {*twice.log:3: pin 1 of net 1 in run 1 is printed twice}

test real-log-missing {a load or a driver without its line fails} -body {
    list [catch {::irteb::real::read_log [log_file missing_pin.log [list $driver_line]] {1.666667e-10} {1 1}} first] \
        [string match {*missing_pin.log: no measurement of load 1 of net 1 at input ramp 1.666667e-10} $first] \
        [catch {::irteb::real::read_log [log_file missing_driver.log [list $pin_line]] {1.666667e-10} {1 1}} second] \
        [string match {*missing_driver.log: no driver measurement of net 1 at input ramp 1.666667e-10} $second]
} -result {1 1 1 1}

test real-log-none {a missing log fails} -body {
    ::irteb::real::read_log [file join $scratch no_such.log] {1.666667e-10} {1 1}
} -returnCodes error -match glob -result {*no_such.log: no such log}

# CHECKS
# Driver and load pins must be within 1% of the rail before the falling CLK edge and at
# the end, and every delay and slew must be positive.

proc measured {{driver {}} {pin {}}} {
    dict create \
        driver [dict merge {delay_rise 2e-10 slew_rise 6e-11 first_rise 5e-10 high 1.8 delay_fall 2e-10 slew_fall 3e-11 first_fall 3e-9 low 0.0} $driver] \
        pins [dict create 1 [dict merge {wire_rise 3e-11 stage_rise 2.3e-10 high 1.8 wire_fall 2.8e-11 stage_fall 2.28e-10 low 0.0} $pin]]
}

test real-check-1 {levels just inside the limit pass; each ramp starts at its first slew crossing less that share of T_sat} -body {
    set figures [::irteb::real::check here [measured {high 1.7821 low 0.0179} {high 1.7821 low 0.0179}] 1.8 $kit_thresholds]
    # rise: 60 ps between 20% and 80% is a 100 ps ramp whose 20% point is at 500 ps, so it
    # starts at 480 ps; fall: 30 ps is a 50 ps ramp whose 80% point is at 3000 ps
    list [format %.1f [expr {[dict get $figures rise tsat] * 1e12}]] [format %.1f [expr {[dict get $figures rise origin] * 1e12}]] \
        [format %.1f [expr {[dict get $figures fall tsat] * 1e12}]] [format %.1f [expr {[dict get $figures fall origin] * 1e12}]] \
        [dict get $figures rise pins 1 wire] [dict get $figures fall pins 1 stage]
} -result {100.0 480.0 50.0 2990.0 3e-11 2.28e-10}

foreach {name driver pin pattern} {
    driver_high {high 1.7819} {} {here: the driver pin is at 1.7819 V before the falling CLK edge*}
    driver_low {low 0.0181} {} {here: the driver pin is at 0.0181 V at the end*}
    pin_high {} {high 1.7819} {here: load 1 is at 1.7819 V before the falling CLK edge*}
    pin_low {} {low 0.0181} {here: load 1 is at 0.0181 V at the end*}
    delay {delay_fall -1e-12} {} {here: driver delay_fall is -1e-12, not positive}
    wire {} {wire_rise 0} {here: load 1: wire_rise is 0, not positive}
    stage {} {stage_fall -2e-10} {here: load 1: stage_fall is -2e-10, not positive}
} {
    test real-check-$name "$name just past its limit fails" -body {
        ::irteb::real::check here [measured $driver $pin] 1.8 $kit_thresholds
    } -returnCodes error -match glob -result $pattern
}

# WIRE DELAY LEVELS
# The falling thresholds here are not the mirror of the rising ones, so a falling edge that
# took the rising levels, or its own levels unmirrored, gives other shares.

test real-levels-1 {a falling edge's wire delay runs between its own thresholds, as shares of the fall} -body {
    set thresholds {input_rise 30.0 input_fall 60.0 output_rise 40.0 output_fall 75.0}
    list [::irteb::real::levels $thresholds rise] [::irteb::real::levels $thresholds fall]
} -result {{0.4 0.3} {0.25 0.4}}

# WAVEFORMS

test real-window-1 {an edge's samples run from its start to just before its end, as time after the origin and share of the swing} -body {
    set times {0 1 2 3 4 5}
    set volts {0.0 0.9 1.8 1.8 0.9 0.0}
    list [::irteb::real::window $times $volts 1 3 0.5 1.8 rise] [::irteb::real::window $times $volts 3 6 3.0 1.8 fall]
} -result {{{0.5 1.5} {0.5 1.0}} {{0.0 1.0 2.0} {0.0 0.5 1.0}}}

test real-escape-1 {a waveform pulled past the rail is judged at the rail, and its excursion is kept apart} -body {
    # one load pin behind 1 kohm with 8 fF of wire and 2 fF of pin, a single RC of 10 ps,
    # whose band closes on the exact ramp response
    set path [write_file real_rc.net "net rc\ndriver drv sky130_fd_sc_hd__dlclkp_2 GCLK\nresistor drv a 1000\ncapacitor a 8e-15\nload a ff1 sky130_fd_sc_hd__dfrtp_2 CLK"]
    set parsed [::irteb::rctree::parse $path]
    set tech [::irteb::tech::load tt]
    set vdd [dict get $tech corner vdd]
    set tau 10e-12
    set tsat 100e-12
    lassign {0.3e-9 1.5e-9 1.6e-9 3e-9} rise_origin fall_at fall_origin stop
    set times {}
    set volts {}
    for {set k 0} {$k <= 3000} {incr k} {
        set time [expr {$k * 1e-12}]
        if {$time < $fall_at} {
            set level [::irteb::loads::response [expr {$time - $rise_origin}] $tau $tsat]
        } else {
            set level [expr {1.0 - [::irteb::loads::response [expr {$time - $fall_origin}] $tau $tsat]}]
        }
        lappend times $time
        lappend volts [expr {$level * $vdd}]
    }
    # 36 mV above the rail late in the rising edge
    lset volts 700 [expr {1.02 * $vdd}]
    set wire [::irteb::loads::linear_delay 1000.0 10e-15 $tsat]
    set figures [dict create \
        rise [dict create tsat $tsat origin $rise_origin pins [dict create 1 [dict create wire $wire stage 1e-10]]] \
        fall [dict create tsat $tsat origin $fall_origin pins [dict create 1 [dict create wire $wire stage 1e-10]]]]
    set loads [list [dict create prefix n1 node 1 cell sky130_fd_sc_hd__dfrtp_2]]
    set result [::irteb::real::escapes here $figures [dict create v(n1_1) [list $times $volts]] $parsed $tech $flat_caps $loads $fall_at $stop]
    list [format %.1f [expr {[dict get $result rise pins 1 beyond] * 1e3}]] [format %.1f [expr {[dict get $result fall pins 1 beyond] * 1e3}]] \
        [expr {[dict get $result rise pins 1 tightened] < 0.1e-12}] [expr {[dict get $result fall pins 1 tightened] < 0.1e-12}] \
        [expr {abs([dict get $result rise pins 1 delay_tightened]) < 0.01e-12}] [dict get $result rise pins 1 outside]
} -result {36.0 0.0 1 1 1 0}

test real-escape-2 {a pin without its waveform fails} -body {
    set parsed [::irteb::rctree::parse [file join $scratch real_rc.net]]
    set figures {rise {tsat 1e-10 origin 3e-10 pins {1 {wire 1e-11 stage 1e-10}}} fall {tsat 1e-10 origin 1.6e-9 pins {1 {wire 1e-11 stage 1e-10}}}}
    set loads [list [dict create prefix n1 node 1 cell sky130_fd_sc_hd__dfrtp_2]]
    ::irteb::real::escapes here $figures {v(n1_0) {{0 1} {0 0}}} $parsed [::irteb::tech::load tt] $flat_caps $loads 1.5e-9 3e-9
} -returnCodes error -result {here: no column v(n1_1) in the waveform files}

# ESCAPES ON THE EDGE
# A single RC of 10 ps and a waveform 1 ps late until it would pass 85% of the swing and
# 3 ps late from there, which takes it back to 1 - 0.15 exp(0.2) = 81.7%. Worked by hand:
# the floor moves a distance by 1e-5 tau / (1 - level), at most 0.0006 ps below 82%, so the
# whole waveform escapes by about 3 ps above 81% and its edge, between the slew thresholds,
# by about 1 ps.

proc late_wave {} {
    set tau 10e-12
    set times {}
    set levels {}
    for {set k 0} {$k <= 1500} {incr k} {
        set time [expr {$k * 0.1e-12}]
        set level [expr {$time <= 1e-12 ? 0.0 : 1.0 - exp(-($time - 1e-12) / $tau)}]
        if {$level > 0.85} {
            set level [expr {1.0 - exp(-($time - 3e-12) / $tau)}]
        }
        lappend times $time
        lappend levels $level
    }
    list $times $levels
}

test real-slew-window-1 {each edge takes its own slew thresholds as shares of the swing travelled} -body {
    set thresholds {slew_lower_rise 10.0 slew_upper_rise 90.0 slew_lower_fall 30.0 slew_upper_fall 60.0}
    list [::irteb::real::slew_window $thresholds rise] [::irteb::real::slew_window $thresholds fall]
} -result {{0.1 0.9} {0.4 0.7}}

test real-edge-escape-1 {a waveform late by 1 ps on its edge and 3 ps near the top gives both escapes at their levels} -body {
    set values [dict create td 10e-12 tr 10e-12 tp 10e-12 tpi 10e-12]
    lassign [late_wave] times levels
    set whole [::irteb::enclosure::judge $values $times $levels]
    lassign [::irteb::real::edge_escape $values $times $levels 0 {0.2 0.8}] edge level
    list [format %.2f [expr {[dict get $whole tightened] * 1e12}]] [expr {[dict get $whole tightened_level] > 0.81}] \
        [format %.2f [expr {$edge * 1e12}]] [expr {$level >= 0.2 && $level <= 0.8}]
} -result {3.00 1 1.00 1}

test real-edge-escape-2 {a waveform with no sample between the slew thresholds fails} -body {
    set values [dict create td 10e-12 tr 10e-12 tp 10e-12 tpi 10e-12]
    ::irteb::real::edge_escape $values {0 1e-12 2e-12} {0.0 0.1 0.95} 0 {0.2 0.8}
} -returnCodes error -result {no sample lies between 20.0% and 80.0% of the swing}

test real-further-1 {the greater escape keeps its own level, in both orders} -body {
    list [::irteb::real::further {2e-12 0.3} {5e-12 0.9}] [::irteb::real::further {5e-12 0.9} {2e-12 0.3}]
} -result {{5e-12 0.9} {5e-12 0.9}}

# Two pins of one net whose escapes differ, in both orders
proc escape_nets {first second} {
    set pins {}
    foreach load {1 2} values [list $first $second] {
        lassign $values tightened level edge edge_level
        dict set pins $load [dict create tightened $tightened tightened_level $level edge_tightened $edge \
            edge_level $edge_level beyond 0.0 delay_tightened -1e-12]
    }
    dict create net [dict create inputs [dict create 1e-10 [dict create rise [dict create pins $pins] \
        fall [dict create pins [dict create 1 [dict get $pins 1]]]]]]
}

test real-escape-figures-1 {the worst escapes and their levels are taken over pins in both orders} -body {
    set result {}
    foreach pair {{{3e-9 0.999 1e-12 0.3} {1e-9 0.001 4e-12 0.7}} {{1e-9 0.001 4e-12 0.7} {3e-9 0.999 1e-12 0.3}}} {
        set figures [::irteb::real::escape_figures [escape_nets {*}$pair]]
        lappend result [format %.1f [dict get $figures real_escape_ps]] [format %.1f [dict get $figures real_escape_level_pct]] \
            [format %.1f [dict get $figures real_escape_edge_ps]] [format %.1f [dict get $figures real_escape_edge_level_pct]] \
            [dict get $figures real_escape_at] [dict get $figures real_escape_edge_at]
    }
    set result
} -result {3000.0 99.9 4.0 70.0 {net 1 rise 1e-10} {net 2 rise 1e-10} 3000.0 99.9 4.0 70.0 {net 2 rise 1e-10} {net 1 rise 1e-10}}

# BATCHES

proc entry {net transistors need} {
    dict create net $net transistors $transistors need $need tree [dict create parent {-1 0 1}]
}

test real-batch-1 {a slow net is kept apart from fast ones when that costs less, in either order} -body {
    # the work limit is lifted here, so that only the cost decides
    set entries [list [entry fast1 300 1e-9] [entry slow 100 10e-9] [entry fast2 300 1.2e-9] [entry fast3 300 1.1e-9]]
    set saved $::irteb::real::batch_work
    set ::irteb::real::batch_work 1.0
    set result {}
    foreach order [list $entries [lreverse $entries]] {
        lappend result [lmap batch [::irteb::real::batches $order] {lmap item $batch {dict get $item net}}]
    }
    set ::irteb::real::batch_work $saved
    set result
} -result {{{fast1 fast3 fast2} slow} {{fast1 fast3 fast2} slow}}

test real-batch-2 {batches hold at most 1000 transistors, and a deck's own cost joins small nets} -body {
    # d alone would cost 200 + 12, d with b and c 620 * 0.2 more
    set entries [list [entry a 600 1e-9] [entry b 600 1e-9] [entry c 10 1e-9] [entry d 10 1.2e-9]]
    lmap batch [::irteb::real::batches $entries] {lmap item $batch {dict get $item net}}
} -result {a {b c d}}

test real-batch-4 {nets past batch_work together take a deck each, and one net past it alone is run} -body {
    set entries [list [entry a 300 1e-9] [entry b 300 1e-9] [entry huge 900 3e-9]]
    set saved $::irteb::real::batch_work
    set result {}
    foreach limit {6.1e-7 5.9e-7} {
        set ::irteb::real::batch_work $limit
        lappend result [lmap batch [::irteb::real::batches $entries] {lmap item $batch {dict get $item net}}]
    }
    set ::irteb::real::batch_work $saved
    set result
} -result {{{a b} huge} {a b huge}}

test real-batch-3 {a net over the transistor limit gets a batch of its own, in both orders beside small nets} -body {
    set entries [list [entry small1 100 1e-9] [entry big 1001 1e-9] [entry small2 100 1e-9]]
    set result {}
    foreach order [list $entries [lreverse $entries]] {
        lappend result [lsort [lmap batch [::irteb::real::batches $order] {lsort [lmap item $batch {dict get $item net}]}]]
    }
    set result
} -result {{big {small1 small2}} {big {small1 small2}}}

test real-batch-5 {a net over the node limit gets a batch of its own} -body {
    set wide [dict create net wide transistors 50 need 1e-9 tree [dict create parent [lrepeat 5001 0]]]
    lsort [lmap batch [::irteb::real::batches [list [entry small 50 1e-9] $wide]] {lsort [lmap item $batch {dict get $item net}]}]
} -result {small wide}

test real-batch-6 {a net whose deck would pass the memory ceiling is refused by name before any deck} -body {
    # 32 + 0.53 * 5600 = 3,000 MB, and one transistor more passes the ceiling
    set inside [llength [::irteb::real::batches [list [entry comb 5600 1e-9]]]]
    list $inside [catch {::irteb::real::batches [list [entry small 100 1e-9] [entry comb 5601 1e-9]]} message] $message
} -result {1 1 {comb: 5601 transistors need about 3001 MB in one deck, past the ceiling of 3000 MB}}

# DECK

test real-deck-1 {one deck loads the models once, includes a single netlist file once and runs every ramp with its own step} -body {
    set tech [::irteb::tech::load tt]
    set parsed [::irteb::rctree::parse [case_path hand real_one.net]]
    set zero {sky130_fd_sc_hd__dfrtp_2/CLK {rise 0.0 fall 0.0} sky130_fd_sc_hd__dlxtp_1/GATE {rise 0.0 fall 0.0}}
    set tree [::irteb::rctree::build $parsed $tech $zero]
    set single [write_file cells.spice [join [lmap cell {dlclkp_2 dfrtp_2 dlxtp_1} {
        set channel [open [file join $::root build netlists sky130_fd_sc_hd__$cell.spice]]
        set text [read $channel]
        close $channel
        set text
    }] \n]]
    set sources [::irteb::real::sources $single {sky130_fd_sc_hd__dlclkp_2 sky130_fd_sc_hd__dfrtp_2 sky130_fd_sc_hd__dlxtp_1}]
    set loads [lrange [dict get $tree outputs] 0 1]
    set entry [dict create net real_one driver sky130_fd_sc_hd__dlclkp_2 tree $tree loads $loads sources $sources need 1e-9 transistors 70]
    set deck [::irteb::real::deck [dict get $tech corner] $kit_thresholds [list $entry] {1e-10 5e-10}]
    set text [dict get $deck text]
    list [regexp -all -line {^\.include ".*/parameters_fet_tt\.spice"$} $text] [regexp -all -line {^\.include ".*/cells\.spice"$} $text] [regexp -all -line {^tran 2\.000000e-12 \S+ 0 2\.000000e-12$} $text] \
        [regexp -all -line {^alterparam tclk=} $text] [regexp -all -line {^reset$} $text] [regexp -all -line {^rusage$} $text] \
        [regexp -inline -line {^save .*$} $text] [regexp -all -line {^c\S+ } $text] [format %.3f [expr {[dict get $deck fall_at] * 1e9}]] \
        [dict get $deck outputs]
} -result {1 1 2 2 2 1 {{save v(clk) v(supply) v(n1_0) v(n1_1) v(n1_2)}} 2 1.700 {1e-10 waves_1_0.txt 5e-10 waves_2_0.txt}}

test real-deck-2 {a held pair of levels is one switching source while CLK is high, shared by every cell that holds it} -body {
    set tech [::irteb::tech::load tt]
    set path [write_file real_pair.net "net pair\ndriver drv sky130_fd_sc_hd__dlclkp_2 GCLK\nresistor drv a 1000\nload a ff1 sky130_fd_sc_hd__edfxtp_1 CLK\nresistor a b 1000\nload b ff2 sky130_fd_sc_hd__edfxtp_1 CLK"]
    set zero {sky130_fd_sc_hd__edfxtp_1/CLK {rise 0.0 fall 0.0}}
    set tree [::irteb::rctree::build [::irteb::rctree::parse $path] $tech $zero]
    set sources [::irteb::real::sources [file join $::root build netlists] {sky130_fd_sc_hd__dlclkp_2 sky130_fd_sc_hd__edfxtp_1}]
    set entry [dict create net pair driver sky130_fd_sc_hd__dlclkp_2 tree $tree loads [dict get $tree outputs] sources $sources need 1e-9 transistors 90]
    set text [dict get [::irteb::real::deck [dict get $tech corner] $kit_thresholds [list $entry] {1e-10}] text]
    # the gap is 1.1 ns, so CLK is high from 0.3 to 1.3 ns and DE falls at 0.75 ns
    list [regexp -all -inline -line {^Vhold.*$} $text] [regexp -all -line {^xn1_l\d .* hold_10 } $text]
} -result {{{Vhold_10 hold_10 0 pwl(0 {vdd} {7.500000e-10+tclk} {vdd} {7.700000e-10+tclk} 0)}} 2}

# STEP

proc ramped {net ramp} {
    dict create net $net ramp $ramp
}

proc steps_ps {batch tsats} {
    lmap tsat $tsats {format %.4f [expr {[::irteb::real::run_step $batch $tsat] * 1e12}]}
}

test real-step-1 {a run's step is its CLK ramp over 10 or the output ramp over 40, kept within 2 ps and 4 ps} -body {
    list [steps_ps [list [ramped a 79.9e-12]] 1e-9] [steps_ps [list [ramped a 80.1e-12]] 1e-9] \
        [steps_ps [list [ramped a 1e-9]] {39e-12 41e-12}] [steps_ps [list [ramped a 159e-12]] 1e-9] \
        [steps_ps [list [ramped a 161e-12]] 1e-9] [steps_ps [list [ramped a 1e-9]] 19.9e-12] \
        [steps_ps [list [ramped a 100e-12]] 30e-12] [steps_ps [list [ramped a 140e-12]] 40e-12]
} -result {2.0000 2.0025 {3.9000 4.0000} 3.9750 4.0000 2.0000 2.5000 3.5000}

test real-step-2 {the shortest output ramp of a batch sets its step, in both orders} -body {
    set batch [list [ramped slow 140e-12] [ramped fast 120e-12]]
    list [steps_ps $batch 1e-9] [steps_ps [lreverse $batch] 1e-9]
} -result {3.0000 3.0000}

test real-step-3 {a net without the drive stage's figures holds its batch at 2 ps, first or last} -body {
    set batch [list [ramped slow 140e-12] [ramped none ""] [dict create net bare]]
    list [steps_ps $batch 1e-9] [steps_ps [lreverse $batch] 1e-9] [steps_ps [lrange $batch 0 0] 1e-9]
} -result {2.0000 2.0000 3.5000}

test real-ramp-1 {a net's shortest output ramp is taken over edges and input ramps, in both orders} -body {
    set first {rise {tsat 300e-12} fall {tsat 100e-12}}
    set second {rise {tsat 90e-12} fall {tsat 200e-12}}
    list [::irteb::real::shortest_ramp n [dict create inputs [dict create 1e-10 $first 5e-10 $second]]] \
        [::irteb::real::shortest_ramp n [dict create inputs [dict create 1e-10 $second 5e-10 $first]]] \
        [::irteb::real::shortest_ramp n [dict create inputs [dict create 1e-10 {rise {tsat 1e-10} fall {tsat 2e-10}}]]] \
        [::irteb::real::shortest_ramp n [dict create inputs [dict create 1e-10 {rise {tsat 2e-10} fall {tsat 1e-10}}]]] \
        [::irteb::real::shortest_ramp n {}]
} -result {9e-11 9e-11 1e-10 1e-10 {}}

foreach {name inputs pattern} {
    missing {1e-10 {rise {tsat 1e-10} fall {delay 2e-10}}} {n: the drive stage's fall T_sat at input ramp 1e-10 is "", not a positive time}
    garbled {1e-10 {rise {tsat 1x-10} fall {tsat 2e-10}}} {n: the drive stage's rise T_sat at input ramp 1e-10 is "1x-10", not a positive time}
    zero {1e-10 {rise {tsat 0.0} fall {tsat 2e-10}}} {n: the drive stage's rise T_sat at input ramp 1e-10 is "0.0", not a positive time}
    none {} {n: no input ramp in the drive stage's figures}
} {
    test real-ramp-$name "a $name output ramp of the drive stage fails with the net" -body {
        ::irteb::real::shortest_ramp n [dict create inputs $inputs]
    } -returnCodes error -result $pattern
}

test real-deck-3 {each input ramp of a deck runs with its own step} -body {
    set tech [::irteb::tech::load tt]
    set parsed [::irteb::rctree::parse [case_path hand real_one.net]]
    set zero {sky130_fd_sc_hd__dfrtp_2/CLK {rise 0.0 fall 0.0} sky130_fd_sc_hd__dlxtp_1/GATE {rise 0.0 fall 0.0}}
    set tree [::irteb::rctree::build $parsed $tech $zero]
    set sources [::irteb::real::sources [file join $::root build netlists] {sky130_fd_sc_hd__dlclkp_2 sky130_fd_sc_hd__dfrtp_2 sky130_fd_sc_hd__dlxtp_1}]
    set entry [dict create net real_one driver sky130_fd_sc_hd__dlclkp_2 tree $tree loads [lrange [dict get $tree outputs] 0 1] \
        sources $sources need 1e-9 transistors 70 ramp 140e-12]
    set deck [::irteb::real::deck [dict get $tech corner] $kit_thresholds [list $entry] {30e-12 500e-12}]
    regexp -all -inline -line {^tran .*$} [dict get $deck text]
} -result {{tran 3.000000e-12 3.200000e-09 0 3.000000e-12} {tran 3.500000e-12 3.200000e-09 0 3.500000e-12}}

# SECOND SIMULATION
# The test's own deck puts dlclkp_2 on the two branches of real_one with the real
# dfrtp_2 and dlxtp_1, with its own CLK waveform, ties, measures and a 1 ps step, and is
# compared with the stage at one point. Rise and fall differ by far more than the
# tolerance in both wire and stage delay here, so it tells a swapped edge or a factor of 2.

set own_deck {* real stage test, own deck
.lib "@MODELS@" tt
.temp 25
.param vdd=1.8
.include "@DRIVER@"
.include "@FLOP@"
.include "@LATCH@"
Vdd vdd 0 1.8
Vclk clk 0 pwl(0 0 1n 0 1.1n 1.8 4n 1.8 4.1n 0)
Xgate clk vdd 0 0 vdd vdd out sky130_fd_sc_hd__dlclkp_2
R1 out a 2000
C1 a 0 10f
Xflop a 0 vdd 0 0 vdd vdd q1 sky130_fd_sc_hd__dfrtp_2
R2 a b 3000
C2 b 0 5f
Xlatch 0 b 0 0 vdd vdd q2 sky130_fd_sc_hd__dlxtp_1
.control
tran 1p 7n 0 1p
meas tran own_wire_a_rise trig v(out) val=0.9 rise=1 targ v(a) val=0.9 rise=1
meas tran own_wire_b_rise trig v(out) val=0.9 rise=1 targ v(b) val=0.9 rise=1
meas tran own_stage_a_rise trig v(clk) val=0.9 rise=1 targ v(a) val=0.9 rise=1
meas tran own_stage_b_rise trig v(clk) val=0.9 rise=1 targ v(b) val=0.9 rise=1
meas tran own_wire_a_fall trig v(out) val=0.9 fall=1 targ v(a) val=0.9 fall=1
meas tran own_wire_b_fall trig v(out) val=0.9 fall=1 targ v(b) val=0.9 fall=1
meas tran own_stage_a_fall trig v(clk) val=0.9 fall=1 targ v(a) val=0.9 fall=1
meas tran own_stage_b_fall trig v(clk) val=0.9 fall=1 targ v(b) val=0.9 fall=1
.endc
.end
}

test real-second-1 {ngspice: wire and stage delays of both loads of real_one agree with the test's own deck, rise and fall} -body {
    set tech [::irteb::tech::load tt]
    set netlists [file join $::root build netlists]
    # a 100 ps input ramp, 60 ps between 20% and 80%
    set stage [::irteb::real::measure [file join $scratch stage] $tech $flat_caps [list [case_path hand real_one.net]] {60e-12} $netlists]
    set figures [dict get $stage nets real_one inputs [lindex [dict get $stage inputs] 0]]
    set models [file join [::irteb::tech::kit_root] libs.tech combined sky130.lib.spice]
    set deck [string map [list @MODELS@ $models @DRIVER@ [file join $netlists sky130_fd_sc_hd__dlclkp_2.spice] \
        @FLOP@ [file join $netlists sky130_fd_sc_hd__dfrtp_2.spice] @LATCH@ [file join $netlists sky130_fd_sc_hd__dlxtp_1.spice]] $own_deck]
    set folders [::irteb::spice::run [file join $scratch own] [list [dict create name own deck $deck outputs {}]]]
    set own [::irteb::spice::measures [file join [dict get $folders own] run.log]]
    set result {}
    set apart 1
    foreach edge {rise fall} {
        foreach load {1 2} node {a b} {
            foreach quantity {wire stage} {
                set mine [dict get $figures $edge pins $load $quantity]
                set reference [dict get $own own_${quantity}_${node}_$edge]
                set other [dict get $own own_${quantity}_${node}_[expr {$edge eq "rise" ? "fall" : "rise"}]]
                set tolerance [expr {max(0.01 * $reference, 0.3e-12)}]
                lappend result $edge $node $quantity [expr {abs($mine - $reference) <= $tolerance}]
                set apart [expr {$apart && abs($other - $reference) > 2.0 * $tolerance}]
            }
        }
    }
    lappend result $apart [dict get $figures rise pins 1 instance] [dict get $figures fall pins 2 instance]
} -result {rise a wire 1 rise a stage 1 rise b wire 1 rise b stage 1 fall a wire 1 fall a stage 1 fall b wire 1 fall b stage 1 1 ff1 lat1}

file delete -force $scratch
cleanupTests
