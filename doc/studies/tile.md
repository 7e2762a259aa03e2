# The 16x4 tile

rf_tile_16x4 holds 16 words of four storage cells, the reference column of its four-bit group, a row of precharge pfets and 16 sense amplifiers, four under each bit. The generator (toksar/layout/rf_tile.py) instances the drawn cell, the two replica cells, the precharge cell and the amplifier, and draws only the wiring between them. The schematic (build/cells/rf_tile_16x4.spice) is rendered by toksar.netlist from toksar/templates/rf_tile_16x4.spice.j2 and carries the subcircuits of every block.

| Part | Size (um) | Count |
|---|---|---|
| tile | 46.24 x 240.59 (11,125 um2) | 1 |
| storage cell rf_cell_2w4r | 5.78 x 9.76 | 64 |
| replica cells rf_replica_on and rf_replica_off | 5.78 x 9.76 | 32 each |
| precharge cell rf_precharge | 5.78 x 5.57 | 8 |
| sense amplifier rf_sense_amp | 5.29 x 17.015 | 16 |
| channel above each row of amplifiers | 2.70 tall | 4 |

## Floorplan

The tile has eight columns at the cell's pitch: the four bits, then two columns of rf_replica_on and two of rf_replica_off. Odd words are mirrored, so a word shares its VDD rail with the word below or above and its VSS rail with the other. The precharge row lies under word 0. A met1 VSS strap along the top edge of the precharge cell joins the cell's three VSS shields, and in the tile it meets the VSS rail of word 0. Below it, the amplifiers of port 0 sit under the bits, then those of ports 1, 2 and 3, each row with a channel above it.

Read bitlines and reference lines run vertically on met2, wordlines horizontally on met3. RBL0 of each bit jogs in met2 in channel 0 to the RBL pin of its amplifier. RBL1 to RBL3 rise to met4 in channel 0, pass over the amplifiers above their own, and come down in their own channel. Each met4 bitline runs between two VSS shields of met4, which are tied to the VSS track of every channel.

| Track of each channel, from its top edge | Metal | Net |
|---|---|---|
| 0.40 um | met3 | VSS, tied to the met4 shields and to a VSS spine in each replica column |
| 0.60 um (channel 0 only) | met2 | the bitline jogs |
| 1.06 um | met2 to met4 | the via stacks where bitlines leave or reach met4 |
| 1.72 um | met3 | VDD, tied to the wide shield of each replica column and to a VDD strap beside each bit's amplifiers |
| 2.35 um | met3 | REF of the channel's port, with a drop to each amplifier |

Each port's SE and PCHB is a met3 track across the whole tile. The amplifiers' VSS rails are joined across the gaps between them and across the reference column, where the VSS shields take them up to the array.

Pins follow the plan's table, with the word or bit after an underscore (RWL2_7 is RWL2 of word 7, DOUT3_1 is port 3 of bit 1). Wordline pins are labelled at the tile's left edge, write bitlines at its top edge and DOUT on each amplifier's stub.

## Shielded storage cell

In the cell that signed off the amplifier, RBL0 ran 0.14 um from RBL2, and RBL3 0.14 um from RBL1 and WBL1. The cell's met2 is now drawn as a row of nine tracks: VDD, RBL0, VSS, RBL2, a wide VDD shield, RBL1, VSS, RBL3, VSS. The wide shield covers the forward inverter's S gate column, S's met1 stub and Q's li column between the latch rows, which run under it for most of the cell's height. Each shield is a via pad's width from its bitlines. The write bitlines and the write wordlines' middle riser lie right of the last shield. The read wordlines reach their risers in li rather than met1, and a bitline whose jog would pass under another read bitline jogs in li.

The redraw also changed the rails. They are 0.32 um tall instead of 0.26 um, with their contacts 0.18 um from the cell's edge and the substrate tap 0.27 um from it, so that a mirrored neighbour's contacts and tap keep their spacing. The wordline risers moved 20 nm in from the side edges for the same reason with a neighbour at the side.

| Cell | Size (um) | Area (um2) |
|---|---|---|
| as signed off with the amplifier | 5.295 x 8.8 | 46.6 |
| shielded | 5.78 x 8.92 | 51.6 |
| shielded, read stacks 0.84 um (doc/studies/read_path.md) | 5.78 x 9.76 | 56.4 |

Shielding grew the area by 10.6%, and the wider read stacks by another 9.4%. The seven cell rows still hold on the extracted cell.

Coupling of each read bitline, from `signoff extract` of the cell (`python -m toksar.coupling build/extracted/rf_cell_2w4r.spice RBL0 RBL1 RBL2 RBL3`), before shielding and now, with the 0.84 um read stacks:

| Bitline | Total before (fF) | Worst before | Total now (fF) | Worst bitline now | Worst signal now |
|---|---|---|---|---|---|
| RBL0 | 1.731 | RBL2, 48.0% | 2.489 | RBL2, 0.65% | RWL0, 2.67% |
| RBL1 | 2.079 | RBL3, 40.1% | 2.593 | RBL3, 1.06% | RWL1, 3.33% |
| RBL2 | 1.837 | RBL0, 45.2% | 2.619 | RBL0, 0.62% | RWL2, 3.08% |
| RBL3 | 2.389 | WBL1, 36.3% | 2.507 | RBL1, 1.10% | RWL3, 2.88% |

Every bitline now couples under 2% to every other bitline, which tests/test_coupling.py holds. The 2% bound is not met for every signal net. Each bitline couples 2.7 to 3.3% to its own port's read wordline, mostly through the select device's drain contact beside its gate and the wordline's pad, which every read stack and replica stack has alike. RBL2 couples 2.05% to S and 2.44% to Q, because it runs over the read rows' Q gates and near the S gate column. That test is listed as an expected failure with these figures.

In the tile, each word's wordline is its own net, so a bitline's coupling to any one signal net is far smaller. From `signoff extract` of the tile with the precharge cell's VSS strap:

| Port | RBL total (fF) | Worst signal net of an RBL | REF total (fF) | REF over the mean RBL | Worst signal net of REF |
|---|---|---|---|---|---|
| 0 | 43.2 to 43.4 | RBL2 of the bit, 0.77% | 184.5 | 4.25 | REF2, 0.70% |
| 1 | 50.3 to 50.5 | RBL3 of the bit, 1.04% | 205.7 | 4.08 | REF3, 0.97% |
| 2 | 55.1 to 55.3 | RBL0 of the bit, 0.60% | 223.7 | 4.05 | REF0, 0.58% |
| 3 | 58.2 to 58.4 | RBL1 of the bit, 0.90% | 232.3 | 3.98 | REF1, 0.86% |

These totals are wiring only. The bitlines of ports 1 to 3 carry more wire because they pass over the amplifiers above theirs. tests/test_coupling.py extracts the tile and holds every bitline and reference line under 2% to every signal net, and each reference line between 3.5 and 4.5 times the wiring of its port's mean bitline.

## Reference column

Each replica cell is drawn by the storage cell's generator on the storage cell's outline, with only its read rows, read wordlines, rails and met2 tracks. Its data devices are tied to VDD in rf_replica_on and to VSS in rf_replica_off, so each track of a replica cell carries one read stack, like a read bitline. The replica stacks take the sizes of the read stacks in design/regfile_2w4r.toml (nfet_01v8_lvt 0.84/0.35 um, both devices).

REF of port k is the four RBLk tracks of the four replica columns, joined on port k's reference track. In each word, two of those stacks are on and gated by that word's RWLk, and two are off, so REF falls at half a bitline's rate. Each of the four tracks has its own precharge pfet and the neighbours of a read bitline, and REF reaches its port's four amplifiers, so it carries about four bitlines' capacitance and takes the kick of four amplifiers.

| Device | Flavour | W/L (um) | Count |
|---|---|---|---|
| replica select and data | nfet_01v8_lvt | 0.84/0.35 | 4 of each a replica cell |
| precharge | pfet_01v8_lvt | 1.5/0.35 | one a read bitline and one a reference track, 32 in all |

The precharge pfets sit one a port under their bitlines, each on its own level with its gate line taken up to its PCHB track.

## Timing of the extracted tile

The figures of this section were taken on the tile at its first sizes (5.78 x 8.92 um cells), before the read path was sized. The read testbench's own run times are in doc/studies/read_path.md.

`python -m toksar.studies.tile_timing` runs one transient of the extracted tile at tt. Precharge ends at 1 ns, RWL of word 0 rises on all four ports at 1.1 ns and SE rises at 1.7 ns, and the run stops at 5 ns with a 10 ps step. ngspice reports its own times with `rusage all`. The set-up is the elapsed time less the analysis time (reading the 238,982 lines of the expanded deck, loading the models and building the matrix). The extracted netlist holds 1,984 devices and 9,471 capacitors, and the circuit has 11,018 equations.

| Solver | Set-up (s) | Operating point (s) | Transient of 5 ns (s) | Wall (s) | Peak memory (MB) | Time points |
|---|---|---|---|---|---|---|
| Sparse 1.3 (ngspice's default), first run | 11.1 | 5.5 | 26.3 | 43.0 | 975 | 526 |
| KLU (`.options klu`), first run | 10.1 | 0.5 | 21.4 | 32.2 | 981 | 526 |
| Sparse 1.3, second run | 12.5 | 4.1 | 24.7 | 41.4 | 975 | 526 |
| KLU, second run | 8.4 | 0.4 | 14.9 | 23.7 | 981 | 526 |

Each run used one thread with little else running. The second pair ran after the study was moved onto the project's ngspice driver, and the KLU transient took 30% less time than in the first pair, so budgets should allow for that spread between runs. ngspice's own elapsed time agrees with the wall clock taken around each run within 0.4 s (32.0 against 32.2 s with KLU, 42.9 against 43.0 s with Sparse). With KLU the transient ran 1.23 and 1.66 times as fast as with Sparse, and the operating point took 0.4 to 0.5 s instead of 4.1 to 5.5 s. A tile testbench therefore costs about 10 s to set up and 3 to 4.3 s of one core for each ns of transient. A read bench at nine corners and its fault's rerun, or a pattern of 20 cycles of 3 ns at nine corners and its fault's rerun, can be budgeted from these figures.
