* IRTEB load-pin capacitance, @CELL@ pin @PIN@, probe resistor and saturating ramp
@HEADER@
.include "@NETLIST@"

* SUPPLY AND HELD INPUTS
Vsupply supply 0 {vdd}
@HOLDS@

* PROBE
* The first clock cycle only sets the cell's state. The second one carries the measured
* rising and falling edges.
Vramp ramp 0 PWL(@RAMP@)
Rprobe ramp pin @PROBE@
Xcell @PORTS@ @CELL@

.control
set wr_singlescale
set wr_vecnames
save v(ramp) v(pin) v(supply)
tran @STEP@ @STOP@ 0 @STEP@
let half = v(supply)[0] / 2
meas tran delay_rise trig v(ramp) val=$&half rise=1 td=@RISE_AFTER@ targ v(pin) val=$&half rise=1 td=@RISE_AFTER@
meas tran delay_fall trig v(ramp) val=$&half fall=1 td=@FALL_AFTER@ targ v(pin) val=$&half fall=1 td=@FALL_AFTER@
wrdata @OUTPUT@ v(ramp) v(pin)
rusage
.endc
.end
