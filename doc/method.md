# Method

A clock-gate net is an RC tree driven at its root by the clock gate's GCLK pin. We bound the voltage at each load pin between two waveforms that no linear RC tree with the same time constants can leave, and we check the bounds against ngspice on every tree that the tests hold.

## Trees

A net file gives the driver node, the wire segments with their layer and length, the vias and the load pins. Wire resistance per um is RPERSQ / WIDTH and capacitance per um is CPERSQDIST * WIDTH + 2 * EDGECAPACITANCE, read from the corner's technology LEF (nom, max, min for tt, ss, ff). Via resistance is the cut layer's RESISTANCE. Each segment is cut into pi sections of at most 5 um, with half of each section's capacitance at each end. A load pin adds its measured capacitance for the edge being bounded, so a tree has different time constants on the rising and falling edges.

| Statement | Meaning |
|---|---|
| `net NAME` | net name |
| `driver NODE CELL PIN` | root of the tree |
| `segment FROM TO LAYER LENGTH_UM ?WIDTH_UM?` | wire, cut into pi sections |
| `via FROM TO CUT ?COUNT?` | via resistance, no capacitance |
| `resistor FROM TO OHMS`, `capacitor NODE FARADS` | abstract elements for hand cases |
| `load NODE INSTANCE CELL PIN` | load pin |
| `output NODE` | output without a load pin |

A loop, a node that does not reach the driver, a resistance that is not positive, an unknown layer and a load on a missing node are errors that name the file and line.

## Time constants

R_ki is the resistance shared by the paths from the root to k and to i. For an output i we compute T_Di = sum R_ki C_k, T_Ri = sum R_ki^2 C_k / R_ii and T_P = sum R_kk C_k, as in Rubinstein, Penfield and Horowitz. The tightened constant is equation (1.1) of "Improved Signal Delay Bounds for RC Tree Networks" (Standley and Wyatt, Theorem 1), T_Pi = max(T_Di, max over leaves l of sum R_ki R_kl C_k / R_il). With w_k = R_ki C_k, the numerator F(u) = sum w_k R(lca(k, u)) obeys F(child) = F(parent) + r_child * (sum of w over the child's subtree), so one pass down and one pass up give every leaf's sum and T_Pi costs O(n) an output. The tests compare it with form (1.2) and with a brute-force sum on every generated tree.

A tree with more than one resistor on its root is separable (Definition 2). It is split at the root and T_Pi is taken inside the component that holds the output, while the original bound keeps the T_P of the whole tree. The study report gives the tightening of such a tree as two factors, the split and Theorem 1.

## Step bounds

The normalized distance to go g of a rising step response obeys f' = -g, f(0) = T_Di, g(0) = 1 and T_Ri g <= f <= T g, with g never increasing ("Signal Delay in Leaky RC Mesh Models for Bipolar Interconnect", O'Brien and Wyatt, Section VI). The maximum-time trajectory gives the lower voltage bound and the minimum-time trajectory the upper one:

| Bound | Piece | Value |
|---|---|---|
| lower | t <= T_D - T_R | 0 |
| lower | T_D - T_R <= t <= T - T_R | 1 - T_D / (t + T_R) |
| lower | t >= T - T_R | 1 - (T_D / T) exp(-(t - T + T_R) / T) |
| upper | 0 <= t <= T_D - T_R | 1 - (T_D - t) / T |
| upper | t >= T_D - T_R | 1 - (T_R / T) exp(-(t - T_D + T_R) / T_R) |

T is T_P for the original bound and T_Pi for the tightened one, in the same code. The single-pole estimate is 1 - exp(-t / T_D) (Section V), and the Elmore delay is T_D itself. Each bound keeps its antiderivative W, so that a saturating ramp of duration T_sat moves it to (W(t) - W(t - T_sat)) / T_sat, the convolution of Section VII. A falling edge is the mirror image. Delays are read at the Liberty threshold by bisection with a fixed count; the lower delay bound comes from the upper voltage bound.

## Clock gates

Each net is driven by its own clock gate, sky130_fd_sc_hd__dlclkp_2 or __sdlclkp_4 (GCLK), with GATE high and SCE low. The drive stage puts the clock gate on the net's linear tree, the load pins as their measured capacitances, and drives CLK from a saturating ramp. CLK is held low, ramped up, left to settle and ramped down in one transient, because a falling edge from a DC point with CLK high would find the latch closed and GCLK at 0. Rise figures come from the first edge and fall figures from the second.

| Figure | Definition |
|---|---|
| driver delay | CLK at its input threshold to the driver pin at its output threshold, both 50% |
| driver slew | time between the slew thresholds (20% and 80%) at the driver pin, divided by slew_derate_from_library |
| T_sat | the saturating ramp with the same threshold crossings: the time between the slew thresholds over their share of the swing |

All thresholds come from the header of the corner's kit Liberty. The derate is 1.0 in all three corners. The CLK input slews are given in the same Liberty sense. The default is 50 ps and 250 ps (20% to 80%), a sharp clock-tree edge and a slow one, so that both ends of the driver's input range are run.

- Each net is placed twice in a deck, a rising copy with the rise pin capacitances and a falling copy with the fall ones. A deck holds at most 1,000 transistors of clock gates and 5,000 linear nodes, loads the models once and runs each input slew in turn with `alterparam` and `reset`. Only CLK and the driver pins are saved.
- A pin's capacitance depends on the slew that reaches it, and that slew is what the stage measures. The first pass therefore runs the first input slew with every pin at its middle probe ramp, and the second pass runs every input slew with the pins at the T_sat that the first pass measured. The study prints how far the pins would still move at the second pass's own slews (pincap_residual_pct).
- The gap after each CLK edge is long enough for the driver pin to settle within 1% of the rail, and the stage checks that it did before each edge and at the end. The step is 2 ps. In a trial on four nets at tt it moved delay and slew by under 0.05% against 1 ps.

## Enclosure

Each tree is simulated as a linear circuit, the load pins as their measured capacitances, at reltol 1e-6, abstol 1e-15, vntol 1e-9 and a step of at most T_sat / 50 and 0.2 ps. Every tree is driven by an ideal step (a 1 fs edge) and by an ideal saturating ramp of each T_sat that its clock gate measured at each input slew, each edge with its own T_sat. The step takes the pin capacitances of the first input slew. A rising copy and a falling copy of each tree sit side by side in one deck, up to 5,000 nodes a deck, and trees are put into decks in order of their stop time. A deck runs until every output's original lower bound is within 1e-5 of the rail, since every later sample is decided by the floor below.

The bounds of a ramp input are the step bounds moved by the convolution of Section VII, y(t) = (W(t) - W(t - T_sat)) / T_sat. Above half the swing the same value is taken as 1 - (H(t - T_sat) - H(t)) / T_sat, with H the area still to go. Near the rail the two W are large and nearly equal, and their difference lost the digits that tell the original band from the tightened one. On a 500 ps ramp that showed as a tightened band 0.7 ps outside the original.

Every sample is judged against both bands:

- A sample is inside when lower(t - 0.5 ps) <= v(t) <= upper(t + 0.5 ps), mirrored on a falling edge.
- A sample outside that by less than 1e-5 of the swing is counted inside, because this is ten times the solver's reltol. The bench prints how many samples the floor decided.
- A waveform whose last sample comes before its output's original lower bound is within 1e-5 of the rail is refused, because the floor would otherwise pass a tail that was never simulated. This check reads the floor, not the deck's own stop level.
- The distance of a sample from the unshifted band is the time from the sample to the point where the upper bound first reaches its level less the floor, or from the point where the lower bound reaches its level plus the floor. `escape_ps` is the largest distance outside either band, negative when every sample is inside. The bench also prints it for steps and ramps apart.
- `looser_ps` compares the two bands at the same times. Only where a tightened value lies outside the original one is it converted to a time. It is printed at 1e-6 ps.

Judging is exact but does not evaluate the bounds at every sample. Samples are taken in blocks of 32. Both bounds are nondecreasing in time, so a block whose levels lie between the lower bound at its last time and the upper bound at its first time (each shifted by 0.5 ps) is inside at every sample. Within a block a ramp bound cannot rise faster than its step bound's rise across the block over T_sat, which gives each sample a straight line that it may be held to. Only the samples that neither test settles are compared with the bounds themselves. The worst distance is found by branch and bound with the same tests: a sample is inverted only when it could lie farther out than the worst found so far. A step inverts by the closed forms of (50) to (54). A ramp inverts by Newton steps on a bracket that the step response and the step response delayed by T_sat give. tests/enclosure.test holds the block judge to a plain loop over every sample. Tightened and original values are compared at each block's shifted end times.

## Load pins

A load pin's capacitance is the linear capacitance that gives the same 50% delay at the pin as the real pin, both driven through the same probe resistor from the same saturating ramp. The linear case is solved in closed form. The cell's other inputs are held and its state is set by a settled clock cycle first; then one transient takes CLK low, up, lets it settle and takes it down, so the rising and falling capacitances come from one run. The cells are the kit's layouts extracted by Magic with coupling capacitance (`signoff extract`), read through lib/netlist.tcl into build/netlists.
