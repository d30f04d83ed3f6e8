source [file join [file dirname [info script]] setup.tcl]

set scratch [file join [temporaryDirectory] drive]
file delete -force $scratch
file mkdir $scratch

set kit_thresholds {input_rise 50.0 input_fall 50.0 output_rise 50.0 output_fall 50.0
    slew_lower_rise 20.0 slew_lower_fall 20.0 slew_upper_rise 80.0 slew_upper_fall 80.0 slew_derate 1.0}
# a made-up header with 10% to 90% thresholds and a derate of 0.8
set other_thresholds {input_rise 50.0 input_fall 50.0 output_rise 50.0 output_fall 50.0
    slew_lower_rise 10.0 slew_lower_fall 30.0 slew_upper_rise 90.0 slew_upper_fall 70.0 slew_derate 0.8}

# SLEWS

test drive-slew-1 {a 60 ps slew between 20% and 80% is a 100 ps saturating ramp} -body {
    format %.6f [expr {[::irteb::drive::slew_to_tsat $kit_thresholds rise 60e-12] * 1e12}]
} -result 100.000000

test drive-slew-2 {derate and thresholds: 100 ps at 0.8 is 80 ps between 10% and 90%, a 100 ps ramp; 40% of the swing on the fall} -body {
    list [format %.6f [expr {[::irteb::drive::slew_to_tsat $other_thresholds rise 100e-12] * 1e12}]] \
        [format %.6f [expr {[::irteb::drive::slew_to_tsat $other_thresholds fall 100e-12] * 1e12}]] \
        [format %.6f [expr {[::irteb::drive::time_to_slew $other_thresholds rise 80e-12] * 1e12}]]
} -result {100.000000 200.000000 100.000000}

test drive-slew-4 {a ramp's Liberty slew: 100 ps at 20% to 80% is 60 ps, and with 10% to 90% at 0.8 it is 100 ps on the rise and 50 ps on the fall} -body {
    list [format %.6f [expr {[::irteb::drive::tsat_to_slew $kit_thresholds rise 100e-12] * 1e12}]] \
        [format %.6f [expr {[::irteb::drive::tsat_to_slew $other_thresholds rise 100e-12] * 1e12}]] \
        [format %.6f [expr {[::irteb::drive::tsat_to_slew $other_thresholds fall 100e-12] * 1e12}]]
} -result {60.000000 100.000000 50.000000}

test drive-slew-3 {a slew that is not positive fails} -body {
    ::irteb::drive::slew_to_tsat $kit_thresholds rise 0
} -returnCodes error -result {slew: slew 0 is not positive}

# LOG

proc log_file {name lines} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

set good_line {drive 0 1 delay_rise 1.7315E-10 slew_rise 8.0491E-11 high_rise 1.8 high_fall 1.8 delay_fall 1.70077E-10 slew_fall 4.75856E-11 low_fall 3.5e-08}

test drive-log-1 {a drive line is read by net and input ramp} -body {
    set found [::irteb::drive::read_log [log_file good.log [list "noise" $good_line]] {8.333333e-11} 1]
    dict get $found 1 8.333333e-11 slew_fall
} -result 4.75856e-11

test drive-log-2 {two input ramps are told apart by their run, whatever digits ngspice prints} -body {
    set second [string map {{drive 0 1} {drive 1 1} 1.7315E-10 2.1E-10} $good_line]
    set found [::irteb::drive::read_log [log_file two.log [list $good_line $second]] {1.6666666666666667e-10 2.5e-10} 1]
    list [dict get $found 1 1.6666666666666667e-10 delay_rise] [dict get $found 1 2.5e-10 delay_rise]
} -result {1.7315e-10 2.1e-10}

foreach {name line pattern} {
    garbled {drive 0 1 delay_rise 1.7x15E-10 slew_rise 8.0491E-11 high_rise 1.8 high_fall 1.8 delay_fall 1.70077E-10 slew_fall 4.75856E-11 low_fall 3.5e-08} {*garbled.log:1: delay_rise of net 1 is "1.7x15E-10", not a number}
    short {drive 0 1 delay_rise 1.7315E-10 slew_rise} {*short.log:1: drive line with 6 words*}
    ramp {drive 1 1 delay_rise 1.7315E-10 slew_rise 8.0491E-11 high_rise 1.8 high_fall 1.8 delay_fall 1.70077E-10 slew_fall 4.75856E-11 low_fall 3.5e-08} {*ramp.log:1: run 1 is not one of the deck's 1 input ramps}
    index {drive 0 2 delay_rise 1.7315E-10 slew_rise 8.0491E-11 high_rise 1.8 high_fall 1.8 delay_fall 1.70077E-10 slew_fall 4.75856E-11 low_fall 3.5e-08} {*index.log:1: net index 2 is outside 1 to 1}
    order {drive 0 1 slew_rise 1.7315E-10 delay_rise 8.0491E-11 high_rise 1.8 high_fall 1.8 delay_fall 1.70077E-10 slew_fall 4.75856E-11 low_fall 3.5e-08} {*order.log:1: found slew_rise where delay_rise was expected}
} {
    test drive-log-$name "a $name drive line fails with its line" -body {
        ::irteb::drive::read_log [log_file $name.log [list $line]] {8.333333e-11} 1
    } -returnCodes error -match glob -result $pattern
}

test drive-log-twice {a net printed twice for one input ramp fails} -body {
    ::irteb::drive::read_log [log_file twice.log [list $good_line $good_line]] {8.333333e-11} 1
} -returnCodes error -match glob -result {*twice.log:2: delay_rise of net 1 at input ramp 8.333333e-11 is printed twice}

test drive-log-missing {a net without its line fails} -body {
    ::irteb::drive::read_log [log_file missing.log [list $good_line]] {8.333333e-11} 2
} -returnCodes error -match glob -result {*missing.log: no measurement of net 2 at input ramp 8.333333e-11}

test drive-log-none {a missing log fails} -body {
    ::irteb::drive::read_log [file join $scratch no_such.log] {8.333333e-11} 1
} -returnCodes error -match glob -result {*no_such.log: no such log}

# SETTLING AND SIGNS
# The driver pin must be within 1% of the rail before the falling CLK edge and at the end.

proc drive_values {args} {
    dict merge {delay_rise 1e-10 slew_rise 6e-11 high_rise 1.8 high_fall 1.8 delay_fall 1e-10 slew_fall 3e-11 low_fall 0.0} $args
}

test drive-judge-1 {levels just inside the settling limit pass, and the figures keep their edge} -body {
    set figures [::irteb::drive::judge here [drive_values high_rise 1.7821 high_fall 1.7821 low_fall 0.0179] 1.8 $kit_thresholds]
    list [dict get $figures rise slew] [format %.1f [expr {[dict get $figures rise tsat] * 1e12}]] \
        [format %.1f [expr {[dict get $figures fall tsat] * 1e12}]]
} -result {6e-11 100.0 50.0}

foreach {name values pattern} {
    high_rise {high_rise 1.7819} {here: the driver pin is at 1.7819 V before the falling CLK edge*}
    high_fall {high_fall 1.7819} {here: the driver pin is at 1.7819 V before the falling CLK edge*}
    low_fall {low_fall 0.0181} {here: the driver pin is at 0.0181 V at the end*}
    delay {delay_fall -1e-12} {here: delay_fall is -1e-12, not positive}
    slew {slew_rise 0} {here: slew_rise is 0, not positive}
} {
    test drive-judge-$name "$name just past its limit fails" -body {
        ::irteb::drive::judge here [drive_values {*}$values] 1.8 $kit_thresholds
    } -returnCodes error -match glob -result $pattern
}

# GAP AND BATCHES

test drive-gap-1 {the gap follows the slowest net of a batch, in either order} -body {
    set fast [dict create total 10e-15 previous {}]
    set slow [dict create total 50e-15 previous {}]
    list [format %.1f [expr {[::irteb::drive::gap [list $fast $slow] {1e-10}] * 1e12}]] \
        [format %.1f [expr {[::irteb::drive::gap [list $slow $fast] {1e-10}] * 1e12}]]
} -result {3600.0 3600.0}

test drive-gap-2 {after a pass the gap comes from the measured delays and ramps, in either order} -body {
    set measured {rise {delay 2e-10 tsat 3e-10} fall {delay 1e-10 tsat 1e-10}}
    set other {rise {delay 1e-10 tsat 1e-10} fall {delay 4e-10 tsat 1e-10}}
    set first [dict create total 1e-12 previous [dict create 1e-10 $measured]]
    set second [dict create total 1e-12 previous [dict create 1e-10 $other]]
    # the first: 200 + 2.5 * 300 + 200, above the second's 400 + 2.5 * 100 + 200, plus the
    # 100 ps input ramp
    list [format %.1f [expr {[::irteb::drive::gap [list $first $second] {1e-10}] * 1e12}]] \
        [format %.1f [expr {[::irteb::drive::gap [list $second $first] {1e-10}] * 1e12}]]
} -result {1250.0 1250.0}

# WINDOWS AND STEPS

proc measured {rise_delay rise_tsat fall_delay fall_tsat} {
    dict create rise [dict create delay $rise_delay tsat $rise_tsat] fall [dict create delay $fall_delay tsat $fall_tsat]
}

test drive-window-1 {the first pass gives every input ramp its own gap after the slowest net, in either order} -body {
    set fast [dict create total 10e-15 previous {}]
    set slow [dict create total 50e-15 previous {}]
    # 1 ns + 5 * 10 kohm * 50 fF = 3.5 ns, plus each ramp
    list [lmap gap [::irteb::drive::windows [list $fast $slow] {1e-10 4e-10}] {format %.1f [expr {$gap * 1e12}]}] \
        [lmap gap [::irteb::drive::windows [list $slow $fast] {1e-10 4e-10}] {format %.1f [expr {$gap * 1e12}]}]
} -result {{3600.0 3900.0} {3600.0 3900.0}}

test drive-window-2 {later gaps take the greatest delay and output ramp over nets, edges and measured ramps, in either order} -body {
    # first: 200 + 2.5 * 300 + 50 on its second ramp; second: 400 + 2.5 * 100 + 50 on the rise
    set first [dict create total 1e-12 previous [dict create 1e-10 [measured 1e-10 1e-10 1e-10 1e-10] 2e-10 [measured 1e-10 1e-10 2e-10 3e-10]]]
    set turned [dict create total 1e-12 previous [dict create 2e-10 [dict get $first previous 2e-10] 1e-10 [dict get $first previous 1e-10]]]
    set second [dict create total 1e-12 previous [dict create 1e-10 [measured 4e-10 1e-10 1e-10 0.5e-10]]]
    set result {}
    foreach batch [list [list $first $second] [list $second $turned]] {
        lappend result [lmap gap [::irteb::drive::windows $batch {1e-10 2e-10}] {format %.1f [expr {$gap * 1e12}]}]
    }
    set result
} -result {{1100.0 1200.0} {1100.0 1200.0}}

test drive-window-3 {a net whose measured figures lack an edge fails} -body {
    ::irteb::drive::windows [list [dict create total 1e-12 previous [dict create 1e-10 {rise {delay 1e-10 tsat 1e-10}}]]] {1e-10}
} -returnCodes error -match glob -result {*fall*}

proc stepped {args} {
    set batch {}
    foreach figures $args {
        lappend batch [dict create net n[llength $batch] previous $figures]
    }
    format %.4f [expr {[::irteb::drive::pass_step $batch] * 1e12}]
}

test drive-step-1 {a later step is the shortest output ramp over 40, and 1 ps and 5 ps bound it just past each end} -body {
    list [stepped [dict create 1e-10 [measured 1e-10 120e-12 1e-10 100e-12]]] \
        [stepped [dict create 1e-10 [measured 1e-10 39.6e-12 1e-10 60e-12]]] \
        [stepped [dict create 1e-10 [measured 1e-10 40.4e-12 1e-10 60e-12]]] \
        [stepped [dict create 1e-10 [measured 1e-10 300e-12 1e-10 199.6e-12]]] \
        [stepped [dict create 1e-10 [measured 1e-10 300e-12 1e-10 200.4e-12]]]
} -result {2.5000 1.0000 1.0100 4.9900 5.0000}

test drive-step-2 {the step follows the least output ramp over nets, edges and input ramps, in either order} -body {
    set fast_fall [dict create 1e-10 [measured 1e-10 120e-12 1e-10 80e-12]]
    set fast_rise [dict create 1e-10 [measured 1e-10 100e-12 1e-10 160e-12]]
    set late [dict create 1e-10 [measured 1e-10 120e-12 1e-10 160e-12] 2e-10 [measured 1e-10 120e-12 1e-10 60e-12]]
    list [stepped $fast_fall $fast_rise] [stepped $fast_rise $fast_fall] \
        [stepped [dict get $fast_rise]] [stepped $late] [stepped [dict create 2e-10 [dict get $late 2e-10] 1e-10 [dict get $late 1e-10]]]
} -result {2.0000 2.0000 2.5000 1.5000 1.5000}

test drive-step-3 {a later pass without a measured ramp has no step and fails} -body {
    ::irteb::drive::pass_step [list [dict create net lone previous {}]]
} -returnCodes error -result {lone: no output ramp from the pass before, so no step}

test drive-timing-1 {the first pass leaves its steps to the truncation error up to 100 ps, a later one holds its step} -body {
    set batch [list [dict create net n previous [dict create 1e-10 [measured 1e-10 120e-12 1e-10 80e-12]]]]
    list [::irteb::drive::timing 1 $batch] [::irteb::drive::timing 2 $batch]
} -result {{tstep 10e-12 tmax 100e-12 options {.options chgtol=1e-18}} {tstep 2e-12 tmax 2e-12 options {}}}

test drive-deck-1 {each input ramp gets its own falling edge, stop and settling times in the deck} -body {
    set tech [::irteb::tech::load tt]
    set file [case_path hand drive_one.net]
    set netlists [file join $::root build netlists]
    lassign [::irteb::drive::read_nets [list $file] $netlists] parsed
    set refused {}
    set entry [lindex [::irteb::drive::pass_entries $parsed $tech {} {1e-10 3e-10} {1e-10 3e-10} {} 0 refused] 0]
    dict set entry previous [dict create 1e-10 [measured 1e-10 100e-12 1e-10 80e-12]]
    # gap 100 + 2.5 * 100 + 50 = 400 ps plus the ramp, step 80 ps / 40: falls at 20 + 500 and 20 + 700 ps
    set text [::irteb::drive::deck [dict get $tech corner] [dict get $tech thresholds] [list $entry] {1e-10 3e-10} $netlists \
        [::irteb::drive::timing 2 [list $entry]]]
    set first [::irteb::drive::deck [dict get $tech corner] [dict get $tech thresholds] [list $entry] {1e-10 3e-10} $netlists \
        [::irteb::drive::timing 1 [list $entry]]]
    list [regexp -all -inline -line {^(?:alterparam t\S+|tran .*|\.options.*)$} $text] \
        [regexp -all -inline {at=\S+} $text] [regexp -all -inline -line {^(?:tran .*|\.options.*)$} $first]
} -result {{{alterparam tclk=1.000000e-10} {alterparam tfall=5.200000e-10} {tran 2.000000e-12 1.020000e-09 0 2.000000e-12} {alterparam tclk=3.000000e-10} {alterparam tfall=7.200000e-10} {tran 2.000000e-12 1.420000e-09 0 2.000000e-12}} {at=5.200000e-10 at=5.200000e-10 at=1.016000e-09 at=7.200000e-10 at=7.200000e-10 at=1.416000e-09} {{.options chgtol=1e-18} {tran 1.000000e-11 1.020000e-09 0 1.000000e-10} {tran 1.000000e-11 1.420000e-09 0 1.000000e-10}}}

test drive-batch-1 {batches hold at most 1000 driver transistors, smallest nets first} -body {
    set tree [dict create parent {-1 0}]
    set entries {}
    foreach net {a b c d} total {4e-15 1e-15 3e-15 2e-15} {
        lappend entries [dict create net $net total $total driver cell first 0 trees [dict create 0 $tree] previous {}]
    }
    set saved $::irteb::drive::batch_transistors
    set ::irteb::drive::batch_transistors 100
    set batches [::irteb::drive::batches $entries {cell 25}]
    set ::irteb::drive::batch_transistors $saved
    lmap batch $batches {lmap entry $batch {dict get $entry net}}
} -result {{b d} {c a}}

test drive-batch-2 {a net over the node limit gets a batch of its own, in both orders beside small nets} -body {
    set small [dict create parent {-1 0}]
    set wide [dict create parent [lrepeat 2501 0]]
    set entries {}
    foreach net {a big b} tree [list $small $wide $small] total {1e-15 2e-15 3e-15} {
        lappend entries [dict create net $net total $total driver cell first 0 trees [dict create 0 $tree] previous {}]
    }
    set result {}
    foreach order [list $entries [lreverse $entries]] {
        lappend result [lmap batch [::irteb::drive::batches $order {cell 25}] {lmap entry $batch {dict get $entry net}}]
    }
    set result
} -result {{a big b} {a big b}}

test drive-batch-3 {a net that needs more than 1.5 times the gap of its batch's first starts a new batch} -body {
    set tree [dict create parent {-1 0}]
    set entries {}
    foreach net {a b c} delay {1.0e-10 1.4e-10 1.6e-10} {
        set last [dict create rise [dict create delay $delay tsat 1e-10] fall [dict create delay $delay tsat 1e-10]]
        lappend entries [dict create net $net total 1e-15 driver cell first 0 trees [dict create 0 $tree] previous [dict create 1e-10 $last]]
    }
    # gaps 100 + 250 + 200 = 550 ps for a, 590 ps for b, 610 ps for c: all within 1.5 times
    set together [lmap batch [::irteb::drive::batches $entries {cell 25}] {lmap entry $batch {dict get $entry net}}]
    set saved $::irteb::drive::gap_spread
    set ::irteb::drive::gap_spread 1.1
    set apart [lmap batch [::irteb::drive::batches [lreverse $entries] {cell 25}] {lmap entry $batch {dict get $entry net}}]
    set ::irteb::drive::gap_spread $saved
    list $together $apart
} -result {{{a b c}} {{a b} c}}

test drive-batch-4 {nets whose transistors times gap pass batch_work take a batch each, in either order} -body {
    set tree [dict create parent {-1 0}]
    set last {rise {delay 1e-10 tsat 1e-10} fall {delay 1e-10 tsat 1e-10}}
    set entries {}
    foreach net {a b} {
        lappend entries [dict create net $net total 1e-15 driver cell first 0 trees [dict create 0 $tree] previous [dict create 1e-10 $last]]
    }
    # each net 50 transistors, gap 100 + 250 + 200 = 550 ps: together 5.5e-8 transistor seconds
    set saved $::irteb::drive::batch_work
    set result {}
    foreach limit {5.6e-8 5.4e-8} {
        set ::irteb::drive::batch_work $limit
        foreach order [list $entries [lreverse $entries]] {
            lappend result [llength [::irteb::drive::batches $order {cell 25}]]
        }
    }
    set ::irteb::drive::batch_work $saved
    set result
} -result {1 1 2 2}

# NETLISTS

test drive-netlist-1 {transistors are counted by their model and a netlist without one fails} -body {
    set path [file join $scratch cell.spice]
    set channel [open $path w]
    puts $channel ".subckt cell A Y VGND VPWR\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nX1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15\nC0 Y VGND 1f\n.ends"
    close $channel
    set empty [file join $scratch empty.spice]
    set channel [open $empty w]
    puts $channel ".subckt cell A Y\n.ends"
    close $channel
    list [::irteb::netlist::transistors $path cell] [catch {::irteb::netlist::transistors $empty cell} message] [string match *empty.spice:*no\ transistor $message]
} -result {2 1 1}

test drive-instance-1 {each clock gate's ports are tied as the kit orders them} -body {
    set netlists [file join $::root build netlists]
    list [::irteb::drive::instance sky130_fd_sc_hd__dlclkp_2 r1 [file join $netlists sky130_fd_sc_hd__dlclkp_2.spice]] \
        [::irteb::drive::instance sky130_fd_sc_hd__sdlclkp_4 f2 [file join $netlists sky130_fd_sc_hd__sdlclkp_4.spice]]
} -result {{xr1 clk supply 0 0 supply supply r1_0 sky130_fd_sc_hd__dlclkp_2} {xf2 clk supply 0 0 0 supply supply f2_0 sky130_fd_sc_hd__sdlclkp_4}}

# SECOND SIMULATION
# The test's own deck puts dlclkp_2 on the same two lumped branches, with its own CLK
# waveform, thresholds and measures and a 1 ps step, and is compared with the stage at
# one point. Rise and fall differ by more than 20% in slew and by several percent in
# delay here, so 0.5% tells a swapped edge or a factor of 2.

set own_deck {* drive test, own deck
.lib "@MODELS@" tt
.temp 25
.param vdd=1.8
.include "@NETLIST@"
Vdd vdd 0 1.8
Vclk clk 0 pwl(0 0 1n 0 1.1n 1.8 6n 1.8 6.1n 0)
Xgate clk vdd 0 0 vdd vdd out sky130_fd_sc_hd__dlclkp_2
R1 out a 300
C1 a 0 30f
R2 a b 500
C2 b 0 15f
.control
tran 1p 11n 0 1p
meas tran own_rise_delay trig v(clk) val=0.9 rise=1 targ v(out) val=0.9 rise=1
meas tran own_fall_delay trig v(clk) val=0.9 fall=1 targ v(out) val=0.9 fall=1
meas tran own_rise_slew trig v(out) val=0.36 rise=1 targ v(out) val=1.44 rise=1
meas tran own_fall_slew trig v(out) val=1.44 fall=1 targ v(out) val=0.36 fall=1
.endc
.end
}

test drive-second-1 {ngspice: delay and slew of dlclkp_2 on a lumped net agree with the test's own deck, rise and fall} -body {
    set tech [::irteb::tech::load tt]
    set file [case_path hand drive_one.net]
    # a 100 ps input ramp, 60 ps between 20% and 80%
    set stage [::irteb::drive::measure [file join $scratch stage] $tech {} [list $file] {60e-12} [file join $::root build netlists]]
    set figures [lindex [dict values [dict get $stage nets drive_one inputs]] 0]
    set models [file join [::irteb::tech::kit_root] libs.tech combined sky130.lib.spice]
    set deck [string map [list @MODELS@ $models @NETLIST@ [file join $::root build netlists sky130_fd_sc_hd__dlclkp_2.spice]] $own_deck]
    set folders [::irteb::spice::run [file join $scratch own] [list [dict create name own deck $deck outputs {}]]]
    set own [::irteb::spice::measures [file join [dict get $folders own] run.log]]
    set result {}
    foreach edge {rise fall} {
        foreach quantity {delay slew} {
            set mine [dict get $figures $edge $quantity]
            set reference [dict get $own own_${edge}_$quantity]
            lappend result $edge $quantity [expr {abs($mine - $reference) <= 0.005 * $reference}]
        }
    }
    lappend result [expr {abs([dict get $own own_rise_slew] - [dict get $own own_fall_slew]) > 0.2 * [dict get $own own_fall_slew]}]
    set result
} -result {rise delay 1 rise slew 1 fall delay 1 fall slew 1 1}

# REFUSED NETS
# Probe ramps of 100 and 600 ps start above the driver's own T_sat on pin_edges, so its pin
# capacitances cannot be taken for the second pass.

set narrow {sky130_fd_sc_hd__dfrtp_2/CLK {rise {{100e-12 2e-15} {600e-12 2.1e-15}} fall {{100e-12 1.9e-15} {600e-12 2e-15}}}}

test drive-refuse-1 {ngspice: a net whose slew leaves the probe ramps stops the stage, or with refuse is named and left out} -body {
    set tech [::irteb::tech::load tt]
    set files [list [case_path hand pin_edges.net] [case_path hand drive_one.net]]
    set netlists [file join $::root build netlists]
    set code [catch {::irteb::drive::measure [file join $scratch refuse_stop] $tech $narrow $files {60e-12} $netlists} message options]
    set stage [::irteb::drive::measure [file join $scratch refuse] $tech $narrow $files {60e-12} $netlists 1]
    list $code [dict get $options -errorcode] [dict keys [dict get $stage refused]] [dict keys [dict get $stage nets]] \
        [string match {*pin_edges*} [dict get $stage refused pin_edges]]
} -result {1 {IRTEB LOADS} pin_edges drive_one 1}

# DRIVER CHECK

test drive-check-1 {a driver named by a pin other than the clock gate's output stops the study's file check with its line} -body {
    ::irteb::study::check_files [list [case_path bad wrong_driver_pin.net]] [::irteb::tech::load tt]
} -returnCodes error -match glob -result {*wrong_driver_pin.net:3: sky130_fd_sc_hd__dlclkp_2 drives from GCLK, not CLK}

test drive-check-2 {a driver that is no clock gate fails the stage's own check with its line} -body {
    ::irteb::drive::check_driver [case_path bad unknown_driver.net] [::irteb::rctree::parse [case_path bad unknown_driver.net]]
} -returnCodes error -match glob -result {*unknown_driver.net:2: sky130_fd_sc_hd__inv_1 is not a clock gate that IRTEB drives (sky130_fd_sc_hd__dlclkp_2, sky130_fd_sc_hd__sdlclkp_4)}

file delete -force $scratch
cleanupTests
