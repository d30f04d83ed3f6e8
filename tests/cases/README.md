# Test cases

Every file here belongs to the project. A net file holds one clock-gate net in the format read by lib/rctree.tcl.

| Folder | Holds |
|---|---|
| seen | 16 generated nets (seed 1) that developers look at and may tune on |
| unseen | 16 generated nets (seed 2) for the accuracy figures, which are only run |
| hand | Example 2.1 of the Standley and Wyatt memo, a single RC, a star separable at the root, a met1 line loaded at its far end only, one load pin behind one resistor (T_D per edge by hand), and two loads at the ends of resistor branches |
| faults | nets that expose the max over leaves taken as a min |
| bad | broken net files that the reader must refuse |
| order | one tree with its branches listed in both orders |
| tech | small tech LEF and Liberty files for the technology reader |
| waves | wrdata files for the waveform reader, one written by ngspice and two broken ones |

Only seen and unseen are generated. The other folders hold fixed files.

## Generated sets

lib/cases.tcl draws from its own 64-bit linear congruential generator, so the files come out the same on every machine. A generated net is driven by sky130_fd_sc_hd__dlclkp_2 (GCLK) and loads 1 to 12 CLK pins of sky130_fd_sc_hd__dfrtp_2. It is routed on li1 to met4 with a via line for every cut where the layer changes, and li1 is used only for short stubs at the pins. The shapes take turns by net index: a single load at the end of a long line, a fan-out from a trunk, deep branching, short stubs off a long trunk, and a chain that passes through its pins, so that loads sit on inner nodes. Every third net from the second one on is separable at the root. Total wire is at most 900 um, and no net has more than 200 nodes once each segment is cut into pi sections of at most 5 um. The first line of each file gives the seed and the command that writes it again.

Both sets are rewritten by `tclsh irteb.tcl cases`. tests/cases.test checks that the committed files equal the generator's output, so a change in the generator must be committed together with the new files.

Nothing in the product is chosen by looking at the unseen set.
