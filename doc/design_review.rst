Design review
=============

The plan went through a design review before any design work began, with only the specification and the plan as its inputs. The review hunted three kinds of failure through the whole design (ordinary operation, limits and errors, and the budgets) and worked concrete cases step by step. Eleven distinct faults remained after duplicates were merged. Every one was accepted and the plan was changed.

The table keeps the result. The last column names the test file or the signoff row that covers each fix in the current build. A row whose part is not built yet says "later issue" and stands in signoff/pending until it is.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A Y tree with every R and C equal to 1 and the output on leaf 2. With the max over leaves planted as a min, (1.1) gives 4 and (1.2) gives 5. The plan stopped the product when the two forms disagreed, so the fault crashed the bench, and signoff does not count a crash as a catch.
     - high
     - The product computes (1.1) only. Tests hold (1.2) and a brute-force sum to it. The fault nets put the output on a stub near the root, with a heavy branch far from it and at least three leaves.
     - tests/rctree.test ((1.2) and brute force on the hand and generated trees), spec row enclosure_escape with its [[fault]] on tests/cases/faults
   * - 2
     - An unseen net misses the typ limit at one pin at ss and is dropped from the SDF, while the typ and stage rows were taken over SDF nets only. With the PMOS fault every net misses, the rows see an empty set, and signoff ignores ``nets:`` rows, so the gate could never fail.
     - high
     - typ_excess_ps and stage_excess_ps are taken over every unseen net that is not on the committed list. The SDF leaves out every net that misses by the run's own real stage, listed or not (row 12 of Outputs), and listed_passing (max 0) takes a mended net off the list.
     - spec rows typ_excess, stage_excess and listed_passing of the accuracy bench, which take every unlisted net of the sample and fail when every net is listed, tests/accuracy.test (listed nets left out, one mended net, every net listed, a listed net outside the sample)
   * - 3
     - OpenSTA's SDF reader keeps only min and max, and ``write_sdf -include_typ`` writes typ as their mean at 3 digits in ns. A correct SDF read back 0.25 ps off in typ against a bar of 0.001 ps.
     - high
     - The read-back compares min and max, written back with ``-digits 7``. The typ field is checked by our own SDF reader and on the one-segment net worked by hand.
     - spec row sdf_error of the accuracy bench (the SDF rows moved there, row 13 of Outputs below); tests/sdf.test (sdf-readback-1, a read-back 0.0011 ps off; sdf-file-1, a typ field 0.002 ps off found by our own reading; sdf-hand-1 to 3 on the one-segment net)
   * - 4
     - The rise and fall pin capacitances are swapped in lib/loads.tcl, and the planned second measurement ran the same code on the same extraction, so cap_error_pct stayed near 0. The swap moves wire delay by only 0.1 to 0.4 ps, inside the typ limit.
     - high
     - The loads bench measures its reference with its own deck and edge labels on $SIGNOFF_NETLIST and compares it with the capacitance file that the trees read.
     - spec row cap_error with its [[fault]] (rise and fall swapped)
   * - 5
     - Real load cells ran in three benches and again in every fault copy, about 200 net transients per corner, or some 200 core-minutes per CI run against 40 planned.
     - high
     - Real load cells run in the accuracy bench only, once per corner. The drive stage puts the driver on the linear tree. The accuracy sample is sized from one timed batch, and every bench prints its run time.
     - run times printed by the enclosure, loads and accuracy benches, the drive stage on the linear trees in the enclosure bench, the real load cells in the accuracy bench only, once a corner, on eight unseen nets sized from one timed run
   * - 6
     - looser_ps had no room for rounding. The middle piece of the lower bound does not depend on the time constant, so both bands coincide there, and a line loaded only at its far end has T_Pi equal to T_P. Bisection turned this into noise of either sign against a bar of 0. Also, escape_ps is negative by design, and signoff refuses such a figure unless the bench lists it in as_printed.
     - high
     - Both bands come from one routine at the same times. Values are compared first, and a time is computed only where the tightened value lies outside. Sums run in one node order, and the figure is printed at 1e-6 ps. escape_ps is listed in as_printed.
     - tests/rctree.test (tests/cases/hand/line_end_load.net), tests/enclosure.test (band where the pieces coincide), spec rows enclosure_escape and tightened_looser
   * - 7
     - The falling edge started from a DC point with CLK high. The clock gate's latch is then closed, GCLK sits at 0 (4.7 nV for dlclkp_2 at tt), and no fall edge ever comes, so every bench would stop.
     - medium
     - Every deck with a clock gate or a load cell holds CLK low, ramps it up, lets it settle and ramps it down in one transient. Rise figures come from the first edge and fall figures from the second.
     - the drive stage in the enclosure bench and the real stage in the accuracy bench at every corner, tests/drive.test (settling of the driver pin just past its limit, a second simulation with its own deck), tests/real.test
   * - 8
     - A 16-net batch of real cells holds 3,400 to 5,900 transistors and needs 1.8 to 3 GB, and GNU parallel inside each of signoff's per-core benches ran as many batches as cores squared. 40 extracted dfrtp_2 took 1.1 GB.
     - high
     - Batches are limited to 1,000 transistors, only measured nodes are saved, and each plot is destroyed after wrdata. Every ngspice run takes one of as many core slots as the machine has cores, shared by all benches, so no more decks run than cores (this replaced one job a bench after the review of the CI repair).
     - tests/spice.test (a deck waits while the only slot is held, two slots run two decks), tests/drive.test and tests/real.test (drive and real-stage decks of at most 1,000 transistors), peak memory printed by the enclosure, loads and accuracy benches
   * - 9
     - Judging every 0.2 ps sample by bisection cost 11 to 18 minutes of Tcl per corner, at 82 us an inversion over two to three million samples.
     - high
     - The test against the band widened by 0.5 ps is exact for every sample. With ramps the plan's cost came back, because a ramp bound has no closed-form inverse, so we went further than the plan. Samples are judged in blocks: both bounds are nondecreasing, so a block whose levels lie inside the bounds taken at its ends is inside at every sample, and within a block a ramp bound cannot rise faster than its step bound's rise over T_sat. The worst distance is found by branch and bound with the same tests, and only a sample that could be worse than the worst so far is inverted (closed forms for a step, bracketed Newton steps for a ramp). The gap-over-slope estimate was dropped because it ranked samples badly next to the upper bound's jump at the step.
     - enclosure bench judge_s and run time at every corner, tests/bounds.test (inverses against the bounds on every piece), tests/enclosure.test (the block judge against a sample-by-sample loop on steps and ramps, a margin against bisection)
   * - 10
     - Benches at one corner ran at the same time and all wrote build/<corner>/, so one bench could read files that another had half written or made differently.
     - high
     - Every bench uses $SIGNOFF_DIR as its build folder (irteb.tcl -build).
     - signoff run with all benches at once
   * - 11
     - The flat-end rule let samples above 99.9% pass within 1e-4 of the swing. On a 1 mm met1 tree at ss with a slowest pole of 45 ps, a sample 4.3 ps late passed at 99.9%, against a requirement of 0.5 ps.
     - medium
     - The widened-band test applies to every sample. Only a floor of 1e-5 of the swing (ten times reltol) is counted inside, and the bench prints how many samples the floor decided.
     - tests/enclosure.test (0.9e-5 and 1.1e-5 of the swing), floor count printed by the enclosure bench

Second review
-------------

A later review of the plan found two more faults. Nothing was simulated for them. Row 12 is mended by the SDF writer and row 13 by the kit bench.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A net that misses the typ limit is written to the SDF unless CI has already listed it. A net of a user's study, or of the seen set, that misses would go out as a good net.
     - high
     - Built with the outputs stage. In a study, the outputs stage reads the real-stage errors of its corner, leaves out every net over the limit and reports it by name with its error.
     - lib/sdf.tcl leaves out every net over the limit by the run's own real-stage errors and the report names it with its error (tests/sdf.test sdf-leave-1 to 4: a wire delay 0.1 ps past the limit, a stage delay 10.4% off, a net within the limit, every net left out)
   * - 13
     - A single kit median pooled over driver delay, output slew and pin capacitance can pass with every driver slew 30% off, because 40 of the 72 errors sit at 5% and set the median.
     - high
     - Built with the kit comparison. Delay, output slew and pin capacitance get their own median in each corner, and kit_median_error_pct is the largest of them.
     - spec row kit_median_error of the kit bench; tests/kit_grid.test (kit-figures-pooled, one kind at 30% where the pooled median is 5%; kit-figures-unmarked, an unmarked corner at 10.1%)

Review of the CI repair
-----------------------

The shared cores, the deck cuts, the coarser drive step, the single load-pin deck, the block judge and the Gear option of the linear decks were given with their requirements to a reviewer who had no part in them. The reviewer ran the change and reported five faults, each with a failing case. All five were accepted. The reviewer also found sound: at most eight ngspice runs at once over 130 samples of a live sign-off run on eight cores, the core count under ``taskset -c 0,1`` and with OMP_NUM_THREADS set to 1, the outside count and worst distance of the block judge against a plain loop on 270 random cases, and the Gear option within 0.09 ps of the exact single-RC response.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The whole .ci/run of the change took 5,750 CPU seconds against the 5,000 allowed, with SIGNOFF PASS. The loads stage that three benches run on the same netlists took 972 s of ngspice time, and each fault copy ran its bench's decks again, although most of them were equal to the spec run's.
     - high
     - Under IRTEB_SHARED (set by .ci/run for its sign-off run), a deck is keyed by its text, the files that it includes outside the kit, the ngspice start-up file and the program. A deck with the key of one already run takes that run's results. A deck whose inputs differ, such as a drive deck of the PMOS fault copy, runs.
     - tests/spice.test (an equal deck takes the first one's results, a deck with another include runs, a garbled IRTEB_SHARED fails), CPU time of .ci/run in the closing note
   * - 15
     - A drive deck of 17 nets (850 transistors over a 1.9 ns gap) took 87 s at ff, 58% of its pass, while the other four took 5 to 24 s. The drive stage had no work limit, so that deck set the enclosure bench's time.
     - medium
     - Drive decks are held to 0.7e-6 transistor seconds (transistors times gap), as the linear decks (8e6 nodes times steps) and the real decks (1.0e-6 transistor seconds) are.
     - tests/drive.test, tests/real.test and tests/enclosure.test (a pair just past each limit takes two decks, just within it one), longest_deck_s of every bench
   * - 16
     - signoff ends a bench that passes its time-out by killing its process group, but GNU parallel puts each job in a group of its own. A deck still waiting for a core slot then started after its bench had gone, with nobody to read it. An error in ``make study`` while the real stage ran beside the judge left the same.
     - low
     - Each job is given the process id of the Tcl process that started it and never starts ngspice once that process has ended. A deck already running is left to end, which frees its slot.
     - tests/spice.test (a deck whose asking process has ended never starts)
   * - 17
     - The block judge's straight-line test for ramps counted a settled sample of exactly 1 inside, where the upper bound itself evaluates to 1 - 6e-16. On 320 such samples the judge floored 544 and a plain loop 582. The outside count and worst distance were equal.
     - low
     - A sample within 1e-14 of the line is judged by the bounds themselves.
     - tests/enclosure.test (a ramp waveform settled at exactly 1 floors as a plain loop does)
   * - 18
     - The loads bench ran its two decks, the product's loads stage and its own reference, one after the other, although neither reads the other's results. Together they took 115 of the bench's 122 s.
     - low
     - The reference deck is started before the product's stage and collected after it.
     - run_s and longest_deck_s of the loads bench

Outputs
-------

Two choices of the plan for the SPEF and the rows of the plan's second review round (Design review of the IRTEB plan, section Second round) that the outputs, the SDF, the timed paths and the study's clock gates against the kit answer. The numbers in the first column are those of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SPEF
     - OpenSTA warns (1654) on an internal node whose name is neither a pin nor NET:N, and drops the node.
     - high
     - Internal nodes are NET:N with the tree's node index N; a pin's node is INSTANCE:PIN.
     - tests/outputs.test (outputs-spef-hand-1 gives the names of the one-segment net; outputs-sta-warning-1 renames one node and the warning is counted); sta_warnings in the outputs bench
   * - SPEF
     - A SPEF that held the pin capacitance as well would load every pin twice, because OpenSTA adds the Liberty's.
     - high
     - *CAP holds the wire alone and the header says PIN_CAP NONE; OpenSTA adds the kit Liberty's pin capacitance.
     - tests/outputs.test (outputs-spef-hand-1, wire capacitance only; outputs-sta-hand-1, OpenSTA's wire capacitance is the hand total and its wire delay the Elmore delay with the Liberty's pin capacitance); spef_cap_error in the outputs bench
   * - 13
     - The outputs bench had to leave missed nets out of the SDF but ran no real stage. Adding one would cost about 5,400 core-seconds a CI.
     - high
     - The outputs bench runs no ngspice: it writes the SPEF and the top from the trees and keeps the SPEF rows. The SDF rows go to the accuracy bench, whose real stage gives the leave-out.
     - bench/outputs.tcl (no ngspice, run_s about 1 s a corner); the SDF rows sdf_error, sdf_unannotated, sdf_sta_warnings and path_error in the accuracy bench
   * - 12
     - unseen_05 at ff missed only on its stage delay (10.38%), with every wire delay inside. The leave-out looked at the wire delay only, so the net stayed in the SDF with its IOPATH, and its timed path was skipped as listed.
     - high
     - A net is left out when its wire delay or its typ stage delay misses; path_error is taken over every net that the SDF holds, listed or not.
     - tests/sdf.test (sdf-leave-1 and 2, a stage delay 10.4% off leaves its net out); path_error of the accuracy bench
   * - 14
     - On a one-net top with a correct SDF, OpenSTA reports 3 arcs annotated and 5 not: the CLK input net and the load cells' own arcs. A count of all unannotated arcs could never be 0.
     - high
     - Only the written clock gates' CLK to GCLK arcs and the written nets' GCLK to load-pin arcs are counted.
     - tests/sdf.test (sdf-hand-3 gives 0 on the one-segment net; sdf-unannotated-1 gives 1 with its INTERCONNECT deleted; sdf-unannotated-2, a net that the SDF does not hold is not counted); sdf_unannotated of the accuracy bench
   * - 15
     - Example 2.1 (1 ohm and 1 F in all) in a bench that runs the drive stage gives a 5e4 s settling gap, and the deck hits signoff's time-out, which catches no fault.
     - high
     - Benches take only nets in physical units; Example 2.1 stays a unit test.
     - bench/outputs.tcl leaves example21.net out by name; tests/rctree.test and tests/enclosure.test keep it
   * - 16
     - The kit tables end at max_capacitance (dlclkp_2 0.2957 pF at tt). A net of 0.300 pF must be named, but its kit look-up fails outside the table and stops the report first.
     - medium
     - A net past the last load point gets no kit delay and is named with its total and the limit; the interpolation still fails outside its table.
     - tests/kit.test (kit-nets-1, the hand net over_max_cap at 1.01 times max_capacitance at tt is bounded, named and given no kit delay); tests/liberty.test (a point outside the table fails)

Fourth review
-------------

The plan's fourth review round (Design review of the IRTEB plan, section Fourth round) marked the ss and ff corners unlike the kit and priced the second ring. Rows 20 and 21 are answered by the kit bench and the delivered SDF, and row 18 by the meshes. The numbers in the first column are those of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The hand square (four equal R fed at A, loads at B, C and D) stops the outputs bench, because the SPEF resistance check walks *RES as a tree. OpenSTA's pi-Elmore reduction silently opens the loop, giving 6RC against 1.5RC for the mesh, and no warning, capacitance or resistance row sees it.
     - high
     - spef_res_error of a mesh takes R_ii from the written file's own conductance matrix. OpenSTA's SPEF-only wire delay stands beside T_D at every mesh pin, and the report says that OpenSTA opens loops.
     - tests/outputs.test (outputs-mesh-sta-1 pins OpenSTA's 34.2, 65.9 and 55.2 ps against T_D of 17.805, 17.805 and 23.740 ps on square_loads, rising at tt; outputs-mesh-spef-2 and outputs-mesh-res-1 take R_ii from the file's G; outputs-mesh-report-1); tests/mesh.test (the hand square's R, T_D and T_P by hand); the outputs bench on the six generated meshes and the two hand squares at tt, ss and ff, with mesh_sta_wire_error_pct printed
   * - 20
     - At ss the delivered SDF kept the IOPATH measured on libs.tech/combined (383 ps rising at 224 ps and 17.8 fF) while OpenSTA timed every other cell from the kit's ss table (434.5 ps), so gated branches arrived 51 to 77 ps early. path_error cannot see it, because the real stage runs on the same models.
     - medium
     - At a corner that the locked limits mark unlike the kit, the delivered SDF leaves the clock gates' IOPATH out, and the corner stands in signoff/pending as kit:CORNER with its medians. The accuracy bench keeps its own SDF with the IOPATH for path_error and times the delivered SDF beside it as a finding.
     - tests/sdf.test (sdf-delivered-1, the delivered SDF at ss and ff holds no IOPATH and at tt it does; sdf-delivered-3, at ss the delivered SDF is timed from the kit's gate delay in a session of its own); tests/kit.test (kit-mark-1); the accuracy bench's sdf_error, sdf_unannotated and sdf_sta_warnings on both SDFs at every corner, with delivered_path_error_pct printed
   * - 21
     - The second ring was not priced. The kit grid on both model sets at ss and ff takes about 1,300 CPU s, Magic would extract the same DEF 12 times, and the accuracy real stage grows by half.
     - medium
     - libs.tech/ngspice runs on one row of the grid only; each issue that adds a bench measures .ci/run on a fresh clone and under ``taskset -c 0,1``, inside 25 minutes and 5,000 CPU s.
     - bench/kit.tcl (the libs.tech/ngspice decks hold the middle row, 7 of 49 points); the CI times and CPU seconds in the closing note of the issue that landed the kit bench

Fifth review
------------

The repair of the fifth review round (Design review of the IRTEB plan, section Fifth round) brought CI back under its CPU budget, ran a net larger than a batch in a deck of its own and added a planted fault for the mesh code with a row of its own. The numbers in the first column are those of that review. Rows 24 to 26 also bind the wide-fanout issue, whose comb is not built yet, so that part stands in signoff/pending as unbuilt:wide_fanouts.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - With every link dropped from G, each mesh is bounded as its spanning tree and T_D moves by 2.1 to 12.4% at the worst pin, but the exact step responses stay inside the spanning tree's original band by at least 0.28 ps between 10% and 90% of the swing at every corner, so no enclosure row fails. Only spef_res_error trips, by the order of the *RES lines.
     - high
     - A row td_area_excess sets T_D against the area above the normalized linear step response at every pin and edge of the enclosure set, beyond the larger of 0.5% of T_D and 0.005 ps, max 0, in a bench of its own (bench/td_area.tcl) that runs the step decks alone. The step decks are cut apart from the ramps, so that the bench shares them with the enclosure bench.
     - spec row td_area_excess at tt, ss and ff with its [[fault]] tests/faults/mesh_links_open.patch; tests/area.test (area-rc-1 to 3, area-limit-1 to 3, area-settle-2, area-garbled-1 to 6, area-worst-1 and 2, area-planted-1 on the hand square); tests/enclosure.test (enclosure-deck-5)
   * - 24
     - The 3,000 CPU s target left out what the same repair added: the 64-pin comb judged twice in the enclosure bench and a fault copy of the enclosure bench with its judge, so the transistor decks would have had to run 2.8 to 4.6 times faster.
     - high
     - One target of 3,300 CPU s for the whole .ci/run with the mesh fault. No comb joins the enclosure set. The comb goes to the wide-fanout issue, in a bench of its own that no fault copy runs.
     - the CI time and CPU table in the closing note of the repair; the wide-fanout issue (later issue, unbuilt:wide_fanouts)
   * - 25
     - At ss the rise T_sat of dlclkp_2 passes the loads stage's last probe ramp (3.2 ns) near 260 fF, below the clock gate's tt max_capacitance, so a heavy comb stops the enclosure bench at the pin-capacitance look-up.
     - medium
     - The probe ramps must reach the T_sat of each clock gate at its max_capacitance at every corner.
     - later issue (wide fanouts, unbuilt:wide_fanouts), with a net at max_capacitance at ss
   * - 26
     - A comb written as seen_17, or drawn inside seed 1, breaks the tests that pin the generated set.
     - low
     - Combs get a seed and a name prefix of their own, as the meshes do.
     - later issue (wide fanouts, unbuilt:wide_fanouts); the pinned tests of tests/cases.test stay as they are
   * - 27
     - "Never refused for its size" had no memory ceiling. Real-stage decks fit 32 MB plus 0.53 MB a transistor, so a net within a clock gate's max_capacitance can pass the 1.5 GB budget, and a 64-flop deck at ss takes about 11 minutes.
     - low
     - A net larger than a batch runs in a deck of its own in the real and drive stages. A net whose own real-stage deck would need more than 3,000 MB by the fit is refused before any deck, with one line naming it and its estimate. doc/method.md gives the fit, the ceiling and the one-net deck's time at tt and ss.
     - tests/real.test (real-batch-3 and 5, a net over the transistor or node limit in a batch of its own in both orders; real-batch-6, 5,600 transistors inside and 5,601 refused by name); tests/drive.test (drive-batch-2); the hand comb tests/cases/wide/comb64.net (1,852 transistors) in one deck at tt and ss
