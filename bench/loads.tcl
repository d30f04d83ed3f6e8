set root [file dirname [file dirname [file normalize [info script]]]]
foreach library [lsort [glob -directory [file join $root lib] *.tcl]] {
    source $library
}
set started [clock milliseconds]

::irteb::bench::need bench/loads.tcl {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST}

# REFERENCE SETUP
# The reference keeps its own deck, edge labels and inversion, and shares nothing with
# lib/loads.tcl but the definition: 2.5 kohm probe, saturating ramps of the listed full-swing
# durations, a settling clock cycle, then the measured edges, 0.8 ns after each ramp ends.
set probe_ohms 2500.0
set ramps {40e-12 75e-12 140e-12 260e-12 490e-12 920e-12 1.7e-9 3.2e-9}
set pins {
    sky130_fd_sc_hd__dfrtp_2  CLK
    sky130_fd_sc_hd__sdfxtp_1 CLK
    sky130_fd_sc_hd__edfxtp_1 CLK
    sky130_fd_sc_hd__dlxtp_1  GATE
}
# Port ties of each load cell: the probed pin, low, high, open, or load (high while pulse 1
# is high, so that the cell loads D, then low)
set ties {
    sky130_fd_sc_hd__dfrtp_2  {CLK probe D low RESET_B high VGND low VNB low VPB high VPWR high Q open}
    sky130_fd_sc_hd__sdfxtp_1 {CLK probe D low SCD low SCE low VGND low VNB low VPB high VPWR high Q open}
    sky130_fd_sc_hd__edfxtp_1 {CLK probe D low DE load VGND low VNB low VPB high VPWR high Q open}
    sky130_fd_sc_hd__dlxtp_1  {GATE probe D low VGND low VNB low VPB high VPWR high Q open}
}

# Pulse 1 settles the cells and pulse 2 carries the measured edges. The step is 1/350 of
# the ramp and at least 0.6 ps, coarser than the product's, and reltol is tighter. All
# four cells hang off the one ideal drive source, each behind its own probe resistor.
# The charge that a pin draws is integrated by the circuit itself: a current-controlled
# source copies the probe current into 1 fF, so that v(q) in volts is the charge in fC,
# read 0.4 ns before the measured edge starts and at the pin's 50% crossing.
set reference_deck {* loads bench reference, @TITLE@
.include "@HEADER@"
.include "@CELLS@"
.options reltol=1e-6
.param ramp=@FIRST@ gap=0.8n
Vhigh high 0 {vdd}
Vload load 0 PWL(0 {vdd} {150p+ramp+0.3n} {vdd} {150p+ramp+0.33n} 0)
Vdrive drive 0 PULSE(0 {vdd} 150p {ramp} {ramp} {gap} {2*ramp+2*gap})
@LOADS@
.control
save v(drive) v(high) @PROBES@
let k = 0
foreach width @RAMPS@
  alterparam ramp = $width
  reset
  let dt = $width / 350
  if dt < 0.6p
    let dt = 0.6p
  end
  let last = 150p + 4 * $width + 3 * 0.8n + 100p
  let before_rise = 150p + 2 * $width + 1.2n
  let before_fall = 150p + 3 * $width + 2.0n
  tran $&dt $&last 0 $&dt
  let mid = v(high)[0] * 0.5
@MEASURES@
  destroy all
  let k = k + 1
end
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

# One measure of the reference run log, which must be there
proc reference_value {folder values name k} {
    if {![dict exists $values ${name}_$k]} {
        error "$folder: no ${name}_$k in run.log"
    }
    dict get $values ${name}_$k
}

proc label {cell pin} {
    return [regsub {^sky130_fd_sc_hd__} $cell {}]_$pin
}

if {[catch {
    # REFERENCE
    # The reference deck runs beside the product's loads stage, because neither reads the
    # other's results.
    set channel [open $env(SIGNOFF_NETLIST) r]
    set netlist_text [read $channel]
    close $channel
    set loads {}
    set probes {}
    set measures {}
    set number 0
    foreach {cell pin} $pins {
        incr number
        if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $netlist_text -> ports]} {
            error "$env(SIGNOFF_NETLIST): no .subckt $cell"
        }
        set nodes {}
        foreach port [regexp -all -inline {\S+} $ports] {
            if {![dict exists $ties $cell $port]} {
                error "$env(SIGNOFF_NETLIST): no tie for port $port of $cell"
            }
            switch -- [dict get $ties $cell $port] {
                probe {lappend nodes probe$number}
                low {lappend nodes 0}
                high {lappend nodes high}
                load {lappend nodes load}
                open {lappend nodes float${number}_$port}
            }
        }
        lappend loads "Vsense$number drive sense$number 0" "Rprobe$number sense$number probe$number $probe_ohms" \
            "Fcopy$number 0 q$number Vsense$number 1" "Cq$number q$number 0 1f" "Rq$number q$number 0 1e12" \
            "Xload$number [join $nodes] $cell"
        lappend probes v(probe$number) v(q$number)
        lappend measures \
            "  meas tran lh${number}_\$&k trig v(drive) val=\$&mid rise=2 targ v(probe$number) val=\$&mid rise=2" \
            "  meas tran hl${number}_\$&k trig v(drive) val=\$&mid fall=2 targ v(probe$number) val=\$&mid fall=2"
        foreach {tag edge} {lh rise hl fall} {
            lappend measures \
                "  meas tran ${tag}t${number}_\$&k when v(probe$number)=\$&mid $edge=2" \
                "  let crossing = ${tag}t${number}_\$&k" \
                "  meas tran ${tag}qa${number}_\$&k find v(q$number) at=\$&before_$edge" \
                "  meas tran ${tag}va${number}_\$&k find v(probe$number) at=\$&before_$edge" \
                "  meas tran ${tag}qb${number}_\$&k find v(q$number) at=\$&crossing" \
                "  meas tran ${tag}vb${number}_\$&k find v(probe$number) at=\$&crossing"
        }
    }
    set deck [string map [list @TITLE@ [join [lmap {cell pin} $pins {string cat "$cell $pin"}] {, }] \
        @HEADER@ $env(SIGNOFF_HEADER) @CELLS@ $env(SIGNOFF_NETLIST) @LOADS@ [join $loads \n] \
        @PROBES@ [join $probes] @MEASURES@ [join $measures \n] \
        @FIRST@ [lindex $ramps 0] @RAMPS@ [join $ramps]] $reference_deck]
    set reference [::irteb::spice::start $env(SIGNOFF_DIR) [list [dict create name reference deck $deck outputs {}]] \
        "loads reference"]

    # PRODUCT
    set corner [::irteb::tech::corner $env(SIGNOFF_CORNER)]
    ::irteb::loads::measure $env(SIGNOFF_DIR) $corner [lmap {cell pin} $pins {list $cell $pin}] \
        [file join $root build netlists]
    # The trees of the bounds read the delay-matched file and the drive stage the
    # charge-matched one; both are judged.
    set files [dict create delay [::irteb::loads::read [file join $env(SIGNOFF_DIR) loads.txt]] \
        charge [::irteb::loads::read [file join $env(SIGNOFF_DIR) loads_charge.txt]]]
    set folder [dict get [::irteb::spice::finish $reference] reference]
    set values [::irteb::spice::measures [file join $folder run.log]]

    # COMPARISON
    set worst 0.0
    set peak [::irteb::spice::peak_mb [file join $folder run.log]]
    foreach log [::irteb::loads::logs $env(SIGNOFF_DIR)] {
        set peak [expr {max($peak, [::irteb::spice::peak_mb $log])}]
    }
    set model_worst {delay 0.0 charge 0.0}
    set number 0
    foreach {cell pin} $pins {
        incr number
        set pin_worst 0.0
        foreach {tag edge} [list lh rise hl fall] {
            foreach model {delay charge} {
                set file_caps [dict get $files $model]
                if {![dict exists $file_caps $cell/$pin $edge]} {
                    error "$model capacitance file has no $edge of $cell/$pin"
                }
                set points [dict get $file_caps $cell/$pin $edge]
                if {[llength $points] != [llength $ramps]} {
                    error "$model capacitance file gives $cell/$pin $edge at [llength $points] ramps, the reference at [llength $ramps]"
                }
            }
            for {set k 0} {$k < [llength $ramps]} {incr k} {
                set ramp [lindex $ramps $k]
                set point_label [format "%s_%s_%gps" [label $cell $pin] $edge [expr {$ramp * 1e12}]]
                foreach model {delay charge} {
                    lassign [lindex [dict get $files $model $cell/$pin $edge] $k] file_ramp product
                    if {abs($file_ramp - $ramp) > 1e-9 * $ramp} {
                        error "$model capacitance file gives $cell/$pin $edge at a $file_ramp s ramp where the reference has $ramp s"
                    }
                    if {$model eq "delay"} {
                        set delay [reference_value $folder $values $tag$number $k]
                        if {$delay <= 0} {
                            error "$folder: $tag delay $delay at the $ramp s ramp is not positive"
                        }
                        set reference [reference_cap $delay $probe_ohms $ramp]
                        set prefix ""
                    } else {
                        set charge [expr {([reference_value $folder $values ${tag}qb$number $k]
                            - [reference_value $folder $values ${tag}qa$number $k]) * 1e-15}]
                        set moved [expr {[reference_value $folder $values ${tag}vb$number $k]
                            - [reference_value $folder $values ${tag}va$number $k]}]
                        if {!(abs($moved) > 0.1 * [dict get $corner vdd]) || !($charge / $moved > 0)} {
                            error "$folder: $tag charge $charge C over $moved V at the $ramp s ramp is not a capacitance"
                        }
                        set reference [expr {$charge / $moved}]
                        set prefix q
                    }
                    set error_pct [expr {abs($product - $reference) / $reference * 100.0}]
                    set pin_worst [expr {max($pin_worst, $error_pct)}]
                    dict set model_worst $model [expr {max([dict get $model_worst $model], $error_pct)}]
                    puts [format "${prefix}cap_%s_ff = %.5f" $point_label [expr {$product * 1e15}]]
                    puts [format "${prefix}ref_%s_ff = %.5f" $point_label [expr {$reference * 1e15}]]
                }
            }
        }
        puts [format "cap_error_%s_pct = %.6f" [label $cell $pin] $pin_worst]
        set worst [expr {max($worst, $pin_worst)}]
    }
    dict for {model value} $model_worst {
        puts [format "cap_error_%s_pct = %.6f" $model $value]
    }
    puts [format "cap_error_pct = %.6f" $worst]
    lassign $::irteb::spice::longest deck seconds
    puts stderr "longest deck: $deck"
    puts [format "longest_deck_s = %.1f" $seconds]
    puts [format "ngspice_peak_mb = %.1f" $peak]
} message options]} {
    ::irteb::bench::stop bench/loads.tcl $message $options
}
puts [format "run_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
