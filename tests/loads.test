source [file join [file dirname [info script]] setup.tcl]

set scratch [file join [temporaryDirectory] loads]
file delete -force $scratch
file mkdir $scratch

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc close_to {value expected relative} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

set tt [::irteb::tech::corner tt]
set dfrtp_ports ".subckt sky130_fd_sc_hd__dfrtp_2 CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n"

# LINEAR CASE
test loads-1.1 {step input: the 50% delay is R*C*ln2} -body {
    # 1 kohm and 1 pF: 1 ns * 0.693147180559945
    close_to [::irteb::loads::linear_delay 1000.0 1e-12 0] 6.93147180559945e-10 1e-12
} -result 1

test loads-1.2 {a ramp 1000 times slower than RC: the delay is R*C} -body {
    # 1 kohm and 1 fF under a 1 ns ramp: the crossing sits 500 RC in, where exp(-500) is nothing
    close_to [::irteb::loads::linear_delay 1000.0 1e-15 1e-9] 1e-12 1e-9
} -result 1

test loads-1.3 {a ramp equal to RC: the delay is RC*(ln(2(e-1)) - 1/2)} -body {
    # The crossing comes after the ramp ends, where exp(1 - t/RC) - exp(-t/RC) = 1/2,
    # so t/RC = ln(2(e - 1)) = 1.2344681..., and the ramp's own 50% point is at RC/2.
    close_to [::irteb::loads::linear_delay 2000.0 1e-15 2e-12] [expr {2e-12 * (log(2 * (exp(1) - 1)) - 0.5)}] 1e-12
} -result 1

test loads-1.4 {the delay grows with the ramp, from the step limit towards the slow limit} -body {
    # Beyond a ramp of about 50 RC the growth is below double precision, so the ramps stop at 10 RC.
    set delays [lmap ramp {0 1e-12 2e-12 5e-12 1e-11} {::irteb::loads::linear_delay 1000.0 1e-15 $ramp}]
    list [expr {[lsort -real -unique $delays] eq $delays}] \
        [expr {[lindex $delays 0] > 0.69e-12 && [lindex $delays end] < 1e-12}]
} -result {1 1}

test loads-1.5 {the inverse returns the C it was given, with the product's probe at its shortest and longest ramp} -body {
    set ohms $::irteb::loads::probe_ohms
    set ramps [list [lindex $::irteb::loads::probe_ramps 0] [lindex $::irteb::loads::probe_ramps end]]
    lmap ramp $ramps {
        lmap farads {0.5e-15 1.9e-15 20e-15 200e-15} {
            close_to [::irteb::loads::linear_cap $ohms [::irteb::loads::linear_delay $ohms $farads $ramp] $ramp] $farads 1e-9
        }
    }
} -result {{1 1 1 1} {1 1 1 1}}

test loads-1.6 {the inverse returns the C of a step} -body {
    close_to [::irteb::loads::linear_cap 1000.0 [expr {1e-12 * log(2)}] 0] 1e-15 1e-9
} -result 1

test loads-1.7 {a delay that is not positive fails} -body {
    ::irteb::loads::linear_cap 1000.0 0 1e-10
} -returnCodes error -match glob -result {linear_cap: needs R > 0, a delay > 0*}

test loads-1.8 {a capacitance that is not positive fails} -body {
    ::irteb::loads::linear_delay 1000.0 -1e-15 0
} -returnCodes error -match glob -result {linear_delay: needs R > 0, C > 0*}

# CAPACITANCE FILE
test loads-2.1 {unequal rise and fall come back in their slots, rise below fall} -body {
    set path [file join $scratch order1.txt]
    ::irteb::loads::store $path {cell_a/CLK {rise {{4e-11 1.5e-15} {1e-10 1.75e-15}} fall {{4e-11 2.5e-15} {1e-10 2.25e-15}}}}
    ::irteb::loads::read $path
} -result {cell_a/CLK {rise {{4e-11 1.5e-15} {1e-10 1.75e-15}} fall {{4e-11 2.5e-15} {1e-10 2.25e-15}}}}

test loads-2.2 {unequal rise and fall come back in their slots, rise above fall, two pins} -body {
    set path [file join $scratch order2.txt]
    ::irteb::loads::store $path {
        cell_a/CLK {fall {{4e-11 1.5e-15} {1e-10 1.25e-15}} rise {{4e-11 2.5e-15} {1e-10 2.75e-15}}}
        cell_b/GATE {rise {{4e-11 1.25e-15} {1e-10 1.3e-15}} fall {{4e-11 1e-15} {1e-10 0.5e-15}}}
    }
    ::irteb::loads::read $path
} -result {cell_a/CLK {rise {{4e-11 2.5e-15} {1e-10 2.75e-15}} fall {{4e-11 1.5e-15} {1e-10 1.25e-15}}} cell_b/GATE {rise {{4e-11 1.25e-15} {1e-10 1.3e-15}} fall {{4e-11 1e-15} {1e-10 5e-16}}}}

test loads-2.3 {the file begins with its writer and gives one line a pin, edge and ramp} -body {
    set path [file join $scratch format.txt]
    ::irteb::loads::store $path {cell_a/CLK {rise {{4e-11 1.5e-15} {1e-10 1.75e-15}} fall {{4e-11 2.5e-15} {1e-10 2.25e-15}}}}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text
} -result "# written by lib/loads.tcl
cell_a CLK rise 4.000000000e-11 1.500000000e-15
cell_a CLK rise 1.000000000e-10 1.750000000e-15
cell_a CLK fall 4.000000000e-11 2.500000000e-15
cell_a CLK fall 1.000000000e-10 2.250000000e-15
"

test loads-2.4 {a hand-written file, fall first and ramps descending, reads into the right slots in ascending ramps} -body {
    ::irteb::loads::read [scratch_file fallfirst.txt "# written by lib/loads.tcl
cell_a CLK fall 3e-9 2.4e-15
cell_a CLK fall 40e-12 2e-15
cell_a CLK rise 3e-9 1.1e-15
cell_a CLK rise 40e-12 1e-15
"]
} -result {cell_a/CLK {rise {{4e-11 1e-15} {3e-9 1.1e-15}} fall {{4e-11 2e-15} {3e-9 2.4e-15}}}}

test loads-2.5 {a missing file fails} -body {
    ::irteb::loads::read [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*absent.txt: no capacitance file}

test loads-2.6 {a line in the old format without a ramp fails with its line} -body {
    ::irteb::loads::read [scratch_file short.txt "# written by lib/loads.tcl\ncell_a CLK rise 4e-11 1e-15\ncell_a CLK fall 2e-15\n"]
} -returnCodes error -match glob -result {*short.txt:3: expected CELL PIN rise|fall T_SAT FARADS, found "cell_a CLK fall 2e-15"}

test loads-2.7 {a capacitance that is not a number fails with its line} -body {
    ::irteb::loads::read [scratch_file garbled.txt "cell_a CLK rise 4e-11 1e-15\ncell_a CLK fall 4e-11 2f\n"]
} -returnCodes error -match glob -result {*garbled.txt:2: capacitance "2f" is not a number}

test loads-2.8 {a ramp that is not a number fails with its line} -body {
    ::irteb::loads::read [scratch_file garbled_ramp.txt "cell_a CLK rise 4e-11 1e-15\ncell_a CLK rise 40ps 1e-15\n"]
} -returnCodes error -match glob -result {*garbled_ramp.txt:2: probe ramp "40ps" is not a number}

test loads-2.9 {an unknown edge fails} -body {
    ::irteb::loads::read [scratch_file edge.txt "cell_a CLK rise 4e-11 1e-15\ncell_a CLK high 4e-11 2e-15\n"]
} -returnCodes error -match glob -result {*edge.txt:2: edge "high" is neither rise nor fall}

test loads-2.10 {a pin without its fall edge fails at its first line} -body {
    ::irteb::loads::read [scratch_file nofall.txt "cell_b CLK rise 4e-11 1e-15\ncell_b CLK fall 4e-11 1e-15\ncell_b CLK rise 1e-10 1e-15\ncell_b CLK fall 1e-10 1e-15\ncell_a CLK rise 4e-11 1e-15\ncell_a CLK rise 1e-10 1e-15\n"]
} -returnCodes error -match glob -result {*nofall.txt:5: cell_a CLK has rise capacitances and no fall}

test loads-2.11 {a pin without its rise edge fails} -body {
    ::irteb::loads::read [scratch_file norise.txt "cell_a CLK fall 1e-10 1e-15\ncell_a CLK fall 4e-11 1e-15\n"]
} -returnCodes error -match glob -result {*norise.txt:1: cell_a CLK has fall capacitances and no rise}

test loads-2.12 {a ramp given twice for one edge fails, however it is written} -body {
    ::irteb::loads::read [scratch_file twice.txt "cell_a CLK rise 4e-11 1e-15\ncell_a CLK rise 40e-12 2e-15\ncell_a CLK fall 4e-11 1e-15\n"]
} -returnCodes error -match glob -result {*twice.txt:2: cell_a CLK rise at 40e-12 s is given twice}

test loads-2.13 {a capacitance of zero fails} -body {
    ::irteb::loads::read [scratch_file zero.txt "cell_a CLK rise 4e-11 0\ncell_a CLK fall 4e-11 1e-15\n"]
} -returnCodes error -match glob -result {*zero.txt:1: capacitance 0 is not positive}

test loads-2.14 {a negative capacitance fails} -body {
    ::irteb::loads::read [scratch_file negative.txt "cell_a CLK rise 4e-11 1e-15\ncell_a CLK fall 4e-11 -1e-15\n"]
} -returnCodes error -match glob -result {*negative.txt:2: capacitance -1e-15 is not positive}

test loads-2.15 {a ramp of zero fails} -body {
    ::irteb::loads::read [scratch_file zero_ramp.txt "cell_a CLK rise 0 1e-15\ncell_a CLK fall 0 1e-15\n"]
} -returnCodes error -match glob -result {*zero_ramp.txt:1: probe ramp 0 is not positive}

test loads-2.16 {a negative ramp fails} -body {
    ::irteb::loads::read [scratch_file negative_ramp.txt "cell_a CLK rise 4e-11 1e-15\ncell_a CLK rise -1e-10 1e-15\n"]
} -returnCodes error -match glob -result {*negative_ramp.txt:2: probe ramp -1e-10 is not positive}

test loads-2.17 {a pin with one ramp fails, because nothing can be interpolated} -body {
    ::irteb::loads::read [scratch_file single.txt "cell_a CLK rise 4e-11 1e-15\ncell_a CLK fall 4e-11 1e-15\n"]
} -returnCodes error -match glob -result {*single.txt:1: cell_a CLK rise has one probe ramp, and interpolation needs two}

test loads-2.18 {rise and fall at different ramps fail} -body {
    ::irteb::loads::read [scratch_file differ.txt "cell_a CLK rise 4e-11 1e-15\ncell_a CLK rise 1e-10 1e-15\ncell_a CLK fall 4e-11 1e-15\ncell_a CLK fall 2e-10 1e-15\n"]
} -returnCodes error -match glob -result {*differ.txt:2: cell_a CLK rise at 1e-10 s has no fall at the same ramp}

test loads-2.19 {a fall ramp that the rise lacks fails on the fall line} -body {
    ::irteb::loads::read [scratch_file extra.txt "cell_a CLK rise 4e-11 1e-15\ncell_a CLK rise 1e-10 1e-15\ncell_a CLK fall 4e-11 1e-15\ncell_a CLK fall 1e-10 1e-15\ncell_a CLK fall 3e-9 1e-15\n"]
} -returnCodes error -match glob -result {*extra.txt:5: cell_a CLK fall at 3e-9 s has no rise at the same ramp}

test loads-2.20 {a file with no pins fails} -body {
    ::irteb::loads::read [scratch_file nopins.txt "# written by lib/loads.tcl\n"]
} -returnCodes error -match glob -result {*nopins.txt: no load pins}

# INTERPOLATION
# Rise rises then falls and fall falls then rises, so every value differs.
set table {
    cell_a/CLK {
        rise {{40e-12 1.0e-15} {100e-12 1.6e-15} {400e-12 2.2e-15} {1e-9 1.9e-15}}
        fall {{40e-12 1.5e-15} {100e-12 1.2e-15} {400e-12 1.8e-15} {1e-9 2.4e-15}}
    }
    cell_b/GATE {
        rise {{40e-12 0.7e-15} {1e-9 1.1e-15}}
        fall {{40e-12 0.9e-15} {1e-9 0.8e-15}}
    }
}

test loads-5.1 {rise in a middle interval, off the grid} -body {
    # 250 ps lies half way from 100 to 400 ps: 1.6 + 0.5 * (2.2 - 1.6) = 1.9 fF
    close_to [::irteb::loads::at $table cell_a/CLK rise 250e-12 net_1] 1.9e-15 1e-12
} -result 1

test loads-5.2 {rise in the last interval, off the grid, where the value falls} -body {
    # 700 ps lies half way from 400 ps to 1 ns: 2.2 - 0.5 * 0.3 = 2.05 fF
    close_to [::irteb::loads::at $table cell_a/CLK rise 700e-12 net_1] 2.05e-15 1e-12
} -result 1

test loads-5.3 {fall in a middle interval, off the grid} -body {
    # 160 ps is a fifth of the way from 100 to 400 ps: 1.2 + 0.2 * 0.6 = 1.32 fF
    close_to [::irteb::loads::at $table cell_a/CLK fall 160e-12 net_1] 1.32e-15 1e-12
} -result 1

test loads-5.4 {fall in the last interval, off the grid} -body {
    # 850 ps is three quarters of the way from 400 ps to 1 ns: 1.8 + 0.75 * 0.6 = 2.25 fF
    close_to [::irteb::loads::at $table cell_a/CLK fall 850e-12 net_1] 2.25e-15 1e-12
} -result 1

test loads-5.5 {fall in the first interval, where the value falls} -body {
    # 55 ps is a quarter of the way from 40 to 100 ps: 1.5 - 0.25 * 0.3 = 1.425 fF
    close_to [::irteb::loads::at $table cell_a/CLK fall 55e-12 net_1] 1.425e-15 1e-12
} -result 1

test loads-5.6 {exactly on the first and the last ramp, both edges, the stored values come back} -body {
    list [::irteb::loads::at $table cell_a/CLK rise 40e-12 net_1] [::irteb::loads::at $table cell_a/CLK rise 1e-9 net_1] \
        [::irteb::loads::at $table cell_a/CLK fall 40e-12 net_1] [::irteb::loads::at $table cell_a/CLK fall 1e-9 net_1]
} -result {1.0e-15 1.9e-15 1.5e-15 2.4e-15}

test loads-5.7 {exactly on an inner ramp} -body {
    ::irteb::loads::at $table cell_a/CLK rise 400e-12 net_1
} -result 2.2e-15

test loads-5.8 {just below the first ramp fails, naming the net, the ramp and the range in ps} -body {
    catch {::irteb::loads::at $table cell_a/CLK rise [expr {40e-12 * (1 - 1e-6)}] net_7} message options
    list [dict get $options -errorcode] $message
} -result {{IRTEB LOADS} {net_7: T_sat 39.99996 ps of the rise edge at cell_a/CLK is outside the probe ramps, 40 to 1000 ps}}

test loads-5.9 {just above the last ramp fails, naming the net} -body {
    catch {::irteb::loads::at $table cell_a/CLK fall [expr {1e-9 * (1 + 1e-6)}] net_8} message options
    list [dict get $options -errorcode] $message
} -result {{IRTEB LOADS} {net_8: T_sat 1000.001 ps of the fall edge at cell_a/CLK is outside the probe ramps, 40 to 1000 ps}}

test loads-5.10 {a step is outside every probe ramp, never the shortest} -body {
    ::irteb::loads::at $table cell_a/CLK rise 0 net_9
} -returnCodes error -result {net_9: T_sat 0 ps of the rise edge at cell_a/CLK is outside the probe ramps, 40 to 1000 ps}

test loads-5.11 {a pin that was not measured fails, naming the net} -body {
    ::irteb::loads::at $table cell_c/CLK rise 100e-12 net_1
} -returnCodes error -result {net_1: no measured capacitance for load pin cell_c/CLK}

test loads-5.12 {an unknown edge fails} -body {
    ::irteb::loads::at $table cell_a/CLK high 100e-12 net_1
} -returnCodes error -result {net_1: edge "high" is neither rise nor fall}

test loads-5.13 {a ramp that is not a number fails} -body {
    ::irteb::loads::at $table cell_a/CLK rise 100ps net_1
} -returnCodes error -result {net_1: T_sat "100ps" is not a number}

test loads-5.14 {every pin at its own edge's ramp, rise slower than fall} -body {
    set caps [::irteb::loads::pincaps $table 700e-12 160e-12 net_1]
    # cell_b rise: 0.7 + 0.4 * 660/960 = 0.975 fF; fall: 0.9 - 0.1 * 120/960 = 0.8875 fF
    list [dict keys $caps] [dict keys [dict get $caps cell_a/CLK]] \
        [close_to [dict get $caps cell_a/CLK rise] 2.05e-15 1e-12] [close_to [dict get $caps cell_a/CLK fall] 1.32e-15 1e-12] \
        [close_to [dict get $caps cell_b/GATE rise] 0.975e-15 1e-12] [close_to [dict get $caps cell_b/GATE fall] 0.8875e-15 1e-12]
} -result {{cell_a/CLK cell_b/GATE} {rise fall} 1 1 1 1}

test loads-5.15 {every pin at its own edge's ramp, rise faster than fall} -body {
    set caps [::irteb::loads::pincaps $table 160e-12 700e-12 net_1]
    # cell_a rise: 1.6 + 0.6 * 60/300 = 1.72 fF; fall: 1.8 + 0.6 * 300/600 = 2.1 fF
    list [close_to [dict get $caps cell_a/CLK rise] 1.72e-15 1e-12] [close_to [dict get $caps cell_a/CLK fall] 2.1e-15 1e-12]
} -result {1 1}

test loads-5.16 {one edge outside the ramps fails the whole net} -body {
    ::irteb::loads::pincaps $table 250e-12 3.5e-9 net_3
} -returnCodes error -result {net_3: T_sat 3500 ps of the fall edge at cell_a/CLK is outside the probe ramps, 40 to 1000 ps}

test loads-5.17 {a written file interpolates like the table it came from} -body {
    set path [file join $scratch table.txt]
    ::irteb::loads::store $path $table
    close_to [::irteb::loads::at [::irteb::loads::read $path] cell_a/CLK rise 250e-12 net_1] 1.9e-15 1e-9
} -result 1

# DECK
test loads-3.1 {the deck ties every port: pin, held inputs, supplies and the open output} -body {
    set text [::irteb::loads::deck $tt sky130_fd_sc_hd__dfrtp_2 CLK {D 0 RESET_B 1} {Q} \
        [scratch_file ports/sky130_fd_sc_hd__dfrtp_2.spice $dfrtp_ports]]
    list [regexp -line -inline {^Xcell .*$} $text] [regexp -all -line -inline {^Vhold_.*$} $text]
} -result {{{Xcell pin hold_D hold_RESET_B 0 0 supply supply open_Q sky130_fd_sc_hd__dfrtp_2}} {{Vhold_D hold_D 0 0} {Vhold_RESET_B hold_RESET_B 0 {vdd}}}}

test loads-3.2 {the ramp holds a settling cycle, then the measured rise and fall} -body {
    set text [::irteb::loads::deck $tt sky130_fd_sc_hd__dfrtp_2 CLK {D 0 RESET_B 1} {Q} \
        [scratch_file ports/sky130_fd_sc_hd__dfrtp_2.spice $dfrtp_ports]]
    regexp {PWL\(([^)]*)\)} $text -> points
    set levels [lmap {time level} $points {set level}]
    list [llength $points] $levels
} -result {18 {0 0 vdd vdd 0 0 vdd vdd 0}}

test loads-3.3 {a port that is neither pin, held, supply nor open fails} -body {
    ::irteb::loads::deck $tt sky130_fd_sc_hd__dfrtp_2 CLK {D 0} {Q} \
        [scratch_file ports/sky130_fd_sc_hd__dfrtp_2.spice $dfrtp_ports]
} -returnCodes error -match glob -result {*: port RESET_B of sky130_fd_sc_hd__dfrtp_2 is neither*}

test loads-3.4 {a measured pin that the cell lacks fails} -body {
    ::irteb::loads::deck $tt sky130_fd_sc_hd__dfrtp_2 GATE {D 0 RESET_B 1} {Q CLK} \
        [scratch_file ports/sky130_fd_sc_hd__dfrtp_2.spice $dfrtp_ports]
} -returnCodes error -match glob -result {*: sky130_fd_sc_hd__dfrtp_2 has no port GATE}

test loads-3.5 {a held level other than 0 or 1 fails} -body {
    ::irteb::loads::deck $tt sky130_fd_sc_hd__dfrtp_2 CLK {D 0.5 RESET_B 1} {Q} \
        [scratch_file ports/sky130_fd_sc_hd__dfrtp_2.spice $dfrtp_ports]
} -returnCodes error -match glob -result {*held level of D is 0.5, not 0, 1 or a pair of them}

test loads-3.5.1 {a pair of held levels switches once, 0.4 ns after the settling rise ends} -body {
    ::irteb::loads::hold sky130_fd_sc_hd__edfxtp_1 DE {1 0}
} -result {Vhold_DE hold_DE 0 PWL(0 {vdd} {5.000000e-10+1*tsat} {vdd} {5.200000e-10+1*tsat} 0)}

test loads-3.5.2 {three held levels fail} -body {
    ::irteb::loads::hold sky130_fd_sc_hd__edfxtp_1 DE {1 0 1}
} -returnCodes error -result {sky130_fd_sc_hd__edfxtp_1: held level of DE is 1 0 1, not 0, 1 or a pair of them}

test loads-3.5.3 {the deck watches every open output over the measured edges} -body {
    set text [::irteb::loads::deck $tt sky130_fd_sc_hd__dfrtp_2 CLK {D 0 RESET_B 1} {Q} \
        [scratch_file ports/sky130_fd_sc_hd__dfrtp_2.spice $dfrtp_ports]]
    list [regexp -all -line -inline {^  meas tran open_.*$} $text] [regexp -line -inline {^save .*$} $text]
} -result {{{  meas tran open_q_high_$&index max v(open_Q) from=$&rise_from to=$&stop} {  meas tran open_q_low_$&index min v(open_Q) from=$&rise_from to=$&stop}} {{save v(ramp) v(supply) v(pin) i(vsense) v(open_Q)}}}

# Open-output extremes at every probe ramp, with one ramp's swing set apart
proc state_values {index swing} {
    set values {}
    for {set ramp 0} {$ramp < [llength $::irteb::loads::probe_ramps]} {incr ramp} {
        dict set values open_q_high_$ramp [expr {$ramp == $index ? 0.01 + $swing : 0.01}]
        dict set values open_q_low_$ramp 0.01
    }
    return $values
}

test loads-3.5.4 {an open output that swings just under a tenth of the supply passes} -body {
    # tt supply 1.8 V: the limit is 0.18 V
    ::irteb::loads::check_state run_1 {Q} [state_values 7 0.179] $tt
} -result {}

test loads-3.5.5 {an open output that swings just over a tenth of the supply fails, naming the ramp} -body {
    ::irteb::loads::check_state run_1 {Q} [state_values 7 0.181] $tt
} -returnCodes error -result {run_1: Q swings by 0.181 V during the measured edges of the 3200 ps ramp, so the cell changed state}

test loads-3.5.6 {a swing at the first ramp fails as well} -body {
    ::irteb::loads::check_state run_1 {Q} [state_values 0 1.8] $tt
} -returnCodes error -result {run_1: Q swings by 1.800 V during the measured edges of the 40 ps ramp, so the cell changed state}

test loads-3.5.7 {a missing open-output measure fails} -body {
    ::irteb::loads::check_state run_1 {Q} [dict remove [state_values 0 0] open_q_low_3] $tt
} -returnCodes error -result {run_1: no open_q_low_3 in run.log}

test loads-3.6 {a missing netlist fails} -body {
    ::irteb::loads::measure [file join $scratch build] $tt {{sky130_fd_sc_hd__dfrtp_2 CLK}} [file join $scratch nonetlists]
} -returnCodes error -match glob -result {*nonetlists/sky130_fd_sc_hd__dfrtp_2.spice: no netlist for sky130_fd_sc_hd__dfrtp_2}

test loads-3.7 {a cell without held levels fails} -body {
    ::irteb::loads::measure [file join $scratch build] $tt {{sky130_fd_sc_hd__inv_1 A}} [file join $scratch ports]
} -returnCodes error -match glob -result {sky130_fd_sc_hd__inv_1: no held levels*}

test loads-3.8 {a pin given twice fails} -body {
    ::irteb::loads::measure [file join $scratch build] $tt {{sky130_fd_sc_hd__dfrtp_2 CLK} {sky130_fd_sc_hd__dfrtp_2 CLK}} [file join $scratch ports]
} -returnCodes error -match glob -result {*: load pin sky130_fd_sc_hd__dfrtp_2/CLK is given twice}

test loads-3.9 {a pin that is not the cell's measured pin fails} -body {
    ::irteb::loads::measure [file join $scratch build] $tt {{sky130_fd_sc_hd__dlxtp_1 CLK}} [file join $scratch ports]
} -returnCodes error -result {sky130_fd_sc_hd__dlxtp_1: CLK is not the load pin GATE that is measured on this cell}

test loads-3.10 {the four load cells tie every port of the kit's port order} -body {
    lmap cell [dict keys $::irteb::loads::cells] {
        set entry [dict get $::irteb::loads::cells $cell]
        set path [scratch_file kit_ports/$cell.spice ".subckt $cell [join [::irteb::netlist::ports $cell]]\n.ends\n"]
        set text [::irteb::loads::deck $tt $cell [dict get $entry pin] [dict get $entry held] [dict get $entry open] $path]
        regexp -line -inline {^Xcell .*$} $text
    }
} -result {{{Xcell pin hold_D hold_RESET_B 0 0 supply supply open_Q sky130_fd_sc_hd__dfrtp_2}} {{Xcell pin hold_D hold_SCD hold_SCE 0 0 supply supply open_Q sky130_fd_sc_hd__sdfxtp_1}} {{Xcell pin hold_D hold_DE 0 0 supply supply open_Q sky130_fd_sc_hd__edfxtp_1}} {{Xcell hold_D pin 0 0 supply supply open_Q sky130_fd_sc_hd__dlxtp_1}}}

test loads-3.11 {the measurable pins are the four load pins} -body {
    ::irteb::loads::pins
} -result {sky130_fd_sc_hd__dfrtp_2/CLK sky130_fd_sc_hd__sdfxtp_1/CLK sky130_fd_sc_hd__edfxtp_1/CLK sky130_fd_sc_hd__dlxtp_1/GATE}

test loads-3.12 {the probe ramps ascend geometrically from 40 ps to 3.2 ns} -body {
    set ramps $::irteb::loads::probe_ramps
    set ratios [lmap low [lrange $ramps 0 end-1] high [lrange $ramps 1 end] {expr {$high / $low > 1.8 && $high / $low < 1.95}}]
    list [llength $ramps] [lindex $ramps 0] [lindex $ramps end] [lsort -unique $ratios]
} -result {8 40e-12 3.2e-9 1}

test loads-3.13 {timing at the shortest ramp: the step floor, and one edge in each window} -body {
    # Edges start at 0.1 + k * 0.84 ns: settling rise 0.1, fall 0.94, measured rise 1.78, fall 2.62
    set times [::irteb::loads::timing 40e-12]
    lmap {name value} {step 0.5e-12 rise_after 1.38e-9 fall_after 2.22e-9 stop 2.71e-9} {
        close_to [dict get $times $name] $value 1e-12
    }
} -result {1 1 1 1}

test loads-3.14 {timing at the longest ramp: the step is 1/400 of the ramp} -body {
    # Edges start at 0.1 + k * 4 ns; the measured rise starts at 8.1 ns and the fall at 12.1 ns
    set times [::irteb::loads::timing 3.2e-9]
    lmap {name value} {step 8e-12 rise_after 7.7e-9 fall_after 11.7e-9 stop 15.35e-9} {
        close_to [dict get $times $name] $value 1e-12
    }
} -result {1 1 1 1}

test loads-3.15 {a ramp that is not positive fails} -body {
    ::irteb::loads::timing 0
} -returnCodes error -result {timing: probe ramp "0" is not a positive number}

test loads-3.16 {the deck runs every probe ramp, in order, with a step, stop and windows each} -body {
    set text [::irteb::loads::deck $tt sky130_fd_sc_hd__dfrtp_2 CLK {D 0 RESET_B 1} {Q} \
        [scratch_file ports/sky130_fd_sc_hd__dfrtp_2.spice $dfrtp_ports] {40e-12 3.2e-9}]
    list [regexp -line -inline {^foreach .*$} $text] [regexp -line -inline {^compose steps .*$} $text] \
        [regexp -line -inline {^\.param tsat=.*$} $text] [regexp {@[A-Za-z0-9_]+@} $text]
} -result {{{foreach ramp 4.000000e-11 3.200000e-09}} {{compose steps values 5.000000e-13 8.000000e-12 0}} {{.param tsat=4.000000e-11}} 0}

test loads-3.17 {the probe ramps are cut into two decks where the first reaches half the time steps} -body {
    set groups [::irteb::loads::ramp_groups $::irteb::loads::probe_ramps]
    set works [lmap group $groups {::irteb::loads::ramp_work $group}]
    set total [::irteb::loads::ramp_work $::irteb::loads::probe_ramps]
    # 40 and 75 ps alone hold 11,120 of 33,372 steps, below half; 140 ps brings 17,340
    list $groups [expr {abs([tcl::mathop::+ {*}$works] - $total) < 1e-6}] \
        [expr {[::irteb::loads::ramp_work {40e-12 75e-12}] < $total / 2}] [expr {[lindex $works 0] >= $total / 2}] \
        [::irteb::loads::ramp_groups {260e-12}]
} -result {{{40e-12 75e-12 140e-12} {260e-12 490e-12 920e-12 1.7e-9 3.2e-9}} 1 1 1 260e-12}

# SIMULATION
test loads-4.1 {ngspice: a linear capacitor as the pin gives back its own value in both models, rise and fall, at every probe ramp} -setup {
    set saved $::irteb::loads::cells
    dict set ::irteb::loads::cells linear_pin {pin PIN held {} open {}}
    scratch_file linear/linear_pin.spice ".subckt linear_pin PIN\nC1 PIN 0 1.9f\n.ends\n"
} -body {
    set models [::irteb::loads::measure [file join $scratch linear_build] $tt {{linear_pin PIN}} [file join $scratch linear]]
    set ramps [lmap point [dict get $models delay linear_pin/PIN rise] {lindex $point 0}]
    set good {}
    foreach model {delay charge} {
        foreach edge {rise fall} {
            foreach point [dict get $models $model linear_pin/PIN $edge] {
                lappend good [close_to [lindex $point 1] 1.9e-15 0.001]
            }
        }
    }
    set same [lmap ramp $ramps probe $::irteb::loads::probe_ramps {expr {$ramp == $probe}}]
    list [lsort -unique $same] [lsort -unique $good] [llength $good] \
        [file exists [file join $scratch linear_build loads.txt]] [file exists [file join $scratch linear_build loads_charge.txt]]
} -cleanup {
    set ::irteb::loads::cells $saved
} -result {1 1 32 1 1}

# Two linear pins of unequal capacitance in one deck, named in both orders: each model gives
# each pin its own value, so no value lands on the other pin.
foreach {number order} {4.2 {small_pin large_pin} 4.3 {large_pin small_pin}} {
    test loads-$number "ngspice: unequal linear pins, [join $order { then }], each get their own value in both models" -setup {
        set saved $::irteb::loads::cells
        dict set ::irteb::loads::cells small_pin {pin PIN held {} open {}}
        dict set ::irteb::loads::cells large_pin {pin PIN held {} open {}}
        scratch_file unequal/small_pin.spice ".subckt small_pin PIN\nC1 PIN 0 1.2f\n.ends\n"
        scratch_file unequal/large_pin.spice ".subckt large_pin PIN\nC1 PIN 0 3.4f\n.ends\n"
        set saved_ramps $::irteb::loads::probe_ramps
        set ::irteb::loads::probe_ramps {40e-12 3.2e-9}
    } -body {
        set models [::irteb::loads::measure [file join $scratch unequal_build_$number] $tt \
            [lmap cell $order {list $cell PIN}] [file join $scratch unequal]]
        set good {}
        foreach model {delay charge} {
            foreach {key farads} {small_pin/PIN 1.2e-15 large_pin/PIN 3.4e-15} {
                foreach edge {rise fall} {
                    foreach point [dict get $models $model $key $edge] {
                        lappend good [close_to [lindex $point 1] $farads 0.001]
                    }
                }
            }
        }
        list [lsort -unique $good] [llength $good]
    } -cleanup {
        set ::irteb::loads::cells $saved
        set ::irteb::loads::probe_ramps $saved_ramps
    } -result {1 16}
}

# CHARGE MODEL
# Measures of one pin, edge and ramp as ngspice prints them: 1.0e-15 C over 0.9 V is 1.1111 fF.
proc charge_values {start level charge} {
    dict create p1_start_rise_0 $start p1_level_rise_0 $level p1_charge_rise_0 $charge
}

test loads-6.1 {the charge over the voltage moved, the start level taken off} -body {
    close_to [::irteb::loads::charge_cap run [charge_values 0.0 0.9 1.0e-15] p1_ rise 0 1.8] [expr {1.0e-15 / 0.9}] 1e-9
} -result 1

test loads-6.2 {a pin that starts off the rail: only the voltage moved counts} -body {
    close_to [::irteb::loads::charge_cap run [charge_values 0.05 0.9 1.0e-15] p1_ rise 0 1.8] [expr {1.0e-15 / 0.85}] 1e-9
} -result 1

test loads-6.3 {a falling edge: negative charge over a negative move} -body {
    set values [dict create p1_start_fall_2 1.8 p1_level_fall_2 0.9 p1_charge_fall_2 -1.7e-15]
    close_to [::irteb::loads::charge_cap run $values p1_ fall 2 1.8] [expr {1.7e-15 / 0.9}] 1e-9
} -result 1

test loads-6.4 {a pin that moved just under a tenth of the supply fails} -body {
    ::irteb::loads::charge_cap run [charge_values 0.0 0.1799 1.0e-15] p1_ rise 0 1.8
} -returnCodes error -result {run: the pin moves by 0.1799 V from p1_start_rise_0 to p1_level_rise_0, not by a tenth of the supply with the rise edge}

test loads-6.5 {a pin that moved just over a tenth of the supply passes} -body {
    close_to [::irteb::loads::charge_cap run [charge_values 0.0 0.1801 1.0e-15] p1_ rise 0 1.8] [expr {1.0e-15 / 0.1801}] 1e-9
} -result 1

test loads-6.6 {a rising pin that moved down fails} -body {
    ::irteb::loads::charge_cap run [charge_values 0.9 0.0 1.0e-15] p1_ rise 0 1.8
} -returnCodes error -result {run: the pin moves by -0.9 V from p1_start_rise_0 to p1_level_rise_0, not by a tenth of the supply with the rise edge}

test loads-6.7 {a charge against the edge fails} -body {
    ::irteb::loads::charge_cap run [charge_values 0.0 0.9 -1.0e-15] p1_ rise 0 1.8
} -returnCodes error -result {run: p1_charge_rise_0 is -1.0e-15 C, not with the rise edge}

test loads-6.8 {a missing charge fails, naming the measure} -body {
    ::irteb::loads::charge_cap run [dict remove [charge_values 0.0 0.9 1.0e-15] p1_charge_rise_0] p1_ rise 0 1.8
} -returnCodes error -result {run: no p1_charge_rise_0 in run.log}

test loads-6.9 {a missing start level fails} -body {
    ::irteb::loads::charge_cap run [dict remove [charge_values 0.0 0.9 1.0e-15] p1_start_rise_0] p1_ rise 0 1.8
} -returnCodes error -result {run: no p1_start_rise_0 in run.log}

test loads-6.10 {a garbled charge line in the log is not read as a value, so the charge is missing} -body {
    set log [scratch_file garbled_charge/run.log "p1_start_rise_0 = 0.0\np1_level_rise_0 = 9.0e-01\np1_charge_rise_0 = 1.0e-15xyz from= 1e-9 to= 2e-9\n"]
    ::irteb::loads::charge_cap run [::irteb::spice::measures $log] p1_ rise 0 1.8
} -returnCodes error -result {run: no p1_charge_rise_0 in run.log}

file delete -force $scratch
cleanupTests
