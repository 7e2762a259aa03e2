# toksar

toksar sizes, draws and signs off a multi-port register-file column on the SkyWater sky130 process at 1.2 V. The column is built from a two-write, four-read (2W4R) storage cell after "Low Power Multiple Access Port Register File Design in 100 nm CMOS Technology" (sections 3 and 4), its sense amplifier and a 16-word by 4-bit tile. The tool is written in Python and drives batch ngspice 45 with the PDK's models.

## The storage cell

rf_cell_2w4r is an asymmetric latch. A strong forward inverter drives the output node Q from the storage node S, and a weak feedback inverter drives S back from Q. Each write port is a transmission gate from its write bitline to S, which only has to overpower the weak inverter. Each read port is a stack of two nfet_01v8_lvt devices from its read bitline to VSS, gated by Q and by the read wordline, so a read never loads a storage node with anything but gate capacitance. A stored 1 on Q discharges the selected read bitline.

| Port | Direction | Function |
|---|---|---|
| WBL0, WBL1 | in | write bitlines |
| WWL0, WWL1 | in | write wordlines, active high |
| WWLB0, WWLB1 | in | complementary write wordlines |
| RWL0 to RWL3 | in | read wordlines, active high |
| RBL0 to RBL3 | inout | read bitlines, precharged high |
| VDD, VSS | supply | 1.2 V and ground |

The sizes and device flavours are held in design/regfile_2w4r.toml, together with the runs that chose them. The schematic netlist (build/cells/rf_cell_2w4r.spice) is rendered from that file by a jinja2 template, and the layout (build/gds/rf_cell_2w4r.gds) is drawn from the same file by a klayout.db generator. Bitlines run vertically on met2 and wordlines horizontally on met3, so cells abut into a tile, and a cell abuts a mirrored copy of itself above or below. Every read bitline runs between two supply tracks of met2, so it couples under 2% of its capacitance to any other bitline.

The write time holds with each write bitline driven by an inverter of nfet_01v8 2 x 2.0/0.15 um and pfet_01v8_lvt 3 x 3.0/0.35 um on a bitline of 16 cells, whose input edge ends 400 ps before the write wordline starts to rise, with WWL and WWLB switched by sources with 50 ps edges, and with the other write port's bitline of the bit switching the other way at the same time, as a write of the opposite value through that port to another word in the same cycle moves it (benches/write.sp). The two write bitlines run side by side through the cell and couple 0.91 fF a cell in sign-off's extraction, more than either has to VSS (0.65 fF), so that edge makes the written bitline's driver charge twice the coupling. With pfet_01v8_lvt 2 x 3.0/0.35 um in the driver, a write against the other port's opposite edge misses 600 ps on local-mismatch samples at sf_cold. With the kit's standard-cell inverter sky130_fd_sc_hd__inv_16 on the write bitlines and wordlines, the write at sf_cold misses 600 ps. No project testbench runs that driver.

Sign-off runs the specification's write_time_mismatch over its 30 samples at tt only, so signoff/regfile_2w4r.toml adds the row write_time_mismatch_corners, with the same limit and samples at ss_cold, ss_hot, sf_cold and sf_hot. In the sign-off run of 4c968b5 the row also ran at the four fast corners, and the table gives their samples from that run. There the slowest column at every corner, nominal and in the slowest sample, is port 1 writing a 0, which waits for the forward pfet to charge Q:

| Corner | write_time (ps) | slowest of 30 mismatch samples (ps) |
|---|---|---|
| tt | 428.0 | 445.2 |
| ss_cold | 500.1 | 537.0 |
| ss_hot | 530.6 | 553.8 |
| ff_cold | 337.9 | 350.0 |
| ff_hot | 388.2 | 397.7 |
| sf_cold | 518.5 | 567.5 |
| sf_hot | 522.8 | 550.6 |
| fs_cold | 348.3 | 357.8 |
| fs_hot | 408.3 | 416.4 |

## The sense amplifier

rf_sense_amp is a latch-type (StrongARM) amplifier with an nfet input pair. While SE is low, four pfets hold both latch outputs and both drains of the input pair at VDD. When SE rises, the clocked tail draws current through the pair, and the side whose gate is higher pulls its drain and then its latch output down first. The cross-coupled latch regenerates the difference to full swing. Two NAND gates form an SR latch on the outputs, so DOUT follows a decision and holds it while SE is low. Each read port has its own SE, so the amplifiers of an idle port keep their last DOUT.

| Port | Direction | Function |
|---|---|---|
| RBL | in | read bitline |
| REF | in | reference line of the port |
| SE | in | sense enable, active high |
| DOUT | out | high when RBL was above REF at the last rising SE |
| VDD, VSS | supply | 1.2 V and ground |

Every nfet is at the PDK's minimum length of 0.15 um, where nfet_01v8 is legal from 0.96 to 3.0 um, so the input pair takes its width in fingers. The offset is set by the width of the input pair, which gives about three quarters of its variance, and of the latch's nfets, which give most of the rest. The sizes are in the [amplifier] section of design/regfile_2w4r.toml, with their widths per finger. The netlist and the layout are rendered from them in the same way as the cell's.

The offset testbench holds REF at the level that the read testbench shows at SE on the extracted tile, 1.053 V at tt, 1.075 V at ss_cold and 1.046 V at ff_hot (reference_level in the sizes file). There the offset sigma over 30 mismatch samples is 7.30, 7.17 and 7.47 mV and the mean offset 0.73, 0.78 and 0.10 mV, so the sense margin is (77.9 - 0.78) / 7.47 = 10.3 sigmas against a goal of 5 (the CI runs of f32d372 on clean clones). On the layout before f32d372, `signoff sim` of 1bb8b4f gave 8.93, 8.77 and 9.45 mV. That extraction listed the amplifier's devices in another order, and no larger sample has been run to tell a change of the layout from a change of the draw.

The layout (build/gds/rf_sense_amp.gds) is as wide as the storage cell or narrower, so that four amplifiers stack under each bit of the tile. VSS runs along the top and bottom edges and VDD across the middle. RBL and REF enter from the top edge on met2, SE runs across the cell on met3, and DOUT is a met2 pin near the bottom. The two sides of the amplifier are mirror images, so RBL's side and REF's side carry the same diffusion and wiring.

## The tile

rf_tile_16x4 is 16 words by 4 bits with the reference column of its four-bit group, a precharge pfet on every read bitline and reference track, and 16 amplifiers, four under each bit (46.24 x 240.59 um). The reference column is four columns of replica cells, which carry the storage cell's read rows and met2 tracks. In each word, two replica stacks of each port are held on and two off, so each port's reference line has four bitlines of capacitance and is discharged at half a bitline's rate. The bitlines of ports 1 to 3 pass over the amplifiers of the ports above theirs on met4, between VSS shields. doc/studies/tile.md gives the floorplan, the coupling of the extracted cell and tile, and the run time of a transient of the extracted tile.

| Pins | Function |
|---|---|
| WBL0_b, WBL1_b | write bitlines of bit b |
| WWL0_w, WWL1_w, WWLB0_w, WWLB1_w | write wordlines of word w and their complements |
| RWL0_w to RWL3_w | read wordlines of word w |
| PCHB0 to PCHB3 | precharge of each port's bitlines and reference line, active low |
| SE0 to SE3 | sense enable of each port |
| DOUT0_b to DOUT3_b | read data of each port and bit |
| VDD, VSS | 1.2 V and ground |

The tile is signed off for DRC, LVS and extraction, and for its read path and its write-and-read pattern on the extracted netlist at every corner. Its precharge cell, rf_precharge, is signed off for DRC and LVS on its own as well, against its subcircuit in the tile's netlist.

### Read timing

A read cycle has a precharge phase, with PCHB of the port low, and an evaluate phase. The read figures below hold with the drivers and the load of the read testbench (benches/read.sp), each driver fed by a source with 50 ps edges:

| Pin | Driver or load |
|---|---|
| PCHB0 to PCHB3 | inverter, nfet_01v8 2 x 1.0/0.15 um, pfet_01v8_lvt 2 x 2.0/0.35 um |
| RWLk_w | inverter, nfet_01v8 2 x 1.0/0.15 um, pfet_01v8_lvt 2 x 3.0/0.35 um |
| SE0 to SE3 | inverter, nfet_01v8 2 x 1.0/0.15 um, pfet_01v8_lvt 2 x 3.0/0.35 um |
| DOUTk_b | load inverter, nfet_01v8 1.0/0.15 um, pfet_01v8_lvt 1.0/0.35 um |

The timing is a requirement at the drivers' inputs. The read wordline's driver input switches 0.1 ns after the precharge driver's, as in the read testbench. SE's driver input must switch 0.45 ns after RWL's, and RWL's driver input must switch back 200 ps after SE's, so the read wordline must fall then and not later. SE stays high until DOUT has settled, which the access time bounds. Write bitlines may change only while the read bitlines precharge, and write wordlines pulse in the evaluate phase. DOUT of a port is undefined until that port's first SE.

At the tile's pins this timing puts SE 50% after RWL 50% by the delays below, the se_delay that the read testbench printed for each port in the sign-off run of 4e44475 on a clean clone. They are the result of the timing at the drivers' inputs, not a window in which SE may rise.

| Corner | SE delay at the pins, the four ports (ns) |
|---|---|
| tt | 0.506 to 0.517 |
| ss_cold | 0.516 to 0.531 |
| ss_hot | 0.516 to 0.530 |
| ff_cold | 0.496 to 0.505 |
| ff_hot | 0.498 to 0.507 |
| fs_cold | 0.495 to 0.503 |
| fs_hot | 0.498 to 0.507 |
| sf_cold | 0.518 to 0.532 |
| sf_hot | 0.518 to 0.531 |

Other timings and drivers fail. A later SE or a longer read wordline makes the first read at ff_cold miss 1.5 ns, and a read wordline held through the evaluate phase returns wrong data at sf_cold (doc/studies/read_path.md, "What limits the window"). The kit's standard-cell inverters are too weak to drive SE at 1.2 V: with sky130_fd_sc_hd__inv_16 on RWL and SE, the read at ss_cold and sf_cold misses 1.5 ns. The project's testbenches run only the timing and drivers above, so no run kept here shows these failures.

| Figure | Limit | Worst of nine corners | Corner |
|---|---|---|---|
| access_time, RWL 50% to DOUT 50% | 1.5 ns at most | 1.465 ns | fs_cold |
| sense_swing, the smaller signed margin at SE 50% | 75 mV at least | 77.9 mV | ss_hot |
| reference balance | 0.45 to 0.55 | 0.474 to 0.496 | ss_cold and ff_cold |
| read_energy, one bitline with its amplifier | stretch, no limit | 143.9 fJ | fs_hot |

These are the figures of the read testbench on the extracted tile in the same sign-off run of 4e44475. doc/studies/read_path.md gives the runs that chose the read path. The testbench sets every output latch at power-up to the value opposite its port's first read and every storage cell to the value opposite the one it writes, and times every read. The first read after power-up is the slowest, because the amplifier's tail node has charged up while SE was low. It takes up to 97 ps longer than a later read (port 0 at ff_cold), and the later reads alone give 1.407 ns at ss_hot. sense_swing and the balance are taken on the later reads of word 0, whose margins are the smaller. The testbench (benches/read.sp, rendered by `python -m toksar.benches`) runs through `python -m toksar.benches.read`, which scales every extracted capacitor on the read bitlines and reference lines by the wiring factor of the corner (doc/studies/wiring_factor.md) before it runs ngspice, and measures the waveforms that the deck writes.

### Write-and-read pattern

The pattern testbench plays benches/pattern.vec on the extracted tile. The vector file is written by `python -m toksar.pattern` and is the one that the Verilog model of the tile will be checked against. Its 18 cycles of 3.5 ns write every word with its own number and then with the complement, two words a cycle, so that each word takes one value through each write port and each write port writes both values into every bit. Each word is read back in the cycle after its write, and re-read through another port a cycle later, while later words are written. From cycle 2 to cycle 16, odd cycles read through all four ports and even cycles through three, with a different port idle each time, so that each port idles while each other port reads a changed value. Cycles 1 and 17 read through two ports.

| Column | Meaning |
|---|---|
| w0, w1 | WORD=DATA written through that write port, or - |
| r0 to r3 | the word read through that read port, or - |
| dout0 to dout3 | the value DOUTn_3..DOUTn_0 must hold at the end of the cycle, or x before the port's first read |

DATA and DOUT are hex digits whose bit b is the level of WBL_b and DOUT_b, so the tile does not invert from write bitline to read data. The cycle is that of the read testbench. A port that writes moves its write bitlines 200 ps into the precharge phase and pulses its write wordline through the evaluate phase. A port that reads releases its precharge and raises RWL and then SE as in the read testbench. An idle port stays precharged with SE low, so its amplifiers hold DOUT. Every pin is driven by an inverter of kit devices, and the read bitlines and reference lines carry the corner's wiring factor.

`python -m toksar.benches.pattern` runs the deck and reads every DOUT of every port at the end of each cycle, from the port's first read on. A DOUT more than 10% of the supply from its expected rail is an error, so a late or undecided output counts. The testbench also prints idle_excursion_mv, the farthest that a held DOUT strays from its rail at any time in a cycle in which its port idles, which no row limits. The transient uses a 50 ps step, which moved no SE crossing, and no DOUT crossing after its port's first read, by more than 11.9 ps against a 10 ps step at nine corners, changed no error count and ran 2.7 times as fast. Every read of the pattern crosses half the supply at least 390 ps before its cycle ends (ss_hot). doc/studies/pattern_timing.md gives the edges at each corner.

| Corner | errors | farthest judged DOUT from its rail (mV) | idle_excursion_mv | run time (s) | errors under shared_sense_enable |
|---|---|---|---|---|---|
| tt | 0 | 0.5 | 15.9 | 123.9 | 51 |
| ss_cold | 0 | 1.5 | 11.1 | 121.4 | 89 |
| ss_hot | 0 | 7.2 | 14.6 | 123.6 | 95 |
| ff_cold | 0 | 3.5 | 17.4 | 126.4 | 33 |
| ff_hot | 0 | 2.4 | 17.5 | 111.2 | 43 |
| sf_cold | 0 | 1.2 | 9.5 | 128.2 | 77 |
| sf_hot | 0 | 0.4 | 13.4 | 120.2 | 77 |
| fs_cold | 0 | 0.5 | 17.9 | 126.7 | 56 |
| fs_hot | 0 | 8.7 | 17.4 | 113.2 | 102 |

These are the figures of the sign-off run of 4c968b5 on the extracted tile, with 264 DOUT values judged at each corner. The run times are ngspice's (simulation_time_s), with eight runs sharing eight cores while the Python tests ran beside them at low priority. The shared_sense_enable fault gives every amplifier SE0, so an idle port's amplifiers fire with port 0 and a reading port's fire only when port 0 reads too. Port 0 fails as well, because SE0 then drives sixteen amplifiers and rises about four times slower, so its DOUTs come late or, at ss_cold and ss_hot, not at all (doc/studies/pattern_timing.md).

## The sizing tool

toksar simulates through one driver, toksar.spice.evaluate. It takes a testbench, a list of candidates and a list of corners, loads the PDK's models once for each deck from the corner section's parameter files and continuous FET models only (a run of a five-inverter chain takes 0.17 s with them against 3.79 s with the whole library, doc/studies/driver.md), and places many candidates in one deck as independent circuits (40 by default). Decks run in a pool of workers that share the cores, each ngspice run with one thread, its own folder and a fixed seed. Mismatch is chosen apart from the seed, so a seeded nominal run loads the plain model section. A deck that ngspice aborts is split, and a candidate whose measure is empty is rerun alone, until the failing candidate stands alone. That candidate is returned as infeasible with the log line that condemned it, and the rest of its deck is kept. The number of reruns of each deck is limited by a count.

Every device in the sizes file must be a legal point of design/legality.csv, a table of the (flavour, W, L) points that simulate at every corner with the model check on and with current rising in W. toksar.design refuses any other point. The sizes file's `[search]` section is the search's box, the range of every size that the width search moves, and every layout generator draws each size clean or refuses it before drawing (doc/studies/box.md).

| Command | What it does |
|---|---|
| `python -m toksar.devices legality` | simulates the legality grid at every corner and writes design/legality.csv |
| `python -m toksar.devices fit` | fits square-law device parameters to the legality run's currents and writes design/square_law.csv |
| `python -m toksar.studies.cell_sizing sweep`, `loaded` or `check` | sweeps the cell's write time from an ideal bitline, compares resizing candidates on the loaded write bitline, or checks the sizes file's column write and butterfly at every corner |
| `python -m toksar.studies.strong_inverter` | sweeps the forward inverter's width for 1 to 8 read ports and finds the least write power-delay product |
| `python -m toksar.studies.leakage` | compares the leakage testbench with the sum of the off currents of the cell's devices biased alone |
| `python -m toksar.benches` (or `make benches`) | renders the generated testbenches benches/write.sp, benches/leakage.sp, benches/offset.sp, benches/read.sp and benches/pattern.sp from their templates |
| `python -m toksar.studies.sense_amp` | estimates the amplifier's offset sigma from the kit's mismatch parameters of the input pair, budgets it device by device, and samples it 300 times at tt, ss_cold and ff_hot |
| `python -m toksar.studies.snm_port_trend` | compares the SNM against the number of read ports with the analytic model |
| `python -m toksar.throughput` | times the model load with the continuous header and the full library, and measures the driver's batched rate with each header against one ngspice process for each evaluation |
| `python -m toksar.coupling NETLIST NET ...` | prints each net's extracted capacitance and its largest couplings to signal nets, and fails when one reaches 2% |
| `python -m toksar.studies.tile_timing` | times one transient of the extracted tile with ngspice's default solver and with KLU |
| `python -m toksar.benches.read --corner C --netlist N` | runs the read testbench on a tile netlist at one corner and prints its figures, as sign-off does through the bench's command |
| `python -m toksar.pattern` | writes the write-and-read pattern to benches/pattern.vec |
| `python -m toksar.benches.pattern --corner C --netlist N` | runs the pattern testbench on a tile netlist at one corner and prints its error count, as sign-off does |
| `python -m toksar.studies.pattern_timing --corner C --netlist N --steps 10 50` | runs the pattern at each step and prints each port's SE rise, DOUT delays after SE, slack to the cycle end and error count, and how far the second step moves any crossing; `--waveforms F ...` measures written runs instead |
| `python -m toksar.studies.wiring_factor` | extracts the tile with the kit's nominal, hrhc and lrlc Magic styles and writes the wiring factors to design/wiring_factor.csv |
| `python -m toksar.wiring` | extracts the tile at 16 and at 8 words with the nominal Magic style and writes each line's wiring, by class of neighbour, per word and per amplifier row to design/wiring.csv, and the control lines' capacitors to design/control_wiring.csv |
| `python -m toksar.predict run` (or `make predict`) | draws and extracts the sizes file's cell and amplifier, predicts every deterministic row at the nine corners from the reduced testbenches and writes build/predict/predictions.csv |
| `python -m toksar.predict compare` (or `make compare`) | compares the predictions with a sign-off run's figures at every corner and exits non-zero on a figure outside its tolerance that signoff/pending does not list, or on a stale pending row |
| `python -m toksar.predict offset --samples 300` | samples the extracted amplifier's offset at tt, ss_cold and ff_hot, outside CI |
| `python -m toksar.predict cost --samples 60` | predicts one candidate, the sizes file, at every corner with every row run and prints the core-seconds of each stage and the trials an hour that they allow on eight cores |
| `python -m toksar.studies.offset_decks` | times 30 offset samples of the extracted amplifier at tt in decks of 1 to 30 samples on one worker |
| `python -m toksar.box sweep` | draws the fixed points of the search's box, signs each drawn one off for DRC and LVS through signoff/box.toml and writes doc/studies/box.csv |
| `python -m toksar.studies.column_parts` | runs the column model with each of its parts left out in turn against a sign-off run's read figures |

The studies and their results are in doc/studies.

### Prediction

The width search predicts every deterministic row from reduced testbenches on each candidate's own extracted cell and amplifier. The storage cell's rows run the sign-off testbenches' templates, the amplifier's offset runs with mismatch off, and the read rows come from a column model of the read path that runs benches/read.sp unchanged (doc/studies/prediction.md). The comparison judges each figure against sign-off's on the extracted netlists. The search will evaluate one candidate at a time through toksar.predict.evaluate, the storage cell's rows first, then the column model, then the offset once for each amplifier sizing, and stop at the first guard band that a row misses. A candidate that runs every row costs 474 to 579 core-seconds (doc/studies/prediction.md, "Cost").

| Figure | Inside when |
|---|---|
| every predicted row | the prediction over sign-off's figure is 0.9 to 1.1 |
| a figure whose sign-off size is under a tenth of its row's limit (snm_loss, the mismatch-off offset) | the two differ by at most a tenth of the limit (1.5 mV and 0.5 mV) |
| the reference balance, each port | the two differ by at most 0.01 |

A miss is excused only by a row `toksar:prediction_agreement:ROW.CORNER` of signoff/pending (`reference_balance.CORNER.pK` for the balance). For the committed sizes all 111 figures lie inside, with worst ratios of 0.994 for access_time and 1.012 for sense_swing and a largest balance difference of 0.0033. Over 300 mismatch samples the predicted offset sigma is 1.068 to 1.084 times sign-off's. The offset sigma is compared outside CI only, because two 30-sample estimates differ by about 19% rms from sampling alone.

## Building and testing

You need the sky130A PDK under $PDK_ROOT, ngspice 45, Magic, Netgen and KLayout on your PATH, Python 3.11 or newer, and the sign-off command `signoff`. The project does not ship `signoff`, but needs it for every sign-off run. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | creates the virtual environment in .venv, installs toksar, renders every netlist and draws every layout into build/ |
| `make rules` | checks every layout in build/gds for poly.7 and for the enclosure of diffusion and tap by nsdm and psdm (nsd.5a and psd.5a) |
| `make test` | renders the netlists, draws the layouts and runs `make rules`, then runs the Python tests, then `signoff run signoff/regfile_2w4r.toml`, then the prediction and its comparison with the sign-off run, and prints signoff/pending |

Sign-off's DRC runs the kit's sky130A_mr.drc deck and Magic's full rules. The deck checks neither poly.7 nor the enclosure of diffusion and tap by their implant, and Magic's rules passed layouts that broke both, so `make rules` (toksar.layout.rules) checks them on every layout that the project draws. It also catches an implant that ends exactly on the edge of a diffusion or tap, as at a cell's boundary. It reports each broken rule with its count and places, as in `rf_sense_amp/poly.7: 2 of 'min. extension of diffusion beyond a gate: 0.25 um' at ...`, and exits non-zero. The box sweep runs it on every point, and the fault entries amplifier_taps_on_the_rails and stepped_gap_ignores_widths must make it fail.

pyproject.toml declares numpy, scipy, optuna, pymoo, jinja2, klayout and pytest, which are all installed from PyPI.

.ci/run installs what it uses, runs `make test` with an empty HOME and prints the time of each part. These are the times of two runs of f32d372 on clean clones, started a minute apart on one eight-core machine, one restricted to two cores with `taskset -c 0,1` and the other to the remaining six with `taskset -c 2-7`. Both ended in SIGNOFF PASS for regfile_2w4r with the same figures, passed 787 Python tests with 4 expected failures, and found all 111 predicted figures inside.

| Part | 2 cores (s) | 6 cores (s) |
|---|---|---|
| system packages | 3 | 2 |
| Python environment | 23 | 23 |
| netlists, layouts and rules | 1 | 1 |
| Python tests | 542 | 304 |
| sign-off | 2,292 | 1,408 |
| prediction at nine corners and its comparison | 114 | 58 |
| whole run | 2,975 | 1,796 |

Of the sign-off on two cores, every row took 1,347 s and the eight faults 945 s. write_time_mismatch_corners leaves out the four fast corners to keep the two-core run within the hour; its entry in signoff/regfile_2w4r.toml gives their figures.

The specification is the locked file signoff/regfile_2w4r.limits.toml, which is copied from the project's lock and included by signoff/regfile_2w4r.toml. Every row must hold at 1.2 V at nine corners on the extracted netlist. signoff/pending lists every row, cell, fault and view that is not met or not built yet, each with its reason. Every row of regfile_2w4r now holds, so its sign-off passes, but the list still holds the width search, the variant study, the crossings, the views and the two larger register files, and no release is cut while it does.

## Repository

| Path | Content |
|---|---|
| toksar/ | the tool, with its testbenches in toksar/benches, the predictions in toksar/predict, netlist templates in toksar/templates and layout generators in toksar/layout |
| design/ | chosen sizes, the legality table and the tile's wiring tables |
| benches/ | sign-off testbenches and their post scripts |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | the design-review table and study reports |
| tests/ | Python tests, own inputs in tests/cases, files from elsewhere in tests/fixtures, planted faults in tests/faults |
