source [file join [file dirname [info script]] setup.tcl]

set scratch [file join [temporaryDirectory] outputs]
file delete -force $scratch
file mkdir $scratch

proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set tech [::irteb::tech::load tt]

proc trees_of {args} {
    ::irteb::study::check_files [lmap name $args {case_path {*}$name}] $::tech
}

# HAND-WORKED NET
# one_segment: 12 um of met1 at tt (the nom tech LEF: RPERSQ 0.125, width 0.14 um,
# CPERSQDIST 25.7784e-6 pF/um2, EDGECAPACITANCE 40.567e-6 pF/um).
#   R = 0.125 * 12 / 0.14 = 10.714286 ohm
#   C = (25.7784e-6 * 0.14 + 2 * 40.567e-6) pF/um * 12 um = 1.016916 fF
# Cut into ceil(12 / 5) = 3 pi sections of 3.571429 ohm and 0.338972 fF, so 4 nodes: the
# driver pin and the load pin with half a section each (0.169486 fF), two inner nodes with
# a whole one (0.338972 fF).

test outputs-spef-hand-1 {the one-segment net's SPEF lines, total and node count as worked by hand} -body {
    set tree [lindex [trees_of {hand one_segment.net}] 0]
    set lines [::irteb::spef::net_lines $tree]
    set nodes [llength [lindex [::irteb::spef::nodes $tree] 0]]
    list $nodes [join $lines \n]
} -result [list 4 [join {
    {*D_NET one_segment 1.016916}
    {}
    {*CONN}
    {*I one_segment_drv:GCLK O}
    {*I one_segment_ff1:CLK I}
    {}
    {*CAP}
    {1 one_segment_drv:GCLK 0.169486}
    {2 one_segment:1 0.338972}
    {3 one_segment:2 0.338972}
    {4 one_segment_ff1:CLK 0.169486}
    {}
    {*RES}
    {1 one_segment_drv:GCLK one_segment:1 3.571429}
    {2 one_segment:1 one_segment:2 3.571429}
    {3 one_segment:2 one_segment_ff1:CLK 3.571429}
    {*END}
    {}
} \n]]

test outputs-spef-hand-2 {the header names fF, ohm and ps and the file reads back to the hand total and R_ii} -body {
    set trees [trees_of {hand one_segment.net}]
    set path [::irteb::spef::write [file join $::scratch hand.spef] $trees]
    set read [::irteb::spef::read $path]
    set net [dict get $read nets one_segment]
    list [dict get $read units] [format %.6f [expr {[dict get $net total] * 1e15}]] \
        [dict map {pin ohms} [::irteb::spef::pin_resistances $path $net] {format %.6f $ohms}]
} -result {{*T_UNIT 1e-12 *C_UNIT 1e-15 *R_UNIT 1.0 *L_UNIT 1.0} 1.016916 {one_segment_ff1:CLK 10.714287}}

# OpenSTA on the same net. report_net must give the hand total. Its wire delay with
# dmp_ceff_elmore on so short a wire is the Elmore delay with the kit Liberty's pin
# capacitance of dfrtp_2 CLK at tt (rise_capacitance 0.00187 pF, fall_capacitance
# 0.001721 pF), worked by hand:
#   rise: 3.571429 ohm * (2.717430 + 2.378458 + 2.039486) fF = 25.483 fs
#   fall: 3.571429 ohm * (2.568430 + 2.229458 + 1.890486) fF = 23.887 fs
# OpenSTA keeps times as 32-bit floats, about 1.2e-4 ps at a fall arrival near 1 ns, so
# the delays are held to 2%, well inside the 7% between the two edges.

test outputs-sta-hand-1 {OpenSTA's wire capacitance and wire delay of the one-segment net against the hand figures} -body {
    set trees [trees_of {hand one_segment.net}]
    set written [::irteb::sta::outputs [file join $::scratch hand] $trees]
    set session [::irteb::sta::run [file join $::scratch hand sta] [dict get $::tech corner liberty] \
        [dict get $written verilog] [dict get $written spef] $trees {50e-12}]
    set wires [::irteb::sta::wire_delays $session [dict get $::tech thresholds] {50e-12}]
    set input [lindex [dict keys [dict get $wires one_segment]] 0]
    set rise [dict get $wires one_segment $input rise 1]
    set fall [dict get $wires one_segment $input fall 1]
    list [lmap value [dict get $session reports one_segment wire] {format %.4f [expr {$value * 1e15}]}] \
        [expr {abs($rise / 25.483e-15 - 1) < 0.02}] [expr {abs($fall / 23.887e-15 - 1) < 0.02}] \
        [llength [::irteb::sta::warnings $session]]
} -result {{1.0169 1.0169} 1 1 0}

# TOP

test outputs-verilog-1 {the top ties the held inputs, leaves the outputs open and names instances per net} -body {
    set trees [trees_of {hand one_segment.net} {seen seen_11.net}]
    set lines [::irteb::verilog::lines $trees]
    list [lindex $lines 1] [lsearch -all -inline [lrange $lines 2 end] *one_segment_*] \
        [llength [lsearch -all -inline $lines {*sdlclkp_4 seen_11_drv (.CLK(seen_11_CLK), .GATE(1'b1), .SCE(1'b0), .GCLK(seen_11));}]]
} -result [list {module nets (one_segment_CLK, seen_11_CLK);} [list \
    {  input one_segment_CLK;} \
    {  sky130_fd_sc_hd__dlclkp_2 one_segment_drv (.CLK(one_segment_CLK), .GATE(1'b1), .GCLK(one_segment));} \
    {  sky130_fd_sc_hd__dfrtp_2 one_segment_ff1 (.CLK(one_segment), .D(1'b0), .RESET_B(1'b1));}] 1]

test outputs-verilog-2 {a held pair keeps its second level, the one through the measured edges} -body {
    list [::irteb::verilog::tie {1 0}] [::irteb::verilog::tie 1] [::irteb::verilog::tie 0] \
        [::irteb::verilog::connections CLK n {D 0 DE {1 0}}]
} -result {1'b0 1'b1 1'b0 {.CLK(n), .D(1'b0), .DE(1'b0)}}

# The study's own check of the files refuses the same names before any deck, so the
# trees here are read one file at a time.
test outputs-verilog-3 {two nets of one name, a name that is no identifier and a keyword each fail with the file and line} -body {
    set digit [write_text 9net.net "net 9net\ndriver drv sky130_fd_sc_hd__dlclkp_2 GCLK\nresistor drv a 10\nload a ff1 sky130_fd_sc_hd__dfrtp_2 CLK\n"]
    set keyword [write_text wire.net "net wire\ndriver drv sky130_fd_sc_hd__dlclkp_2 GCLK\nresistor drv a 10\nload a ff1 sky130_fd_sc_hd__dfrtp_2 CLK\n"]
    set twice [list [case_path hand one_segment.net] [case_path hand one_segment.net]]
    set result {}
    foreach files [list $twice [list $digit] [list $keyword]] {
        set trees [lmap file $files {::irteb::rctree::read $file $::tech {sky130_fd_sc_hd__dfrtp_2/CLK {rise 0.0 fall 0.0}}}]
        lappend result [list [catch {::irteb::verilog::lines $trees} message] [regexp {\.net:[0-9]+: } $message]] \
            [list [catch {::irteb::study::check_files $files $::tech} message] [regexp {\.net:[0-9]+: } $message]]
    }
    set result
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

# SPEF

test outputs-spef-join-1 {four pins on one node are joined to the first by 0 ohm and each reads its R_ii} -body {
    set tree [lindex [trees_of {faults trunk_with_spur.net}] 0]
    set path [::irteb::spef::write [file join $::scratch spur.spef] [list $tree]]
    set joins [lsearch -all -inline [::irteb::spef::net_lines $tree] {* 0.000000}]
    list [llength $joins] [expr {[lindex [::irteb::spef::res_error $path [list $tree]] 0] < 1e-4}] \
        [string match {* trunk_with_spur_ff_h1:CLK trunk_with_spur_ff_h2:CLK 0.000000} [lindex $joins 0]]
} -result {3 1 1}

# A SPEF of two nets whose resistors are moved by hand: net a by FIRST and net b by SECOND
# (relative), each on its one load pin's path.
proc moved_spef {name first second} {
    set trees [trees_of {hand line_end_load.net} {hand one_segment.net}]
    set path [::irteb::spef::write [file join $::scratch $name.spef] $trees]
    set lines [split [read_text $path] \n]
    foreach {net factor} [list line_end_load $first one_segment $second] {
        set index [lsearch -regexp $lines "^1 ${net}_drv:GCLK ${net}:1 "]
        lassign [lindex $lines $index] number from to ohms
        # the share of R_ii that moves the whole path by FACTOR
        set rii [lindex [dict get [lindex $trees [expr {$net eq "one_segment"}]] rroot] end]
        lset lines $index "$number $from $to [format %.9f [expr {$ohms + $rii * $factor}]]"
    }
    write_text $name.spef [join $lines \n]
    list [file join $::scratch $name.spef] $trees
}

test outputs-spef-res-1 {the largest resistance difference is found with the nets in both orders} -body {
    lassign [moved_spef unequal 0.0005 0.0011] path trees
    set forward [::irteb::spef::res_error $path $trees]
    set backward [::irteb::spef::res_error $path [lreverse $trees]]
    lmap result [list $forward $backward] {list [format %.4f [lindex $result 0]] [lindex $result 1]}
} -result {{0.1100 one_segment} {0.1100 one_segment}}

test outputs-spef-res-2 {a path 0.1001% long is past the row's 0.1%, and the other net's 0.05% is not taken} -body {
    lassign [moved_spef past 0.001001 0.0005] path trees
    lassign [::irteb::spef::res_error $path $trees] value net
    list [expr {$value > 0.1}] [format %.4f $value] $net
} -result {1 0.1001 line_end_load}

test outputs-spef-read-1 {a garbled number, an unknown line, a missing unit and a missing *END each fail with the file and line} -body {
    set good [read_text [::irteb::spef::write [file join $::scratch good.spef] [trees_of {hand one_segment.net}]]]
    set cases [list \
        [string map {{3.571429} {3.57x429}} $good] \
        [string map {{*CAP} {*CAP
*NOISE 1}} $good] \
        [string map {{*C_UNIT 1 FF} {}} $good] \
        [string map {{*END} {}} $good]]
    set index 0
    lmap text $cases {
        set path [write_text bad[incr index].spef $text]
        list [catch {::irteb::spef::read $path} message] [regexp {bad[0-9]\.spef(:[0-9]+)?: } $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

# A resistor of 1 ohm from one_segment:1 to the pin closes a loop over the last two sections
# (7.142858 ohm): R_ii = 3.571429 + 7.142858 * 1.0 / 8.142858 = 4.448622 ohm.
test outputs-spef-read-2 {resistors that leave a pin unreached fail, and a loop that they close is solved from G} -body {
    set good [read_text [::irteb::spef::write [file join $::scratch good.spef] [trees_of {hand one_segment.net}]]]
    set cut [write_text cut.spef [string map {{3 one_segment:2 one_segment_ff1:CLK 3.571429} {}} $good]]
    set loop [write_text loop.spef [string map {{*END} {4 one_segment:1 one_segment_ff1:CLK 1.0
*END}} $good]]
    lmap path [list $cut $loop] {
        set read [::irteb::spef::read $path]
        list [catch {::irteb::spef::pin_resistances $path [dict get $read nets one_segment]} message] \
            [expr {[string is double -strict [lindex $message end]] ? [format %.6f [lindex $message end]] : $message}]
    }
} -match glob -result {{1 {*no resistor path from one_segment_drv:GCLK to one_segment_ff1:CLK}} {0 4.448622}}

# MESHES
# square_loads: the square of square.net, R = 1 kohm a side fed at a, with a dfrtp_2 CLK pin
# beside the 10 fF at each of b, c and d. With the driver pin held, R_bb = R_cc = 3R/4 = 750
# ohm, R_bc = R/4, R_bd = R_cd = R/2 and R_dd = R = 1000 ohm. With C = 10 fF plus the pin,
#   T_D(b) = T_D(c) = (3/4 + 1/4 + 1/2) RC = 1.5RC and T_D(d) = (1/2 + 1/2 + 1) RC = 2RC
# and with the kit Liberty's dfrtp_2 CLK at tt (1.87 fF rise, 1.721 fF fall)
#   rise: C = 11.870 fF, T_D = 17.8050 ps at b and c, 23.7400 ps at d
#   fall: C = 11.721 fF, T_D = 17.5815 ps at b and c, 23.4420 ps at d

set ::square_caps {sky130_fd_sc_hd__dfrtp_2/CLK {rise 1.87e-15 fall 1.721e-15}}

test outputs-mesh-td-1 {T_D of the square's three pins as worked by hand} -body {
    set tree [::irteb::rctree::read [case_path hand square_loads.net] $::tech $::square_caps]
    lmap edge {rise fall} {
        lmap result [::irteb::rctree::analyse $tree $edge] {format %.4f [expr {[dict get $result td] * 1e12}]}
    }
} -result {{17.8050 17.8050 23.7400} {17.5815 17.5815 23.4420}}

test outputs-mesh-spef-1 {the square's link is a fourth *RES line between the pins of c and d} -body {
    set tree [lindex [trees_of {hand square_loads.net}] 0]
    set lines [::irteb::spef::net_lines $tree]
    join [lrange $lines [lsearch -exact $lines *RES] end] \n
} -result [join {
    {*RES}
    {1 square_loads_a:GCLK square_loads_ffb:CLK 1000.000000}
    {2 square_loads_a:GCLK square_loads_ffc:CLK 1000.000000}
    {3 square_loads_ffb:CLK square_loads_ffd:CLK 1000.000000}
    {4 square_loads_ffc:CLK square_loads_ffd:CLK 1000.000000}
    {*END}
    {}
} \n]

test outputs-mesh-spef-2 {the square's SPEF reads back to its total, and each pin to its R_ii by hand} -body {
    set trees [trees_of {hand square_loads.net}]
    set path [::irteb::spef::write [file join $::scratch square.spef] $trees]
    set net [dict get [::irteb::spef::read $path] nets square_loads]
    list [format %.6f [expr {[dict get $net total] * 1e15}]] [llength [dict get $net res]] \
        [dict map {pin ohms} [::irteb::spef::pin_resistances $path $net] {format %.6f $ohms}] \
        [format %.6f [lindex [::irteb::spef::res_error $path $trees] 0]]
} -result {30.000000 4 {square_loads_ffb:CLK 750.000000 square_loads_ffc:CLK 750.000000 square_loads_ffd:CLK 1000.000000} 0.000000}

# A second pin at d is joined to ffd by 0 ohm, which merges the two nodes before G is built.
# A second resistor of R from a to b halves that side: with a-b at R/2 and the driver held,
#   R_bb = (R/2 || 3R) = 3R/7, R_cc = (R || 5R/2) = 5R/7, R_dd = (3R/2 || 2R) = 6R/7
proc square_twin {} {
    set text [string map {square_loads square_twin} [read_text [case_path hand square_loads.net]]]
    write_text square_twin.net "${text}load d ffe sky130_fd_sc_hd__dfrtp_2 CLK\n"
}

test outputs-mesh-res-1 {a join puts a second pin on d at R_dd, and a parallel resistor adds its conductance} -body {
    set trees [::irteb::study::check_files [list [square_twin]] $::tech]
    set path [::irteb::spef::write [file join $::scratch twin.spef] $trees]
    set joins [lsearch -all -inline [::irteb::spef::net_lines [lindex $trees 0]] {* 0.000000}]
    set before [dict get [::irteb::spef::read $path] nets square_twin]
    set parallel [write_text parallel.spef [string map {{*END} {6 square_twin_a:GCLK square_twin_ffb:CLK 1000.0
*END}} [read_text $path]]]
    set after [dict get [::irteb::spef::read $parallel] nets square_twin]
    list $joins [format %.6f [lindex [::irteb::spef::res_error $path $trees] 0]] \
        [dict map {pin ohms} [::irteb::spef::pin_resistances $path $before] {format %.3f $ohms}] \
        [dict map {pin ohms} [::irteb::spef::pin_resistances $parallel $after] {format %.3f [expr {$ohms / 1000.0 * 7}]}]
} -result {{{5 square_twin_ffd:CLK square_twin_ffe:CLK 0.000000}} 0.000000 {square_twin_ffb:CLK 750.000 square_twin_ffc:CLK 750.000 square_twin_ffd:CLK 1000.000 square_twin_ffe:CLK 1000.000} {square_twin_ffb:CLK 3.000 square_twin_ffc:CLK 5.000 square_twin_ffd:CLK 6.000 square_twin_ffe:CLK 6.000}}

test outputs-mesh-res-2 {a loop of *RES nodes that does not reach the driver pin and a resistor to itself fail with the file and line, and a missing link is caught} -body {
    set trees [trees_of {hand square_loads.net}]
    set good [read_text [::irteb::spef::write [file join $::scratch square.spef] $trees]]
    set island [write_text island.spef [string map {{*END} {5 square_loads:x1 square_loads:x2 10.0
6 square_loads:x2 square_loads:x3 10.0
7 square_loads:x3 square_loads:x1 10.0
*END}} $good]]
    set self [write_text self.spef [string map {{4 square_loads_ffc:CLK square_loads_ffd:CLK} {4 square_loads_ffd:CLK square_loads_ffd:CLK}} $good]]
    set result [lmap path [list $island $self] {
        set net [dict get [::irteb::spef::read $path] nets square_loads]
        list [catch {::irteb::spef::pin_resistances $path $net} message] [regsub {^.*/} $message {}]
    }]
    # without the link the square is the tree a-b-d, a-c, so R_dd is 2R where the mesh has R
    set open [write_text open.spef [string map {{4 square_loads_ffc:CLK square_loads_ffd:CLK 1000.000000} {}} $good]]
    lassign [::irteb::spef::res_error $open $trees] value net pin
    lappend result [list [format %.3f $value] $net $pin]
} -result {{1 {island.spef:34: node square_loads:x1 has no resistor path to the driver pin square_loads_a:GCLK}} {1 {self.spef:33: resistor from square_loads_ffd:CLK to itself}} {100.000 square_loads square_loads_ffd:CLK}}

# OpenSTA reduces the square to a pi model by a walk from the driver pin along the *RES lines
# in file order: a-b, then b-d, then d-c, where a-c meets a node already reached and is
# dropped with no warning. It times the opened chain a-b-d-c, whose Elmore delays are
# 3RC at b, 5RC at d and 6RC at c, where the mesh has 1.5RC, 2RC and 1.5RC. With
# dmp_ceff_elmore a wire delay is the delay of a single pole at that Elmore driven by the
# clock gate's ramp, a few percent below the Elmore delay itself (rise, RC = 11.87 ps:
# 35.61, 59.35 and 71.22 ps). The figures below are OpenSTA 3.1.0's at a CLK slew of 50 ps.
test outputs-mesh-sta-1 {OpenSTA reads the mesh with no warning and times the chain that opening the loop leaves} -body {
    set trees [concat [trees_of {hand square_loads.net}] [::irteb::study::check_files [list [square_twin]] $::tech]]
    set written [::irteb::sta::outputs [file join $::scratch mesh] $trees]
    set session [::irteb::sta::run [file join $::scratch mesh sta] [dict get $::tech corner liberty] \
        [dict get $written verilog] [dict get $written spef] $trees {50e-12}]
    set figures [::irteb::sta::figures $session $trees [dict get $written spef]]
    set square [lsearch -all -inline -index 1 -exact [dict get $figures meshes] square_loads]
    set delays [lmap record $square {
        list [dict get $record edge] [lindex [split [dict get $record pin] _/] end-1] \
            [format %.4f [expr {[dict get $record td] * 1e12}]] [format %.1f [expr {[dict get $record sta] * 1e12}]]
    }]
    set worst [::irteb::sta::mesh_worst $square]
    list [dict get $figures sta_warnings] [dict get $figures liberty_warnings] \
        [format %.6f [dict get $figures spef_res_error_pct]] [lmap value [dict get $session reports square_loads wire] {format %.4f [expr {$value * 1e15}]}] \
        $delays [dict get $worst pin] [dict get $worst edge] [format %.1f [dict get $worst error_pct]]
} -result {0 0 0.000000 {30.0000 30.0000} {{rise ffb 17.8050 34.2} {rise ffc 17.8050 65.9} {rise ffd 23.7400 55.2} {fall ffb 17.5815 32.1} {fall ffc 17.5815 62.6} {fall ffd 23.4420 52.6}} square_loads_ffc/CLK rise 270.0}

test outputs-mesh-report-1 {the OpenSTA section sets each mesh pin's wire delay beside T_D and says that the loop is opened} -body {
    set record [dict create net square_loads pin square_loads_ffc/CLK edge rise slew 50.000000 td 17.805e-12 sta 65.875e-12 error_pct 269.98]
    set lines [::irteb::sta::mesh_lines [list $record]]
    list [lindex $lines 0] [string match "*opens each loop of a mesh into a spanning tree*order of the \\*RES lines*SDF annotated*do not depend*" [lindex $lines 2]] \
        [lindex $lines end-1] [::irteb::sta::mesh_lines {}]
} -result {{### Meshes} 1 {| square_loads | 50.000 | rise | square_loads_ffc/CLK | 17.805 | 65.875 | 269.98 |} {}}

# OPENSTA LOG
# A log as sta/wire_delay.tcl prints it, for one net a with a driver and one load, built
# from its parts so that each test can break one.

set ::nets {a {a_CLK a_drv/GCLK {a_ff1/CLK}}}

set ::net_text {IRTEB net a
Net a
 Pin capacitance: 1.7210000-1.8700000
 Wire capacitance: 10.0100000
 Total capacitance: 11.7310000-11.8800000
 Number of drivers: 1
 Number of loads: 1
 Number of pins: 2

Driver pins
 a_drv/GCLK output (sky130_fd_sc_hd__dlclkp_2)

Load pins
 a_ff1/CLK input (sky130_fd_sc_hd__dfrtp_2) 1.7210000-1.8700000
}

set ::logs 0

proc log_text {args} {
    set parts [dict create \
        program {IRTEB program OpenSTA 3.1.0} \
        liberty {IRTEB phase liberty} \
        verilog {IRTEB phase verilog} \
        link {IRTEB phase link} \
        spef {IRTEB phase spef} \
        constraints {IRTEB phase constraints} \
        report {IRTEB phase report} \
        net $::net_text \
        slew {IRTEB slew 50.000000} \
        driver {IRTEB arrival a a_drv/GCLK
(a_CLK ^) r 200.0000000:200.0000000 f ---:---
(a_CLK v) r ---:--- f 1190.0000000:1190.0000000} \
        load {IRTEB arrival a a_ff1/CLK
(a_CLK ^) r 202.5000000:202.5000000 f ---:---
(a_CLK v) r ---:--- f 1191.2500000:1191.2500000} \
        end {IRTEB end}]
    foreach {key text} $args {
        dict set parts $key $text
    }
    write_text session[incr ::logs].log "[join [dict values $parts] \n]\n"
}

test outputs-log-1 {a whole log gives the wire capacitance and the wire delays as worked by hand} -body {
    set session [::irteb::sta::parse [log_text] $::nets {50.000000}]
    set thresholds [dict get $::tech thresholds]
    set wires [::irteb::sta::wire_delays $session $thresholds {50e-12}]
    set input [::irteb::drive::slew_to_tsat $thresholds rise 50e-12]
    list [lmap value [dict get $session reports a wire] {format %.4f [expr {$value * 1e15}]}] \
        [format %.4f [expr {[dict get $wires a $input rise 1] * 1e12}]] [format %.4f [expr {[dict get $wires a $input fall 1] * 1e12}]] \
        [dict get $session program] [llength [::irteb::sta::warnings $session]]
} -result {{10.0100 10.0100} 2.5000 1.2500 {OpenSTA 3.1.0} 0}

test outputs-log-2 {a garbled arrival fails with the file and line} -body {
    list [catch {::irteb::sta::parse [log_text load "IRTEB arrival a a_ff1/CLK
(a_CLK ^) r 2o2.5:202.5 f ---:---
(a_CLK v) r ---:--- f 1191.25:1191.25"] $::nets {50.000000}} message] $message
} -match glob -result {1 {*session*.log:*: arrival "2o2.5" is not a number}}

test outputs-log-3 {a line that the parser does not know fails} -body {
    list [catch {::irteb::sta::parse [log_text link "IRTEB phase link\nLinking nets"] $::nets {50.000000}} message] $message
} -match glob -result {1 {*session*.log:5: not a line of step link: Linking nets}}

test outputs-log-4 {a load pin missing from the arrivals or from report_net fails} -body {
    set first [list [catch {::irteb::sta::parse [log_text load ""] $::nets {50.000000}} message] $message]
    set net [string map {" a_ff1/CLK input (sky130_fd_sc_hd__dfrtp_2) 1.7210000-1.8700000" ""} $::net_text]
    lappend first [catch {::irteb::sta::parse [log_text net $net] $::nets {50.000000}} message] $message
} -match glob -result {1 {*no rise arrival of a_ff1/CLK at slew 50.000000 ps} 1 {*report_net of a gives load pins , not a_ff1/CLK}}

test outputs-log-5 {a warning is counted with its step and text, the kit Liberty's apart} -body {
    set session [::irteb::sta::parse [log_text liberty "IRTEB phase liberty\nWarning 1: lib line 3, a kit warning" \
        spef "IRTEB phase spef\nWarning 1654: nets.spef line 23, node a:x1 not a pin or net:number"] $::nets {50.000000}]
    list [::irteb::sta::warnings $session] [dict get $session liberty_warnings]
} -result {{{spef: Warning 1654: nets.spef line 23, node a:x1 not a pin or net:number}} {{Warning 1: lib line 3, a kit warning}}}

test outputs-log-6 {unequal min and max, an arrival of the other edge, a missing end and a step out of order each fail} -body {
    set cases [list \
        [log_text load "IRTEB arrival a a_ff1/CLK\n(a_CLK ^) r 202.4:202.5 f ---:---\n(a_CLK v) r ---:--- f 1191.25:1191.25"] \
        [log_text load "IRTEB arrival a a_ff1/CLK\n(a_CLK ^) r 202.5:202.5 f 203.0:203.0\n(a_CLK v) r ---:--- f 1191.25:1191.25"] \
        [log_text end ""] \
        [log_text link "IRTEB phase spef" spef "IRTEB phase link"]]
    lmap path $cases {
        list [catch {::irteb::sta::parse $path $::nets {50.000000}} message] [regsub {^.*?\.log(:[0-9]+)?: } $message {}]
    }
} -result {{1 {min and max arrivals differ with one Liberty: (a_CLK ^) r 202.4:202.5 f ---:---}} {1 {a fall arrival from the clock's rise edge: (a_CLK ^) r 202.5:202.5 f 203.0:203.0}} {1 {the session did not reach its end}} {1 {step spef where link was due}}}

# FIGURES

# A session whose report_net gives each net the wire capacitance WIRE (fF)
proc session_of {args} {
    set reports {}
    foreach {net wire} $args {
        dict set reports $net wire [list [expr {$wire * 1e-15}] [expr {$wire * 1e-15}]]
    }
    dict create reports $reports
}

test outputs-cap-1 {the largest capacitance difference is found with the nets in both orders} -body {
    set trees [trees_of {hand line_end_load.net} {hand one_segment.net}]
    set totals [lmap tree $trees {expr {[::irteb::spef::wire_total $tree] * 1e15}}]
    set session [session_of line_end_load [expr {[lindex $totals 0] * 1.0005}] one_segment [expr {[lindex $totals 1] * 0.9989}]]
    lmap order [list $trees [lreverse $trees]] {
        lassign [::irteb::sta::cap_error $session $order] value net
        list [format %.4f $value] $net
    }
} -result {{0.1100 one_segment} {0.1100 one_segment}}

test outputs-cap-2 {a net 0.1001% off is past the row's 0.1%, and a net that OpenSTA did not report fails} -body {
    set trees [trees_of {hand one_segment.net}]
    set total [expr {[::irteb::spef::wire_total [lindex $trees 0]] * 1e15}]
    lassign [::irteb::sta::cap_error [session_of one_segment [expr {$total * 1.001001}]] $trees] value
    list [expr {$value > 0.1}] [format %.4f $value] [catch {::irteb::sta::cap_error [session_of other 1.0] $trees} message] $message
} -result {1 0.1001 1 {one_segment: OpenSTA did not report this net}}

test outputs-join-1 {a record without OpenSTA's wire delay fails} -body {
    set record [dict create net a input 1e-10 edge rise load 2 instance ff2 pin CLK]
    list [catch {::irteb::sta::join_records [list $record] {a {1e-10 {rise {1 2e-12}}}}} message] $message
} -result {1 {a: no OpenSTA wire delay for ff2/CLK, rise, CLK T_sat 100.000 ps}}

# OPENSTA ITSELF

test outputs-sta-warning-1 {a node name that is neither a pin nor NET:N makes OpenSTA warn, and the warning is counted} -body {
    set trees [trees_of {hand one_segment.net}]
    set written [::irteb::sta::outputs [file join $::scratch warn] $trees]
    set spef [dict get $written spef]
    set text [string map {one_segment:1 one_segment:x1} [read_text $spef]]
    set channel [open $spef w]
    puts -nonewline $channel $text
    close $channel
    set session [::irteb::sta::run [file join $::scratch warn sta] [dict get $::tech corner liberty] \
        [dict get $written verilog] $spef $trees {50e-12}]
    set warnings [::irteb::sta::warnings $session]
    list [expr {[llength $warnings] > 0}] [string match {spef: Warning 1654:*one_segment:x1*} [lindex $warnings 0]]
} -result {1 1}

test outputs-sta-run-1 {generated nets of both clock gates read with no warning, each net at its tree's wire capacitance} -body {
    set trees [trees_of {seen seen_01.net} {seen seen_11.net} {faults trunk_with_spur.net} {hand branch_loads.net}]
    set written [::irteb::sta::outputs [file join $::scratch run] $trees]
    set session [::irteb::sta::run [file join $::scratch run sta] [dict get $::tech corner liberty] \
        [dict get $written verilog] [dict get $written spef] $trees {50e-12 250e-12}]
    set figures [::irteb::sta::figures $session $trees [dict get $written spef]]
    list [dict get $figures sta_warnings] [dict get $figures liberty_warnings] [expr {[dict get $figures spef_cap_error_pct] < 0.001}] \
        [expr {[dict get $figures spef_res_error_pct] < 0.001}]
} -result {0 0 1 1}

test outputs-sta-run-2 {an OpenSTA that stops on an error fails with its message} -body {
    set trees [trees_of {hand one_segment.net}]
    list [catch {::irteb::sta::run [file join $::scratch stop] [file join $::scratch nokit.lib] \
        [file join $::scratch none.v] [file join $::scratch none.spef] $trees {50e-12}} message] $message
} -match glob -result {1 {*session.log: OpenSTA stopped: Error*nokit.lib*}}

file delete -force $scratch
cleanupTests
