* IRTEB load-pin capacitance, @CELL@ pin @PIN@, probe resistor and saturating ramps
@HEADER@
.include "@NETLIST@"
.param tsat=@FIRST_RAMP@
* The pin lags a slow ramp by a few ps only. At the default reltol of 1e-3 the Newton error
* moved that lag, and so the capacitance, by up to 0.2% between step sizes.
.options reltol=1e-5

* SUPPLY AND HELD INPUTS
Vsupply supply 0 {vdd}
@HOLDS@

* PROBE
* The first clock cycle only sets the cell's state. The second one carries the measured
* rising and falling edges. Every edge is a saturating ramp of full-swing duration tsat.
Vramp ramp 0 PWL(@RAMP@)
Rprobe ramp pin @PROBE@
Xcell @PORTS@ @CELL@

.control
set wr_singlescale
set wr_vecnames
save v(ramp) v(pin) v(supply) @OPEN_NODES@
compose steps values @STEPS@
compose stops values @STOPS@
compose rise_after values @RISE_AFTER@
compose fall_after values @FALL_AFTER@

* PROBE RAMPS
* Vectors made here live in the constant plot, so destroy runs before index moves on.
let index = 0
foreach ramp @RAMPS@
  alterparam tsat = $ramp
  reset
  let step = steps[index]
  let stop = stops[index]
  let rise_from = rise_after[index]
  let fall_from = fall_after[index]
  tran $&step $&stop 0 $&step
  let half = v(supply)[0] / 2
  meas tran delay_rise_$&index trig v(ramp) val=$&half rise=1 td=$&rise_from targ v(pin) val=$&half rise=1 td=$&rise_from
  meas tran delay_fall_$&index trig v(ramp) val=$&half fall=1 td=$&fall_from targ v(pin) val=$&half fall=1 td=$&fall_from
@STATE@
  wrdata pin{$&index}.txt v(ramp) v(pin)
  destroy all
  let index = index + 1
end
rusage
.endc
.end
