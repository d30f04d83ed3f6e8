# OpenSTA session of one study, run by lib/sta.tcl as
#   sta -no_init -no_splash -exit FOLDER/session.tcl
# where session.tcl sets the inputs below and then sources this file:
#   liberty     the corner's kit Liberty
#   verilog     the top that lib/verilog.tcl wrote, and top, its module
#   spef        the SPEF that lib/spef.tcl wrote
#   calculator  OpenSTA's delay calculator
#   period      clock period (ps)
#   slews       CLK input slews (ps, Liberty slew thresholds)
#   nets        NET {CLK_PORT DRIVER_PIN {LOAD_PIN ...}} for every net
#   sdfs        SLEW {BOUNDS_SDF TYP_SDF BACK_SDF} for every input slew, or none
#   timed       NET {CLK_PORT {LOAD_PIN ...}} for every net that the SDF files hold
# Every step prints a line "IRTEB ..." before its output, so that lib/sta.tcl can tell which
# step printed a warning, and parses each line of what follows.

puts "IRTEB program OpenSTA [sta::version]"
puts "IRTEB phase liberty"
read_liberty $liberty
# Reports in ps and fF from here on; the Liberty's own units are ns and pF.
set_cmd_units -time ps -capacitance ff -resistance Ohm

puts "IRTEB phase verilog"
read_verilog $verilog

puts "IRTEB phase link"
link_design $top

puts "IRTEB phase spef"
read_spef $spef

puts "IRTEB phase constraints"
set_delay_calculator $calculator
set ports {}
foreach {net figures} $nets {
    set port [lindex $figures 0]
    create_clock -name $port -period $period [get_ports $port]
    lappend ports $port
}
set_propagated_clock [all_clocks]

puts "IRTEB phase report"
foreach {net figures} $nets {
    puts "IRTEB net $net"
    report_net -digits 7 $net
}
foreach slew $slews {
    set_input_transition $slew [get_ports $ports]
    puts "IRTEB slew $slew"
    foreach {net figures} $nets {
        lassign $figures port driver loads
        foreach pin [concat [list $driver] $loads] {
            puts "IRTEB arrival $net $pin"
            report_arrival -digits 7 $pin
        }
    }
}
# With the SDF of each input slew: the annotation, OpenSTA's own SDF written back, and the
# timed paths, min and max from the bounds' SDF and typ from the SDF with typ in all fields.
# read_sdf keeps every annotation of an earlier file, so all files of one session must write
# the same arcs. An SDF without IOPATH gets a session of its own (::irteb::study::delivered).
if {[llength $sdfs]} {
    puts "IRTEB phase sdf"
    foreach {slew files} $sdfs {
        lassign $files bounds typical back
        # Without an IOPATH the clock gate is timed from the kit's table at this slew.
        set_input_transition $slew [get_ports $ports]
        foreach {kind file} [list bounds $bounds typ $typical] {
            puts "IRTEB sdf $slew $kind"
            read_sdf $file
            if {$kind eq "bounds"} {
                puts "IRTEB annotation $slew"
                report_annotated_delay -report_unannotated
                write_sdf -digits 7 -no_timestamp -no_version $back
            }
            foreach {net figures} $timed {
                lassign $figures port loads
                foreach pin [concat [list $port] $loads] {
                    puts "IRTEB timed $slew $kind $net $pin"
                    report_arrival -digits 7 $pin
                }
            }
        }
    }
}
puts "IRTEB end"
