source [file join [file dirname [info script]] setup.tcl]

# HELPERS
set scratch [file join [temporaryDirectory] tech]
file delete -force $scratch
file mkdir $scratch

proc close_to {value expected {relative 1e-12}} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

# A copy of a case file with one edit; the edit must apply.
proc variant {source name from to} {
    set channel [open $source r]
    set text [read $channel]
    close $channel
    set edited [string map [list $from $to] $text]
    if {$edited eq $text} {
        error "variant $name: \"$from\" is not in $source"
    }
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $edited
    close $channel
    return $path
}

set good_lef [case_path tech good.lef]
set good_lib [case_path tech good.lib]

set tt [::irteb::tech::load tt]
set ss [::irteb::tech::load ss]
set ff [::irteb::tech::load ff]

# KIT AND CORNERS
test tech-1.1 {kit root defaults to sky130A} -body {
    ::irteb::tech::kit_root
} -result [file join $::env(PDK_ROOT) sky130A]

test tech-1.2 {a kit that is not installed fails} -body {
    ::irteb::tech::kit_root nokit
} -returnCodes error -match glob -result "*nokit: no such kit folder"

test tech-1.3 {an unset PDK_ROOT fails} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    ::irteb::tech::kit_root
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result "sky130A: PDK_ROOT is not set"

test tech-1.4 {a corner of a kit that is not installed fails} -body {
    ::irteb::tech::corner tt nokit
} -returnCodes error -match glob -result "*nokit: no such kit folder"

test tech-1.5 {an unknown corner fails} -body {
    ::irteb::tech::corner typical
} -returnCodes error -match glob -result "typical: unknown corner*"

test tech-1.6 {corners map to their process, tech LEF and Liberty} -body {
    lmap name {tt ss ff} {
        set corner [::irteb::tech::corner $name]
        list [dict get $corner process] [file tail [dict get $corner lef]] [file tail [dict get $corner liberty]]
    }
} -result {{tt sky130_fd_sc_hd__nom.tlef sky130_fd_sc_hd__tt_025C_1v80.lib} {ss sky130_fd_sc_hd__max.tlef sky130_fd_sc_hd__ss_100C_1v60.lib} {ff sky130_fd_sc_hd__min.tlef sky130_fd_sc_hd__ff_n40C_1v95.lib}}

test tech-1.7 {corner supply and temperature come from the Liberty header} -body {
    lmap name {tt ss ff} {
        set corner [::irteb::tech::corner $name]
        list [dict get $corner vdd] [dict get $corner temp]
    }
} -result {{1.8 25.0} {1.6 100.0} {1.95 -40.0}}

test tech-1.8 {corner paths are absolute and exist} -body {
    set corner [::irteb::tech::corner ss]
    list [file pathtype [dict get $corner lef]] [file isfile [dict get $corner lef]] \
        [file pathtype [dict get $corner liberty]] [file isfile [dict get $corner liberty]]
} -result {absolute 1 absolute 1}

test tech-1.9 {load returns corner, layers, cuts and thresholds} -body {
    list [dict keys $tt] [dict keys [dict get $tt layers]] [dict keys [dict get $tt cuts]]
} -result {{corner layers cuts thresholds} {li1 met1 met2 met3 met4 met5} {mcon via via2 via3 via4}}

# KIT TECH LEF
test tech-2.1 {met1 resistance per um at nom} -body {
    close_to [dict get $tt layers met1 r_per_um] [expr {0.125 / 0.14}]
} -result 1

test tech-2.2 {met1 capacitance per um at nom} -body {
    close_to [dict get $tt layers met1 c_per_um] [expr {(25.7784e-6 * 0.14 + 2 * 40.567e-6) * 1e-12}]
} -result 1

test tech-2.3 {10 um of met1 at minimum width} -body {
    lassign [::irteb::tech::wire $tt met1 10] resistance capacitance
    list [close_to $resistance [expr {0.125 / 0.14 * 10}]] \
        [close_to $capacitance [expr {(25.7784e-6 * 0.14 + 2 * 40.567e-6) * 1e-12 * 10}]]
} -result {1 1}

test tech-2.4 {10 um of met1 at twice the minimum width} -body {
    lassign [::irteb::tech::wire $tt met1 10 0.28] resistance capacitance
    list [close_to $resistance [expr {0.125 / 0.28 * 10}]] \
        [close_to $capacitance [expr {(25.7784e-6 * 0.28 + 2 * 40.567e-6) * 1e-12 * 10}]]
} -result {1 1}

test tech-2.5 {via resistance at nom, one and two cuts} -body {
    list [::irteb::tech::via $tt via] [::irteb::tech::via $tt via 2]
} -result {4.5 2.25}

test tech-2.6 {met1 resistance orders ff, tt, ss} -body {
    set low [dict get $ff layers met1 r_per_um]
    set middle [dict get $tt layers met1 r_per_um]
    set high [dict get $ss layers met1 r_per_um]
    expr {$low < $middle && $middle < $high}
} -result 1

test tech-2.7 {every kit tech LEF of the three corners reads} -body {
    lmap name {nom max min} {
        dict size [dict get [::irteb::tech::read_lef [file join [::irteb::tech::kit_root] \
            libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__$name.tlef]] layers]
    }
} -result {6 6 6}

# LEF READER
test tech-3.1 {made-up LEF gives its hand figures} -body {
    set lef [::irteb::tech::read_lef [case_path tech good.lef]]
    list [close_to [dict get $lef layers met1 r_per_um] [expr {0.1 / 0.2}]] \
        [close_to [dict get $lef layers met1 c_per_um] [expr {(20e-6 * 0.2 + 2 * 40e-6) * 1e-12}]] \
        [dict get $lef cuts via resistance] [dict get $lef layers met5 width]
} -result {1 1 5.0 2.0}

test tech-3.2 {a missing LEF fails} -body {
    ::irteb::tech::read_lef [file join $scratch missing.tlef]
} -returnCodes error -match glob -result "*missing.tlef: no such file"

test tech-3.3 {a garbled number fails with its line} -body {
    ::irteb::tech::read_lef [case_path tech garbled_number.lef]
} -returnCodes error -match glob -result "*garbled_number.lef:10: layer met1 EDGECAPACITANCE is not a number*"

test tech-3.4 {a layer without RPERSQ fails} -body {
    ::irteb::tech::read_lef [case_path tech no_rpersq.lef]
} -returnCodes error -match glob -result "*no_rpersq.lef: layer met1 has no RPERSQ"

test tech-3.5 {a hex number fails} -body {
    ::irteb::tech::read_lef [variant $good_lef hex.lef "RESISTANCE RPERSQ 0.1 ;\nEND met1" "RESISTANCE RPERSQ 0x1 ;\nEND met1"]
} -returnCodes error -match glob -result "*hex.lef:44: layer met1 RPERSQ is not a number*"

test tech-3.6 {a zero width fails} -body {
    ::irteb::tech::read_lef [variant $good_lef zero.lef "WIDTH 0.2 ;   # minimum" "WIDTH 0 ;"]
} -returnCodes error -match glob -result "*zero.lef:41: layer met1 WIDTH must be positive*"

test tech-3.7 {capacitance units other than picofarads fail} -body {
    ::irteb::tech::read_lef [variant $good_lef nanofarads.lef "PICOFARADS 1" "NANOFARADS 1"]
} -returnCodes error -match glob -result "*nanofarads.lef:7: UNITS CAPACITANCE is*"

test tech-3.8 {a resistance unit factor other than 1 fails} -body {
    ::irteb::tech::read_lef [variant $good_lef kilohms.lef "OHMS 1 ;" "OHMS 1000 ;"]
} -returnCodes error -match glob -result "*kilohms.lef:8: UNITS RESISTANCE is*"

test tech-3.9 {missing capacitance units fail} -body {
    ::irteb::tech::read_lef [variant $good_lef nounits.lef "  CAPACITANCE PICOFARADS 1 ;\n" ""]
} -returnCodes error -match glob -result "*nounits.lef: UNITS gives no CAPACITANCE*"

test tech-3.10 {a layer without END fails at its header} -body {
    ::irteb::tech::read_lef [variant $good_lef noend.lef "END met5" ""]
} -returnCodes error -match glob -result "*noend.lef:91: LAYER met5 has no END met5, found END M1M2 on line 104"

test tech-3.11 {a missing semicolon fails} -body {
    ::irteb::tech::read_lef [variant $good_lef semicolon.lef "RESISTANCE RPERSQ 0.02 ;" "RESISTANCE RPERSQ 0.02"]
} -returnCodes error -match glob -result "*semicolon.lef:96: statement has no closing semicolon*"

test tech-3.12 {a routing layer of the wrong type fails} -body {
    ::irteb::tech::read_lef [variant $good_lef type.lef "LAYER met2\n  TYPE ROUTING" "LAYER met2\n  TYPE CUT"]
} -returnCodes error -match glob -result "*type.lef: layer met2 is not of TYPE ROUTING"

test tech-3.13 {a cut without resistance fails} -body {
    ::irteb::tech::read_lef [variant $good_lef cut.lef "RESISTANCE 0.5 ;" ""]
} -returnCodes error -match glob -result "*cut.lef: cut via4 has no RESISTANCE"

test tech-3.14 {a missing layer fails} -body {
    ::irteb::tech::read_lef [variant $good_lef nolayer.lef "via3" "via9"]
} -returnCodes error -match glob -result "*nolayer.lef: no LAYER via3"

test tech-3.15 {a layer given twice fails} -body {
    ::irteb::tech::read_lef [variant $good_lef twice.lef "LAYER met5" "LAYER met4\nEND met4\nLAYER met5"]
} -returnCodes error -match glob -result "*twice.lef:*: layer met4 is defined twice"

test tech-3.16 {a LEF cut off inside a layer fails} -body {
    set channel [open $good_lef r]
    set text [read $channel]
    close $channel
    set path [file join $scratch truncated.lef]
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 [string first "END met5" $text]-1]
    close $channel
    ::irteb::tech::read_lef $path
} -returnCodes error -match glob -result "*truncated.lef:91: LAYER met5 has no END met5"

# LIBERTY HEADER
test tech-4.1 {kit thresholds at every corner} -body {
    lmap tech [list $tt $ss $ff] {
        dict with tech thresholds {
            list $input_rise $input_fall $output_rise $output_fall $slew_lower_rise $slew_lower_fall \
                $slew_upper_rise $slew_upper_fall $slew_derate
        }
    }
} -result [lrepeat 3 {50.0 50.0 50.0 50.0 20.0 20.0 80.0 80.0 1.0}]

test tech-4.2 {kit voltage, temperature and units at every corner} -body {
    lmap tech [list $tt $ss $ff] {
        dict with tech thresholds {
            list $voltage $temperature $time_unit $cap_unit
        }
    }
} -result {{1.8 25.0 1e-9 1e-12} {1.6 100.0 1e-9 1e-12} {1.95 -40.0 1e-9 1e-12}}

test tech-4.3 {made-up header keeps every edge and threshold apart} -body {
    ::irteb::tech::read_liberty_header [case_path tech good.lib]
} -result {input_rise 55.0 input_fall 45.0 output_rise 60.0 output_fall 40.0 slew_lower_rise 30.0 slew_lower_fall 10.0 slew_upper_rise 70.0 slew_upper_fall 90.0 slew_derate 0.5 voltage 1.7 temperature 30.0 time_unit 1e-9 cap_unit 1e-12}

test tech-4.4 {a missing Liberty fails} -body {
    ::irteb::tech::read_liberty_header [file join $scratch missing.lib]
} -returnCodes error -match glob -result "*missing.lib: no such file"

test tech-4.5 {a missing threshold fails} -body {
    ::irteb::tech::read_liberty_header [case_path tech no_threshold.lib]
} -returnCodes error -match glob -result "*no_threshold.lib: no slew_upper_threshold_pct_fall in the library header"

test tech-4.6 {a garbled threshold fails with its line} -body {
    ::irteb::tech::read_liberty_header [case_path tech garbled_threshold.lib]
} -returnCodes error -match glob -result "*garbled_threshold.lib:15: input_threshold_pct_rise is not a number*"

test tech-4.7 {a threshold of 100 % fails} -body {
    ::irteb::tech::read_liberty_header [variant $good_lib full.lib "slew_upper_threshold_pct_fall :  90.0" "slew_upper_threshold_pct_fall :  100.0"]
} -returnCodes error -match glob -result "*full.lib:23: threshold slew_upper_fall is 100.0 %*"

test tech-4.8 {a threshold of 0 % fails} -body {
    ::irteb::tech::read_liberty_header [variant $good_lib empty.lib "slew_lower_threshold_pct_fall : 10.0" "slew_lower_threshold_pct_fall : 0.0"]
} -returnCodes error -match glob -result "*empty.lib:21: threshold slew_lower_fall is 0.0 %*"

test tech-4.9 {equal lower and upper slew thresholds fail} -body {
    ::irteb::tech::read_liberty_header [variant $good_lib equal.lib "slew_lower_threshold_pct_rise : 30.0" "slew_lower_threshold_pct_rise : 70.0"]
} -returnCodes error -match glob -result "*equal.lib:24: slew_upper_threshold_pct_rise is not above*"

test tech-4.10 {a zero slew derate fails} -body {
    ::irteb::tech::read_liberty_header [variant $good_lib derate.lib "slew_derate_from_library : 0.5" "slew_derate_from_library : 0.0"]
} -returnCodes error -match glob -result "*derate.lib:20: slew_derate must be positive"

test tech-4.11 {time unit in picoseconds and capacitance in femtofarads} -body {
    set path [variant $good_lib units.lib {time_unit : "1ns"} {time_unit : "10ps"}]
    set path [variant $path units.lib {"pf"} {"ff"}]
    set header [::irteb::tech::read_liberty_header $path]
    list [close_to [dict get $header time_unit] 1e-11] [close_to [dict get $header cap_unit] 1e-15]
} -result {1 1}

test tech-4.12 {an unknown capacitance unit fails} -body {
    ::irteb::tech::read_liberty_header [variant $good_lib farads.lib {"pf"} {"nf"}]
} -returnCodes error -match glob -result "*farads.lib:7: capacitive_load_unit*not understood"

test tech-4.13 {a header without a cell group fails} -body {
    ::irteb::tech::read_liberty_header [variant $good_lib nocell.lib {cell ("test_inv_1")} {pin ("A")}]
} -returnCodes error -match glob -result "*nocell.lib: no cell group*"

test tech-4.14 {a threshold given twice fails} -body {
    ::irteb::tech::read_liberty_header [variant $good_lib twice.lib "nom_voltage : 1.7000000000;" "nom_voltage : 1.7;\n    nom_voltage : 1.8;"]
} -returnCodes error -match glob -result "*twice.lib:18: nom_voltage is given twice"

test tech-4.15 {a file that is not a library fails} -body {
    ::irteb::tech::read_liberty_header [variant $good_lib other.lib {library ("test_header")} {cell_library ("x")}]
} -returnCodes error -match glob -result "*other.lib:2: expected the library group*"

# WIRES AND VIAS
test tech-5.1 {an unknown layer fails naming the tech LEF} -body {
    ::irteb::tech::wire $tt met9 10
} -returnCodes error -match glob -result "*sky130_fd_sc_hd__nom.tlef: no routing layer met9"

test tech-5.2 {a layer that is not routing fails} -body {
    ::irteb::tech::wire $tt nwell 10
} -returnCodes error -match glob -result "*: no routing layer nwell"

test tech-5.3 {a width at the minimum equals the default} -body {
    expr {[::irteb::tech::wire $tt met1 10 0.14] eq [::irteb::tech::wire $tt met1 10]}
} -result 1

test tech-5.4 {a width just under the minimum fails} -body {
    ::irteb::tech::wire $tt met1 10 0.139
} -returnCodes error -match glob -result "*wire width \"0.139\" on met1 is under*"

test tech-5.5 {a zero length fails} -body {
    ::irteb::tech::wire $tt met1 0
} -returnCodes error -match glob -result "*wire length on met1 must be a positive number*"

test tech-5.6 {a garbled length fails} -body {
    ::irteb::tech::wire $tt met1 ten
} -returnCodes error -match glob -result "*wire length on met1 must be a positive number*"

test tech-5.7 {an unknown cut fails} -body {
    ::irteb::tech::via $tt via5
} -returnCodes error -match glob -result "*sky130_fd_sc_hd__nom.tlef: no cut via5"

test tech-5.8 {a via count of 0 fails} -body {
    ::irteb::tech::via $tt via 0
} -returnCodes error -match glob -result "*via count on via must be a positive integer*"

test tech-5.9 {a fractional via count fails} -body {
    ::irteb::tech::via $tt via 1.5
} -returnCodes error -match glob -result "*via count on via must be a positive integer*"

file delete -force $scratch
cleanupTests
