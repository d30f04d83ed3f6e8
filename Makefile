CELLS = sky130_fd_sc_hd__dlclkp_2 \
        sky130_fd_sc_hd__sdlclkp_4 \
        sky130_fd_sc_hd__dfrtp_2 \
        sky130_fd_sc_hd__sdfxtp_1 \
        sky130_fd_sc_hd__edfxtp_1 \
        sky130_fd_sc_hd__dlxtp_1

# Debian packages that the product runs, as COMMAND:PACKAGE
PACKAGES = parallel:parallel gnuplot:gnuplot-nox flock:util-linux
# Tcl packages that the tests load, as PACKAGE:DEBIAN_PACKAGE
TCL_PACKAGES = math::linearalgebra:tcllib
# Tools of the machine that no Debian package here provides
TOOLS = tclsh ngspice sta signoff

.PHONY: study test speed mesh-speed reports netlists signoff deps

study: deps netlists
	tclsh irteb.tcl study

test: deps netlists
	tclsh tests/all.tcl

# The bounds on 10,000 load pins against ngspice on the same trees: a benchmark, not a test
speed: deps
	tclsh irteb.tcl speed

# The time constants of a 400-node mesh with 16 pins: a benchmark, not a test
mesh-speed: deps
	tclsh irteb.tcl mesh-speed

# The committed copy of the default study's histograms: run `make study` first
reports:
	mkdir -p reports/tt
	cp build/tt/histograms.md build/tt/errors.txt build/tt/hist_*.png reports/tt/

netlists: deps
	signoff extract signoff/irteb.toml $(CELLS)
	tclsh irteb.tcl netlists $(CELLS)

signoff: netlists
	shared=$$(mktemp -d) && IRTEB_SHARED=$$shared signoff run signoff/irteb.toml; status=$$?; rm -rf $$shared; exit $$status

# Missing packages are installed as root with apt-get; anyone else is told what to install.
deps:
	@for tool in $(TOOLS); do \
	    command -v $$tool >/dev/null || { echo "make deps: $$tool is not on PATH; it comes with the machine, not from a package"; exit 1; }; \
	done; \
	missing=""; \
	for pair in $(PACKAGES); do \
	    command -v $${pair%%:*} >/dev/null || missing="$$missing $${pair#*:}"; \
	done; \
	for pair in $(TCL_PACKAGES); do \
	    echo "if {[catch {package require $${pair%:*}}]} {exit 1}" | tclsh >/dev/null 2>&1 || missing="$$missing $${pair##*:}"; \
	done; \
	if [ -n "$$missing" ]; then \
	    if [ "$$(id -u)" -ne 0 ] || ! command -v apt-get >/dev/null; then \
	        echo "make deps: install the Debian packages$$missing (apt-get install$$missing)"; exit 1; \
	    fi; \
	    echo "make deps: installing$$missing"; \
	    export DEBIAN_FRONTEND=noninteractive; \
	    { apt-get update -qq && apt-get install -y -qq $$missing; } >/dev/null 2>&1 \
	        || { echo "make deps: apt-get could not install$$missing"; exit 1; }; \
	fi
