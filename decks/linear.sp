* IRTEB linear RC trees, step response
* Each tree is placed twice, a rising copy with the rise pin capacitances and a falling copy
* with the fall ones. The ideal step is a 1 fs edge at 1 ps, so every response is the step
* response delayed by 0.5 fs. No device models are needed.
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
@CIRCUITS@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran @TMAX@ @STOP@ 0 @TMAX@
@WRITES@
rusage
.endc
.end
