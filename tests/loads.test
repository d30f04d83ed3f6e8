source [file join [file dirname [info script]] setup.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] irteb-loads-[pid]]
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

test loads-1.5 {the inverse returns the C it was given, with the product's probe} -body {
    set ohms $::irteb::loads::probe_ohms
    set ramp $::irteb::loads::ramp_time
    lmap farads {0.5e-15 1.9e-15 20e-15 200e-15} {
        close_to [::irteb::loads::linear_cap $ohms [::irteb::loads::linear_delay $ohms $farads $ramp] $ramp] $farads 1e-9
    }
} -result {1 1 1 1}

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
    ::irteb::loads::store $path {cell_a/CLK {rise 1.5e-15 fall 2.5e-15}}
    ::irteb::loads::read $path
} -result {cell_a/CLK {rise 1.5e-15 fall 2.5e-15}}

test loads-2.2 {unequal rise and fall come back in their slots, rise above fall} -body {
    set path [file join $scratch order2.txt]
    ::irteb::loads::store $path {cell_a/CLK {fall 1.5e-15 rise 2.5e-15} cell_b/GATE {rise 1.25e-15 fall 1.0e-15}}
    ::irteb::loads::read $path
} -result {cell_a/CLK {rise 2.5e-15 fall 1.5e-15} cell_b/GATE {rise 1.25e-15 fall 1e-15}}

test loads-2.3 {the file begins with its writer and gives one line a pin and edge} -body {
    set path [file join $scratch format.txt]
    ::irteb::loads::store $path {cell_a/CLK {rise 1.5e-15 fall 2.5e-15}}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text
} -result "# written by lib/loads.tcl\ncell_a CLK rise 1.500000000e-15\ncell_a CLK fall 2.500000000e-15\n"

test loads-2.4 {a hand-written file with fall first reads into the right slots} -body {
    ::irteb::loads::read [scratch_file fallfirst.txt "# written by lib/loads.tcl\ncell_a CLK fall 2e-15\ncell_a CLK rise 1e-15\n"]
} -result {cell_a/CLK {fall 2e-15 rise 1e-15}}

test loads-2.5 {a missing file fails} -body {
    ::irteb::loads::read [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*absent.txt: no capacitance file}

test loads-2.6 {a line with a word missing fails with its line} -body {
    ::irteb::loads::read [scratch_file short.txt "# written by lib/loads.tcl\ncell_a CLK rise 1e-15\ncell_a CLK 2e-15\n"]
} -returnCodes error -match glob -result {*short.txt:3: expected CELL PIN rise|fall FARADS*}

test loads-2.7 {a capacitance that is not a number fails with its line} -body {
    ::irteb::loads::read [scratch_file garbled.txt "cell_a CLK rise 1e-15\ncell_a CLK fall 2f\n"]
} -returnCodes error -match glob -result {*garbled.txt:2: capacitance "2f" is not a number}

test loads-2.8 {an unknown edge fails} -body {
    ::irteb::loads::read [scratch_file edge.txt "cell_a CLK rise 1e-15\ncell_a CLK high 2e-15\n"]
} -returnCodes error -match glob -result {*edge.txt:2: edge "high" is neither rise nor fall}

test loads-2.9 {a pin without its fall edge fails} -body {
    ::irteb::loads::read [scratch_file nofall.txt "cell_a CLK rise 1e-15\ncell_b CLK rise 1e-15\ncell_b CLK fall 1e-15\n"]
} -returnCodes error -match glob -result {*nofall.txt: cell_a/CLK has no fall capacitance}

test loads-2.10 {a pin without its rise edge fails} -body {
    ::irteb::loads::read [scratch_file norise.txt "cell_a CLK fall 1e-15\n"]
} -returnCodes error -match glob -result {*norise.txt: cell_a/CLK has no rise capacitance}

test loads-2.11 {an edge given twice fails} -body {
    ::irteb::loads::read [scratch_file twice.txt "cell_a CLK rise 1e-15\ncell_a CLK rise 2e-15\ncell_a CLK fall 1e-15\n"]
} -returnCodes error -match glob -result {*twice.txt:2: cell_a CLK rise is given twice}

test loads-2.12 {a capacitance of zero fails} -body {
    ::irteb::loads::read [scratch_file zero.txt "cell_a CLK rise 0\ncell_a CLK fall 1e-15\n"]
} -returnCodes error -match glob -result {*zero.txt:1: capacitance 0 is not positive}

test loads-2.13 {a file with no pins fails} -body {
    ::irteb::loads::read [scratch_file nopins.txt "# written by lib/loads.tcl\n"]
} -returnCodes error -match glob -result {*nopins.txt: no load pins}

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
} -returnCodes error -match glob -result {*held level of D is 0.5, not 0 or 1}

test loads-3.6 {a missing netlist fails} -body {
    ::irteb::loads::measure [file join $scratch build] $tt {{sky130_fd_sc_hd__dfrtp_2 CLK}} [file join $scratch nonetlists]
} -returnCodes error -match glob -result {*nonetlists/sky130_fd_sc_hd__dfrtp_2.spice: no netlist for sky130_fd_sc_hd__dfrtp_2}

test loads-3.7 {a cell without held levels fails} -body {
    ::irteb::loads::measure [file join $scratch build] $tt {{sky130_fd_sc_hd__inv_1 A}} [file join $scratch ports]
} -returnCodes error -match glob -result {sky130_fd_sc_hd__inv_1: no held levels*}

test loads-3.8 {a pin given twice fails} -body {
    ::irteb::loads::measure [file join $scratch build] $tt {{sky130_fd_sc_hd__dfrtp_2 CLK} {sky130_fd_sc_hd__dfrtp_2 CLK}} [file join $scratch ports]
} -returnCodes error -match glob -result {*: load pin sky130_fd_sc_hd__dfrtp_2/CLK is given twice}

# SIMULATION
test loads-4.1 {ngspice: a linear capacitor as the pin gives back its own value, rise and fall} -setup {
    set saved $::irteb::loads::cells
    dict set ::irteb::loads::cells linear_pin {pin PIN held {} open {}}
    scratch_file linear/linear_pin.spice ".subckt linear_pin PIN\nC1 PIN 0 1.9f\n.ends\n"
} -body {
    set caps [::irteb::loads::measure [file join $scratch linear_build] $tt {{linear_pin PIN}} [file join $scratch linear]]
    list [close_to [dict get $caps linear_pin/PIN rise] 1.9e-15 0.005] \
        [close_to [dict get $caps linear_pin/PIN fall] 1.9e-15 0.005] \
        [file exists [file join $scratch linear_build loads.txt]]
} -cleanup {
    set ::irteb::loads::cells $saved
} -result {1 1 1}

file delete -force $scratch
cleanupTests
