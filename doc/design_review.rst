Design review
=============

The plan of the register-file column was reviewed before design work began, a second set of cases was later found by reading the plan and the specification, a third set was found once the storage cell had signed off its SNM rows, a fourth once the cell and the amplifier had signed off their rows and the tile was planned, and a fifth once the tile had signed off every binding row and the prediction and the search were planned. This table holds each finding with its severity, the fix that the design carries or the reason it has none, and the test or run that covers it. A row whose part is not built yet says which part it waits for, and its case stands in signoff/pending until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 1
     - A faulted cell that never flips, a butterfly that loses a lobe or a bisection past its bracket leaves a measure empty, so the run is void and sign-off counts no catch.
     - serious
     - The butterfly post script prints an SNM of zero or less for a lost lobe, and only a missing or garbled curve file is an error. The write testbench prints its window for a cell that never flips. The offset testbench tries both ends of its 150 mV bracket before it bisects, and prints the end that the decision never crossed.
     - tests/test_snm.py (one-lobe butterfly, truncated and garbled files). tests/test_column_benches.py (a write that never flips). tests/test_offset_bench.py (ideal comparators at -151, +200 and -200 mV print the bracket, and one at +149 mV is found within a step). The read_ports_as_pass_transistors, strong_feedback_inverter and minimum_input_pair fault entries fail their rows with printed figures.
   * - 2
     - Read ports load Q with gates only, so snm_loss is noise of either sign, and a small positive value trips the unit-prefix test of sign-off.
     - serious
     - The butterfly testbench lists snm_loss in as_printed, and the figure is never clamped or made absolute.
     - Sign-off's snm_loss row at nine corners. tests/test_snm.py (hold less read in both orders).
   * - 3
     - A half-width replica read stack has no model, and an L-doubled one carries the wrong current, so REF leaves the midpoint.
     - serious
     - Replicas are whole read stacks and the reference capacitance is scaled. The tile's reference column has two replica stacks held on in each word for each port, on four tracks with the neighbours of a read bitline, and each REF carries 3.98 to 4.28 times the wiring of its port's mean bitline (doc/studies/tile.md). The drop ratio waits for the read testbench.
     - The read testbench's REF-to-bitline drop ratio, with the tile.
   * - 4
     - One reference line drives four amplifiers while each RBL drives one, so kickback turns a read-1 margin into a wrong bit at ss_cold.
     - serious
     - Four bitlines of capacitance and two replicas on each reference line, and every read and pattern testbench attaches all 16 amplifiers. The tile places the 16 amplifiers, and each REF reaches its port's four. Waits for the read testbench.
     - The read testbench's margin at SE and 100 ps later, and the pattern testbench, with the tile.
   * - 5
     - Prediction against sign-off within 10% fails on sampling alone for a 30-sample sigma and mean.
     - serious
     - Deterministic figures, the offset with mismatch off among them, are compared within 10% at every corner, and the offset sigma outside CI at 300 samples on each side.
     - `python -m toksar.predict compare` in `make test` (111 figures inside on the committed sizes). The 300-sample comparison in doc/studies/prediction.md (ratios 1.068 to 1.084). tests/test_compare.py (figures just inside and just past 10% in both directions).
   * - 6
     - A long-L input pair hides the minimum_input_pair fault.
     - serious
     - The input pair of rf_sense_amp is nfet_01v8 at the PDK's minimum length of 0.15 um, four fingers of 2.5 um a side. The minimum_input_pair fault cuts it to one finger of 0.42 um a side, the PDK's minimum width, in the sizes file.
     - The minimum_input_pair fault entry, which sign-off catches with an offset sigma of 80.5 to 90.7 mV over 30 samples at the three corners (90.7 mV at ff_hot). The study in doc/studies/sense_amp.md.
   * - 7
     - CI overruns 60 minutes.
     - serious
     - Fault builds redraw only netlists and layouts (make netlists layouts). The tile, Liberty and Verilog budgets wait for their parts.
     - .ci/run prints the time of each part, and signoff prints each check's time.
   * - 8
     - Stretch rows treated as constraints leave no feasible point, and high-threshold pfets cannot write a 1 at ss_cold.
     - serious
     - The cell's variant keeps low-threshold pfets in the write gates and puts the high threshold on the feedback inverter. The search and the variant study are not built yet.
     - Run cell-sizing sweep in doc/studies/cell_sizing.md. Pending rows toksar:width_search and toksar:dual_threshold_variants.
   * - 9
     - A search at tt, ss and ff misses the worst write corner, sf_cold.
     - serious
     - The cell's write was swept at tt, ss_cold, sf_cold, fs_cold and ff_hot, and the chosen sizes were checked at all nine corners.
     - Run cell-sizing check records 404 ps at sf_cold (408 ps at ss_hot), under 540 ps. The search's own corner list waits for toksar:width_search.
   * - 10
     - Swing 76 mV, sigma 14.8 mV and mean 4 mV meet every row and miss the goal.
     - minor
     - The search carries the goal as a constraint. Waits for the search.
     - Pending row toksar:width_search.
   * - 11
     - A sense swing taken as an absolute difference passes a reference on the wrong side.
     - minor
     - Signed margins. Waits for the read testbench.
     - Pending row regfile_2w4r:spec:sense_swing.
   * - 12
     - A timed read of the value that DOUT already holds gives no edge.
     - minor
     - Each timed read is preceded by a read of the opposite value. Waits for the read testbench.
     - Pending row regfile_2w4r:spec:access_time.
   * - 13
     - One non-converging candidate loses its whole batch deck.
     - minor
     - The ngspice driver splits a deck that aborts until the failing candidate stands alone, reruns alone each candidate whose measure is empty, and keeps the rest of the batch.
     - tests/test_spice.py (a deck with one candidate whose sources fight, a deck with one empty measure, and the count of reruns).
   * - 14
     - Schematic netlists without drain and source areas lack 10 to 15% of the read bitline's capacitance.
     - minor
     - The layout generator's junction areas and perimeters are written into the schematic of the cell.
     - tests/test_layout.py checks the junctions of three devices against a hand calculation, checks that the diffusion drawn in the GDS equals the channels plus every junction given to the netlist, and checks that the schematic netlist carries them. The read-figure comparison waits for toksar:prediction_agreement.
   * - 15
     - A 30-sample sigma reads up to 1.21 times the truth, so a true 13 mV sigma fails sign-off about 11% of the time.
     - minor
     - The search will hold its 300-sample sigma to 12 mV. Until it exists, the amplifier's sizes were chosen by the offset study, whose 300-sample sigma is 8.44 mV at tt, 8.20 mV at ss_cold and 8.94 mV at ff_hot on the schematic with drawn junctions.
     - The study in doc/studies/sense_amp.md. Pending row toksar:width_search for the search itself.

Second review
-------------

These cases were found by reading the plan, and none of them was simulated when it was entered. Each concerns a part that is not built yet, so its rule is written into the plan of that part and the case stands in signoff/pending under the row that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 1
     - A single SE fires the amplifiers of an idle port with no input, so its DOUT takes a random value instead of holding its last read.
     - serious
     - Each read port gets its own SE, asserted only when that port reads. rf_sense_amp ends in a NAND latch that holds DOUT while SE is low, and each NAND's input device sits next to VSS, so the held value moves the next decision's offset by less than 1 mV (4.7 to 5.2 mV with the input device next to DOUT). The tile and the pattern testbench are not built yet.
     - tests/test_offset_bench.py (DOUT holds both values while the input reverses with SE low, and the offset with DOUT held high and held low). Pattern cycles with some ports idle, counting a changed DOUT on an idle port as an error (pending row regfile_2w4r:spec:pattern_errors).
   * - 2
     - The amplifiers sit outside the tile and are joined by ideal wires, so the RBL wiring past stacked amplifiers and their pitch are never extracted or checked.
     - serious
     - The 16 amplifiers with their RBL, REF and SE wiring are placed inside rf_tile_16x4, and DRC, LVS, extraction, the read and pattern testbenches and the views run on that cell. Not built yet.
     - Pending rows regfile_2w4r:spec:access_time, regfile_2w4r:spec:sense_swing and regfile_2w4r:spec:pattern_errors.
   * - 3
     - The sense swing is measured without neighbouring bitlines switching against it, so coupling from an adjacent WBL can eat most of the margin.
     - serious
     - The read testbench switches the adjacent RBLs and both WBLs in the harmful direction for each data value, and RBLs are shielded in the layout where needed. Not built yet.
     - Pending row regfile_2w4r:spec:sense_swing.
   * - 4
     - The offset testbench does not fix the common-mode level at which the amplifier is used.
     - serious
     - The offset testbench bisects RBL about REF. Until the read testbench measures REF at SE, REF is held at VDD less 100 mV at every corner, and the deck says so. The offset rows are to be rerun at the read testbench's level once it exists.
     - Sign-off's offset_sigma and offset_mean at VDD less 100 mV. The common mode of a real read waits for the read testbench (pending row regfile_2w4r:spec:sense_swing).
   * - 5
     - A read of a word in the same cycle as a write to it returns neither old nor new data reliably.
     - minor
     - The datasheet states that a same-cycle read of a word being written is undefined, as are two conflicting writes to one word, and the Verilog model returns X for both. Not built yet.
     - Pending rows views:datasheet and views:verilog.

Review after the first cell
---------------------------

These cases were found once the storage cell had signed off its SNM rows, by reading the landed cell and the plan of the next steps and by short probes. They keep the numbers of that review. Finding 22 also covers the amplifier's own layout build.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 16
     - The write sweep treats a missing measure as a cell that never flips, so a candidate whose run did not converge is recorded as a 2000 ps write.
     - serious
     - The sweep runs through the ngspice driver. A missing crossing in a finished run is the window, which the write bench defines as its figure, while an aborted run is split and its failing candidate is reported infeasible with the log line that condemned it. A measure that a bench needs and does not get is rerun alone and then reported infeasible.
     - tests/test_spice.py (a deck that aborts for one candidate, an empty measure rerun alone, an empty measure that the bench defines as its window). tests/test_benches.py (a write that never flips gives the window).
   * - 17
     - The committed write time comes from an ideal bitline and 20 ps wordline edges. A real bitline driver and the load of 15 more cells slow the write at sf_cold, and the margin to 600 ps may vanish after extraction.
     - serious
     - benches/write.sp writes both values through both ports of the extracted cell on a 16-word write bitline, driven by an inverter of nfet_01v8 2 x 2.0/0.15 um and pfet_01v8_lvt 2 x 3.0/0.35 um, with 50 ps wordline edges. The case was real. The cell as first signed off wrote in 419 ps at sf_cold on the schematic but in 614 ps after extraction, because S and Q carry 2.7 and 2.2 fF of wiring. The write-gate pfet was widened from 1.68 to 2.5 um and the forward inverter from 0.84 to 1.26 um, and the layout was redrawn (5.295 x 8.8 um). A driver with a pfet_01v8 at L = 0.15 um was tried first and dropped, because at 1.2 V its bitline reached 90% only after 2.3 ns at sf_cold.
     - Sign-off's write_time and write_time_mismatch. On the cell as first resized they were 483.3 ps at sf_cold and 348.6 ps worst of 30 samples at tt. On the shielded cell of the tile step they are 504.0 ps at sf_cold and 362.6 ps (the sign-off run of that step). The runs cell-sizing loaded (the resizing candidates with the storage nodes' wiring) and cell-sizing check (the schematic figure for the same load) in doc/studies/cell_sizing.md. tests/test_column_benches.py (switched cells whose write time and energy are known by hand, in both port orders, and a write that never flips).
   * - 18
     - pfet_01v8_hvt at 0.42/0.5 um fails the kit's model check at ss, so a search that moves the feedback pfet's length can propose a device that does not simulate.
     - serious
     - The legality table is simulated at every locked corner and toksar.design refuses a point outside it. The legality run found 0.42/0.5 um stopping at ss_cold (Dsub and Pclm negative), and also found the committed feedback pfet (0.42/0.7 um) warning at ss_cold, so the feedback pfet was moved to 0.44/0.7 um.
     - The legality run in doc/studies/legality.md. tests/test_devices.py (the committed table refuses 0.42/0.5 um with the stop that the run found, the sizes file refuses it, and a deck at ss_cold condemns it alone).
   * - 19
     - Quartered write gates and a low-threshold feedback nfet pass every signed row, because the cell has no write testbench yet.
     - serious
     - The write testbench now signs off write_time. The four mutations of the review's draw were rerun as a score on the resized cell, each applied to the sizes file in a copy, drawn with make netlists layouts and simulated on the extracted cell with signoff sim write. Two are caught: the write pfet at a quarter (0.62 um) never writes a 1 at ss_cold (2000 ps), and the forward pfet at half width (0.62 um) writes in 699 ps at sf_cold. Two are not: the write nfet at a quarter (0.42 um) writes in 590 ps at ss_hot and a nfet_01v8_lvt feedback nfet in 560 ps at sf_cold. Both meet the 600 ps row, so the design is not made weaker to catch them, and both are slower than the 540 ps that finding 9 asks of the chosen sizes at sf_cold. They stay as misses of the score.
     - The rerun of the draw described here (2 of 4 caught). The planted fault strong_feedback_inverter, which sign-off catches at 2000 ps at every corner.
   * - 20
     - Every run sets ng_nomodcheck, so a legality table built through the same runs marks every point legal, and a check of W against 1.1 W misses a current that falls across a bin edge.
     - serious
     - Legality runs keep the model check on and count a stop or a warning as illegal. Currents are compared between neighbouring grid points 20 nm apart across the bin edges below 2 um at all nine corners. The hvt pfet pair of the finding (0.54 and 0.56 um at L = 0.35 um) is illegal in the table.
     - The legality run. tests/test_devices.py (a falling pair in both orders, equal currents, the grid around each bin edge, model-check messages named by instance).
   * - 21
     - The deck header loads the mismatch section whenever a seed is given, so a nominal batch makes every candidate its own mismatch sample.
     - serious
     - Mismatch is its own argument of the driver, apart from the seed, and every run has a fixed seed.
     - tests/test_spice.py (a seeded nominal deck loads the plain section and gives two equal devices equal currents, and the same deck with mismatch loads the mismatch section and does not).
   * - 22
     - With the pass-transistor fault applied, drawing the cell took minutes, because 22 failed placements each ran a track search of 200000 steps, so the fault check took most of a CI run.
     - serious
     - The track search first checks the track count against the height and the spacing of the pads that share a riser column, and then searches within those bounds for at most 1000 steps. The outline is found by bisection of the extra height and then the extra width. The faulted cell now draws in 0.14 s (198 s before), at 5295 x 7800 nm, because the old search gave up at heights where its tracks fit. The clean cell and the strong-feedback cell come out shape for shape as before.
     - tests/test_layout.py (each patch in tests/faults builds its netlist and layout in a copy and is timed, a track search that cannot fit fails before searching, one that runs out of steps fails, and no smaller outline draws). The amplifier's generator places every row and level from the sizes in one pass and has no search, and the minimum_input_pair patch builds its netlist in 0.51 s and its layouts (the cell and the amplifier) in 0.56 s in that test, with sign-off running alongside. CI prints the time of each part.
   * - 23
     - The locked corners select only the kit's resistor and capacitor parameter files, so a bitline swing or write dominated by wiring is judged at ss with nominal wire capacitance.
     - serious
     - The read and write testbenches of the tile and the crossings run will carry a stated wiring factor on the extracted bitline capacitance. The tile is built, and the factor waits for its read testbench and the crossings run.
     - Pending rows toksar:crossings and regfile_2w4r:spec:sense_swing.
   * - 24
     - At the sizes of that review (forward inverter 0.84 um), four 0.42 um pass ports take the Q-low lobe from 374.9 to 88.7 mV at tt, so a fit over 1 to 8 ports mixes a lost lobe's missing margin with SNM and shows a trend that is an artefact.
     - serious
     - The trend is fitted on a study cell whose forward nfet (3.5/0.35 um) has 35.7 times the W/L of one pass device (0.42/1.5 um), which keeps both lobes at eight ports at every corner. The committed-ratio pass cell is reported beside it only up to the port count where its lobe is lost (eight ports at sf_hot and none at the other corners, with 60.6 mV left at eight ports at tt and 2.2 mV at ff_hot), and a lost lobe ends every fit and comparison.
     - The port-count study in doc/studies/snm_port_trend.md, which names the ratio and the range of each fit. tests/test_snm_port_trend.py (a series with a lost lobe in the middle, a zero as a lost lobe).

Review of the read path
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 25
     - RBL0 ran 0.14 um from RBL2 and RBL3 0.14 um from RBL1 and WBL1 on met2, so over 16 words a third of a bitline's wire coupled to a neighbour. A neighbouring read halved a read-0 margin, and a write-bitline edge during a read turned both margins negative.
     - serious
     - The cell's met2 is nine tracks, with every read bitline between two supply tracks and a wide VDD shield over S's gate column, S's stub and Q's li (5.78 x 8.92 um, 10.6% more area, and 5.78 x 9.76 um once the read stacks were widened to 0.84 um). The replica cells have the same tracks, so every reference line has the neighbours of a read bitline. On the extracted cell every bitline couples 0.46 to 1.13% to the other bitlines, against 36 to 48% before. The 2% bound is not met for every signal net: on the cell with 0.84 um read stacks each bitline couples 2.7 to 3.3% to its own read wordline, and RBL2 2.05% to S and 2.44% to Q. The read testbench keeps the write-bitline rule, switches both write bitlines of each bit in the harmful direction at the end of every precharge, and has the neighbouring bitline read the harmful value. With those, the smallest margin at nine corners is 79.5 mV (ss_hot) on the extracted tile.
     - tests/test_coupling.py (synthetic netlists just inside and just past 2%, both orders, garbled and missing input, the extracted cell's bitline-to-bitline coupling, and the every-signal case listed as an expected failure with its figures). The cell and tile tables in doc/studies/tile.md. The read testbench at nine corners, attempt 9 of doc/studies/read_path.md and the spec:sense_swing row of `signoff run`.
   * - 26
     - Joining the four SE pins inside the tile for shared_sense_enable shorts the testbench's four SE sources, and the run stops with "Timestep too small", which sign-off counts as no catch.
     - serious
     - The tile has four SE pins, each a met3 track to its port's four amplifiers. The fault (tests/faults/shared_sense_enable.patch) wires every amplifier's SE to SE0 in the schematic, ties the SE rows of ports 1 to 3 to port 0's row with met4 at the tile's right edge, and moves the SE1 to SE3 pins onto metal of their own, so the testbench's four SE drivers stay on separate nets. The faulted tile is clean in DRC and matches its own schematic.
     - The shared_sense_enable fault entry of `signoff run`. It printed 39 to 109 errors at nine corners (51 at tt, 109 at fs_hot) and no run was void. tests/test_pattern_bench.py counts the recorded tt run again and checks the five errors of cycle 16, where port 0 idles, against a hand count. doc/studies/pattern_timing.md times SE0 under the fault, 3.8 to 4.0 times slower than clean against a hand ratio of 4.04 from its load, which makes port 0 fail too.
   * - 27
     - A schematic tile took 1.9 s of one core a ns and 1.1 GB, so a pattern of 32 to 48 cycles, a read testbench and the faults that rerun them pass 60 minutes on two cores.
     - serious
     - The extracted tile was timed before any tile testbench was written. With KLU it took 10.1 s to set up and 21.4 s for 5 ns of transient (4.3 s a ns) in 981 MB, against 11.1 s and 26.3 s with ngspice's default Sparse solver. Both tile testbenches use KLU. The pattern is 18 cycles of 3.5 ns, and its transient runs at a 50 ps step, which moved no SE crossing, and no DOUT crossing after its port's first read, by more than 11.9 ps against a 10 ps step at nine corners and ran 2.7 times as fast. Each pattern run took 70 to 95 s in `signoff run` on eight cores, and 90 to 116 s in a run of .ci/run restricted to two cores, clean and faulted. That whole run took 2,281 s, with 926 s for the rows at nine corners and 1,093 s for the six faults.
     - The tile timing run in doc/studies/tile.md (python -m toksar.studies.tile_timing). The step comparison at nine corners in doc/studies/pattern_timing.md (python -m toksar.studies.pattern_timing). The two-core run of .ci/run in the README.
   * - 28
     - A reference ratio taken as drops below VDD fails a correct reference, because releasing precharge and raising RWL lift both lines above VDD before SE.
     - serious
     - The balance is the read-0 margin over the sum of both margins, printed for each port. The project's own row reference_balance holds it between 0.45 and 0.55, and the extracted tile gives 0.474 to 0.502 at nine corners. Each REF carries 3.98 to 4.26 times the wiring of its port's mean bitline.
     - The reference_balance row of `signoff run` and attempt 9 of doc/studies/read_path.md. tests/test_tile_bench.py (balances just past 0.45 and 0.55, unequal margins in both orders, a sum that is not positive).
   * - 29
     - The SE delay is set by ss_hot, where a schematic probe left a window of about 0.52 to 0.58 ns, and a bitline that passes over three amplifiers can close it.
     - minor
     - The window is bounded at both ends. At ss_hot port 3's bitline needs the delay, and at ff_cold and sf_cold a longer delay leaves both amplifier inputs so low that DOUT took up to 1.76 ns. Ten attempts on the extracted tile chose read stacks of 0.84 um, a 1.5 um precharge pfet with a 1.5 ns precharge, 1.2 um output pfets and an SE delay of 0.45 ns at the drivers' inputs (0.50 to 0.53 ns at the pins), with the high and low wiring factors 1.267 and 0.970. access_time is 1.407 ns and sense_swing 79.5 mV at ss_hot, the worst corner of both.
     - The access_time and sense_swing rows of `signoff run` at nine corners. The attempts table of doc/studies/read_path.md.
   * - 30
     - A prediction that lumps wire capacitance to ground misses the loss of a margin to a neighbouring read.
     - minor
     - The column model keeps each coupling of a read line between its two nets where the other net moves during a read. Put to VSS instead, the couplings took its sense_swing 2.5 to 5.4% high at tt, ss_hot, ff_cold and fs_cold.
     - The comparison on sense_swing (ratios 1.001 to 1.012 at nine corners) and the parts study in doc/studies/prediction.md.
   * - 31
     - DOUT is undefined until its port's first SE, so a pattern that judges an idle port from power-up counts a false error.
     - minor
     - An idle port is judged only after its first read, and the vector file states x for its DOUT until then. Ports 0 and 3 first read in cycle 2 of the pattern. The Verilog model, which must return X there, waits for its own issue.
     - The spec:pattern_errors row of `signoff run` (0 errors of 264 judged values at nine corners). tests/test_pattern_bench.py (a DOUT at 0, 0.6 V or the supply before its port's first read counts no error). The Verilog check (pending row views:verilog).
   * - 32
     - A read data device at standard threshold and an input pair cut to a quarter of its fingers pass every signed row, and so do narrower reset pfets and a standard-threshold forward nfet.
     - minor
     - The read rows and the sense-margin goal of the tile now run on every design. The goal is 8.25 at the chosen sizes ((79.5 - 1.51) / 9.45). The two draws themselves were not rerun against the read rows. Nothing is weakened to catch them.
     - The spec:access_time, spec:sense_swing and goals rows of `signoff run`. The next review's draw.

Review of the search and prediction plan
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 33
     - The read testbench timed only the reads of word 0 that follow a read of word 1, so the first read of each port after power-up was untimed, and it is the slower one (1.443 against 1.407 ns at ss_hot).
     - serious
     - Every read that moves DOUT is timed, the first of each port included, and access_time is the worst of them, 1.466 ns at fs_cold with 34 ps to spare. The first read is slower because the amplifier's TAIL node has charged through the input pair to VDD less a threshold while SE stayed low since power-up, where a later read finds it partly discharged by the previous evaluation. Starting TAIL at ground brought the first read within 14 ps of the later ones. No size was changed.
     - The spec:access_time row of `signoff run`, and the nine-corner runs of doc/studies/read_path.md ("First read after power-up"). tests/test_tile_bench.py (the slowest read in the first, second or third cycle taken in both orders, a schedule that leaves a first read untimed refused).
   * - 34
     - Reduced testbenches on the schematic cell and amplifier write and resolve faster than the extracted ones, and the wiring table held only bitline and reference wiring.
     - serious
     - Every candidate's cell and amplifier are drawn by the generators and extracted with Magic in about 1 s, and every reduced testbench runs on those netlists. design/wiring.csv holds the write bitlines' wiring per word beside the read lines', and design/control_wiring.csv the read wordlines', precharge lines' and sense-enable lines'.
     - `python -m toksar.predict compare`, which `make test` runs after sign-off. On the committed sizes write_time and write_energy agree at a ratio of 1.000 and access_time at 0.994 to 0.996 at every corner (doc/studies/prediction.md).
   * - 35
     - A 10% tolerance on the reference balance allows half its window, and sign-off's values.csv gives the four balance rows of a corner the same place.
     - serious
     - The balance is compared within 0.01, port by port, in the order of the four rows of each corner. A figure under a tenth of its limit is compared within a tenth of the limit. The guard bands of the search wait for the search.
     - tests/test_compare.py (0.475 against 0.485 passes and against 0.490 fails, in both orders; snm_loss against 1.4 and 1.6 mV). The comparison on the committed sizes, with a largest balance difference of 0.0033 (port 3 at sf_hot).
   * - 36
     - The generators draw some legal sizes DRC-dirty instead of refusing them, and a wider precharge pfet loads PCHB.
     - serious
     - The sizes file states the search's box. Each generator draws a size clean or refuses it before drawing, with the rule or fit that fails: the precharge pfet is folded into fingers of up to 1.54 um, the storage cell lengthens a read stack's node between devices of unequal width and mirrors its latch at long feedback lengths, and the amplifier folds its input pair into two rows and raises its latch nfets clear of the OR link's li. The column model builds the precharge from the candidate's fingers and width, so PCHB carries their gates. A candidate that a generator refuses is infeasible.
     - The generator sweep of the box, `python -m toksar.box sweep` (tests/test_box.py), which signs off every drawn point for DRC and LVS through signoff/box.toml and holds doc/studies/box.csv. tests/test_evaluate.py (a refused candidate is infeasible at the draw).
   * - 37
     - The search cannot reach a chosen point in one hour with blind batches of candidates.
     - serious
     - toksar.predict.evaluate takes one candidate at a time: the storage cell's rows cheapest first (leakage, butterfly, write), then the column model, then the offset, each at its leading corners first, and stops at the first guard missed. The offset is sampled once for each amplifier sizing, one sample a deck, because a deck's samples share its time steps. The models load from the corner section's continuous files only. A full candidate costs 474 to 579 core-s (50 to 61 trials an hour on eight cores), one with a cached offset 207 to 268 and one stopped after the storage cell 73 to 98.
     - `python -m toksar.predict cost` (doc/studies/prediction.md, "Cost"). tests/test_evaluate.py (the stop after a failed write at its leading corner, the offset cache for a change of the cell alone). A timed `make size` waits for the search (pending row toksar:width_search).
   * - 38
     - With the first read timed, access depends on the state that the operating point gives each output latch.
     - serious
     - The read testbench sets every output latch with .ic on DOUT and DOUTB opposite its port's first read, so each port's first read drives two DOUTs high and two low. The column model runs the same deck. The same arbitrary start held for the storage cells, whose first read of a word on ports 2 and 3 found its stack midpoints where the operating point had left them. The column model showed it, and the testbench now also starts every cell opposite the value it writes, which took sense_swing at ss_hot from 79.5 to 78.0 mV.
     - The read testbench at nine corners (doc/studies/read_path.md). The column model at nine corners in `python -m toksar.predict run`, which times every port's first read. tests/test_tile_bench.py (every latch and every cell set once, in both states, named as in the extracted tile). tests/test_column.py (a run that dropped an initial condition is refused).
   * - 39
     - A constraint on the sampled offset mean passes a symmetric amplifier at random.
     - minor
     - The prediction gives the mismatch-off offset (0.48, 0.40 and -0.40 mV at tt, ss_cold and ff_hot in the CI runs of f32d372, equal to sign-off's), which the search's constraint will take as the mean.
     - The comparison of the mismatch-off offset. The feasibility test waits for the search.
   * - 40
     - Port 3's bitline carries more wiring than port 0's because it passes over three amplifiers, and the wiring table goes stale after a search.
     - minor
     - design/wiring.csv splits each line's wiring into a part per word and a part per amplifier row, from extractions of the tile at 16 and 8 words, and the column model scales them by the candidate's cell and amplifier heights. `python -m toksar.wiring` regenerates it from the drawn tile.
     - tests/test_wiring.py (a fresh extraction of the committed layout gives back the table within 0.5%). `python -m toksar.wiring --check 4 12` (tiles of 4 and 12 words within 0.081%). The extracted tile with a taller amplifier waits for the search.
   * - 41
     - A rerun of the search reproduces its trials only for one process at one batch size.
     - minor
     - Waits for the search.
     - Pending row toksar:width_search.
   * - 42
     - A doubled feedback pfet passes every signed row.
     - minor
     - The survivor is a stronger weak inverter that meets every row, and nothing is weakened to catch it. The search's guard on write time will refuse it.
     - The next review's draw.
   * - 43
     - The precharge cell alone failed LVS: its three VSS shields were unjoined inside it.
     - minor
     - A met1 VSS strap along its top edge joins them.
     - rf_precharge in both sign-off configurations. tests/test_precharge_layout.py.
   * - 44
     - The README allowed a later SE, a longer read wordline and any driver, which fail.
     - serious
     - The README names the drivers, requires their timing and names what fails.
     - README, "Read timing". No testbench runs another timing.
   * - 45
     - Against the other write bitline's opposite edge, writes at sf_cold missed 600 ps on mismatch samples.
     - serious
     - The write testbench switches the idle bitline against the data; the README's driver has three pfets.
     - Row write_time_mismatch_corners at the slow corners.
   * - 46
     - Diffusion that steps down within 250 nm of the wider of two gates breaks poly.7, as between the amplifier's reset and latch pfets and in read stacks of unequal widths. A substrate tap whose psdm ends on the cell's edge breaks psd.5a. Sign-off's DRC reports neither.
     - serious
     - Diffusion between gates of unequal widths is 325 nm long. The amplifier's taps sit 125 nm inside its top and bottom edges.
     - `make rules` in make test and on every point of the box sweep. Fault entries amplifier_taps_on_the_rails and stepped_gap_ignores_widths. tests/test_rules.py.
