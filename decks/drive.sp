* IRTEB drive stage, clock gates on their linear trees
@HEADER@
@NETLISTS@

* CLOCK
* CLK is held low, ramped up, left to settle and ramped down in one transient, so the
* clock gate's latch is open with GATE high when the falling edge comes. Every input
* ramp sets its own tclk and tfall.
.param tclk=@FIRST_TSAT@ tfall=@FALL_AT@
Vsupply supply 0 {vdd}
Vclk clk 0 pwl(0 0 @RISE_AT@ 0 {@RISE_AT@+tclk} {vdd} {tfall} {vdd} {tfall+tclk} 0)

* NETS
* Each net is placed twice: a rising copy with the rise pin capacitances and a falling
* copy with the fall ones.
@CIRCUITS@

@OPTIONS@
.control
save v(clk) v(supply) @SAVES@
@RUNS@
rusage
.endc
.end
