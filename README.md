# IRTEB

IRTEB (Interconnect RC Tree Edge Bounds) puts guaranteed delay bounds on the clock-gate nets of sky130_fd_sc_hd. A net is an RC tree built from the metal resistance and capacitance of the kit's technology LEF, loaded by the measured capacitance of each load pin: the tree takes the capacitance that matches the pin's own 50% delay, and the clock gate's simulation the one that matches the charge the pin draws up to that point. For every load pin we compute the Elmore delay, the single-pole estimate and the lower and upper step-response bounds of Rubinstein, Penfield and Horowitz, once with the original time constant T_P and once with the tightened T_Pi of Standley and Wyatt (Theorem 1). The bounds are held against ngspice on every generated tree. A bound is a guarantee for the linear tree; the single-pole figure is an estimate.

A net may also be a mesh, whose resistors close loops as a clock mesh's straps do. Its R_ki then come from the inverse of the conductance matrix, and it gets the original bounds only, because Theorem 1 is proved for trees. OpenSTA opens each loop of a mesh into a spanning tree without a warning, so its own wire delay on a mesh is set beside T_D in the report and is far off on some pins.

Each study also writes its nets as SPEF (build/CORNER/nets.spef) with a Verilog top (nets.v), has OpenSTA read them with the corner's kit Liberty, and sets OpenSTA's own wire delay of every load pin beside Elmore, the single-pole estimate, the four bound delays and the real stage in build/CORNER/report.md. OpenSTA's figure is neither a bound nor ours: it is the tool's estimate with the kit's pin capacitance. The study then writes one SDF a CLK slew (build/CORNER/nets_SLEWps.sdf) whose INTERCONNECT triples hold the tightened lower delay bound as min, the single-pole estimate as typ and the tightened upper delay bound as max (the original bounds on a mesh), guaranteed for the linear tree. At tt each clock gate also has an IOPATH with its measured delay. The locked limits mark ss and ff unlike the kit, because our ngspice models run 11 to 18% away from the kit's clock-gate tables there (medians of delay and output slew in the kit bench), so at those corners the SDF has no IOPATH and OpenSTA times each clock gate from the kit's table like every other cell of the design. A net that misses the accuracy limit in the study is left out and named in the report. OpenSTA times every path from CLK to a load pin with it, and the report sets those arrivals beside the real stage. The accuracy bench writes its own SDF with the measured IOPATH at every corner, because the real stage can judge only a path made of our own arcs, and times the delivered SDF beside it as a finding.

Under `signoff run`, the kit bench (bench/kit.tcl) simulates both clock gates on the kit's own 7 by 7 grid of CLK slew and lumped load, and compares delay, output slew and the load pins' capacitances with the corner's kit Liberty. Each kind gets its own median error in each corner, held to 10%. At ss and ff delay and slew are printed and not judged.

The td_area bench (bench/td_area.tcl) sets the Elmore delay T_D of every load pin and edge of the enclosure set, trees and meshes alike, against the area above its linear ngspice step response, within the larger of 0.5% and 0.005 ps. It runs the step decks alone and shares them with the enclosure bench, and it is the row that catches a fault in the mesh code's conductance matrix.

A net larger than one ngspice batch (1,000 transistors or 5,000 nodes) runs in a deck of its own. A net whose real-stage deck would need more than 3,000 MB is refused before any deck runs, with one line naming it and the estimate (doc/method.md, Real stage).

The method and its sources are in doc/method.md, the review of the plan in doc/design_review.rst.

## Set-up

The project needs Tcl 8.6 with tcllib, ngspice 45, OpenSTA (`sta`), GNU parallel, gnuplot, the sky130A kit in `$PDK_ROOT` and the sign-off command `signoff`, which is installed on the machine. Only a last line of `SIGNOFF PASS` from `signoff run signoff/irteb.toml` is signed off. `make signoff` runs it with IRTEB_SHARED set, as .ci/run does, so that decks with equal inputs simulate once in that run.

```
make study     # the default study: tests/cases/seen at tt, report in build/tt/report.md
make test      # unit tests, ending with the line "N passed, N failed"
```

`make speed` (`tclsh irteb.tcl speed`) is a benchmark: it bounds 10,000 load pins of generated nets on one core and runs ngspice on the linear decks of the same nets. In its run for commit ebd75f1 the bounds took 4.07 s (median of three passes) and ngspice 290.6 s, a ratio of 71 (doc/method.md, Speed). `make mesh-speed` times the constants of a 400-node mesh with 16 pins on one core (doc/method.md, Meshes). `make reports` copies the default study's histograms and their plots into reports/tt after `make study`.

Each of the two commands first runs `make deps`, which installs the Debian packages that are missing (parallel, gnuplot-nox, util-linux for flock and tcllib for the tests) with apt-get when run as root, and otherwise stops with one line naming them. `make study` then extracts the cells (`make netlists`). A study prints a line on stderr as each stage starts and as each of its decks ends. Other corners, CLK input slews (ps, 20% to 80%) and case folders are given as `tclsh irteb.tcl study -corner ss -slews "50 250" -cases DIR -build DIR`.

## Layout

| Path | Holds |
|---|---|
| irteb.tcl | command line |
| lib/ | technology, netlists, load pins, RC trees, bounds, ngspice runs, enclosure, T_D against the step response, SPEF, Verilog top, OpenSTA session, report, test cases |
| sta/ | the OpenSTA Tcl of a study's session |
| decks/ | SPICE deck templates |
| bench/ | sign-off bench commands |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| tests/ | unit tests, cases (net files we write), fixtures (files taken from elsewhere), faults (planted test bugs) |
| doc/ | method and design review |
| reports/ | the committed histograms of the default study at tt, with the error file that they count and their plots |

## Open items

signoff/pending lists every figure not yet met and every part of the specification not built yet. No release is cut while it holds a row.
