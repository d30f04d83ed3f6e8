set root [file dirname [file dirname [file normalize [info script]]]]
foreach library [lsort [glob -directory [file join $root lib] *.tcl]] {
    source $library
}
set started [clock milliseconds]

::irteb::bench::need bench/outputs.tcl {SIGNOFF_DIR SIGNOFF_CORNER}

# NETS
# Every generated net (seen, unseen), the fault cases and the hand nets in physical units.
# Example 2.1 of the Standley and Wyatt memo (1 ohm and 1/6 F a node) stays a unit test,
# because its farads would mean nothing to OpenSTA. No ngspice runs here: the SPEF holds
# the wire's R and C only, and OpenSTA adds the kit Liberty's pin capacitance.
set left_out {example21.net}

if {[catch {
    set tech [::irteb::tech::load $env(SIGNOFF_CORNER)]
    set files [::irteb::study::case_files [lmap folder {seen unseen faults} {file join $root tests cases $folder}]]
    foreach file [::irteb::study::case_files [list [file join $root tests cases hand]]] {
        if {[file tail $file] ni $left_out} {
            lappend files $file
        }
    }
    set trees [::irteb::study::check_files $files $tech]
    set written [::irteb::sta::outputs $env(SIGNOFF_DIR) $trees]
    lassign [::irteb::spef::res_error [dict get $written spef] $trees] res_error res_net res_pin
    set session [::irteb::sta::run [file join $env(SIGNOFF_DIR) sta] [dict get $tech corner liberty] \
        [dict get $written verilog] [dict get $written spef] $trees $::irteb::drive::default_slews]
    lassign [::irteb::sta::cap_error $session $trees] cap_error cap_net
    set meshes [::irteb::sta::mesh_delays $session $trees]
} message options]} {
    ::irteb::bench::stop bench/outputs.tcl $message $options
}

set warnings [::irteb::sta::warnings $session]
::irteb::sta::tell $session
puts "sta_warnings = [llength $warnings]"
puts "liberty_warnings = [llength [dict get $session liberty_warnings]]"
puts stderr "largest capacitance difference: $cap_net"
puts [format "spef_cap_error_pct = %.6f" $cap_error]
puts stderr "largest resistance difference: $res_net $res_pin"
puts [format "spef_res_error_pct = %.6f" $res_error]

# MESHES
# OpenSTA opens each loop of a mesh into a spanning tree, so its wire delay there is a
# finding beside T_D that no row reads. One line a mesh pin, at its largest difference.
set by_pin [dict create]
foreach record $meshes {
    dict lappend by_pin [list [dict get $record net] [dict get $record pin]] $record
}
dict for {key records} $by_pin {
    set record [::irteb::sta::mesh_worst $records]
    puts stderr [format "mesh pin %s %s, %s, CLK slew %.3f ps: T_D %.3f ps, OpenSTA %.3f ps (%+.2f%%)" [dict get $record net] \
        [dict get $record pin] [dict get $record edge] [dict get $record slew] [expr {[dict get $record td] * 1e12}] \
        [expr {[dict get $record sta] * 1e12}] [dict get $record error_pct]]
}
if {[llength $meshes]} {
    set worst [::irteb::sta::mesh_worst $meshes]
    puts stderr "largest OpenSTA wire-delay difference on a mesh: [dict get $worst net] [dict get $worst pin], [dict get $worst edge]"
    puts [format "mesh_sta_wire_error_pct = %.6f" [expr {abs([dict get $worst error_pct])}]]
    puts "mesh_pins = [dict size $by_pin]"
} else {
    puts stderr "no mesh net with a load pin: mesh_sta_wire_error_pct is not given"
}

puts "nets = [llength $trees]"
puts "load_pins = [llength [concat {*}[lmap tree $trees {::irteb::verilog::loads $tree}]]]"
puts [format "run_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
