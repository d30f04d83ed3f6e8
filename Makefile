CELLS = sky130_fd_sc_hd__dfrtp_2

.PHONY: study test netlists signoff

study: netlists
	tclsh irteb.tcl study

test:
	tclsh tests/all.tcl

netlists:
	signoff extract signoff/irteb.toml $(CELLS)
	tclsh irteb.tcl netlists $(CELLS)

signoff: netlists
	signoff run signoff/irteb.toml
