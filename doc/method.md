# Method

A clock-gate net is an RC tree driven at its root by the clock gate's GCLK pin. We bound the voltage at each load pin between two waveforms that no linear RC tree with the same time constants can leave, and we check the bounds against ngspice on every tree that the tests hold.

## Trees

A net file gives the driver node, the wire segments with their layer and length, the vias and the load pins. Wire resistance per um is RPERSQ / WIDTH and capacitance per um is CPERSQDIST * WIDTH + 2 * EDGECAPACITANCE, read from the corner's technology LEF (nom, max, min for tt, ss, ff). Via resistance is the cut layer's RESISTANCE. Each segment is cut into pi sections of at most 5 um, with half of each section's capacitance at each end. A load pin adds its delay-matched capacitance (Load pins) for the edge being bounded, so a tree has different time constants on the rising and falling edges.

| Statement | Meaning |
|---|---|
| `net NAME` | net name |
| `driver NODE CELL PIN` | root of the tree |
| `segment FROM TO LAYER LENGTH_UM ?WIDTH_UM?` | wire, cut into pi sections |
| `via FROM TO CUT ?COUNT?` | via resistance, no capacitance |
| `resistor FROM TO OHMS`, `capacitor NODE FARADS` | abstract elements for hand cases |
| `load NODE INSTANCE CELL PIN` | load pin |
| `output NODE` | output without a load pin |

Any segment, via or resistor may join two nodes that are already joined, and so close a loop. A net whose resistors close a loop is a mesh (Meshes). Parallel statements between the same two nodes are allowed. A node that does not reach the driver, a resistance that is not positive, an unknown layer and a load on a missing node are errors that name the file and line.

## Time constants

R_ki is the resistance shared by the paths from the root to k and to i. For an output i we compute T_Di = sum R_ki C_k, T_Ri = sum R_ki^2 C_k / R_ii and T_P = sum R_kk C_k, as in Rubinstein, Penfield and Horowitz. The tightened constant is equation (1.1) of "Improved Signal Delay Bounds for RC Tree Networks" (Standley and Wyatt, Theorem 1), T_Pi = max(T_Di, max over leaves l of sum R_ki R_kl C_k / R_il). With w_k = R_ki C_k, the numerator F(l) = sum w_k R(lca(k, l)) is the sum over the path to l of r_u B(u), where B(u) is the sum of w over the nodes below u. Below the node a where l leaves the path to i, R_ki = R_aa, so F(l) / R_il = P(a) / R_aa + T_D(l) - T_D(a), with P(a) the sum of r_u B(u) over the path to a. One pass over the tree gives every node's T_D, its sum of R_ki^2 C_k (which moves from a node's parent by (R_kk^2 - R_pp^2) times the capacitance below k) and the two largest leaf T_D under each node's children; each output then costs one walk up its path (`::irteb::rctree::analyse`). Every sum runs over the resistors in node order as r_u times the capacitance below u, so a line loaded only at its end has T_D = T_Pi = T_P bit for bit. T_Pi never exceeds T_P (Theorem 1), and it is kept as computed, so that a fault which raises it past T_P shows on tightened_looser. On every committed net it rounds less than 1e-15 of its component's T_P above that (test rctree-order-3; 3.2e-16 on the hand case single_rc), far under the 1e-6 ps at which looser_ps is printed. T_R is capped at T_D. Because 0 <= R_ki <= R_ii, T_R = sum R_ki^2 C_k / R_ii is at most T_D = sum R_ki C_k, with equality when every capacitance sits where R_ki = R_ii (a lumped RC), so T_R > T_D can only be a rounding, and the bounds' closed form needs T_R <= T_D. The tests compare T_Pi with form (1.2) and with a brute-force sum on every generated tree.

A tree with more than one resistor on its root is separable (Definition 2). It is split at the root and T_Pi is taken inside the component that holds the output, while the original bound keeps the T_P of the whole tree. The study report gives the tightening of such a tree as two factors, the split and Theorem 1.

## Meshes

A clock mesh has resistor loops, so R_ki is no longer the resistance of a shared path. We take R from the conductance matrix instead: G over every node but the driver pin, which the driver holds, and R = G^-1. Fact 1 of "Signal Delay in Leaky RC Mesh Models for Bipolar Interconnect" (O'Brien and Wyatt, Section VI) gives 0 <= R_ki <= min(R_ii, R_kk), so the state constraints of Step bounds and their bounds hold as for a tree, and T_R <= T_D <= T_P.

- The reader walks the net breadth first from the driver. The first branch to reach a node puts it in a spanning tree. A branch that meets a node already reached is cut into its pi sections like any other, and its last section becomes a link, a resistor between two nodes of the tree. The SPICE decks and the SPEF carry the links beside the tree's resistors.
- lib/mesh.tcl builds G from the same 5 um pi sections, orders the nodes by reverse Cuthill-McKee and factors G once as L D L^T over its envelope. One solve G y = C gives T_D at every node. One solve per output node gives column i of R, and with it T_Ri = sum R_ki^2 C_k / R_ii. T_P = sum R_kk C_k needs the diagonal of R, which comes from the same factor by the Takahashi equations, whose entries stay inside the envelope. The net reader factors G once and keeps the factor, so both edges and every set of pin capacitances reuse it. A pivot below 1e-12 of its diagonal entry stops the net with the file and line of the node when the file is read, because G is then singular (a floating island).
- A mesh gets the original bound only, with T_P. Theorem 1 of "Improved Signal Delay Bounds for RC Tree Networks" (Standley and Wyatt) is proved for trees, so T_Pi is not computed for a mesh. The SDF's min and max of a mesh net are its original delay bounds. The report marks each mesh and says so. tightened_looser and tightening are taken over the trees, and the enclosure bench prints how many mesh outputs it judged with the original band alone (mesh_outputs).

The tests hold the mesh code to the tree code on every generated tree (T_D, T_R and T_P within 1e-11 relative; the largest difference was 6.1e-13), to a dense inverse of G (tcllib math::linearalgebra) on small random meshes, and to a hand square worked out by hand: four resistors R fed at one corner a, C at each of the other corners b, c and d, with R = (R/4) [3 1 2; 1 3 2; 2 2 4] over b, c and d, so T_D is 1.5RC at b and c and 2RC at d, and T_P = 2.5RC. Fact 1 is checked on every column of R of every generated mesh, and a node order that widens the factor more than twice gives the same figures. As a second simulation, the area above the linear ngspice step response of the hand square (1 kohm, 10 fF) at d and at b equals T_D within 0.1% (tests/mesh.test).

In the CI run of `signoff run signoff/irteb.toml` at commit 104de5f, the enclosure bench judged the six generated meshes (61 outputs, 366 waveforms a corner) against their original bands, and every sample lay inside. The worst distance, negative inside, was -0.009 ps at tt, -0.015 ps at ss and -0.005 ps at ff, each on unseen_mesh_01 behind the step. In the accuracy bench of the same run the mesh unseen_mesh_01 met the limits like every other net. Its largest typ wire error against the real stage was -0.108 ps (-1.23%) at tt, -0.040 ps (-0.32%) at ss and -0.098 ps (-1.66%) at ff, and its largest typ stage error 0.369 ps (0.09%), 0.075 ps (0.02%) and 0.100 ps (0.04%).

`tclsh irteb.tcl mesh-speed` (`make mesh-speed`) times the constants of a 400-node mesh with 16 pins on one core: a 20 by 20 met2 grid at a 4 um pitch, 361 links, both edges, the median of three passes. In its run at commit 4b975a4 the constants took 0.345 s (0.341 to 0.383 s over the passes) and reading and cutting the file 0.043 s, where the goal is 2 s. It is a benchmark: no test or bench reads its times.

## Step bounds

The normalized distance to go g of a rising step response obeys f' = -g, f(0) = T_Di, g(0) = 1 and T_Ri g <= f <= T g, with g never increasing ("Signal Delay in Leaky RC Mesh Models for Bipolar Interconnect", O'Brien and Wyatt, Section VI). The maximum-time trajectory gives the lower voltage bound and the minimum-time trajectory the upper one:

| Bound | Piece | Value |
|---|---|---|
| lower | t <= T_D - T_R | 0 |
| lower | T_D - T_R <= t <= T - T_R | 1 - T_D / (t + T_R) |
| lower | t >= T - T_R | 1 - (T_D / T) exp(-(t - T + T_R) / T) |
| upper | 0 <= t <= T_D - T_R | 1 - (T_D - t) / T |
| upper | t >= T_D - T_R | 1 - (T_R / T) exp(-(t - T_D + T_R) / T_R) |

T is T_P for the original bound and T_Pi for the tightened one, in the same code. The single-pole estimate is 1 - exp(-t / T_D) (Section V), and the Elmore delay is T_D itself. Each bound keeps its antiderivative W, so that a saturating ramp of duration T_sat moves it to (W(t) - W(t - T_sat)) / T_sat, the convolution of Section VII. A falling edge is the mirror image. Delays are read at the Liberty threshold: a step's by the closed forms of (50) to (54), a ramp's by the bracketed Newton inversion that the judge uses (Enclosure). The lower delay bound comes from the upper voltage bound. tests/bounds.test holds both within 1e-6 ps of a bisection with 100 halvings at every output of every generated tree, both edges, a step and three ramps (8,640 crossings, largest difference 4e-13 ps).

## Clock gates

Each net is driven by its own clock gate, sky130_fd_sc_hd__dlclkp_2 or __sdlclkp_4 (GCLK), with GATE high and SCE low. The drive stage puts the clock gate on the net's linear tree, the load pins as their charge-matched capacitances (Load pins, section Pin model of the drive stage), and drives CLK from a saturating ramp. CLK is held low, ramped up, left to settle and ramped down in one transient, because a falling edge from a DC point with CLK high would find the latch closed and GCLK at 0. Rise figures come from the first edge and fall figures from the second.

| Figure | Definition |
|---|---|
| driver delay | CLK at its input threshold to the driver pin at its output threshold, both 50% |
| driver slew | time between the slew thresholds (20% and 80%) at the driver pin, divided by slew_derate_from_library |
| T_sat | the saturating ramp with the same threshold crossings: the time between the slew thresholds over their share of the swing |

All thresholds come from the header of the corner's kit Liberty. The derate is 1.0 in all three corners. The CLK input slews are given in the same Liberty sense. The default is 50 ps and 250 ps (20% to 80%), a sharp clock-tree edge and a slow one. Each SDF holds the figures of its own slew only, so a clock with another slew needs a study run at that slew (`-slews`).

- Each net is placed twice in a deck, a rising copy with the rise pin capacitances and a falling copy with the fall ones. A deck holds at most 1,000 transistors of clock gates and 5,000 linear nodes, loads the models once and runs each input slew in turn with `alterparam` and `reset`. Only CLK and the driver pins are saved.
- A pin's capacitance depends on the slew that reaches it, and that slew is what the stage measures. The first pass therefore runs the first input slew with every pin at its middle probe ramp, and the second pass runs every input slew with the pins at the T_sat that the first pass measured. The study prints how far the pins would still move at the second pass's own slews (pincap_residual_pct).
- The gap after each CLK edge is long enough for the driver pin to settle within 1% of the rail, and the stage checks that it did before each edge and at the end. Each input slew of a deck has its own gap and stop, set with `alterparam` (tclk and tfall) before its `reset`, so the 50 ps run does not wait out the 250 ps ramp. CLK rises 20 ps into the transient.
- The first pass has no measured figure, so its gap is the input ramp plus 1 ns plus five time constants of the net's total capacitance behind 10 kohm. A later pass takes the input ramp plus 50 ps plus the largest sum, over the deck's nets, of the driver delay and 2.5 output T_sat that the pass before measured (each the larger of its two edges). The batches are still cut on the slowest input ramp with a 0.2 ns margin. In the runs below no driver pin was more than 1.2 mV from its rail at a check, against a limit of 16 to 19.5 mV.
- The first pass only picks the pin capacitances for the second. It leaves the step to ngspice's truncation-error control, with tstep 10 ps, tmax 100 ps and chgtol lowered to 1e-18 C. The default chgtol of 1e-14 C is more than the whole charge of a load pin, and with it the steps followed tmax alone. The long first-pass gaps then cost a few dozen time points each.
- Later passes hold tstep and tmax at 1/40 of the shortest output T_sat of the deck's nets that the pass before measured, both edges and every input slew, kept between 1 ps and 5 ps. The truncation-error control does not serve here, because `meas` reads each crossing off the straight line between two time points. On the heaviest tt deck of the former rules a 20 ps tmax left to the solver moved a fall slew by 10% against a fixed 0.5 ps step, and with chgtol at 1e-18 C and trtol at 0.1 a slew still moved by 0.18% on 1,314 points a run. The former fixed 2 ps step took 1,430 points a run there and moved the fastest fall slew (37.6 ps) by 0.109%, which is why the floor is now 1 ps.

We checked the rules on the heaviest deck of each pass at every corner, the one with the most nets times time points, against the same deck with tstep and tmax four times finer. For the first pass trtol was also cut from 7 to 0.4375, a sixteenth, which shortens the steps of the truncation-error control fourfold at second order. Every delay and slew of every net, edge and input slew was compared. The decks come from `signoff sim signoff/irteb.toml enclosure --corner CORNER` on the working tree of commit dc9be08 with these rules.

| Corner | Deck | Nets | Step | Largest delay move | Largest slew move |
|---|---|---|---|---|---|
| tt | drive_p2_1 | 11 | 1.57 ps | 0.015% (0.038 ps) | 0.079% (0.046 ps) |
| ss | drive_p2_1 | 11 | 2.32 ps | 0.010% (0.022 ps) | 0.072% (0.039 ps) |
| ff | drive_p2_2 | 12 | 1.79 ps | 0.028% (0.059 ps) | 0.082% (0.038 ps) |
| ff | drive_p2_1, the finest step | 9 | 1.20 ps | 0.029% (0.058 ps) | 0.080% (0.041 ps) |
| tt | drive_p1_1 | 7 | solver | 0.15% (0.24 ps) | 1.6% (0.94 ps) |
| ss | drive_p1_1 | 7 | solver | 0.18% (0.44 ps) | 1.7% (1.37 ps) |
| ff | drive_p1_1 | 7 | solver | 0.11% (0.13 ps) | 1.3% (0.63 ps) |

The first pass moves about as much as the former fixed 10 ps step did (0.13% and 1.8% on the same tt deck against a 2.5 ps step), and its figures are not printed. What it feeds was checked by calling the drive stage of the same tree on the enclosure nets and pin capacitances with the first pass four times finer (first_step 2.5 ps, first_longest 25 ps, trtol 0.4375) and comparing the second pass. The driver delays moved by at most 0.013% (ss), the driver slews by 0.064% (ss, at most 0.056 ps) and the second pass's pin capacitances by 0.076% (ff). pincap_residual_pct was 0.060, 0.047 and 0.185 at tt, ss and ff with the finer first pass, and 0.077, 0.073 and 0.198 with the rule.

Against the former rules the enclosure bench printed the same escape, looser and tightening figures at all three corners, except escape_ramp_ps at tt (-0.000759 to -0.000760 ps). The least and greatest driver slews moved by at most 0.063% (ff, dlclkp_2 fall, 28.616 to 28.598 ps), and pincap_residual_pct went from 0.0625, 0.0515 and 0.1888 to 0.0773, 0.0729 and 0.1977 at tt, ss and ff. The drive stage took these ngspice time points (accepted points of every transient, summed over the pass):

| Corner | First pass, former | First pass, now | Second pass, former | Second pass, now |
|---|---|---|---|---|
| tt | 13,532 | 2,894 | 17,366 | 15,036 |
| ss | 12,450 | 2,602 | 21,662 | 18,902 |
| ff | 13,660 | 3,034 | 18,066 | 16,203 |

Run again in pairs on the same cores, the decks took this CPU time (Newton iterations in parentheses). The finer step of the fastest ff deck (1.20 ps against 2 ps) cost 29% more there, and the windows saved it back over the pass.

| Corner | First pass, former | First pass, now | Second pass, former | Second pass, now |
|---|---|---|---|---|
| tt | 50.9 s (31,125) | 26.8 s (8,687) | 161.2 s (39,439) | 139.5 s (34,939) |
| ff | 44.3 s (32,252) | 24.8 s (9,266) | 175.2 s (40,807) | 161.9 s (37,657) |

## Enclosure

Each tree is simulated as a linear circuit, the load pins as their delay-matched capacitances, at reltol 1e-6, abstol 1e-15, vntol 1e-9 and a step of at most T_sat / 50 and 0.2 ps, with Gear integration and trtol 0.1. The trapezoidal rule rang on stubs whose time constants are femtoseconds, and at the corner of a ramp it put samples 1.04e-5 of the swing past the rail, just beyond the floor below. With Gear and trtol 0.1 the same deck (the tt enclosure bench's trees with trunk_with_spur) stayed within 1.1e-6 of the rails, for 2% more samples. Every tree is driven by an ideal step (a 1 fs edge) and by an ideal saturating ramp of each T_sat that its clock gate measured at each input slew, each edge with its own T_sat. The step takes the pin capacitances of the first input slew. A rising copy and a falling copy of each tree sit side by side in one deck, up to 5,000 nodes and 8e6 nodes times time steps a deck, and trees are put into decks in order of their stop time. Before the second limit the enclosure bench at tt had five decks of 5 to 52 s. A deck runs until every output's original lower bound is within 1e-5 of the rail, since every later sample is decided by the floor below.

The bounds of a ramp input are the step bounds moved by the convolution of Section VII, y(t) = (W(t) - W(t - T_sat)) / T_sat. Above half the swing the same value is taken as 1 - (H(t - T_sat) - H(t)) / T_sat, with H the area still to go. Near the rail the two W are large and nearly equal, and their difference lost the digits that tell the original band from the tightened one. On a 500 ps ramp that showed as a tightened band 0.7 ps outside the original.

Every sample is judged against both bands:

- A sample is inside when lower(t - 0.5 ps) <= v(t) <= upper(t + 0.5 ps), mirrored on a falling edge.
- A sample outside that by less than 1e-5 of the swing is counted inside, because this is ten times the solver's reltol. The bench prints how many samples the floor decided.
- A waveform whose last sample comes before its output's original lower bound is within 1e-5 of the rail is refused, because the floor would otherwise pass a tail that was never simulated. This check reads the floor, not the deck's own stop level.
- The distance of a sample from the unshifted band is the time from the sample to the point where the upper bound first reaches its level less the floor, or from the point where the lower bound reaches its level plus the floor. `escape_ps` is the largest distance outside either band, negative when every sample is inside. The bench also prints it for steps and ramps apart.
- `looser_ps` compares the two bands at the same times. Only where a tightened value lies outside the original one is it converted to a time. It is printed at 1e-6 ps.
- A mesh has the original band alone (Meshes). Its waveforms count toward `escape_ps` and `escape_original_ps`, and `escape_tightened_ps`, `looser_ps` and `tightening_min` are taken over the trees. The bench prints how many mesh outputs and waveforms it judged (`mesh_outputs`, `mesh_waveforms`).

Judging is exact but does not evaluate the bounds at every sample. Samples are taken in blocks of 32. Both bounds are nondecreasing in time, so a block whose levels lie between the lower bound at its last time and the upper bound at its first time (each shifted by 0.5 ps) is inside at every sample. Within a block a ramp bound cannot rise faster than its step bound's rise across the block over T_sat, which gives each sample a straight line that it may be held to. The lines of a block are evaluated for all of its samples in one list pass, and only the samples that they leave are compared with the bounds themselves. The worst distance is found by branch and bound with the same tests: a sample is inverted only when it could lie as far out as the worst found so far. A step inverts by the closed forms of (50) to (54). A ramp inverts by Newton steps on a bracket that the step response and the step response delayed by T_sat give. tests/enclosure.test holds the block judge to a plain loop over every sample. Tightened and original values are compared at each block's shifted end times.

The samples that a block leaves to the search are inverted from its last to its first. At the foot of an edge the distance grows sample by sample, so a search in time order would find a new worst at every sample and invert hundreds of them on one waveform. Of equal distances the judge keeps the sample that the seeds and then a search in time order would meet first, so the order changes neither a distance nor the level reported with it.

The linear decks write each group of up to 40 vectors with ngspice's `write` as a binary rawfile (`set filetype=binary`), and the judge and the td_area bench read its header and its little-endian doubles with one `binary scan`. A file whose header lacks a field, whose data are complex, whose point count does not match its bytes, whose variables do not start with time or name one twice, or which holds a NaN or an infinity is refused with one line that names it.

We ran `signoff sim signoff/irteb.toml enclosure --corner ss` and the same for td_area in two copies of the working tree over commit ea28642, one with wrdata text and one with rawfiles. IRTEB_SHARED named one folder for both, so the loads and drive decks ran once and only the linear decks, whose text differs, ran in each copy. Reading the 53 files of the 20 linear decks (6,540,756 values) in a Tcl process of its own took 22.1 to 24.9 s of CPU as text and 3.7 to 4.3 s as rawfiles, three reads each. With every deck reused, the enclosure bench took 65.7 and 75.0 s of CPU as text and 42.6 and 44.0 s with rawfiles. Its judge_s, which is wall time, ran from 52.5 to 70.1 in four runs as text and from 31.4 to 52.3 in four with rawfiles. The 20 decks, run again three at a time under /usr/bin/time, took 64.9 s of ngspice CPU with wrdata and 61.9 s with `write`. Every value in the rawfiles printed at 13 significant digits equals its wrdata text. Every printed figure of both benches stayed as it was except floor_samples, which rose from 274,842 to 612,114. The text held 13 significant digits, which moves a level by up to 5e-13 of the swing, and it gave 215,220 samples within that of 1 V as exactly 1. A sample that close outside a band near the rail was read as inside and is now decided by the floor. A copy whose reader rounded every value to 13 digits printed 274,842 and every other figure again.

We timed the judge on the waveforms of one run of `signoff sim signoff/irteb.toml enclosure --corner C` at each corner, in a copy of commit 0e9d954 and in a copy with tests/faults/leaf_max_as_min.patch applied. Each set of waveforms was judged again in a Tcl process of its own with the judge of 0e9d954 and with the present one, side by side on the shared machine, and every verdict of every waveform came out equal to the last bit. CPU seconds of reading, normalizing and judging every waveform:

| Waveforms | Before | After | Of which judging, before and after |
|---|---|---|---|
| tt | 86.8 s | 70.8 s | 56.5 s, 42.6 s |
| ss | 100.3 s | 87.6 s | 61.8 s, 49.7 s |
| ff | 83.8 s | 69.3 s | 56.8 s, 43.7 s |
| tt, fault copy | 99.9 s | 74.3 s | 69.4 s, 46.1 s |
| ss, fault copy | 109.6 s | 89.0 s | 72.0 s, 53.1 s |
| ff, fault copy | 98.4 s | 71.7 s | 71.1 s, 46.2 s |

Reading the files took 20 to 30 s of each and normalizing 5 to 9 s, most of the reading being Tcl's conversion of text to doubles. The bench's own `judge_s` is wall time and moves with the load on the machine. In the same copies it printed the following, with every other figure of the bench unchanged:

| Corner | judge_s before | judge_s after | fault copy before | fault copy after |
|---|---|---|---|---|
| tt | 97.7 | 74.5 | 114.4 | 67.4 |
| ss | 87.6 | 82.1 | 103.5 | 77.5 |
| ff | 80.0 | 65.9 | 64.3 | 64.0 |


### T_D against the step response

T_D of a linear network is the area above its normalized step response, so ngspice gives a second value of every T_D that the bounds and the SDF use, on trees and meshes alike. The td_area bench runs the enclosure bench's nets, loads stage and drive stage, then the step decks alone. It takes the area above every step waveform by the trapezoidal rule, from the step's origin (the middle of the 1 fs edge, where the level is interpolated) to the last sample. A waveform whose last sample lies farther than the judge's floor (1e-5 of the swing) from the rail is refused, because its tail would be left out, and so is an empty or garbled one.

| Row | Figure | Limit |
|---|---|---|
| td_area_excess | largest \|T_D - area\| less the larger of 0.5% of T_D and 0.005 ps, over every load pin and edge of every tree and mesh | 0 ps |

Step entries and ramp entries are cut into decks apart, by the same rule, so that the step decks of the two benches are the same text and simulate once under IRTEB_SHARED. At tt the td_area bench took all four of its step decks from the enclosure bench's runs. The cut left every escape, looser, tightening, slew and pin capacitance figure of the enclosure bench at tt as it was, while its sample counts moved (samples from 5,157,878 to 5,220,748 and floor_samples from 164,707 to 210,291), because every waveform of a deck takes the deck's time steps.

tests/faults/mesh_links_open.patch leaves every link out of G, so each mesh is bounded as its spanning tree while ngspice still simulates the mesh. The table gives `signoff sim signoff/irteb.toml td_area --corner C` on the working tree over commit dc9be08, with IRTEB_SHARED set, and the same in a copy with the patch applied. Each run measured 576 waveforms at 288 outputs of 40 nets.

| Corner | td_area_excess_ps | Largest difference over T_D | Worst pin | ngspice time of the step decks | With the patch | Its worst pin |
|---|---|---|---|---|---|---|
| tt | -0.004791 | 0.103% | unseen_05 ff1/CLK, fall | 25.8 s | 0.681 ps | seen_mesh_01 lat8/GATE, rise |
| ss | -0.004755 | 0.100% | seen_05 ff2/CLK, fall | 18.6 s | 0.801 ps | seen_mesh_01 lat8/GATE, rise |
| ff | -0.004816 | 0.099% | seen_11 ff1/CLK, rise | 19.7 s | 0.576 ps | seen_mesh_01 lat8/GATE, rise |

The worst pins of the product are short ones (T_D under 1 ps), where the 0.005 ps part of the limit holds and the area lies within 0.0003 ps of T_D. With the patch, T_D at seen_mesh_01 lat8/GATE lay above the area by 9.18% (tt), 7.37% (ss) and 11.40% (ff) of T_D. The enclosure bench in the patched copy at tt met every row, with escape_ps at 0.000410 as without the patch and no sample outside a band, so the enclosure bench does not see the fault. The ngspice time at tt is that of the enclosure bench's runs, which the td_area bench reused, and every run shared the machine with other work. tests/area.test holds the area of a single RC (1 kohm, 10 fF) to RC, from a sampled exponential within 1e-5 and from its own step deck within 1e-4 (7.9e-5 in our run), and shows the patch moving T_D of the hand square at d from 20 ps to 30 ps.

## Real stage

The real stage is the ngspice truth for the accuracy figures. Each net's clock gate, the wire of its tree and the real load cells are placed together in one circuit, from the project's netlists (build/netlists in a study, the signoff netlist in the accuracy bench's reference). The tree carries its wire R and C only, because the load cells bring their own pin capacitance, and for the same reason one copy of a net serves both edges.

- The clock gate is tied as in the drive stage (GATE high, SCE low). Each load cell has the held inputs of the loads stage, and its open outputs float on nodes of their own. A held pair of levels (DE of edfxtp_1) keeps its first level through the rising CLK edge and switches to the second at the middle of the high phase.
- CLK is held low, ramped up, left to settle and ramped down in one transient, for every input slew of the study. Rise figures come from the first edge and fall figures from the second.
- A deck holds at most 1,000 transistors (clock gates and load cells), loads the models once and runs each input slew with `alterparam` and `reset`, each with a step of its own (below). Only CLK, the supply, the driver pins and the load pins are saved, and every deck prints its peak memory.
- Nets are cut into decks in order of the time that they need to settle. The cut minimizes the sum over decks of transistors times the deck's gap, plus a fixed cost of 200 transistors for 1 ns a deck, so that a long net does not stretch the transient of many short ones. A deck of more than one net is also held to 1.0e-6 transistor seconds (transistors times the longest time that a net needs after an edge). Without that, a deck of three nets (900 transistors, about 1.6 ns after each edge) took 104 s at tt while the other three took 27 to 43 s, and it set the bench's time.
- A net larger than a batch (1,000 transistors or 5,000 tree nodes) runs in a deck of its own, because a clock gate on a 32- or 64-bit register drives 40 to 64 flip-flops. The drive stage does the same with its own limits.

The peak memory of a real-stage deck is about 32 MB plus 0.53 MB a transistor, a fit to the decks of a sign-off. A net whose own deck would need more than 3,000 MB by this fit (more than 5,600 transistors) is refused before any deck is written, with one line that names it and gives the estimate. The ceiling lies above the largest net that a clock gate's max_capacitance allows with its wire. sdlclkp_4 at ff may drive 0.706 pF, about 120 flip-flops on a comb (4,200 transistors and 2.3 GB by the fit).

The hand comb tests/cases/wide/comb64.net puts sdlclkp_4 on a met2 spine of 64 teeth at an 8 um pitch, each a 10 um met1 stub to one load pin, the four kinds in turn (1,852 transistors, 326 tree nodes). `tclsh irteb.tcl study -corner tt -cases tests/cases/wide` and the same at ss, on the working tree of commit ea28642, ran its real stage as one deck at both default input slews:

| Corner | Deck time | Peak memory | By the fit |
|---|---|---|---|
| tt | 198 s | 1,010.5 MB | 1,013.6 MB |
| ss | 214 s | 1,026.7 MB | 1,013.6 MB |

The two ran side by side, beside other work on the machine. With the former fixed 2 ps step the tt deck took 498 s, on a machine that ran about 14 jobs on eight cores.

The gap after each CLK edge is the driver delay plus the longer of two output ramps (T_sat) and the time at which the original lower bound of the slowest pin comes within 1e-5 of the rail, all 25% longer, plus 0.2 ns and the slowest input ramp. Delay and T_sat are the drive stage's. A clock gate on a long net is closer to an exponential than to a ramp, and reaches 99% about 1.7 T_sat after its 50% point. Without the drive stage's figures, 1 ns plus five time constants of the net's capacitance behind 10 kohm stands in for the delay and the ramps.

Each run takes one step (tstep and tmax) for its whole transient. It is the T_sat of its CLK ramp over 10 or the shortest output T_sat of the deck's nets over 40, whichever is shorter, kept between 2 ps and 4 ps. The output T_sat are the drive stage's, over every net of the deck, both edges and every input slew. A deck that holds a net without the drive stage's figures runs at 2 ps.

- The output ramp sets the driver slew. At 2 ps the fastest output ramp of the accuracy sample (unseen_01 falling at tt, T_sat 70 ps) has 35 steps, and its driver slew was 0.09% from a run at 0.5 ps.
- The CLK ramp drives the clock gate's inner edges and so sets the driver delay. On unseen_07 at tt, one step of 16 ps over the run of the 50 ps input slew moved the falling driver delay by 0.12% from 2 ps, and one of 8 ps by 0.03%.
- The 4 ps ceiling comes from the judged tails, not from the edges. `real_escape_ps` is read where a load pin is about 20 µV from the rail, so it follows the solver's path through the tail. With one step over the whole deck of unseen_07 at tt it was 3,323.63 ps at 0.5 ps, 3,323.65 ps at 2 ps, 3,323.62 ps at 4 ps, 3,324.33 ps at 8 ps and 3,325.18 ps at 16 ps, and 3,332.61 ps with a step of 8.3 ps on the 50 ps slew.
- ngspice's own truncation-error control does not hold the edges. With tmax at 10 ps and the default tolerances, the heaviest deck at tt stayed at tmax through the edges and its fastest driver slew moved by 1.8% from 0.5 ps. With trtol 0.25, chgtol 1e-17 and tmax at 50 ps it took steps of 1 to 2 ps on the edges, and the same slew still moved by 0.2%, for 56% of the time points of a fixed 2 ps.

We held the rule against the same decks with every step divided by 4, on the decks of the accuracy bench at each corner: the heaviest deck that the rule changes, the deck of unseen_07 (the longest net, at the ceiling) and, at tt, the heaviest deck of all, which stays at 2 ps. The decks were those of `signoff sim signoff/irteb.toml accuracy --corner X` in a copy of the working tree on commit 0e9d954 with this rule. They were run through `::irteb::real::prepare` and `::irteb::spice::run`, and the reference had time_step and longest_step divided by 4 and input_steps and output_steps multiplied by 4 (at tt on real_1, the same deck with its `tran` lines at 0.5 ps). Each figure is the largest difference over every pin, edge and input slew of the deck. The escapes are the deck's worst, as the bench takes them, and real_escape_ps is the bench's own figure on the decks of unseen_07.

| Corner | Deck (nets) | Step (ps) | Driver delay | Driver slew | Wire delay (ps) | Stage delay | real_escape_ps (ps) | real_escape_edge_ps (ps) | real_delay_escape_ps (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | unseen_01, 02, 04 | 2.00 | 0.007% | 0.091% | 0.002 | 0.006% | -0.15 | 0.002 | 0.001 |
| tt | unseen_03, 08 | 3.08 | 0.007% | 0.075% | 0.003 | 0.008% | -0.51 | 0.001 | 0.000 |
| tt | unseen_07 | 4.00 | 0.006% | 0.003% | 0.008 | 0.005% | -0.015 | 0.002 | 0.000 |
| ss | unseen_04, 03 | 4.00 | 0.014% | 0.054% | 0.005 | 0.013% | -0.057 | 0.001 | 0.002 |
| ss | unseen_07 | 4.00 | 0.005% | 0.003% | 0.005 | 0.005% | 0.069 | -0.010 | 0.000 |
| ff | unseen_04, 03, 08 | 2.36 | 0.007% | 0.073% | 0.003 | 0.007% | -0.10 | 0.002 | 0.000 |
| ff | unseen_07 | 4.00 | 0.004% | 0.006% | 0.001 | 0.004% | 1.07 | 0.007 | 0.001 |

Every driver delay, driver slew and stage delay moved by less than 0.1%. The wire delays run down to 0.43 ps, where 0.1% means nothing, so they were held to 0.05 ps instead, and none moved by more than 0.008 ps. The edge and delay escapes moved by 0.01 ps at most. The tail escape moved by 1.07 ps at ff (0.04% of 2.8 ns), and by 0.15 ps on the 2 ps deck at tt against 0.5 ps, so neither the old step nor the new one holds it to 0.05 ps.

The whole accuracy bench was run at each corner in that copy, once at commit 0e9d954 and once with this rule (`signoff sim signoff/irteb.toml accuracy --corner X`). Apart from real_escape_ps, every printed figure moved by 0.011 at most in its own unit (ps, mV or percentage points), and no row changed. Time points are the ngspice rows of every run of the stage. The CPU time is the sum over the stage's decks, each run again on its own with /usr/bin/time, three at a time on a machine that other runs shared.

| Corner | real_escape_ps | real_escape_edge_ps | typ_excess_ps | stage_excess_ps | path_error_pct | Time points | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt, 2 ps | 3,323.649 | 60.799 | -1.7266 | -8.1333 | 0.1295 | 27,676 | 229 |
| tt, rule | 3,323.616 | 60.800 | -1.7264 | -8.1333 | 0.1295 | 16,236 | 169 |
| ss, 2 ps | 4,535.369 | 82.849 | -1.6753 | -12.1588 | 0.2959 | 39,531 | 261 |
| ss, rule | 4,535.448 | 82.843 | -1.6741 | -12.1617 | 0.2968 | 21,061 | 152 |
| ff, 2 ps | 2,842.442 | 49.084 | -1.7851 | -5.8147 | 0.2525 | 24,853 | 213 |
| ff, rule | 2,843.458 | 49.090 | -1.7850 | -5.8147 | 0.2484 | 15,836 | 159 |

| Figure | Definition |
|---|---|
| driver delay | CLK at its input threshold to the driver pin at its output threshold |
| driver slew | Liberty slew at the driver pin, as in the drive stage |
| wire delay | driver pin at its output threshold to the load pin at its input threshold |
| stage delay | CLK at its input threshold to the load pin at its input threshold |

All thresholds come from the header of the corner's kit Liberty (50%, slews 20% to 80%). A failed measure, a missing or garbled line in the log, a delay or slew that is not positive, or a driver or load pin that is not within 1% of its rail before the falling CLK edge and at the end stops the stage with the run folder's name.

### Real-cell waveforms

Each load pin's waveform is judged against the ramp bounds of its linear tree (`::irteb::enclosure::judge`), with the pin capacitances taken at the T_sat that the real run measured at the driver pin. The ramp starts at the driver pin's first slew crossing less that share of T_sat. The rising edge is judged from the rising CLK edge to the falling one, and the falling edge from there to the end. The results are nonlinearity findings. They are reported per net and pin and never gate.

- The real pins are pulled past the rails by the cells' coupling, by up to 61 mV at tt on the accuracy sample. No bound leaves the rails, so such a sample would lie infinitely far outside the band. Levels are therefore held to the rails for the judge, and the largest excursion is reported apart (`real_beyond_mv`).
- The clock gate's output is not a saturating ramp. It approaches the rail with a tail of several hundred ps, and the load pins follow it, while the band closes on the rail within about 12 T_P of the ramp's end. `real_escape_ps` is therefore large (3.3 ns at tt, set by the long net unseen_07) and says more about the driver's tail than about the tree.
- To tell the tail from the edge, the stage keeps the level of each pin's worst sample and judges the samples between the Liberty slew thresholds (20% to 80% of the swing) apart (`::irteb::real::edge_escape`). The accuracy bench prints both levels and the edge figure (`real_escape_level_pct`, `real_escape_edge_ps`, `real_escape_edge_level_pct`), names the pin of each on stderr, and the report's findings table gives every pin's edge distance with its level. These are findings and gate nothing. The CI sign-off of commit c035b0e gave:

| Corner | real_escape_ps | at level (%) | real_escape_edge_ps | at level (%) |
|---|---|---|---|---|
| tt | 3,323.6 | 99.9989 | 60.8 | 55.8 |
| ss | 4,535.4 | 99.9989 | 82.8 | 58.1 |
| ff | 2,842.4 | 99.9989 | 49.1 | 52.8 |

- The level puts the worst escape of every corner in the tail. The edge figure comes from the driver's shape at mid-swing. In the real stage's waveforms of unseen_07 at tt (`tclsh irteb.tcl study -corner tt` on unseen_01 to unseen_08, which gave the same 60.8 ps, at the 250 ps input slew), the clock gate's output crossed 50% 69 ps before the midpoint of its own 20% and 80% crossings, with a rise T_sat of 1.59 ns, and its load pins ran ahead of the band by up to 60.8 ps near 56% of the swing. The wire delays, which start at the driver's own 50% crossing, stay inside the delay bounds (next item), so the edge figure says how far the clock gate's output is from a saturating ramp, not how far the tree is from its bounds.
- The stage also holds each wire delay to the delay bounds at the same T_sat (`real_delay_escape_ps`). On the accuracy sample every real wire delay lies inside the tightened delay bounds, by at least 0.14 ps (ff) to 0.37 ps (ss).

## Accuracy

The typ column is the single-pole estimate, held to the specification's transistor-level limit against the real stage.

- The typ wire delay of a pin is the single-pole response to a saturating ramp of the T_sat that the drive stage measured on the linear tree, with the pin capacitances taken at that T_sat. It runs from the ramp's crossing of the driver's output threshold to the response's crossing of the load's input threshold.
- The typ stage delay is the drive stage's driver delay, with the pins as their charge-matched capacitances, plus the typ wire delay.
- The limit of an error against an ngspice delay is the larger of 5% of that delay and 2 ps, so the two parts meet at 40 ps. The excess is the error's magnitude less the limit, positive for a miss.

| Row | Figure | Limit |
|---|---|---|
| typ_excess | largest excess of the typ wire delay over every pin, edge and input slew of the sample's unlisted nets | max 0 ps |
| stage_excess | the same for the typ stage delay against the real stage delay | max 0 ps |
| listed_passing | listed nets of the sample that meet both limits at every pin, edge and slew | max 0 |
| typ_refused | nets of the sample for which the product gave no typ figure | max 0 |
| real_escape | largest real-cell distance outside the tightened band | stretch |
| real_escape_edge | the same over the samples between the slew thresholds | stretch |

The accuracy bench reads the signoff netlist on two paths. The product splits it into one file a cell, passes each through lib/netlist.tcl into the bench's own folder, and runs the loads stage, the drive stage and the bounds on what that writes. The reference is the real stage with the signoff netlist included as it is. A fault in what the product reads therefore shows as a difference between the two. The reference runs every net of the sample, and a drive stage of its own on the split netlist, as signoff gives it, sets how long it waits after each edge and its step. No figure of the product's reaches it, so the planted PMOS fault leaves the reference decks as they are. While the product reads the netlist well, the two drive stages write the same decks, which simulate once under IRTEB_SHARED, and in the fault's copy the whole reference is taken from the sign-off's own run.

- The CI sample is the first eight unseen trees (unseen_01 to unseen_08) and the unseen ring mesh unseen_mesh_01 (four loops, ten load pins), at both default input slews and every corner. They hold both clock gates, all four load pins and the long net unseen_07. The eight trees held 1,900 transistors in four real-stage decks. The bench refuses a sample with fewer nets, drivers or pins. At tt on one core the whole bench took 251 s, of which the loads stage took 42 s, the drive stage 39 s and the real stage 168 s.
- The product may refuse a net, for example when its driver slew lies outside the probe ramps. The bench then runs the drive stage on each net alone, names the refused nets in `typ_refused` (max 0) and in its report, and judges the others as usual.
- A net that misses at any pin, edge or slew stands in signoff/pending as `nets:NAME/CORNER`, with its measured error, until it is mended at its cause. The bench reads those rows for its corner. A listed net is left out of typ_excess and stage_excess, and counts in listed_passing once it meets both limits. A listed net that is not in the sample fails the bench, because it could never be judged, and so does a sample whose nets are all listed.
- The bench writes accuracy.md into its folder, with every pin's typ and real delays and errors, the worst excess of each net, the nonlinearity findings and the listed nets.
- The planted fault doubles the channel length of the clock gates' output PMOS (every pfet with GCLK on a diffusion) in the netlists that lib/netlist.tcl writes. Both diffusions are taken because Magic names either one of a symmetric device as its drain. The driver delay of the product grows by far more than the limit, so stage_excess fails at every corner. At ss the slower driver also pushes the rise T_sat of the long net unseen_07 to 4.3 ns, past the probe ramps, so that net is refused and typ_refused fails as well.

## Load pins

A load pin is modelled by two linear capacitances a pin, edge and probe ramp, both taken from the same run, in which the pin is driven through a 2.5 kohm probe resistor from a saturating ramp:

- The delay-matched capacitance gives the same 50% delay at the pin as the real pin. The linear case is solved in closed form. The trees of the bounds read it, and so do the enclosure decks, the single-pole estimate and the bands of the real-cell waveforms, because a wire delay ends at the pin's own 50% crossing.
- The charge-matched capacitance is the charge that the pin draws through the probe, from its settled level before the edge to its own 50% crossing, over the voltage that it moved in that time. A 0 V source in series with the probe carries the current, and `meas ... integ` takes the charge. The drive stage reads it (Pin model of the drive stage, below).

A linear capacitor gives back its own value in both models (tests/loads.test). The cells are the kit's layouts extracted by Magic with coupling capacitance (`signoff extract`), read through lib/netlist.tcl into build/netlists.

At each probe ramp one transient first sets the cell's state with a clock cycle and then takes the measured pin up, lets it settle and takes it down, so the rising and falling capacitances come from one run. Every edge is the probe ramp, and 0.8 ns pass after the end of each edge. The other inputs are held so that no edge after the settling cycle moves the stored value, and only the clock network of the cell switches:

| Cell | Measured pin | Held low | Held high | Open |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_2 | CLK | D | RESET_B | Q |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | D, SCD, SCE | | Q |
| sky130_fd_sc_hd__edfxtp_1 | CLK | D, DE after the settling rise | DE up to the settling rise | Q |
| sky130_fd_sc_hd__dlxtp_1 | GATE | D | | Q |

- The settling rise clocks D = 0 into each flip-flop (SCE low selects D on the scan flip-flop), and the latch takes D = 0 while GATE is high, so Q stays low through the measured edges.
- With DE low the enable flip-flop keeps its own Q, and the operating point gives Q low at tt and ss but high at ff. The stored value matters, because with Q high the CLK rise capacitance at tt came out 1.1% lower at a 490 ps ramp and 3% lower at 3.2 ns. DE is therefore high through the settling rise, so that the cell loads D = 0, and goes low 0.4 ns after that rise ends, while CLK is still high.
- Q is recorded from before the measured rise to the end of each run. A swing of more than a tenth of the supply means that the cell changed state, and the run fails.

### Probe ramps

The capacitance grows with the ramp, most on the rising edge (dfrtp_2 CLK rise at ff goes from 1.80 fF at 40 ps to 4.61 fF at 3.2 ns). Every pin is therefore measured at eight probe ramps, given as the full-swing duration T_sat (0 to 100%) of the saturating source: 40, 75, 140, 260, 490, 920, 1700 and 3200 ps.

- In trial runs on lumped loads the clock gates' 20-80% output slews ran from about 45 ps (sdlclkp_4, 5 fF) to 740 ps (dlclkp_2 at ss, 100 fF), and nets reach about 400 fF. The T_sat of a study (slew / 0.6) thus runs from about 60 ps to about 3 ns, and the list covers that with some margin at both ends.
- The list is geometric, a factor of about 1.87 between neighbours. T_sat spans almost two decades and the capacitance changes across all of them, so equal ratios give every part of the range the same relative resolution.
- We measured every pin once more at the geometric middle of each interval to check the linear interpolation. On the falling edge it was within 0.4% at every corner. On the rising edge it was within 1.2% at tt, 1.6% at ss and 1.7% at ff, except for dlxtp_1 GATE at ff at 2.33 ns, where the interpolated value is 5.1% low. The largest errors sit above 1.7 ns, which only nets well over 100 fF produce, so 0.2 fF is a small part of the load there.

A net takes each pin's capacitance at its own driver's T_sat, rise and fall apart, by linear interpolation in T_sat between the two neighbouring probe ramps (`::irteb::loads::pincaps`). A T_sat below 40 ps or above 3.2 ns is an error that names the net, never a clamp. Note that a step (T_sat = 0) lies outside the list as well.

### Decks and accuracy

Every pin of a study sits in the same decks, each behind its own probe resistor from one ideal ramp source and with its own held inputs, so the pins do not interact. The probe ramps are cut into two decks of about equal time steps (40 to 140 ps, and 260 ps to 3.2 ns), so that the stage takes half as long where two cores are free. Each deck loads the models once and runs its probe ramps in a `.control` loop with `alterparam` and `reset`, so every transient starts afresh. The capacitance files that one deck for all four pins wrote under signoff at tt, ss and ff equal those of one deck a pin in every digit. The step (tstep and tmax) is T_sat / 400, at least 0.5 ps, and reltol is 1e-5. At the default reltol of 1e-3 the Newton error moved the capacitance by up to 0.2% from one step size to another, because the pin lags a slow ramp by a few ps only. We checked the settings at every pin, edge and probe ramp:

| Change | Largest move of a capacitance |
|---|---|
| step halved (T_sat / 800, at least 0.25 ps), tt | 0.008% |
| step halved, ss | 0.004% |
| step halved, ff | 0.029% (dlxtp_1 GATE rise at 3.2 ns) |
| 2 ns instead of 0.8 ns after each edge, ss, ramps up to 260 ps | 0.014% (edfxtp_1 CLK rise at 140 ps) |

The loads stage writes the delay-matched capacitances to loads.txt and the charge-matched ones to loads_charge.txt in the build folder, one line a pin, edge and probe ramp (`CELL PIN rise|fall T_SAT_SECONDS FARADS`). Its reader fails with the file and line on a garbled number, an unknown edge, a repeated ramp, a value that is not positive, a pin with fewer than two ramps, or rise and fall at different ramps.

The loads bench measures both capacitances again in a deck of its own on signoff's netlist, with its own step and a tighter reltol. It integrates the probe current in the circuit, a current-controlled source into 1 fF, where the product uses `meas ... integ`, and takes the pin's crossing as the second rise or fall of the run. Its cap_error row is the larger difference of the two models. In the CI run of `signoff run signoff/irteb.toml` it was 0.009%, 0.007% and 0.024% for the delay-matched and 0.018%, 0.077% and 0.018% for the charge-matched capacitances at tt, ss and ff.

### Measured capacitances

The capacitances below (fF) are those that the loads stage wrote under `signoff sim signoff/irteb.toml loads --corner tt`, and the same with `--corner ss` and `--corner ff`. The columns are the probe ramps T_sat in ps.

| Pin | Edge | Corner | 40 | 75 | 140 | 260 | 490 | 920 | 1700 | 3200 |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| dfrtp_2 CLK | rise | tt | 1.721 | 1.765 | 1.836 | 1.947 | 2.155 | 2.377 | 2.640 | 3.333 |
| dfrtp_2 CLK | rise | ss | 1.638 | 1.650 | 1.669 | 1.700 | 1.754 | 1.834 | 2.032 | 2.259 |
| dfrtp_2 CLK | rise | ff | 1.804 | 1.906 | 2.073 | 2.316 | 2.497 | 2.960 | 3.751 | 4.608 |
| dfrtp_2 CLK | fall | tt | 1.629 | 1.674 | 1.705 | 1.729 | 1.755 | 1.786 | 1.832 | 1.880 |
| dfrtp_2 CLK | fall | ss | 1.565 | 1.592 | 1.612 | 1.625 | 1.641 | 1.663 | 1.694 | 1.759 |
| dfrtp_2 CLK | fall | ff | 1.693 | 1.750 | 1.792 | 1.825 | 1.861 | 1.906 | 1.947 | 1.987 |
| sdfxtp_1 CLK | rise | tt | 1.711 | 1.753 | 1.822 | 1.930 | 2.133 | 2.341 | 2.587 | 3.250 |
| sdfxtp_1 CLK | rise | ss | 1.628 | 1.640 | 1.657 | 1.688 | 1.739 | 1.816 | 2.010 | 2.228 |
| sdfxtp_1 CLK | rise | ff | 1.793 | 1.892 | 2.055 | 2.289 | 2.454 | 2.896 | 3.651 | 4.463 |
| sdfxtp_1 CLK | fall | tt | 1.618 | 1.662 | 1.693 | 1.716 | 1.741 | 1.771 | 1.816 | 1.862 |
| sdfxtp_1 CLK | fall | ss | 1.554 | 1.581 | 1.600 | 1.613 | 1.628 | 1.649 | 1.679 | 1.742 |
| sdfxtp_1 CLK | fall | ff | 1.682 | 1.738 | 1.779 | 1.812 | 1.847 | 1.889 | 1.930 | 1.968 |
| edfxtp_1 CLK | rise | tt | 1.714 | 1.756 | 1.821 | 1.925 | 2.122 | 2.330 | 2.559 | 3.188 |
| edfxtp_1 CLK | rise | ss | 1.631 | 1.643 | 1.660 | 1.688 | 1.737 | 1.811 | 1.998 | 2.212 |
| edfxtp_1 CLK | rise | ff | 1.795 | 1.892 | 2.050 | 2.279 | 2.441 | 2.857 | 3.579 | 4.319 |
| edfxtp_1 CLK | fall | tt | 1.621 | 1.665 | 1.695 | 1.717 | 1.741 | 1.769 | 1.811 | 1.855 |
| edfxtp_1 CLK | fall | ss | 1.559 | 1.585 | 1.603 | 1.616 | 1.630 | 1.649 | 1.676 | 1.734 |
| edfxtp_1 CLK | fall | ff | 1.684 | 1.740 | 1.779 | 1.811 | 1.844 | 1.885 | 1.924 | 1.963 |
| dlxtp_1 GATE | rise | tt | 1.668 | 1.725 | 1.818 | 1.956 | 2.198 | 2.383 | 2.777 | 3.612 |
| dlxtp_1 GATE | rise | ss | 1.581 | 1.598 | 1.624 | 1.667 | 1.735 | 1.829 | 2.066 | 2.290 |
| dlxtp_1 GATE | rise | ff | 1.765 | 1.896 | 2.094 | 2.341 | 2.548 | 3.159 | 3.946 | 4.346 |
| dlxtp_1 GATE | fall | tt | 1.585 | 1.630 | 1.663 | 1.690 | 1.719 | 1.757 | 1.802 | 1.849 |
| dlxtp_1 GATE | fall | ss | 1.516 | 1.545 | 1.565 | 1.581 | 1.600 | 1.627 | 1.673 | 1.740 |
| dlxtp_1 GATE | fall | ff | 1.652 | 1.710 | 1.753 | 1.790 | 1.830 | 1.873 | 1.912 | 1.947 |

The charge-matched capacitances (fF) below are those of the loads bench in `signoff run signoff/irteb.toml` under .ci/run (loads_charge.txt at each corner). The delay-matched values of the same run equal the table above to the last digit shown.

| Pin | Edge | Corner | 40 | 75 | 140 | 260 | 490 | 920 | 1700 | 3200 |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| dfrtp_2 CLK | rise | tt | 1.667 | 1.683 | 1.703 | 1.730 | 1.765 | 1.810 | 1.859 | 1.930 |
| dfrtp_2 CLK | rise | ss | 1.568 | 1.583 | 1.604 | 1.630 | 1.661 | 1.689 | 1.714 | 1.745 |
| dfrtp_2 CLK | rise | ff | 1.714 | 1.740 | 1.776 | 1.825 | 1.882 | 1.956 | 2.063 | 2.209 |
| dfrtp_2 CLK | fall | tt | 1.531 | 1.542 | 1.553 | 1.562 | 1.569 | 1.574 | 1.579 | 1.584 |
| dfrtp_2 CLK | fall | ss | 1.495 | 1.504 | 1.514 | 1.525 | 1.534 | 1.541 | 1.547 | 1.554 |
| dfrtp_2 CLK | fall | ff | 1.566 | 1.578 | 1.589 | 1.597 | 1.603 | 1.609 | 1.613 | 1.616 |
| sdfxtp_1 CLK | rise | tt | 1.658 | 1.672 | 1.692 | 1.717 | 1.752 | 1.795 | 1.842 | 1.910 |
| sdfxtp_1 CLK | rise | ss | 1.567 | 1.581 | 1.599 | 1.623 | 1.651 | 1.676 | 1.701 | 1.730 |
| sdfxtp_1 CLK | rise | ff | 1.704 | 1.729 | 1.764 | 1.811 | 1.866 | 1.936 | 2.039 | 2.177 |
| sdfxtp_1 CLK | fall | tt | 1.520 | 1.530 | 1.540 | 1.549 | 1.555 | 1.561 | 1.566 | 1.570 |
| sdfxtp_1 CLK | fall | ss | 1.485 | 1.494 | 1.503 | 1.513 | 1.521 | 1.528 | 1.533 | 1.540 |
| sdfxtp_1 CLK | fall | ff | 1.554 | 1.566 | 1.576 | 1.583 | 1.589 | 1.595 | 1.599 | 1.602 |
| edfxtp_1 CLK | rise | tt | 1.658 | 1.672 | 1.692 | 1.717 | 1.751 | 1.793 | 1.839 | 1.905 |
| edfxtp_1 CLK | rise | ss | 1.518 | 1.535 | 1.560 | 1.594 | 1.636 | 1.673 | 1.701 | 1.729 |
| edfxtp_1 CLK | rise | ff | 1.706 | 1.730 | 1.765 | 1.811 | 1.864 | 1.932 | 2.031 | 2.164 |
| edfxtp_1 CLK | fall | tt | 1.523 | 1.533 | 1.542 | 1.550 | 1.556 | 1.561 | 1.566 | 1.570 |
| edfxtp_1 CLK | fall | ss | 1.482 | 1.490 | 1.500 | 1.511 | 1.521 | 1.529 | 1.534 | 1.540 |
| edfxtp_1 CLK | fall | ff | 1.556 | 1.567 | 1.577 | 1.584 | 1.590 | 1.595 | 1.599 | 1.602 |
| dlxtp_1 GATE | rise | tt | 1.615 | 1.635 | 1.661 | 1.694 | 1.736 | 1.782 | 1.836 | 1.917 |
| dlxtp_1 GATE | rise | ss | 1.562 | 1.575 | 1.591 | 1.610 | 1.632 | 1.654 | 1.681 | 1.713 |
| dlxtp_1 GATE | rise | ff | 1.663 | 1.698 | 1.744 | 1.800 | 1.860 | 1.946 | 2.062 | 2.202 |
| dlxtp_1 GATE | fall | tt | 1.486 | 1.500 | 1.511 | 1.520 | 1.528 | 1.533 | 1.538 | 1.542 |
| dlxtp_1 GATE | fall | ss | 1.451 | 1.462 | 1.474 | 1.484 | 1.493 | 1.500 | 1.506 | 1.513 |
| dlxtp_1 GATE | fall | ff | 1.523 | 1.537 | 1.547 | 1.556 | 1.562 | 1.567 | 1.571 | 1.574 |

### Pin model of the drive stage

The drive stage first read the delay-matched capacitances. Its typ stage delay then missed the limit on the rising edge, by up to 22 ps (10.4%) on unseen_05 at ff at the 50 ps CLK slew, while every typ wire delay of the seen and unseen nets was within 0.65 ps of the real stage's. The driver delay carried the whole error.

The two models weigh the pin differently. On a slow ramp the pin lags the probe's source by about R dQ/dV at its 50% point, so the delay-matched capacitance follows the pin's incremental capacitance there. The driver's 50% point depends on the charge that the pins have drawn by then, and on a net whose wire delay is small against the driver's, the pins are then near their own 50% point: that charge is the mean of dQ/dV over the first half of the swing. Where dQ/dV peaks near the middle of the swing, the delay-matched value overstates the clock gate's load. On the rising edge at ff the delay-matched capacitance of dfrtp_2 CLK is 1.05 times the charge-matched one at 40 ps and 2.09 times at 3.2 ns, and on the falling edge 1.08 to 1.23 times.

We chose between the two by the seen nets alone. The study ran on tests/cases/seen at every corner (`tclsh irteb.tcl study -corner CORNER -cases tests/cases/seen`), once at the commit before this model, with the drive stage on the delay-matched capacitances, and once with it. The unseen nets (all 16 of tests/cases/unseen) were run afterwards with the same commands at both commits, once each. The table gives per corner and edge the largest typ stage-delay error against the real stage over every pin and both default CLK slews, typ less real, with its net, pin and CLK slew.

| Corner | Edge | Seen, delay-matched | Seen, charge-matched | Unseen, delay-matched | Unseen, charge-matched |
|---|---|---|---|---|---|
| tt | rise | +16.877 ps (+5.86%), seen_08 ff8/CLK, 50 ps | +1.240 ps (+0.24%), seen_07 ff1/CLK, 250 ps | +14.388 ps (+5.40%), unseen_05 ff1/CLK, 50 ps | +0.424 ps (+0.08%), unseen_15 lat1/GATE, 250 ps |
| tt | fall | +3.254 ps (+1.03%), seen_02 lat7/GATE, 250 ps | -0.314 ps (-0.09%), seen_07 ff8/CLK, 50 ps | +3.291 ps (+1.07%), unseen_05 ff1/CLK, 250 ps | +0.269 ps (+0.09%), unseen_04 lat2/GATE, 250 ps |
| ss | rise | +7.834 ps (+1.12%), seen_07 ff1/CLK, 50 ps | -1.016 ps (-0.24%), seen_05 lat8/GATE, 250 ps | +7.800 ps (+0.69%), unseen_07 ff1/CLK, 50 ps | -0.951 ps (-0.30%), unseen_02 lat8/GATE, 50 ps |
| ss | fall | +3.103 ps (+0.73%), seen_02 ff1/CLK, 250 ps | -0.391 ps (-0.08%), seen_07 ff8/CLK, 50 ps | +3.123 ps (+0.76%), unseen_05 ff1/CLK, 250 ps | -0.382 ps (-0.08%), unseen_15 ff9/CLK, 50 ps |
| ff | rise | +23.628 ps (+10.22%), seen_08 ff8/CLK, 50 ps | +1.604 ps (+0.41%), seen_07 ff1/CLK, 50 ps | +22.001 ps (+10.38%), unseen_05 ff1/CLK, 50 ps | +0.587 ps (+0.13%), unseen_15 lat1/GATE, 250 ps |
| ff | fall | +2.971 ps (+1.18%), seen_08 ff8/CLK, 250 ps | +0.414 ps (+0.14%), seen_07 ff1/CLK, 250 ps | +2.940 ps (+1.20%), unseen_05 ff1/CLK, 250 ps | +0.218 ps (+0.09%), unseen_04 lat2/GATE, 250 ps |

The charge-matched capacitance brings every largest error under 1.7 ps (0.41%), on the seen and the unseen nets, and it needs nothing but the run that measures the delay-matched one. A capacitance taken at the slew that reaches each pin, the other candidate, was not run, because it could not mend these misses: the real wire delays of unseen_02 and seen_08 are 0.4 to 2.7 ps against stage delays of 150 to 260 ps, so their pins see nearly the driver's own slew and would keep the capacitances that missed.

The choice has a cost in the driver slew. The charge-matched pins hold the real ones' charge at their 50% point only. Past it the real pins draw more, as their larger delay-matched values show, so the drive stage's 20% to 80% slew at the driver pin is shorter than the real stage's. With the charge-matched model the studies above report the slew up to 18.4% short on the seen nets (seen_05, rise, ff, 50 ps CLK slew) and 15.0% on the unseen ones (unseen_05, rise, ff, 250 ps), and on the falling edge up to 5.2%. No row reads the driver slew. It enters the typ wire delay and the bounds through T_sat only, and the largest typ wire-delay error on the seen nets moved from 0.643 to 0.651 ps. Each study report and accuracy.md give the driver delay and slew of every net against the real stage (Clock gates against the real stage), and the accuracy bench prints the largest errors as driver_delay_error_ps and driver_slew_error_pct, which gate nothing.

## Outputs

### SPEF and the top

Each study writes its nets as one SPEF file, build/CORNER/nets.spef (IEEE 1481-1998, `*T_UNIT 1 PS`, `*C_UNIT 1 FF`, `*R_UNIT 1 OHM`, `*L_UNIT 1 HENRY`), and one Verilog top, build/CORNER/nets.v (lib/spef.tcl and lib/verilog.tcl).

- Each net is one `*D_NET` whose total is the tree's wire capacitance. `*CONN` names the clock gate's GCLK as `*I INSTANCE:GCLK O` and each load pin as `*I INSTANCE:PIN I`.
- `*CAP` holds each node's grounded wire capacitance and `*RES` each pi section, via and resistor of the tree that the bounds use, so the SPEF and the bounds describe one circuit. Values are written in fF and ohm with six decimals.
- Internal nodes are NET:N, with N the node's index in the tree, because OpenSTA warns (1654) on any other name and drops the node. A node that carries a load pin takes the pin's name. Where several pins sit on one node (trunk_with_spur), the further pins are joined to the first by a resistor of 0 ohm.
- A mesh is written as it stands: its links follow the tree's resistors in `*RES`, so the network closes its loops in the file too.
- Pin capacitance is not written (`*DESIGN_FLOW "PIN_CAP NONE"`), because OpenSTA adds the Liberty's.
- The top has one module, `nets`, with one input port NET_CLK for each clock gate's CLK. Each clock gate has GATE tied high, and SCE low on sdlclkp_4, as in the drive stage. Each load cell has the held inputs of the loads stage, and its outputs are left open. A pair of held levels (DE of edfxtp_1) is tied to its second level, the one that it keeps through the measured edges.
- Instances keep the net files' names, prefixed with the net's name (seen_01_ff1), and the clock gate takes the name of its node (seen_01_drv). A name that is not a Verilog identifier, or that is used twice, stops the study with the net file and line before the first deck runs. A load instance named twice in one file is refused by the net reader at its second line, and names that clash across files (two files with one net name, for example) by the study's check of every file.

### OpenSTA session

One OpenSTA session a study (sta/wire_delay.tcl, with its inputs written by lib/sta.tcl into build/CORNER/sta/session.tcl) reads the corner's kit Liberty (sky130_fd_sc_hd__tt_025C_1v80, ss_100C_1v60 or ff_n40C_1v95 from $PDK_ROOT), the top and the SPEF.

- It names its delay calculator, dmp_ceff_elmore (the Dartu, Menezes and Pileggi effective capacitance with Elmore wire delays), rather than taking OpenSTA's default. The installed OpenSTA is 3.1.0, and each report names the version that ran.
- It defines one clock for each CLK port, with a 2 ns period, and propagates it. For each input slew of the study it sets that transition on the CLK ports (the Liberty slew, 20% to 80%, as in the drive stage). For every load pin it then reads the arrival at the driver pin and at the load pin, rise and fall, with `report_arrival -digits 7`. OpenSTA's wire delay of a pin is the difference. `report_net -digits 7` gives each net's wire capacitance and the pin capacitance that OpenSTA added.
- Report units are set to ps and fF after the Liberty is read. Set before it, in a trial, they changed how the Liberty's own tables were read: a 50 ps transition was looked up as 50 ns.
- The session prints a line before each step (Liberty, top, link, SPEF, constraints, reports). Every warning or error that OpenSTA prints is counted with its step and text, and the kit Liberty's own are counted apart. Every line of the log must be a step line, a warning, or a line of report_net or report_arrival. An unknown line, a number that does not read, a net or pin missing from the reports, a rise arrival from a falling clock edge, unequal min and max arrivals, or a session that stops before its end stops the study with the log's file and line.
- OpenSTA keeps times as 32-bit floats, so an arrival near 1.2 ns (a falling edge) carries steps of about 1.2e-4 ps.

OpenSTA added the kit Liberty's rise_capacitance on the rising edge and fall_capacitance on the falling one. On the one-segment hand net (12 um of met1 to one dfrtp_2 CLK, tests/outputs.test) its wire delay at tt came out 25.482 fs rising and 23.926 fs falling, against Elmore delays worked by hand of 25.483 fs with the rise capacitance (1.870 fF) and 23.887 fs with the fall capacitance (1.721 fF). On a short wire its delay is thus the Elmore delay. On the hand net branch_loads (1 kohm, then 2 kohm to one pin and 0.5 kohm to the other) it was 8.283 ps rising at the 50 ps CLK slew, 2.3% under the Elmore delay of 8.480 ps, because the calculator applies the Elmore time constant to its model of the driver's ramp.

### Outputs bench

bench/outputs.tcl runs the tech and tree stages at every corner on every generated net (seen and unseen), the fault cases and the hand nets in physical units: 51 nets (eight of them meshes) and 298 load pins. It writes the SPEF and the top and runs one OpenSTA session on them. It runs no ngspice: the SPEF holds wire R and C only, and OpenSTA takes the pin capacitance from the kit Liberty. Example 2.1 of the Standley and Wyatt memo (1 ohm and 1/6 F a node) stays a unit test and is left out by name, because its farads would mean nothing to OpenSTA.

| Row | Figure | Limit |
|---|---|---|
| sta_warnings | warnings and errors of OpenSTA reading the top and the SPEF, linking and timing them; the kit Liberty's are printed apart as liberty_warnings | max 0 |
| spef_cap_error | largest difference between OpenSTA's wire capacitance of a net (report_net) and the tree's own total, over all nets | max 0.1% |
| spef_res_error | largest difference between the resistance from the driver pin to a load pin in the written SPEF, in our own reading of the file, and the tree's R_ii | max 0.1% |

Our reader takes that resistance along the `*RES` path where the resistors form a tree. Where they close a loop it builds G from the file's own `*RES` over every node but the driver pin, with each 0 ohm join merging its two nodes and parallel resistors adding, and takes R_ii from the mesh factor's diagonal. A `*RES` node with no path to the driver pin stops the check with the file and line.

OpenSTA reads a mesh's SPEF with no warning, but its reduction of each net to a pi model with Elmore wire delays walks from the driver pin and drops every resistor that meets a node already reached. It thus opens each loop into a spanning tree without a word, and its wire delay on a mesh depends on the order of the `*RES` lines. On the hand square with a dfrtp_2 CLK pin at b, c and d (square_loads, 1 kohm and 10 fF), `*RES` lists a-b, a-c, b-d and c-d. OpenSTA's walk goes a-b, b-d and d-c, and the resistor a-c then meets a node already reached, so OpenSTA times the chain a-b-d-c: at the 50 ps CLK slew it gave 34.194, 65.875 and 55.224 ps rising at b, c and d, against T_D of 17.805, 17.805 and 23.740 ps with the kit's rise capacitance (1.5RC, 1.5RC and 2RC), where the chain's Elmore delays are 3RC, 6RC and 5RC. Deleting the line a-c from the file gave the same arrivals (tests/outputs.test pins both sets of numbers). The outputs bench prints OpenSTA's SPEF-only wire delay at every mesh pin beside T_D on stderr and the largest relative difference as mesh_sta_wire_error_pct, a figure that no row reads, and every study report sets the two side by side (section OpenSTA, Meshes). In the CI run at commit 104de5f, OpenSTA's wire delay on the generated meshes lay between -0.46% and +81.96% of T_D at tt, -0.36% and +67.05% at ss, and -0.27% and +100.22% at ff, the largest each time at seen_mesh_01 lat8/GATE rising. On the hand square it was 270.0%, 281.3% and 274.1% at ffc/CLK. Timed paths with the SDF annotated take the wire delay from the SDF and do not depend on it.

In the CI run of `signoff run signoff/irteb.toml` at commit d845b0d, OpenSTA printed no warning at tt, ss or ff, and the kit Liberty none. spef_cap_error was 8.2e-5%, 8.5e-5% and 8.5e-5%, the 32-bit floats of OpenSTA's sum, and spef_res_error 1.7e-5%, 1.6e-5% and 2.0e-5%, the six decimals of the written resistances. The bench took 1.5, 1.3 and 1.1 s.

The planted fault tests/faults/spef_units.patch writes every capacitance in pF while the header keeps `*C_UNIT 1 FF`. OpenSTA then reads each wire 1,000 times too small, and spef_cap_error reads 99.9% at every corner.

### OpenSTA against the real stage

A study and the accuracy bench set OpenSTA's wire delay of every pin, edge and CLK slew beside Elmore, the single-pole estimate, the four bound delays and the real stage (report section OpenSTA). The accuracy bench prints OpenSTA's largest error against its reference as sta_wire_error_ps and sta_wire_error_pct, figures that no row reads.

In the same CI run the accuracy bench gave these largest errors of OpenSTA's wire delay against the real stage, OpenSTA less real, over the eight sample nets, both edges and both CLK slews:

| Corner | Largest in ps | Largest in % |
|---|---|---|
| tt | -1.260 ps (-3.09%), unseen_07 ff4/CLK, rise, 50 ps | -8.45% (-0.195 ps), unseen_05 lat3/GATE, rise, 250 ps |
| ss | -1.007 ps (-1.87%), unseen_07 ff4/CLK, rise, 250 ps | +2.88% (+0.096 ps), unseen_02 ff7/CLK, rise, 250 ps |
| ff | -1.595 ps (-5.15%), unseen_07 ff4/CLK, rise, 50 ps | -18.46% (-0.317 ps), unseen_05 lat3/GATE, rise, 250 ps |

Every one of these lies within the specification's 2 ps, and OpenSTA's delay lay between the tightened bounds on each of these pins. The large percentages come from wires of 1.7 to 2.3 ps.

In the default study at tt (`tclsh irteb.tcl study`) OpenSTA's wire delay was short of the real stage's by up to 3.225 ps (6.45%, seen_07 ff8/CLK, rising, 250 ps CLK slew) and by up to 10.65% (0.097 ps, seen_08 lat11/GATE, rising, 50 ps). On the same pins the single-pole estimate was 0.30 ps and 0.03 ps short. OpenSTA loads each pin with the Liberty's one rise capacitance (1.870 fF for dfrtp_2 CLK at tt), while the delay-matched capacitance of the same pin grows with its ramp, to 2.155 fF at a 490 ps T_sat (Load pins, Measured capacitances).

### SDF

A study that ran the real stage, and the accuracy bench, write one SDF 3.0 file a CLK input slew, build/CORNER/nets_SLEWps.sdf (TIMESCALE 1ps, DIVIDER /), for the same top (lib/sdf.tcl).

- Each load pin has an INTERCONNECT from INSTANCE/GCLK to the pin, with a rise and a fall triple. min is the tightened lower delay bound (from the upper voltage bound with T_Pi), typ the single-pole estimate and max the tightened upper delay bound (from the lower voltage bound with T_Pi), each at the driver T_sat that the drive stage measured for that net, edge and input slew. The original bounds are not written; they stand in the report. min and max hold for the linear tree; typ is an estimate.
- At a corner that the locked limits do not mark unlike the kit (tt), each clock gate has an IOPATH CLK GCLK with the drive stage's driver delay for rise and fall, the same value in all three fields, because it is a measurement and not a bound. At a marked corner (ss and ff) the delivered SDF has none (below).
- Values are written in ps with six decimals.
- A net is left out of the corner's SDF, INTERCONNECT and IOPATH alike, when by the run's own real-stage errors its single-pole wire delay or its typ stage delay misses the limit at any pin, edge or input slew, whether or not signoff/pending lists it. The report names it with its largest excess. OpenSTA refuses an SDF without a cell, so when every net is left out no SDF is written and no SDF figure is given.
- A second file a slew, nets_SLEWps_typ.sdf, holds the single-pole estimate in all three fields of each INTERCONNECT, for the typ arrival.

The kit's Liberty tables of ss and ff are not the reference for the clock gates, because libs.tech/combined, which the drive stage simulates, runs 11 to 18% away from them there (medians of delay and output slew, Clock gates against the kit). An IOPATH measured on those models would time the gated branches on other models than every other cell of a design, and at ss it put them 51 to 77 ps early against branches timed from the kit's ss table (Design review of the IRTEB plan, fourth round, row 20). At a marked corner the delivered SDF, the one that a study writes, therefore leaves the IOPATH out, and OpenSTA times each clock gate from the kit's table with the SPEF load. The INTERCONNECT triples stay, and the report says that their driver T_sat comes from ngspice on libs.tech/combined.

The accuracy bench writes two sets of files:

| Set | Folder | IOPATH | Judged by |
|---|---|---|---|
| the bench's own SDF | the bench's folder | measured, at every corner | path_error, sdf_error, sdf_unannotated, sdf_sta_warnings |
| the delivered SDF | delivered/ | as a study writes it | sdf_error, sdf_unannotated, sdf_sta_warnings; its timed paths are a finding |

The own SDF keeps the IOPATH because the real stage runs on the same models as the drive stage and can judge only a path made of our own arcs. OpenSTA keeps every annotation across read_sdf, so an SDF without IOPATH read after one with it would still time the clock gates from our driver delay. The delivered files therefore have an OpenSTA session of their own (delivered/sta) on the same top and SPEF. At tt the two sets hold the same arcs. Without an IOPATH the kit's gate delay depends on the CLK slew, so the session sets each slew's transition on the CLK ports again before it reads that slew's files.

The OpenSTA session reads each slew's SDF after the SPEF, reports the annotation (`report_annotated_delay -report_unannotated`) and writes back what it holds (`write_sdf -digits 7`, in ns). OpenSTA keeps only the min and max of a triple, and its own write-back gives typ as their mean, so the read-back compares min and max: our own reader parses OpenSTA's file and the largest difference from what we wrote is sdf_error_ps. The same reader reads our own files and compares every field, typ included, with the figures that they were written from (sdf_file_error_ps, a figure). The report says that OpenSTA ignores typ.

Only the arcs that a file writes are counted as unannotated: the GCLK to load-pin arc of each written net, and the CLK to GCLK arc of each written clock gate where the file holds its IOPATH. The top's input nets and the load cells' own arcs are not ours. Where a file writes no IOPATH, OpenSTA must report the clock gate's CLK to GCLK arc as not annotated, because otherwise an earlier file of the session has left its IOPATH, and the check fails. The parser checks that the listed arcs add up to the report's own count.

### Timed paths

With a slew's SDF annotated, OpenSTA's min and max arrival at each load pin, less the arrival at its clock gate's CLK port on the same edge, is the IOPATH plus the INTERCONNECT. With the typ file it is the typ arrival, the driver delay plus the single-pole estimate. Each is set beside the real stage delay from CLK to that pin. In the delivered SDF of a marked corner the clock gate's part is OpenSTA's own delay from the kit's table, so each arrival is the kit's gate delay plus our wire delay.

path_error and path_outside are taken on the accuracy bench's own SDF. The bench prints the same two figures of the delivered SDF as delivered_path_error_pct and delivered_path_outside_ps, with their worst pins on stderr. No row reads them. The read-back, annotation and warning rows hold on both sets: sdf_error_ps and sdf_file_error_ps are the larger of the two, and sdf_unannotated and sta_warnings the sums over both SDFs and both sessions.

| Row | Figure | Limit |
|---|---|---|
| sdf_error | largest difference between a written min or max and OpenSTA's read-back, over both SDFs | max 0.001 ps |
| sdf_unannotated | arcs that either SDF writes (GCLK to load pin, and CLK to GCLK where it holds the IOPATH) that OpenSTA reports as not annotated | max 0 |
| sdf_sta_warnings | warnings and errors of OpenSTA in the accuracy bench's two sessions, which read the SDF files too | max 0 |
| path_error | largest error of the typ arrival with the bench's own SDF against the real stage delay, over every pin, edge and slew of every net that the SDF holds, listed or not | max 10% |
| path_outside | largest time by which the real stage delay lies outside [min, max] with the bench's own SDF, negative when it lies inside everywhere | stretch: real cells are not the linear tree, so this is a finding |

In the CI run of `signoff run signoff/irteb.toml` at commit 70cc56b, no net of the accuracy sample was left out at any corner, and each SDF held 60 INTERCONNECT entries and 8 IOPATH entries:

| Corner | sdf_error | sdf_unannotated | path_error | path_outside |
|---|---|---|---|---|
| tt | 0.000050 ps | 0 | 0.130% (unseen_04 lat1/GATE, rise, 50 ps) | -0.195 ps (unseen_08 ff8/CLK, rise, 50 ps) |
| ss | 0.000050 ps | 0 | 0.296% (unseen_02 ff1/CLK, rise, 50 ps) | +0.475 ps (unseen_02 ff2/CLK, rise, 250 ps) |
| ff | 0.000050 ps | 0 | 0.253% (unseen_04 lat1/GATE, rise, 50 ps) | +0.265 ps (unseen_05 ff2/CLK, rise, 250 ps) |

sdf_error is the rounding of `write_sdf -digits 7` in ns (5e-5 ps), and our own reading gave every written field back exactly. The typ arrival equals the typ stage delay, so path_error equals the accuracy bench's worst stage error in percent. At ss and ff the real stage delay of one pin lay up to 0.475 ps past the max arrival: the max is the drive stage's driver delay plus the tightened upper wire bound, and the driver delay is a measurement on the linear tree, not a bound. On this sample it lay up to 0.944 ps from the real stage's (driver_delay_error_ps at ss; 0.491 ps at tt and 0.522 ps at ff).

With the delivered SDF beside its own, the accuracy bench gave the figures above for its own SDF at every corner in the CI run at commit b26327c, and over both SDFs sdf_error_ps 0.000050 ps, sdf_unannotated 0 and sta_warnings 0. The delivered SDF gave these findings, with the typ arrival less the real stage delay in percent of it over every pin, edge and slew:

| Corner | IOPATH | delivered_path_error | delivered_path_outside | Typ arrival less real |
|---|---|---|---|---|
| tt | measured | 0.130% | -0.195 ps | as with the own SDF |
| ss | none | 28.086% (unseen_02 ff2/CLK, fall, 50 ps) | +150.014 ps (unseen_07 ff1/CLK, fall, 250 ps) | +11.1% to +28.1% |
| ff | none | 19.080% (unseen_07 ff1/CLK, rise, 50 ps) | +122.923 ps (unseen_07 lat3/GATE, rise, 250 ps) | -19.1% to -2.8% |

At ss every delivered arrival came after the real stage delay and at ff before it, because the kit's tables are slower than libs.tech/combined at ss and faster at ff. The largest distances are on the long net unseen_07. No row reads them.

The four SDF rows are judged in the accuracy bench, on its sample, because the leave-out needs the real stage that only that bench runs. No fault is planted for them; the PMOS fault leaves every net out of the SDF, so the bench gives no SDF figure and those rows fail with stage_excess.

## Report

Each study report (build/CORNER/report.md) gives per method a histogram of the signed wire-delay error against the real stage, estimate less real, over every load pin, edge and CLK slew of the study: Elmore, single-pole (typ), the original lower and upper bounds, the tightened lower and upper bounds, and OpenSTA's own wire delay with the SPEF (lib/histogram.tcl).

- One table a unit has a row a bin and a column a method, in ps and in percent of the real delay. Bins are fixed per unit, so that corners and studies compare: edges at -20, -10, -5, -2, -1, -0.5, -0.2, 0, 0.2, 0.5, 1, 2, 5, 10 and 20 ps, and at -100, -50, -20, -10, -5, -2, -1, 0, 1, 2, 5, 10, 20, 50 and 100%. A bin runs from its lower edge up to, not including, its upper edge; the first and last take everything beyond.
- gnuplot draws one PNG a method and unit beside the report (hist_METHOD_UNIT.png).
- A summary gives each method's median and worst signed error in ps and %, and for each bound how many delays lie on the wrong side of the real one (a lower bound above it or an upper bound below it). Real cells are not the linear tree, so such a delay is a nonlinearity finding, and it shows as a bar past zero on the wrong side.
- A method without figures (no OpenSTA run, or no real stage) stops the report rather than draw an empty histogram.
- The report keeps T_Pi/T_P per tree, with its two factors for separable trees, and the worst enclosure margin of each band.
- The study writes the histograms alone to histograms.md, and every counted delay to errors.txt, one line a pin, edge and slew. `make reports` copies those and the PNGs of the default study at tt into reports/tt, and tests/histogram.test counts the committed error file again and compares the tables with the committed histograms.

## Speed

`tclsh irteb.tcl speed` (`make speed`) draws generated nets from seed 3, in order, until they hold 10,000 load pins, and gives every pin 2 fF, since the cost of the bounds does not depend on the value (lib/speed.tcl). On one core it times the tree build (reading and cutting every net file), the time constants of every output on both edges, and every delay that the report gives (Elmore, single-pole and the four bound delays) at a 200 ps input ramp on both edges. It takes that pass three times and keeps the median, because the machine is shared and one pass took twice as long as the next in a trial. It then runs ngspice on the linear decks of the same trees at the same ramp, each deck on one core, and sums the decks' ngspice seconds. It is a benchmark: no test or bench reads its times.

In the run of `tclsh irteb.tcl speed` for commit ebd75f1, 1,522 nets held 10,001 load pins:

| Figure | Value |
|---|---|
| tree build | 1.46 s |
| time constants | 1.37 s |
| delays (20,002, both edges) | 1.24 s |
| bounds_s, median of three passes | 4.07 s (3.63 to 4.30 s) |
| pins_per_s | 2,458 |
| ngspice_s, 134 linear decks | 290.6 s (42.4 s on eight cores) |
| ratio | 71.4 |

A run of the same code before the commit gave bounds_s 4.26 s, ngspice_s 337.8 s and a ratio of 79.3, and two single passes earlier took 3.91 s and 7.68 s: the ratio moves with the machine by more than the figures' last digits.

The goal of 10,000 pins in under 10 s of Tcl is met. The goal of 100 times the linear ngspice run is not: it stands in signoff/pending as goal:speed_ratio.

Two changes made the bounds this fast. A step's crossings take the closed forms of (50) to (54), and a ramp's the bracketed Newton inversion, where each used 100 bisection steps; the time constants of all outputs come from one pass over the tree and a walk up each output's path (Time constants), where each output took five passes over the whole tree.

## Clock gates against the kit

Each study report sets the drive stage's driver delay and slew of every net, input slew and edge beside the kit Liberty's CLK to GCLK tables at the net's CLK slew and total capacitance (wire and the charge-matched pins that the drive stage puts on the clock gate). The kit puts the whole capacitance on the driver pin, so on a resistive net its delay overstates the clock gate's own, and the report gives by how much. The kit's figures are read only to compare; none enters a deck, a model or an output.

- lib/liberty.tcl reads the cells of the corner's kit Liberty (sky130_fd_sc_hd__tt_025C_1v80, ss_100C_1v60 or ff_n40C_1v95), in its own units, to seconds and farads.
- The tables are read by bilinear interpolation in input slew and load (`::irteb::liberty::bilinear`). A point outside a table is an error, never a clamp or an extrapolation.
- The tables end at the driver's max_capacitance (dlclkp_2 0.2957 pF and sdlclkp_4 0.5328 pF at tt). A net past it gets no kit figure and is named with its total and the limit. It is still bounded, because the bounds hold for any linear tree. No generated net comes near the limit (the largest are about 176 fF on dlclkp_2 and 186 fF on sdlclkp_4), so the hand net over_max_cap, at 1.01 times the limit at tt, covers it in tests/kit.test.

At ss and ff, which the locked limits mark unlike the kit, the section says that the kit's tables of that corner are not the reference for our clock-gate figures and that the delivered SDF leaves the clock gates' IOPATH out (Outputs, SDF).

### Kit bench

bench/kit.tcl compares our own ngspice runs of the clock gates and the load pins with the corner's kit Liberty on the kit's own grid. It runs under signoff at every corner, on $SIGNOFF_NETLIST and $SIGNOFF_HEADER (libs.tech/combined).

- Each clock gate is simulated CLK to GCLK with a lumped capacitor at every point of its 7 by 7 grid (index_1 the CLK slew, index_2 the load), in one ngspice session per clock gate and model set that loops over the points (decks/kit_grid.sp). Each point sets the load and the corners of a unit CLK ramp, which an ideal source scales by the supply, with `alter`, so the deck and its models are parsed once. GATE is high and SCE low, and CLK rises, settles and falls in one transient as in the drive stage. The input is a saturating ramp whose Liberty slew is the index_1 value, by the corner's thresholds.
- Each point has its own window and step, sized from the kit's own figures at that point. After each CLK ramp the gap is 1.5 times the larger delay, 4 times the larger output transition and 0.1 ns. The delay counts from the middle of the ramp, so half a ramp is spare as well. GCLK must be within 1% of the rail before the falling edge and at the end, or the bench stops. In the runs of the table below GCLK came within 1% of the rail at most 1.95 transitions past 1.5 delays and 0.1 ns (dlclkp_2 at ff).
- The step (tstep and tmax) is the shorter of the input T_sat over 8 and the quicker output transition over 50, from 0.1 ps to 20 ps. A transient has one tmax, so the step is held through the settling tail as well, and it is sized to the two edges that are measured. A coarse step at the CLK ramp moves the delay: at a fixed 4 ps step every falling delay of dlclkp_2 at tt and a 10 ps CLK slew came out about 0.17 ps off the 1 ps run, at every load. A coarse step at the output edge moves the slew.
- No deck stopped on a time step too small with these steps, at any corner on libs.tech/combined or on the libs.tech/ngspice rows at ss and ff. The ramp therefore keeps its sharp corners and no rounded start is used. A deck that does stop fails the bench with its run folder, because the log check treats the message as an error.
- Delay is measured from CLK at the input threshold to GCLK at the output threshold, and output slew between the slew thresholds, for both edges. Each error is taken against the table entry at the same point, in percent of the kit's figure.
- The pin capacitances are those of the product's loads stage (build/netlists), rise and fall, at every probe ramp whose slew lies inside the load cell's clock-arc index range, against rise_capacitance and fall_capacitance. Both sets are compared: the delay-matched one that the trees read and the charge-matched one that the drive stage puts on the clock gate. At tt and ff the 3.2 ns probe ramp lies past the 1.5 ns index and is left out.
- Medians of the absolute error are taken apart for delay, output slew, delay-matched and charge-matched capacitance, each over both clock gates or all four load pins, both edges and every point of the corner. kit_median_error_pct is the largest median that the corner judges, held to the specification's 10% for extracted netlists.

At a corner that the locked limits mark `unlike_kit` (ss and ff), delay and slew are printed and not judged, and the corner judges the pin capacitances alone. The middle row of the grid (the fourth input slew, all seven loads) is run again on the kit's libs.tech/ngspice section of that corner, and its medians are printed beside those of libs.tech/combined on the same row. kit_unlike_stale counts a marked corner whose delay and slew medians on libs.tech/combined both meet 10%, so a mark that no longer holds fails CI. Each marked corner stands in signoff/pending as `kit:CORNER` with its medians.

In the CI run of `signoff run signoff/irteb.toml` at commit b26327c (the same figures as `signoff sim signoff/irteb.toml kit` on that tree):

| Corner | Delay | Slew | Pin cap, delay-matched | Pin cap, charge-matched | kit_median_error_pct |
|---|---|---|---|---|---|
| tt | 2.07% | 3.38% | 4.64% | 8.52% | 8.52 |
| ss (not judged) | 17.77% | 16.92% | 3.99% | 6.24% | 6.24 |
| ff (not judged) | 11.40% | 11.00% | 6.60% | 9.59% | 9.59 |

| Corner | Middle row, libs.tech/combined delay and slew | Middle row, libs.tech/ngspice delay and slew |
|---|---|---|
| ss | 17.54%, 17.90% | 5.23%, 9.63% |
| ff | 9.15%, 10.92% | 8.40%, 13.91% |

The worst delay point at every corner is sdlclkp_4 rising at the smallest load (0.5 fF) and the largest CLK slew, where the delay is short beside the input ramp: 7.4% at tt (304 ps against the kit's 283 ps), 32.3% at ss (801 ps against 1,184 ps) and 244% at ff (140 ps against 41 ps at a 1.5 ns slew). The worst slew point at tt is sdlclkp_4 falling (8.1%). The delay-matched capacitance is worst on dlxtp_1 GATE rising at the slowest probe ramp inside the index (52% at tt, 108% at ff), while the charge-matched capacitance stays within 11.6% at tt and 13.2% at ff at every point. Signed, our delay medians are 14.4% (dlclkp_2) and 19.1% (sdlclkp_4) short of the kit's at ss and 10.0% and 11.9% long at ff.

The kit comparison does not bear on the drive stage's driver slew, which runs up to 18.4% short of the real stage's on the rising edge at ff (Pin model of the drive stage). Both of those are our own runs of the same clock gate on the same models, and they differ only in the load pins, linear in the drive stage and real in the real stage. The kit bench measures the models against the tables on a lumped load. At ff our rising output slew runs 13.3% longer than the kit's (median over both clock gates and the whole grid), so the shift between the models and the tables is of the other sign, and it would move both stages alike.

We checked the step and the window on every deck of the bench at every corner, with the bench's own decks (::irteb::kit::grid_deck on the working tree over commit dc9be08, with the corner's signoff header, run by ngspice 45 with one thread from a trial driver outside the project). Each deck ran with the rule, with every step divided by 4, with the old window at the rule's step, and with the old rule. At the finer step no delay or slew moved by more than 0.1%, and against the old window (the input ramp and 5 transitions in each gap) no figure moved by more than 0.016% (0.09 ps). The bench's medians moved by at most 0.035 points (the slew median at tt, 3.378% with the rule and 3.343% at the finer step). In all, the decks took 1,036,347 time points and 297 s of ngspice CPU, where the old rule took 2,653,137 and 687 s, on a shared machine.

| Corner | Deck | Time points, old rule | Rule | Step / 4 | CPU s, old rule | Rule | Largest move at step / 4, delay | Slew |
|---|---|---|---|---|---|---|---|---|
| tt | grid_dlclkp_2 | 325,932 | 143,171 | 569,653 | 76.1 | 35.1 | 0.034% | 0.078% |
| tt | grid_sdlclkp_4 | 319,160 | 141,518 | 563,109 | 82.9 | 39.9 | 0.036% | 0.079% |
| ss | grid_dlclkp_2 | 615,011 | 184,186 | 733,714 | 135.9 | 40.4 | 0.049% | 0.066% |
| ss | grid_sdlclkp_4 | 606,571 | 185,867 | 740,507 | 158.1 | 48.9 | 0.040% | 0.096% |
| ss | row_dlclkp_2 | 26,496 | 15,309 | 60,807 | 16.3 | 13.9 | 0.014% | 0.025% |
| ss | row_sdlclkp_4 | 26,720 | 15,774 | 62,665 | 18.3 | 11.9 | 0.013% | 0.024% |
| ff | grid_dlclkp_2 | 334,701 | 152,983 | 608,915 | 74.1 | 33.8 | 0.028% | 0.087% |
| ff | grid_sdlclkp_4 | 347,323 | 162,901 | 648,484 | 96.2 | 44.7 | 0.025% | 0.078% |
| ff | row_dlclkp_2 | 26,100 | 17,642 | 70,145 | 14.3 | 12.9 | 0.017% | 0.050% |
| ff | row_sdlclkp_4 | 25,123 | 16,996 | 67,562 | 15.2 | 15.4 | 0.016% | 0.052% |

Slews under about 50 ps scatter by a few hundredths of a ps in ngspice itself, whatever the step. The rising slew of dlclkp_2 at tt, 282 ps CLK slew and 1.45 fF, came out 34.216, 34.206, 34.177, 34.191 and 34.199 ps at fixed steps of 0.87, 0.52, 0.22, 0.1 and 0.05 ps. Where 0.1% of a figure is under 0.05 ps we therefore hold it to 0.05 ps, though with this rule no figure needed that reading. An output edge over 30 steps was tried first and dropped, because at the finer step it moved four rising slews of 49 to 119 ps at ss by 0.102% to 0.119% (0.05 to 0.13 ps).

With `alter`, grid_dlclkp_2 at tt, grid_sdlclkp_4 at ss and row_dlclkp_2 at ss gave the same delays and slews to the last printed digit as with `alterparam` and `reset`, except one falling slew of grid_dlclkp_2 (54.3621 ps against 54.3623 ps). At a fixed 16 ps step, where the parsing weighs most, grid_dlclkp_2 at tt took 5.5 and 6.1 s of CPU with `alter` and 7.7 and 7.9 s with `reset`. A row deck spends 8 to 10.5 s of its time loading the libs.tech/ngspice section once, which neither change touches. `signoff sim signoff/irteb.toml kit --corner CORNER` on the same tree printed every median as before to the digits shown, except the delay median at ss (17.772% against 17.769%) and the slew median of the libs.tech/ngspice row at ss (9.6336% against 9.6337%).

## Runs

Every deck runs in its own folder under the build folder's runs/, as one ngspice process with one thread, and GNU parallel keeps a job log of each stage. A deck that fails, a measure that finds nothing or a missing output stops the study with the folder's name.

- signoff runs several benches and corners at once, each as one process. A bench starts up to as many decks as the machine has cores (nproc, which honours taskset), and each deck first takes one of that many lock files in a folder that every IRTEB process of the user on the same set of cores shares (/tmp/irteb-cores-UID-CPULIST, through flock). A deck that finds every lock held tries again after 0.5 s. The benches thus share the free cores, and never more decks run than there are cores.
- signoff sets OMP_NUM_THREADS to 1 for its benches, and nproc obeys it, so the core count is read with that variable cleared.
- Decks start in order of their estimated cost (transistors or nodes times simulated time), the longest first.
- The time of a deck is taken from when it held a core to when ngspice ended. Each bench prints its longest deck (longest_deck_s) and names it on stderr.
- A study prints a line on stderr when a stage starts, when each of its decks ends (with the count of the stage's decks and the time so far) and when the judge starts and ends.
- A study runs the real stage's decks beside the linear decks and the judge, because neither needs the other's results. The loads bench runs its reference deck beside the product's loads stage for the same reason.
- Every deck with devices includes $SIGNOFF_HEADER under signoff. Elsewhere its header is the corner's section of the kit's combined library written out, with each file that the section includes named by its full path, because ngspice took 9 s to find a section through `.lib` and 0.5 s to read the same files. An inverter's delay came out equal both ways (tests/spice.test).
- With IRTEB_SHARED naming a folder, a deck is keyed by its text, the text of every file that it includes outside the kit (comment lines left out, because lib/netlist.tcl names its source in one), the ngspice start-up file less its search path, and the ngspice program's path, size and time. A deck whose key has run under that folder takes that run's results and marks its folder `reused`, and a second deck with the same key waits for the first. .ci/run sets a new folder for its sign-off run and removes it at the end, so the loads stage that four benches run on the same netlists, and the decks of a fault copy that the fault does not change, simulate once. The benches' figures are computed from those results as from their own.

