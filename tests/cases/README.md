# Test cases

Every file here belongs to the project. A net file holds one clock-gate net in the format read by lib/rctree.tcl.

| Folder | Holds |
|---|---|
| seen | 16 generated trees (seed 1) and 3 generated meshes (seed 11) that developers look at and may tune on |
| unseen | 16 generated trees (seed 2) and 3 generated meshes (seed 12) for the accuracy figures, which are only run |
| hand | Example 2.1 of the Standley and Wyatt memo, a single RC, a star separable at the root, a met1 line loaded at its far end only, one load pin behind one resistor (T_D per edge by hand), two loads at the ends of resistor branches, a clock gate on two lumped branches for the drive stage's second simulation (drive_one), dlclkp_2 on two resistor branches with a real dfrtp_2 and dlxtp_1 for the real stage's (real_one), one met1 segment of 12 um to one load pin, whose SPEF and OpenSTA figures are worked by hand (one_segment), dlclkp_2 on 1.01 times its max_capacitance at tt, past the kit's tables (over_max_cap), and a square of four 1 kohm resistors fed at one corner with 10 fF at the other three, whose R, T_D and T_P are worked by hand, with bare outputs (square) and with a dfrtp_2 CLK pin at each loaded corner (square_loads). Every hand net but Example 2.1 is in physical units and runs in the outputs bench |
| faults | nets that expose the max over leaves taken as a min |
| wide | a hand comb of 64 load pins on sdlclkp_4 (comb64), larger than one real-stage batch, whose one-net deck sets the time and memory figures of doc/method.md (Real stage) |
| bad | broken net files that the reader must refuse (island_loop holds a loop that does not reach the driver), and one net of exactly the node limit of half a linear deck (at_node_limit) that it must read |
| clash | two nets that each read well alone but name the same net, which a study must refuse before any deck runs |
| order | one tree with its branches listed in both orders |
| tech | small tech LEF and Liberty files for the technology reader |
| waves | wrdata files for the waveform reader, one written by ngspice and two broken ones |

Only seen and unseen are generated. The other folders hold fixed files.

## Generated sets

lib/cases.tcl draws from its own 64-bit linear congruential generator, so the files come out the same on every machine. Each net is driven from GCLK of a clock gate drawn for the net, sky130_fd_sc_hd__dlclkp_2 or sky130_fd_sc_hd__sdlclkp_4. It has 1 to 12 loads, and the load pin is drawn for every load from the four below, so that most nets with two or more loads mix them.

| Cell | Pin |
|---|---|
| sky130_fd_sc_hd__dfrtp_2 | CLK |
| sky130_fd_sc_hd__sdfxtp_1 | CLK |
| sky130_fd_sc_hd__edfxtp_1 | CLK |
| sky130_fd_sc_hd__dlxtp_1 | GATE |

Nets are routed on li1 to met4 with a via line for every cut where the layer changes, and li1 is used only for stubs of at most 2 um at the driver and the pins. The shapes take turns by net index: a single load at the end of a long line, a fan-out from a trunk, deep branching, short stubs off a long trunk, and a chain that passes through its pins, so that loads sit on inner nodes. Every third net from the second one on is separable at the root.

Every eighth net from the seventh one on (nets 7 and 15 of a set of 16) takes the long shape in place of its turn. It is a trunk on one layer, 0.6 to 1.4 mm on met2 or 1.4 to 2 mm on met3, with 2 to 12 taps at uneven spacing and the last one at the far end. Each tap is a via line down to a met1 stub of at most 10 um, and the pin is placed on the stub's end or on li1 below it. With every load pin at 2 fF, the slowest pin of a long net reaches a T_D of at least 10 ps at tt, and on the seen set it lies between 30.3 and 48.2 ps. A long net is never separable at the root.

The limits below count nodes once each segment is cut into pi sections of at most 5 um. A draw that breaks them is thrown away and drawn again. The long shape reaches at most 488 nodes and 2139.2 um by construction.

| Nets | Nodes | Total wire |
|---|---|---|
| long shape | 500 | 2150 um |
| every other tree shape | 200 | 900 um |
| mesh | 400 | 1500 um |

The first line of each file gives the seed and the command that writes it again, and the second line names the shape.

### Meshes

A mesh is a net whose segments and vias close loops, where a statement joins two nodes that are already connected. Each set holds three meshes (seen_mesh_01 to seen_mesh_03 and unseen_mesh_01 to unseen_mesh_03). They are drawn from seeds of their own, so a change to the meshes never changes a tree. The shapes take turns by index:

- a ring fed at one point, a rectangle with met3 across and met2 up the sides, fed from met4 on its bottom side and joined by one to three met2 bridges from the bottom side to the top, with a met1 stub from the ring to every pin (two to four loops)
- a strap grid of three or four met2 straps crossing two or three met3 straps, with a via2 at every crossing and met4 feeding one met3 strap, where every pin hangs from a met1 tap below a strap (two to six loops)
- an H-tree quarter, binary branching from met4 down to met1, with one shorting strap on the first or second level that joins the two halves of the tree (exactly one loop)

A mesh has 6 to 16 loads, and every pin sits at the end of its stub. Layers, vias, li1 stubs and load pins are drawn as for the trees. The first mesh of a set draws its clock gate and the second takes the other one, so the meshes of every set hold both. The second line of a mesh file reads "# mesh, SHAPE, N loops", and the line check in tests/cases.test counts the loops against it.

The loops carry load current. If every loop-closing statement is opened at one end, with its wire kept, the T_D of at least one pin moves by 1% or more at tt. With every load pin at 2 fF, the slowest pin of a mesh lies between 2 and 50 ps at tt, and on the seen set between 4.0 and 9.9 ps.

Both sets, trees and meshes alike, are rewritten by `tclsh irteb.tcl cases`. The old files of a set are removed first. tests/cases.test checks that the committed files equal the generator's output, so a change in the generator must be committed together with the new files.

Nothing in the product is chosen by looking at the unseen set.
