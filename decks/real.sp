* IRTEB real stage, clock gates on their trees with the real load cells
@HEADER@
@NETLISTS@

* CLOCK
* CLK is held low, ramped up, left to settle and ramped down in one transient, so the
* clock gate's latch is open with GATE high when the falling edge comes.
.param tclk=@FIRST_TSAT@
Vsupply supply 0 {vdd}
Vclk clk 0 pwl(0 0 @RISE_AT@ 0 {@RISE_AT@+tclk} {vdd} @FALL_AT@ {vdd} {@FALL_AT@+tclk} 0)

* HELD INPUTS
* A held pair of levels keeps the first through the rising edge and takes the second
* while CLK is high.
@HOLDS@

* NETS
* One copy of each net serves both edges, because the load cells carry their own
* capacitance.
@CIRCUITS@

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(clk) v(supply) @SAVES@
@RUNS@
rusage
.endc
.end
