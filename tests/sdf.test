source [file join [file dirname [info script]] setup.tcl]

set scratch [file join [temporaryDirectory] sdf]
file delete -force $scratch
file mkdir $scratch

proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set tech [::irteb::tech::load tt]
set thresholds [dict get $tech thresholds]
set input [::irteb::drive::slew_to_tsat $thresholds rise 50e-12]

proc trees_of {args} {
    ::irteb::study::check_files [lmap name $args {case_path {*}$name}] $::tech
}

# Typ figures of one net with one load pin (instance ff1, dfrtp_2 CLK) at the 50 ps CLK slew,
# or at the ramp INPUT: per edge the driver delay and the pin's single-pole, lower and upper
# delay bounds.
proc typ_net {net rise fall {input {}}} {
    if {$input eq ""} {
        set input $::input
    }
    set edges {}
    foreach edge {rise fall} figures [list $rise $fall] {
        lassign $figures delay single least greatest
        set bounds [dict create elmore $single single $single min $least max $greatest min_original $least max_original $greatest]
        dict set edges $edge [dict create delay $delay pins [dict create 1 [dict create instance ff1 \
            cell sky130_fd_sc_hd__dfrtp_2 pin CLK wire $single stage [expr {$delay + $single}] bounds $bounds]]]
    }
    dict create $net [dict create $input $edges]
}

# Real-stage figures of the same net: per edge the wire and the stage delay
proc real_net {net rise fall {input {}}} {
    if {$input eq ""} {
        set input $::input
    }
    set inputs {}
    foreach edge {rise fall} figures [list $rise $fall] {
        lassign $figures wire stage
        dict set inputs $input $edge pins 1 [dict create instance ff1 wire $wire stage $stage]
    }
    dict create $net [dict create inputs $inputs]
}

# HAND-WORKED NET
# one_segment with a driver delay of 200 ps rising and 190 ps falling, and as wire delays
# (lower bound, single-pole, upper bound) 0.010, 0.030 and 0.050 ps rising, 0.008, 0.025 and
# 0.040 ps falling. Its SDF lines follow from those numbers, and OpenSTA's timed arrival at
# the load pin is the IOPATH plus the INTERCONNECT: min 200.010, typ 200.030 and max 200.050
# ps rising, 190.008, 190.025 and 190.040 ps falling.

set hand_typ [typ_net one_segment {200e-12 0.030e-12 0.010e-12 0.050e-12} {190e-12 0.025e-12 0.008e-12 0.040e-12}]

test sdf-hand-1 {the one-segment net's SDF lines as worked by hand} -body {
    set trees [trees_of {hand one_segment.net}]
    set arcs [::irteb::sdf::arcs $trees $hand_typ $input {one_segment} bounds]
    ::irteb::sdf::lines $arcs {one_segment_drv sky130_fd_sc_hd__dlclkp_2}
} -result [list {(DELAYFILE} {  (SDFVERSION "3.0")} {  (DESIGN "nets")} {  (VENDOR "IRTEB")} {  (PROGRAM "lib/sdf.tcl")} \
    {  (VERSION "1")} {  (DIVIDER /)} {  (TIMESCALE 1ps)} \
    {  (CELL} {    (CELLTYPE "nets")} {    (INSTANCE)} {    (DELAY} {     (ABSOLUTE} \
    {      (INTERCONNECT one_segment_drv/GCLK one_segment_ff1/CLK (0.010000:0.030000:0.050000) (0.008000:0.025000:0.040000))} \
    {     )} {    )} {  )} \
    {  (CELL} {    (CELLTYPE "sky130_fd_sc_hd__dlclkp_2")} {    (INSTANCE one_segment_drv)} {    (DELAY} {     (ABSOLUTE} \
    {      (IOPATH CLK GCLK (200.000000:200.000000:200.000000) (190.000000:190.000000:190.000000))} \
    {     )} {    )} {  )} {)}]

test sdf-hand-2 {the typ file puts the single-pole estimate in all three fields} -body {
    set trees [trees_of {hand one_segment.net}]
    set edges [dict get [::irteb::sdf::arcs $trees $hand_typ $input {one_segment} typ] {INTERCONNECT one_segment_drv/GCLK one_segment_ff1/CLK}]
    dict map {edge values} $edges {lmap value $values {format %.3f [expr {$value * 1e12}]}}
} -result {rise {0.030 0.030 0.030} fall {0.025 0.025 0.025}}

test sdf-hand-4 {a clock gate whose net has no load pin still gets its IOPATH} -body {
    set trees [trees_of {hand drive_one.net}]
    set typ [dict create drive_one [dict create $input {rise {delay 150e-12 pins {}} fall {delay 140e-12 pins {}}}]]
    ::irteb::sdf::arcs $trees $typ $input {drive_one} bounds
} -result {{IOPATH drive_one_drv CLK GCLK} {rise {150e-12 150e-12 150e-12} fall {140e-12 140e-12 140e-12}}}

# A whole OpenSTA session on the one-segment net with its SDF, as a study runs it, at CORNER
# and with the SDF of KIND. The real stage delays are 200.02 ps rising and 190.03 ps falling,
# and every excess is negative.
proc hand_records {} {
    ::irteb::real::compare $::hand_typ [real_net one_segment {0.02e-12 200.02e-12} {0.03e-12 190.03e-12}]
}

proc hand_session {folder {cut {}} {corner tt} {kind delivered}} {
    if {$cut eq ""} {
        return [::irteb::study::outputs [file join $::scratch $folder] [::irteb::tech::load $corner] \
            [list [case_path hand one_segment.net]] {50e-12} [hand_records] $::hand_typ $kind]
    }
    # write the files, cut what matches CUT out of the bounds' SDF, then run the session on it
    set trees [trees_of {hand one_segment.net}]
    set build [file join $::scratch $folder]
    set written [::irteb::sta::outputs $build $trees]
    set paths [list [file join $build b.sdf] [file join $build t.sdf] [file join $build back.sdf]]
    set arcs [dict create]
    foreach kind {bounds typ} path [lrange $paths 0 1] {
        dict set arcs 50e-12 $kind [::irteb::sdf::write $path $trees $::hand_typ $::input {one_segment} $kind]
    }
    set text [::irteb::spice::read_file [lindex $paths 0]]
    write_text [file join $folder b.sdf] [regsub $cut $text {}]
    set sdf [::irteb::sta::sdf_inputs [dict create 50e-12 $paths] $trees {one_segment}]
    set session [::irteb::sta::run [file join $build sta] [dict get $::tech corner liberty] [dict get $written verilog] \
        [dict get $written spef] $trees {50e-12} $sdf]
    list $session $trees $arcs
}

test sdf-hand-3 {OpenSTA's timed arrivals of the one-segment net are the hand sums, and every arc of ours is annotated} -body {
    set result [hand_session hand]
    set figures [dict get $result sdf figures]
    set paths [lmap record [dict get $figures paths] {
        list [dict get $record edge] [format %.3f [expr {[dict get $record min_path] * 1e12}]] \
            [format %.3f [expr {[dict get $record typ_path] * 1e12}]] [format %.3f [expr {[dict get $record max_path] * 1e12}]]
    }]
    set report [::irteb::sdf::report_lines [dict get $result sdf] $::thresholds]
    list $paths [llength [dict get $figures unannotated]] [expr {[dict get $figures sdf_error_ps] < 0.001}] \
        [dict get $figures sdf_file_error_ps] [dict get $result sdf nets] [dict get $result figures sta_warnings] \
        [lsearch -all -inline $report {| one_segment |*}]
} -result {{{rise 200.010 200.030 200.050} {fall 190.008 190.025 190.040}} 0 1 0.0 one_segment 0 {{| one_segment | 50.000 | rise | ff1/CLK | 200.010 | 200.030 | 200.050 | 200.020 | 0.01 | -0.010 |} {| one_segment | 50.000 | fall | ff1/CLK | 190.008 | 190.025 | 190.040 | 190.030 | -0.00 | -0.010 |}}}

test sdf-unannotated-1 {with its INTERCONNECT deleted the one-net top has one arc of ours not annotated} -body {
    lassign [hand_session cut {\n\s*\(INTERCONNECT [^\n]*}] session trees arcs
    ::irteb::sdf::unannotated $session $arcs
} -result {{50.000000 one_segment_drv/GCLK one_segment_ff1/CLK}}

test sdf-unannotated-2 {a net that the SDF does not hold is not counted} -body {
    lassign [hand_session cut2 {\n\s*\(INTERCONNECT [^\n]*}] session
    ::irteb::sdf::unannotated $session {50e-12 {bounds {} typ {}}}
} -result {}

test sdf-unannotated-3 {an IOPATH written but deleted from the file counts as not annotated} -body {
    lassign [hand_session cut3 {\n\s*\(IOPATH [^\n]*}] session trees arcs
    ::irteb::sdf::unannotated $session $arcs
} -result {{50.000000 one_segment_drv/CLK one_segment_drv/GCLK}}

# A session of one clock gate d driving ff1/CLK whose annotation report lists ARCS as not
# annotated, and the arcs of an SDF with and without the IOPATH
proc annotated_session {args} {
    dict create annotations [dict create 50.000000 [dict create table [list 3 [expr {3 - [llength $args]}] [llength $args]] arcs $args]]
}
set interconnect {{INTERCONNECT d/GCLK ff1/CLK} {rise {1e-14 3e-14 5e-14} fall {1e-14 3e-14 5e-14}}}
set with_iopath [dict merge $interconnect {{IOPATH d CLK GCLK} {rise {2e-10 2e-10 2e-10} fall {2e-10 2e-10 2e-10}}}]

test sdf-unannotated-4 {the CLK to GCLK arc counts when the SDF writes the IOPATH, and not when it writes none} -body {
    set session [annotated_session {delay d/CLK d/GCLK} {delay ff1/CLK ff1/Q}]
    list [::irteb::sdf::unannotated $session [dict create 50e-12 [dict create bounds $with_iopath]]] \
        [::irteb::sdf::unannotated $session [dict create 50e-12 [dict create bounds $interconnect]]]
} -result {{{50.000000 d/CLK d/GCLK}} {}}

test sdf-unannotated-5 {every INTERCONNECT written counts also without the IOPATH} -body {
    set session [annotated_session {delay d/CLK d/GCLK} {{internal net} d/GCLK ff1/CLK}]
    list [::irteb::sdf::unannotated $session [dict create 50e-12 [dict create bounds $interconnect]]] \
        [::irteb::sdf::unannotated $session [dict create 50e-12 [dict create bounds $with_iopath]]]
} -result {{{50.000000 d/GCLK ff1/CLK}} {{50.000000 d/CLK d/GCLK} {50.000000 d/GCLK ff1/CLK}}}

test sdf-unannotated-6 {a clock gate without IOPATH whose CLK to GCLK arc OpenSTA holds annotated fails} -body {
    ::irteb::sdf::unannotated [annotated_session {delay ff1/CLK ff1/Q}] [dict create 50e-12 [dict create bounds $interconnect]]
} -returnCodes error -result {sdf: the SDF at slew 50.000000 ps writes no IOPATH to d/GCLK, yet OpenSTA reports every arc into it annotated}

test sdf-unannotated-7 {a slew without its annotation report, arcs without the bounds' SDF and an unknown arc fail} -body {
    set session [annotated_session]
    list [catch {::irteb::sdf::unannotated $session [dict create 250e-12 [dict create bounds $interconnect]]} first] $first \
        [catch {::irteb::sdf::unannotated $session [dict create 50e-12 [dict create typ $interconnect]]} second] $second \
        [catch {::irteb::sdf::unannotated $session {50e-12 {bounds {{PATHPULSE d/CLK} {}}}}} third] $third
} -result {1 {sdf: no annotation report at slew 250.000000 ps} 1 {sdf: no arcs of the bounds' SDF at slew 50.000000 ps} 1 {sdf: unknown arc PATHPULSE d/CLK at slew 50.000000 ps}}

# OpenSTA keeps an IOPATH across read_sdf: with the IOPATH at the 50 ps slew and without it
# at the 250 ps slew in one session, the second annotation still holds it, and that fails.
test sdf-unannotated-8 {an SDF without IOPATH read after one with it in the same session fails} -body {
    set trees [trees_of {hand one_segment.net}]
    set build [file join $::scratch reread]
    set written [::irteb::sta::outputs $build $trees]
    set slow [::irteb::drive::slew_to_tsat $thresholds rise 250e-12]
    set typ [dict merge $hand_typ [typ_net one_segment {210e-12 0.030e-12 0.010e-12 0.050e-12} {200e-12 0.025e-12 0.008e-12 0.040e-12} $slow]]
    set typ [dict create one_segment [dict merge [dict get $hand_typ one_segment] [dict get $typ one_segment]]]
    set files [dict create]
    set arcs [dict create]
    foreach slew {50e-12 250e-12} iopath {1 0} {
        set ramp [::irteb::drive::slew_to_tsat $thresholds rise $slew]
        set paths [lmap name {b t back} {file join $build ${name}_[expr {$iopath ? "with" : "without"}].sdf}]
        foreach kind {bounds typ} path [lrange $paths 0 1] {
            dict set arcs $slew $kind [::irteb::sdf::write $path $trees $typ $ramp {one_segment} $kind $iopath]
        }
        dict set files $slew $paths
    }
    set session [::irteb::sta::run [file join $build sta] [dict get $tech corner liberty] [dict get $written verilog] \
        [dict get $written spef] $trees {50e-12 250e-12} [::irteb::sta::sdf_inputs $files $trees {one_segment}]]
    ::irteb::sdf::unannotated $session $arcs
} -returnCodes error -result {sdf: the SDF at slew 250.000000 ps writes no IOPATH to one_segment_drv/GCLK, yet OpenSTA reports every arc into it annotated}

# LEAVE-OUT
# Net a has a 30 ps typ wire delay. Its real wire delay of 27.9 ps puts it 2.1 ps off, 0.1 ps
# past the limit of max(5% of 27.9, 2) = 2 ps. Net b meets the limit at every wire delay,
# but its typ stage delay of 203 ps is 10.4% over the real 183.877 ps: 19.123 ps off, 9.929 ps
# past the limit of 5% of 183.877 ps.

proc two_nets {} {
    set typ [dict merge [typ_net a {200e-12 30e-12 20e-12 40e-12} {190e-12 30e-12 20e-12 40e-12}] \
        [typ_net b {200e-12 3e-12 2e-12 4e-12} {190e-12 3e-12 2e-12 4e-12}]]
    set real [dict merge [real_net a {27.9e-12 230e-12} {30e-12 220e-12}] \
        [real_net b [list 3e-12 [expr {203e-12 / 1.104}]] {3e-12 193e-12}]]
    ::irteb::real::compare $typ $real
}

test sdf-leave-1 {a wire delay 0.1 ps past the limit and a stage delay 10.4% off each leave their net out, in both orders} -body {
    set records [two_nets]
    lmap order [list $records [lreverse $records]] {
        dict map {net excess} [::irteb::sdf::left_out $order] {format %.3f [expr {$excess * 1e12}]}
    }
} -result {{a 0.100 b 9.929} {b 9.929 a 0.100}}

test sdf-leave-2 {the SDF written without the left-out nets holds neither their INTERCONNECT nor their IOPATH, and the report names them} -body {
    set left [::irteb::sdf::left_out [two_nets]]
    set trees [trees_of {hand one_segment.net}]
    set arcs [::irteb::sdf::arcs $trees $hand_typ $input {} bounds]
    set lines [::irteb::sdf::report_lines [dict merge [::irteb::study::sdf_kind tt delivered] \
        [dict create files {} left_out $left nets {} figures {}]] $thresholds]
    list [dict size $arcs] [lsearch -all -inline $lines {| [ab] |*}] [lindex $lines end]
} -result {0 {{| a | 0.100 |} {| b | 9.929 |}} {No net is in the SDF, so there is no read-back, annotation or timed path to judge.}}

test sdf-leave-3 {a net within the limit everywhere stays in} -body {
    set typ [typ_net c {200e-12 30e-12 20e-12 40e-12} {190e-12 30e-12 20e-12 40e-12}]
    ::irteb::sdf::left_out [::irteb::real::compare $typ [real_net c {28.1e-12 230e-12} {30e-12 220e-12}]]
} -result {}

test sdf-leave-4 {with every net left out no SDF is written or read, and no SDF figure is given} -body {
    set records [::irteb::real::compare $hand_typ [real_net one_segment {0.02e-12 200.02e-12} {0.03e-12 170e-12}]]
    set result [::irteb::study::outputs [file join $::scratch none] $::tech [list [case_path hand one_segment.net]] \
        {50e-12} $records $hand_typ]
    list [dict keys [dict get $result sdf left_out]] [dict get $result sdf files] [dict get $result sdf figures] \
        [glob -nocomplain -directory [file join $::scratch none] *.sdf] [dict get $result figures sta_warnings]
} -result {one_segment {} {} {} 0}

# DELIVERED SDF
# ss and ff are marked unlike the kit in the locked limits, tt is not.

test sdf-kind-1 {the delivered SDF holds the IOPATH at tt only, the accuracy bench's own at every corner} -body {
    lmap kind {delivered measured} {
        lmap corner {tt ss ff} {dict get [::irteb::study::sdf_kind $corner $kind] iopath}
    }
} -result {{1 0 0} {1 1 1}}

test sdf-kind-2 {a missing limits file, a garbled one and an unknown kind of SDF each fail} -body {
    set garbled [write_text garbled.toml "\[\[corner\]\]\nname = \"ss\"\nunlike_kit = faster\n"]
    list [catch {::irteb::study::sdf_kind ss delivered [file join $::scratch none.toml]} first] $first \
        [catch {::irteb::study::sdf_kind ss delivered $garbled} second] $second \
        [catch {::irteb::study::sdf_kind tt shipped} third] $third
} -match glob -result {1 {*none.toml: no such limits file} 1 {*garbled.toml:3: not a key of a corner: unlike_kit = faster} 1 {"shipped" is not a kind of SDF, expected delivered or measured}}

# The arc types of each file that sdf_files writes for the one-segment net at CORNER
proc written_types {folder corner kind} {
    set sdf [dict merge [::irteb::study::sdf_kind $corner $kind] {nets one_segment}]
    set sdf [::irteb::study::sdf_files [file join $::scratch $folder] [trees_of {hand one_segment.net}] $::hand_typ \
        {50e-12} $::thresholds $sdf]
    lmap path [lrange [dict get $sdf files 50e-12] 0 1] {
        lsort [lmap key [dict keys [::irteb::sdf::read $path]] {lindex $key 0}]
    }
}

test sdf-delivered-1 {the delivered SDF written at ss and ff holds no IOPATH, at tt it does, and the bench's own does at ss} -body {
    list [written_types tt_files tt delivered] [written_types ss_files ss delivered] [written_types ff_files ff delivered] \
        [written_types ss_own ss measured]
} -result {{{INTERCONNECT IOPATH} {INTERCONNECT IOPATH}} {INTERCONNECT INTERCONNECT} {INTERCONNECT INTERCONNECT} {{INTERCONNECT IOPATH} {INTERCONNECT IOPATH}}}

test sdf-delivered-2 {a net without load pins gives no delivered SDF at ss, and the report says why} -body {
    set trees [trees_of {hand drive_one.net}]
    set typ [dict create drive_one [dict create $input {rise {delay 150e-12 pins {}} fall {delay 140e-12 pins {}}}]]
    set sdf [dict merge [::irteb::study::sdf_kind ss delivered] {nets drive_one left_out {}}]
    set sdf [::irteb::study::sdf_files [file join $::scratch no_loads] $trees $typ {50e-12} $thresholds $sdf]
    dict set sdf figures {}
    list [dict get $sdf files] [glob -nocomplain -directory [file join $::scratch no_loads] *.sdf] \
        [lindex [::irteb::sdf::report_lines $sdf $thresholds] end]
} -result {{} {} {The written nets have no load pin and this SDF holds no IOPATH, so no SDF file is written and there is no read-back, annotation or timed path to judge.}}

# The one-segment net at ss with the bench's own SDF and the delivered one beside it, each in
# its own session. The delivered arrival is OpenSTA's kit delay at the driver pin, which its
# SPEF-only timing of the same session gives, plus our INTERCONNECT.
test sdf-delivered-3 {at ss the delivered SDF is timed from the kit's gate delay plus our wire delay, in a session of its own} -body {
    set ss [::irteb::tech::load ss]
    set files [list [case_path hand one_segment.net]]
    set own [hand_session ss_own {} ss measured]
    set delivered [::irteb::study::delivered [file join $::scratch ss_own] $ss $files {50e-12} [hand_records] $hand_typ $own]
    set session [dict get $delivered session]
    set kit [lmap edge {rise fall} {
        expr {[dict get $session arrivals 50.000000 one_segment one_segment_drv/GCLK $edge]
            - [lindex [dict get $session timed 50.000000 typ one_segment one_segment_CLK $edge] 1]}
    }]
    set paths [lmap sdf [list [dict get $own sdf] $delivered] {
        lmap record [dict get $sdf figures paths] {format %.3f [expr {[dict get $record typ_path] * 1e12}]}
    }]
    set offsets [lmap record [dict get $delivered figures paths] start $kit {
        format %.3f [expr {([dict get $record typ_path] - $start) * 1e12}]
    }]
    set spreads [lmap record [dict get $delivered figures paths] {
        format %.3f [expr {([dict get $record max_path] - [dict get $record min_path]) * 1e12}]
    }]
    set types [lmap path [lrange [dict get $delivered files 50e-12] 0 1] {
        lsort -unique [lmap key [dict keys [::irteb::sdf::read $path]] {lindex $key 0}]
    }]
    list [lindex $paths 0] [expr {[lindex $paths 1] ne [lindex $paths 0]}] $offsets $spreads $types \
        [llength [dict get $delivered figures unannotated]] [dict get $delivered sta_warnings] \
        [file tail [file dirname [lindex [dict get $delivered files 50e-12] 0]]]
} -result {{200.030 190.025} 1 {0.030 0.025} {0.040 0.032} {INTERCONNECT INTERCONNECT} 0 0 delivered}

# The same at both default CLK slews. The kit's gate delay of each slew is the arrival at the
# driver pin that the SPEF-only timing of the same session gives at that slew.
test sdf-delivered-7 {each slew's delivered arrivals take the kit's gate delay at that slew} -body {
    set slow [::irteb::drive::slew_to_tsat $thresholds rise 250e-12]
    set typ [dict create one_segment [dict merge [dict get $hand_typ one_segment] [dict get [typ_net one_segment \
        {210e-12 0.030e-12 0.010e-12 0.050e-12} {200e-12 0.025e-12 0.008e-12 0.040e-12} $slow] one_segment]]]
    set real [dict create one_segment [dict create inputs [dict merge \
        [dict get [real_net one_segment {0.02e-12 200.02e-12} {0.03e-12 190.03e-12}] one_segment inputs] \
        [dict get [real_net one_segment {0.02e-12 210.02e-12} {0.03e-12 200.03e-12} $slow] one_segment inputs]]]]
    set records [::irteb::real::compare $typ $real]
    set result [::irteb::study::outputs [file join $::scratch ss_slews] [::irteb::tech::load ss] \
        [list [case_path hand one_segment.net]] {50e-12 250e-12} $records $typ]
    set session [dict get $result session]
    set kit {}
    set offsets {}
    foreach record [dict get $result sdf figures paths] {
        set label [::irteb::sta::label [::irteb::drive::tsat_to_slew $thresholds rise [dict get $record input]]]
        set edge [dict get $record edge]
        set start [expr {[dict get $session arrivals $label one_segment one_segment_drv/GCLK $edge]
            - [lindex [dict get $session timed $label typ one_segment one_segment_CLK $edge] 1]}]
        dict set kit $label $edge $start
        lappend offsets [format %.3f [expr {([dict get $record typ_path] - $start) * 1e12}]]
    }
    list $offsets [expr {[dict get $kit 250.000000 rise] - [dict get $kit 50.000000 rise] > 10e-12}]
} -result {{0.030 0.025 0.030 0.025} 1}

test sdf-delivered-4 {the report of the delivered SDF at ss says that it holds no IOPATH and why, and the bench's own that it holds one} -body {
    set own [hand_session ss_report {} ss measured]
    set delivered [::irteb::study::delivered [file join $::scratch ss_report] [::irteb::tech::load ss] \
        [list [case_path hand one_segment.net]] {50e-12} [hand_records] $hand_typ $own]
    set texts {}
    foreach sdf [list [dict get $own sdf] $delivered] {
        set lines [::irteb::sdf::report_lines $sdf $thresholds]
        lappend texts [lindex $lines 0] [string match "*This is the delivered SDF, and it holds no IOPATH. The locked limits mark corner ss unlike the kit: *libs.tech/combined*" [lindex $lines 2]] \
            [string match "*This is the accuracy bench's own SDF.*the delivered SDF of this corner leaves the IOPATH out*" [lindex $lines 2]] \
            [llength [lsearch -all $lines "*kit's gate delay of this corner plus our INTERCONNECT*"]]
    }
    set texts
} -result {{## SDF with the measured IOPATH} 0 1 0 {## SDF} 1 0 1}

test sdf-delivered-5 {the tt study's SDF is the delivered one with its IOPATH, and its report says so} -body {
    set result [hand_session tt_report]
    set lines [::irteb::sdf::report_lines [dict get $result sdf] $thresholds]
    list [dict get $result sdf kind] [dict get $result sdf iopath] [lindex $lines 0] \
        [string match "*This is the delivered SDF. The locked limits do not mark corner tt unlike the kit, so each clock gate has an IOPATH CLK GCLK with the drive stage's driver delay*" [lindex $lines 2]]
} -result {delivered 1 {## SDF} 1}

test sdf-delivered-6 {a delivered SDF without an SDF beside it fails} -body {
    ::irteb::study::delivered [file join $::scratch lone] $tech [list [case_path hand one_segment.net]] {50e-12} {} {} {spef x verilog y}
} -returnCodes error -match glob -result {*lone: no SDF was written beside which to deliver one}

# BOTH SDFS
# The bench's own SDF and the delivered one, each with its read-back and file difference,
# its arcs not annotated and its session's warnings

proc sdf_set {kind readback file unannotated warnings} {
    dict create kind $kind sta_warnings $warnings figures [dict create sdf_error_ps $readback readback_at "IOPATH d CLK GCLK rise" \
        sdf_file_error_ps $file unannotated $unannotated]
}

test sdf-joint-1 {the largest read-back and file differences over both SDFs, every arc and the sum of warnings, in both orders} -body {
    set own [sdf_set measured 0.0002 0.003 {{50.000000 d/CLK d/GCLK}} 1]
    set delivered [sdf_set delivered 0.0005 0.001 {} 2]
    lmap order [list [list $own $delivered] [list $delivered $own]] {
        set joint [::irteb::sdf::joint $order]
        set figures [dict get $joint figures]
        list [dict get $figures sdf_error_ps] [dict get $figures readback_at] [dict get $figures sdf_file_error_ps] \
            [dict get $figures unannotated] [dict get $joint sta_warnings]
    }
} -result [lrepeat 2 {0.0005 {delivered SDF: IOPATH d CLK GCLK rise} 0.003 {{measured 50.000000 d/CLK d/GCLK}} 3}]

test sdf-joint-2 {arcs not annotated in both SDFs all count, in both orders} -body {
    set own [sdf_set measured 0.0001 0.0 {{50.000000 d/CLK d/GCLK}} 0]
    set delivered [sdf_set delivered 0.0001 0.0 {{50.000000 d/GCLK ff1/CLK} {250.000000 d/GCLK ff1/CLK}} 0]
    lmap order [list [list $own $delivered] [list $delivered $own]] {
        llength [dict get [::irteb::sdf::joint $order] figures unannotated]
    }
} -result {3 3}

test sdf-joint-3 {an SDF without figures adds its warnings only, and with none judged no figure is given} -body {
    set own [sdf_set measured 0.0001 0.0 {} 1]
    set empty [dict create kind delivered sta_warnings 4 figures {}]
    list [dict get [::irteb::sdf::joint [list $empty $own]] figures sdf_error_ps] [dict get [::irteb::sdf::joint [list $own $empty]] sta_warnings] \
        [::irteb::sdf::joint [list $empty $empty]]
} -result {0.0001 5 {sta_warnings 8 figures {}}}

test sdf-joint-4 {no SDF, one without its figures and a garbled warning count each fail} -body {
    list [catch {::irteb::sdf::joint {}} first] $first \
        [catch {::irteb::sdf::joint [list {kind measured sta_warnings 0}]} second] $second \
        [catch {::irteb::sdf::joint [list [sdf_set delivered 0.0 0.0 {} 2x]]} third] $third
} -result {1 {sdf: no SDF to take figures of} 1 {sdf: an SDF without its figures} 1 {sdf: delivered SDF: "2x" is not a count of warnings}}

# READ-BACK

# OpenSTA's SDF of the one IOPATH, in ns, with the rise max moved by MOVE ps
proc back_file {name move} {
    write_text $name "(DELAYFILE\n (SDFVERSION \"3.0\")\n (TIMESCALE 1ns)\n (CELL\n  (CELLTYPE \"sky130_fd_sc_hd__dlclkp_2\")\n  (INSTANCE d)\n  (DELAY\n   (ABSOLUTE\n    (IOPATH CLK GCLK (0.2000000::[format %.7f [expr {0.2 + $move * 1e-3}]]) (0.1900000::0.1900000))\n   )\n  )\n )\n)\n"
}

test sdf-readback-1 {a read-back 0.0011 ps off is past the 0.001 ps bar, one 0.0009 ps off is not} -body {
    set written {{IOPATH d CLK GCLK} {rise {200e-12 200e-12 200e-12} fall {190e-12 190e-12 190e-12}}}
    set past [lindex [::irteb::sdf::readback_error $written [back_file past.sdf 0.0011]] 0]
    set within [lindex [::irteb::sdf::readback_error $written [back_file within.sdf 0.0009]] 0]
    list [expr {$past > 0.001}] [format %.4f $past] [expr {$within <= 0.001}] [format %.4f $within]
} -result {1 0.0011 1 0.0009}

test sdf-readback-2 {an arc that OpenSTA did not write back, or wrote without its max, fails} -body {
    set written {{IOPATH e CLK GCLK} {rise {200e-12 200e-12 200e-12} fall {190e-12 190e-12 190e-12}}}
    set first [list [catch {::irteb::sdf::readback_error $written [back_file other.sdf 0]} message] $message]
    set empty [write_text empty.sdf "(DELAYFILE (TIMESCALE 1ns) (CELL (CELLTYPE \"x\") (INSTANCE e) (DELAY (ABSOLUTE (IOPATH CLK GCLK (0.2::) (0.19::0.19))))))"]
    lappend first [catch {::irteb::sdf::readback_error $written $empty} message] $message
} -match glob -result {1 {*other.sdf: OpenSTA wrote no IOPATH e CLK GCLK} 1 {*empty.sdf: IOPATH e CLK GCLK rise: no max value}}

test sdf-file-1 {our own reading finds a typ field 0.002 ps off in a written file} -body {
    set trees [trees_of {hand one_segment.net}]
    set path [file join $::scratch typ.sdf]
    set arcs [::irteb::sdf::write $path $trees $hand_typ $input {one_segment} bounds]
    set clean [::irteb::sdf::file_error $path $arcs]
    set text [string map {0.030000 0.032000} [::irteb::spice::read_file $path]]
    write_text typ_moved.sdf $text
    list $clean [format %.4f [::irteb::sdf::file_error [file join $::scratch typ_moved.sdf] $arcs]]
} -result {0.0 0.0020}

test sdf-read-1 {a garbled number, an unclosed parenthesis and an unknown entry each fail} -body {
    set cases [list \
        "(DELAYFILE (TIMESCALE 1ps) (CELL (CELLTYPE \"x\") (INSTANCE d) (DELAY (ABSOLUTE (IOPATH CLK GCLK (2o0::200) (1::1))))))" \
        "(DELAYFILE (TIMESCALE 1ps) (CELL (CELLTYPE \"x\") (INSTANCE d)" \
        "(DELAYFILE (TIMESCALE 1ps) (NOISE 1))" \
        "(DELAYFILE (TIMESCALE 1ps) (CELL (CELLTYPE \"x\") (INSTANCE d) (DELAY (INCREMENT (IOPATH CLK GCLK (1::1) (1::1))))))"]
    set index 0
    lmap text $cases {
        set path [write_text bad[incr index].sdf $text]
        list [catch {::irteb::sdf::read $path} message] [regexp {bad[0-9]\.sdf(:[0-9]+)?: } $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

# TIMED PATHS

proc path_record {net typ least greatest real} {
    dict create net $net input 1e-10 edge rise load 1 instance ff1 pin CLK \
        typ_path $typ min_path $least max_path $greatest real_stage $real
}

test sdf-path-1 {the largest path error and the largest outside time are found in both orders} -body {
    set records [list [path_record a 105e-12 100e-12 110e-12 100e-12] [path_record b 88e-12 85e-12 95e-12 100e-12] \
        [path_record c 203e-12 199e-12 204e-12 200e-12]]
    lmap order [list $records [lreverse $records]] {
        set figures [::irteb::sdf::path_figures $order]
        list [format %.3f [dict get $figures path_error_pct]] [dict get $figures error_at net] \
            [format %.3f [dict get $figures path_outside_ps]] [dict get $figures outside_at net]
    }
} -result {{12.000 b 5.000 b} {12.000 b 5.000 b}}

test sdf-path-2 {a real delay inside every interval gives a negative outside time, and no path fails} -body {
    set figures [::irteb::sdf::path_figures [list [path_record a 101e-12 98e-12 104e-12 100e-12]]]
    list [format %.3f [dict get $figures path_outside_ps]] [catch {::irteb::sdf::path_figures {}} message] $message
} -result {-2.000 1 {sdf: no timed path to judge}}

test sdf-path-3 {a timed arrival line missing from OpenSTA's log fails} -body {
    set result [hand_session missing]
    set log [file join $::scratch missing sta session.log]
    set lines [split [::irteb::spice::read_file $log] \n]
    set index [lsearch $lines {IRTEB timed 50.000000 typ one_segment one_segment_ff1/CLK}]
    set cut [write_text missing.log [join [lreplace $lines [expr {$index + 1}] [expr {$index + 1}]] \n]]
    set session [dict get $result session]
    list [catch {::irteb::sta::parse $cut [dict get $session nets] [dict get $session slews] [dict get $session sdf]} message] $message
} -match glob -result {1 {*missing.log: no rise timed arrival of one_segment_ff1/CLK with the typ SDF at slew 50.000000 ps}}

file delete -force $scratch
cleanupTests
