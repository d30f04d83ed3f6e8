set root [file dirname [file dirname [file normalize [info script]]]]
foreach library [lsort [glob -directory [file join $root lib] *.tcl]] {
    source $library
}
set started [clock milliseconds]

foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "bench/loads.tcl: $name is not set; this bench runs under signoff"
        exit 1
    }
}

# REFERENCE SETUP
# The reference keeps its own deck, edge labels and inversion, and shares nothing with
# lib/loads.tcl but the definition: 2.5 kohm probe, 240 ps ramp from 0 to 100%, a settling
# clock cycle, then the measured edges 1 ns apart.
set probe_ohms 2500.0
set ramp 240e-12
set pins {
    sky130_fd_sc_hd__dfrtp_2 CLK
}
# Port ties of each load cell: the probed pin, low, high or open
set ties {
    sky130_fd_sc_hd__dfrtp_2 {CLK probe D low RESET_B high VGND low VNB low VPB high VPWR high Q open}
}

set reference_deck {* loads bench reference, @CELL@ @PIN@
.include "@HEADER@"
.include "@CELLS@"
Vhigh high 0 {vdd}
Vdrive drive 0 PULSE(0 {vdd} 200p @RAMP@ @RAMP@ @WIDTH@ 2n)
Rprobe drive probe @PROBE@
Xload @NODES@ @CELL@
.control
save v(drive) v(probe) v(high)
tran 0.1p 3.7n 0 0.1p
let mid = v(high)[0] * 0.5
meas tran lh_delay trig v(drive) val=$&mid rise=2 targ v(probe) val=$&mid rise=2
meas tran hl_delay trig v(drive) val=$&mid fall=2 targ v(probe) val=$&mid fall=2
rusage
.endc
.end
}

# 50% crossing of an RC of time constant TAU behind a saturating ramp of length T, from
# the ramp's 50% point. Past the ramp's end the crossing has a closed form; on the ramp
# it is bisected.
proc reference_delay {tau T} {
    set at_end [expr {1.0 - $tau / $T * (1.0 - exp(-$T / $tau))}]
    if {$at_end < 0.5} {
        return [expr {$tau * log(2.0 * $tau / $T * (exp($T / $tau) - 1.0)) - $T / 2.0}]
    }
    set early [expr {$T / 2.0}]
    set late $T
    for {set step 0} {$step < 200} {incr step} {
        set time [expr {0.5 * ($early + $late)}]
        if {($time - $tau * (1.0 - exp(-$time / $tau))) / $T < 0.5} {
            set early $time
        } else {
            set late $time
        }
    }
    return [expr {0.5 * ($early + $late) - $T / 2.0}]
}

proc reference_cap {delay ohms T} {
    # tau lies between the slow-ramp limit (delay) and the step limit (delay / ln 2)
    set short [expr {0.99 * $delay}]
    set long [expr {1.01 * $delay / log(2.0)}]
    for {set step 0} {$step < 200} {incr step} {
        set tau [expr {0.5 * ($short + $long)}]
        if {[reference_delay $tau $T] < $delay} {
            set short $tau
        } else {
            set long $tau
        }
    }
    return [expr {0.5 * ($short + $long) / $ohms}]
}

proc label {cell pin} {
    return [regsub {^sky130_fd_sc_hd__} $cell {}]_$pin
}

if {[catch {
    # PRODUCT
    set corner [::irteb::tech::corner $env(SIGNOFF_CORNER)]
    ::irteb::loads::measure $env(SIGNOFF_DIR) $corner [lmap {cell pin} $pins {list $cell $pin}] \
        [file join $root build netlists]
    set file_caps [::irteb::loads::read [file join $env(SIGNOFF_DIR) loads.txt]]

    # REFERENCE
    set channel [open $env(SIGNOFF_NETLIST) r]
    set netlist_text [read $channel]
    close $channel
    set jobs {}
    foreach {cell pin} $pins {
        if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $netlist_text -> ports]} {
            error "$env(SIGNOFF_NETLIST): no .subckt $cell"
        }
        set nodes {}
        foreach port [regexp -all -inline {\S+} $ports] {
            if {![dict exists $ties $cell $port]} {
                error "$env(SIGNOFF_NETLIST): no tie for port $port of $cell"
            }
            switch -- [dict get $ties $cell $port] {
                probe {lappend nodes probe}
                low {lappend nodes 0}
                high {lappend nodes high}
                open {lappend nodes float_$port}
            }
        }
        set deck [string map [list @CELL@ $cell @PIN@ $pin @HEADER@ $env(SIGNOFF_HEADER) \
            @CELLS@ $env(SIGNOFF_NETLIST) @PROBE@ $probe_ohms @NODES@ [join $nodes] \
            @RAMP@ [format %gp [expr {$ramp * 1e12}]] @WIDTH@ [format %gp [expr {(1e-9 - $ramp) * 1e12}]]] $reference_deck]
        lappend jobs [dict create name reference_[label $cell $pin] deck $deck outputs {}]
    }
    set folders [::irteb::spice::run $env(SIGNOFF_DIR) $jobs]

    # COMPARISON
    set worst 0.0
    set peak 0.0
    foreach {cell pin} $pins {
        set name reference_[label $cell $pin]
        set folder [dict get $folders $name]
        set values [::irteb::spice::measures [file join $folder run.log]]
        set peak [expr {max($peak, [::irteb::spice::peak_mb [file join $folder run.log]])}]
        set product_folder [file join $env(SIGNOFF_DIR) runs load_${cell}_$pin]
        set peak [expr {max($peak, [::irteb::spice::peak_mb [file join $product_folder run.log]])}]
        foreach {tag edge} {lh rise hl fall} {
            if {![dict exists $values ${tag}_delay]} {
                error "$folder: no ${tag}_delay in run.log"
            }
            set delay [dict get $values ${tag}_delay]
            if {$delay <= 0} {
                error "$folder: $tag delay $delay is not positive"
            }
            set reference [reference_cap $delay $probe_ohms $ramp]
            if {![dict exists $file_caps $cell/$pin $edge]} {
                error "capacitance file has no $edge of $cell/$pin"
            }
            set product [dict get $file_caps $cell/$pin $edge]
            set error_pct [expr {abs($product - $reference) / $reference * 100.0}]
            set worst [expr {max($worst, $error_pct)}]
            puts [format "cap_%s_%s_ff = %.5f" [label $cell $pin] $edge [expr {$product * 1e15}]]
            puts [format "ref_%s_%s_ff = %.5f" [label $cell $pin] $edge [expr {$reference * 1e15}]]
        }
    }
    puts [format "cap_error_pct = %.6f" $worst]
    puts [format "ngspice_peak_mb = %.1f" $peak]
} message]} {
    puts stderr "bench/loads.tcl: $message"
    exit 1
}
puts [format "run_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
