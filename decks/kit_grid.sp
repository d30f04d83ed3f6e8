* IRTEB kit bench, @CELL@ CLK to GCLK on a lumped load at the points of the kit's grid
.include "@HEADER@"
.include "@NETLIST@"

* CLOCK
* CLK is held low, ramped up, left to settle and ramped down in one transient, as in the
* drive stage, so the latch is open with GATE high when the falling edge comes. The ramp
* is a unit PWL scaled by the supply, so that each point can set its corners and its load
* with alter, and the deck is not parsed again at every point as with reset.
Vsupply supply 0 {vdd}
Vramp ramp 0 pwl(@FIRST_RAMP@)
Eclk clk 0 ramp 0 {vdd}

* CLOCK GATE
@INSTANCE@
Cload gclk 0 @FIRST_LOAD@

.control
save v(clk) v(supply) v(gclk)
@RUNS@
rusage
.endc
.end
