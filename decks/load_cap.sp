* IRTEB load-pin capacitance, @TITLE@, probe resistor and saturating ramps
@HEADER@
@INCLUDES@
.param tsat=@FIRST_RAMP@
* The pin lags a slow ramp by a few ps only. At the default reltol of 1e-3 the Newton error
* moved that lag, and so the capacitance, by up to 0.2% between step sizes.
.options reltol=1e-5

* SUPPLY AND PROBE
* The first clock cycle only sets the cell's state. The second one carries the measured
* rising and falling edges. Every edge is a saturating ramp of full-swing duration tsat.
Vsupply supply 0 {vdd}
Vramp ramp 0 PWL(@RAMP@)

* PINS
* Each pin has its own probe resistor from the ideal ramp and its own held inputs, so
* the pins of one deck do not interact.
@CIRCUITS@

.control
set wr_singlescale
set wr_vecnames
save v(ramp) v(supply) @SAVES@
* Each list ends in a 0 that is never read, because ngspice cannot index a list of one
* value, as in a deck of one probe ramp.
compose steps values @STEPS@ 0
compose stops values @STOPS@ 0
compose rise_after values @RISE_AFTER@ 0
compose fall_after values @FALL_AFTER@ 0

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
@MEASURES@
  destroy all
  let index = index + 1
end
rusage
.endc
.end
