source [file join [file dirname [info script]] setup.tcl]

# HELPERS
set cell sky130_fd_sc_hd__dfrtp_2
set fixture [file join $::root tests fixtures extracted]
set scratch [file join [temporaryDirectory] netlist]
file delete -force $scratch
file mkdir $scratch

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set original [slurp [file join $fixture $cell.spice]]
set original_lines [split [string trimright $original \n] \n]

# Writes TEXT as the cell's extracted netlist in its own folder; returns the folder.
proc extracted {folder text} {
    set path [file join $::scratch $folder]
    file mkdir $path
    set channel [open [file join $path $::cell.spice] w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The fixture with line NUMBER (from 1) replaced by TEXT, which may hold several lines or none.
proc with_line {folder number text} {
    set lines [lreplace $::original_lines $number-1 $number-1 {*}[split $text \n]]
    if {$text eq ""} {
        set lines [lreplace $::original_lines $number-1 $number-1]
    }
    extracted $folder [join $lines \n]\n
}

proc devices {text} {
    lmap line [split $text \n] {
        if {![regexp {^[XMCRxmcr]} $line]} continue
        set line
    }
}

# KIT PORTS
test netlist-1.1 {ports of dfrtp_2 in the kit's order} -body {
    ::irteb::netlist::ports $cell
} -result {CLK D RESET_B VGND VNB VPB VPWR Q}

test netlist-1.2 {ports on a continuation line are joined} -body {
    ::irteb::netlist::ports sky130_fd_sc_hd__sdfbbn_1
} -result {CLK_N D RESET_B SCD SCE SET_B VGND VNB VPB VPWR Q Q_N}

test netlist-1.3 {an unknown cell fails naming the kit netlist} -body {
    ::irteb::netlist::ports sky130_fd_sc_hd__nothing_1
} -returnCodes error -match glob -result "*sky130_fd_sc_hd.spice: no .subckt sky130_fd_sc_hd__nothing_1"

test netlist-1.4 {a kit that is not installed fails} -body {
    ::irteb::netlist::ports $cell nokit
} -returnCodes error -match glob -result "*nokit: no such kit folder"

# PREPARE
test netlist-2.1 {the committed extraction is prepared unchanged} -body {
    set out [file join $scratch out-2.1]
    set path [::irteb::netlist::prepare $cell $fixture $out]
    set text [slurp $path]
    set first [string range $text 0 [string first \n $text]]
    list [expr {$path eq [file join $out $cell.spice]}] \
        [string match "\\* written by lib/netlist.tcl from *$cell.spice\n" $first] \
        [expr {[string range $text [string length $first] end] eq $original}]
} -result {1 1 1}

test netlist-2.2 {the prepared netlist holds the same devices} -body {
    set path [::irteb::netlist::prepare $cell $fixture [file join $scratch out-2.2]]
    set prepared [devices [slurp $path]]
    list [llength $prepared] [expr {$prepared eq [devices $original]}]
} -result {126 1}

test netlist-2.3 {swapped ports fail naming the file and line} -body {
    set folder [with_line swapped 2 ".subckt $cell D CLK RESET_B VGND VNB VPB VPWR Q"]
    ::irteb::netlist::prepare $cell $folder [file join $scratch out-2.3]
} -returnCodes error -match glob -result "*swapped/$cell.spice:2: ports \"D CLK RESET_B VGND VNB VPB VPWR Q\" differ from the kit's*"

test netlist-2.4 {a missing file fails} -body {
    file mkdir [file join $scratch empty]
    ::irteb::netlist::prepare $cell [file join $scratch empty] [file join $scratch out-2.4]
} -returnCodes error -match glob -result "*empty/$cell.spice: no such file"

test netlist-2.5 {a file cut off before .ends fails} -body {
    set folder [extracted truncated [join [lrange $original_lines 0 end-1] \n]\n]
    ::irteb::netlist::prepare $cell $folder [file join $scratch out-2.5]
} -returnCodes error -match glob -result "*truncated/$cell.spice: no .ends, so the file is cut off"

test netlist-2.6 {a failed check removes an older prepared netlist} -body {
    set out [file join $scratch out-2.6]
    ::irteb::netlist::prepare $cell $fixture $out
    set folder [with_line swapped-2.6 2 ".subckt $cell CLK D RESET_B VGND VNB VPB Q VPWR"]
    catch {::irteb::netlist::prepare $cell $folder $out}
    file exists [file join $out $cell.spice]
} -result 0

test netlist-2.7 {a garbled capacitance fails with its line} -body {
    set folder [with_line garbled 128 "Cw95 a_651_413 a_761_289 9.96.2e-17"]
    ::irteb::netlist::prepare $cell $folder [file join $scratch out-2.7]
} -returnCodes error -match glob -result "*garbled/$cell.spice:128: \"Cw95 a_651_413 a_761_289 9.96.2e-17\" is not a C card*"

test netlist-2.8 {a garbled transistor parameter fails with its line} -body {
    set folder [with_line parameter 3 "X0 a_805_47 a_761_289 a_639_47 VNB sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 as=0.1401 ps=1.1 w=0.42 l=O.15"]
    ::irteb::netlist::prepare $cell $folder [file join $scratch out-2.8]
} -returnCodes error -match glob -result "*parameter/$cell.spice:3: parameter \"l=O.15\" of X0 is not NAME=NUMBER"

test netlist-2.9 {a card that is not a device fails} -body {
    set folder [with_line source 4 "V1 CLK VGND 1.8"]
    ::irteb::netlist::prepare $cell $folder [file join $scratch out-2.9]
} -returnCodes error -match glob -result "*source/$cell.spice:4: \"V1\" is not a device*"

test netlist-2.10 {an include inside the subcircuit fails} -body {
    set folder [with_line include 4 ".include other.spice"]
    ::irteb::netlist::prepare $cell $folder [file join $scratch out-2.10]
} -returnCodes error -match glob -result "*include/$cell.spice:4: \".include\" is not a device*"

test netlist-2.11 {a second subcircuit after .ends fails} -body {
    set folder [extracted second "$original.subckt other A\nC0 A 0 1e-15\n.ends\n"]
    ::irteb::netlist::prepare $cell $folder [file join $scratch out-2.11]
} -returnCodes error -match glob -result "*second/$cell.spice:130: \".subckt\" follows .ends"

test netlist-2.12 {a subcircuit of another name fails} -body {
    set folder [with_line renamed 2 ".subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q"]
    ::irteb::netlist::prepare $cell $folder [file join $scratch out-2.12]
} -returnCodes error -match glob -result "*renamed/$cell.spice:2: subcircuit sky130_fd_sc_hd__dfrtp_1 is not $cell"

test netlist-2.13 {an .ends of another name fails} -body {
    set folder [with_line ends 129 ".ends sky130_fd_sc_hd__dfrtp_1"]
    ::irteb::netlist::prepare $cell $folder [file join $scratch out-2.13]
} -returnCodes error -match glob -result "*ends/$cell.spice:129: \".ends sky130_fd_sc_hd__dfrtp_1\" does not close $cell"

test netlist-2.14 {a device given twice fails} -body {
    set folder [with_line twice 4 [lindex $original_lines 2]]
    ::irteb::netlist::prepare $cell $folder [file join $scratch out-2.14]
} -returnCodes error -match glob -result "*twice/$cell.spice:4: device X0 is given twice"

test netlist-2.15 {a port that reaches no device fails} -body {
    set lines [lmap line $original_lines {regsub -all { Q } $line { Q_open }}]
    set lines [lreplace $lines 1 1 [lindex $original_lines 1]]
    set folder [extracted open [join $lines \n]\n]
    ::irteb::netlist::prepare $cell $folder [file join $scratch out-2.15]
} -returnCodes error -match glob -result "*open/$cell.spice: port Q connects to no device"

test netlist-2.16 {a device split over a continuation line is read} -body {
    set line [lindex $original_lines 2]
    set split [string first " ad=" $line]
    set folder [with_line continued 3 "[string range $line 0 $split-1]\n+[string range $line $split end]"]
    file tail [::irteb::netlist::prepare $cell $folder [file join $scratch out-2.16]]
} -result $cell.spice

test netlist-2.17 {a continuation line after a comment fails} -body {
    set folder [with_line comment 1 "* sky130_fd_sc_hd__dfrtp_2\n+ extracted by Magic"]
    ::irteb::netlist::prepare $cell $folder [file join $scratch out-2.17]
} -returnCodes error -match glob -result "*comment/$cell.spice:2: continuation line follows no card"

test netlist-2.18 {a transistor card with three nodes fails} -body {
    set folder [with_line mosfet 3 "M0 a_805_47 a_761_289 a_639_47 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"]
    ::irteb::netlist::prepare $cell $folder [file join $scratch out-2.18]
} -returnCodes error -match glob -result "*mosfet/$cell.spice:3: *is not a M card*"

test netlist-2.19 {the extracted file cannot be its own output} -body {
    ::irteb::netlist::prepare $cell $fixture $fixture
} -returnCodes error -match glob -result "*$cell.spice: the extracted and the prepared netlist would be the same file"

test netlist-2.20 {a cell name with a path fails} -body {
    ::irteb::netlist::prepare ../$cell $fixture [file join $scratch out-2.20]
} -returnCodes error -result "../$cell: not a cell name"

file delete -force $scratch
cleanupTests
