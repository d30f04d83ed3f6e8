* IRTEB kit bench, @CELL@ CLK to GCLK on a lumped load at the points of the kit's grid
.include "@HEADER@"
.include "@NETLIST@"

* CLOCK
* CLK is held low, ramped up, left to settle and ramped down in one transient, as in the
* drive stage, so the latch is open with GATE high when the falling edge comes.
.param tclk=@FIRST_TSAT@ gap=@FIRST_GAP@ cload=@FIRST_LOAD@
Vsupply supply 0 {vdd}
Vclk clk 0 pwl(0 0 @RISE_AT@ 0 {@RISE_AT@+tclk} {vdd} {@RISE_AT@+tclk+gap} {vdd} {@RISE_AT@+2*tclk+gap} 0)

* CLOCK GATE
@INSTANCE@
Cload gclk 0 {cload}

.control
save v(clk) v(supply) v(gclk)
@RUNS@
rusage
.endc
.end
