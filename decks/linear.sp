* IRTEB linear RC trees, step and saturating-ramp responses
* Each tree is placed twice, a rising copy with the rise pin capacitances and a falling copy
* with the fall ones. Every input starts at 1 ps: a step is a 1 fs edge, so its response is
* the step response delayed by 0.5 fs, and a ramp lasts its own T_sat. No device models
* are needed.
* Gear integration with trtol 0.1 is used because the trapezoidal rule rang on stiff nodes
* (stubs with femtosecond time constants under a 0.2 ps step). At the corner of a ramp it
* put samples 1e-5 of the swing past the rail, and with these options a trial deck stayed
* within 1.1e-6 of the rails.
.option reltol=1e-6 abstol=1e-15 vntol=1e-9 method=gear trtol=0.1
@CIRCUITS@
.control
set num_threads=1
tran @TMAX@ @STOP@ 0 @TMAX@
set filetype=binary
@WRITES@
rusage
.endc
.end
