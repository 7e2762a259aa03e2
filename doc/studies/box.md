# The search's box

The width search moves every device of the storage cell and the sense amplifier, the feedback inverter's length, the precharge pfet and the SE delay, each within a range that the sizes file states in its `[search]` section. Flavours stay those of the variant. Every end lies on the grid of design/legality.csv, and toksar.box refuses a range whose end is off the grid, a range that runs backwards, a size that the search does not move and a device of the cell or amplifier that the box leaves out.

| Size | Range | Grid | Today |
|---|---|---|---|
| forward_n width | 0.84 to 2.0 um | legality widths | 1.26 |
| forward_p width | 0.42 to 2.0 um | legality widths | 1.26 |
| feedback_n width | 0.42 to 1.0 um | legality widths | 0.42 |
| feedback_p width | 0.44 to 1.0 um | legality widths | 0.44 |
| feedback length, both devices | 0.35 to 1.5 um | 0.35, 0.5, 0.7, 1.0, 1.5 | 0.7 |
| write_n width | 0.84 to 2.5 um | legality widths | 1.68 |
| write_p width | 1.26 to 3.5 um | legality widths | 2.5 |
| read_data width | 0.42 to 1.5 um | legality widths | 0.84 |
| read_select width | 0.42 to 1.5 um | legality widths | 0.84 |
| amplifier tail | 1 to 4 fingers of 1.0 um | whole fingers | 2 |
| amplifier input pair | 2 to 8 fingers of 2.5 um | whole fingers | 4 |
| amplifier latch_n width | 0.96 to 3.0 um, one finger | legality widths | 3.0 |
| amplifier output_n width | 0.96 to 2.0 um, one finger | legality widths | 1.0 |
| amplifier latch_p width | 0.42 to 2.0 um | legality widths | 1.0 |
| amplifier reset width | 0.42 to 1.5 um | legality widths | 0.6 |
| amplifier output_p width | 0.6 to 2.0 um | legality widths | 1.2 |
| precharge width per finger | 0.84 to 1.54 um | legality widths | 1.5 |
| precharge fingers | 1 to 3 | whole fingers | 1 |
| SE delay | 0.30 to 0.60 ns | 10 ps | 0.45 |

The legality widths are 20 nm apart up to 2 um and 100 nm apart above. A point inside the box can still be illegal, because pfet_01v8_hvt is illegal in patches at every feedback length (for example 0.42 to 0.56 um at 0.35 um and 0.42 to 0.62 um at 1.5 um), or refused by a generator. Either makes the candidate infeasible.

## Drawn clean or refused

Each generator either draws a size clean or refuses it before it draws anything, with a message that names the rule or the fit that fails. No generator writes a layout that fails DRC or LVS.

| Generator | Drawn | Refused before drawing |
|---|---|---|
| storage cell | every width of the box at every feedback length. Where the read stack's two devices differ in width, their uncontacted node is lengthened from 210 to 325 nm, so that the wider gate keeps 250 nm of full-width diffusion beside it before the diffusion steps down 75 nm short of the narrower gate (poly.7). At feedback lengths of 1.0 and 1.5 um the latch is mirrored, so the forward gates stay under the VDD shield and the read bitline tracks keep their columns (6.865 x 10.38 um and 7.365 x 10.38 um, against 5.78 x 9.76 um) | wordline tracks or bitline columns that do not fit in the generator's extra height or width |
| sense amplifier | up to four input fingers a side in one row, and five to eight in two rows above and below the RBL and REF bars (19.665 um tall at 2.5 um a finger, against 17.015 um). The latch nfets are raised until DF's li clears the OR link by 170 nm (li.3). Where the reset and latch pfets differ in width, their shared OR or OF terminal is 325 nm long (poly.7), and the SE contact under SOR or SOF moves toward the latch until its li clears the NAND's VDD li by 170 nm. The two substrate taps sit 125 nm inside the top and bottom edges, so that their psdm stays inside the cell (psd.5a) | an input pair of nine or more fingers, and more than one finger of a latch, reset or NAND device, which the rows draw one finger each |
| precharge | fingers of up to 1.54 um each, stacked as source, gate, shared drain, gate and source on each port's level, 630 nm more a finger | a finger that breaks the n-well's 180 nm enclosure at the cell's edges (1.56 um and wider), a pfet too close to the n-well tap's implant or to its gate contact, a highest contact row within 140 nm of the VSS strap along the top edge, and a finger count that is not a whole number of 1 or more |
| tile | the cells above by abutment, with the amplifiers and the precharge at their drawn heights | what its cells refuse |

The sweeps behind these generators went past the fixed points below. On the storage cell, 661 points were drawn and signed off: every grid width of the eight devices with the rest at today's sizes, the five feedback lengths, 21 mixtures and 218 points of the mirrored latch. 659 were clean and 2 were illegal in the legality table. On the amplifier, 1,231 points were swept (every nfet role over the 63 legal widths of 0.96 to 3.0 um and its fingers, every pfet role over its range, and 17 mixtures). All 1,042 drawn points were clean and 189 were refused for second fingers of the latch and NAND nfets. On the precharge, 14 points of one to four fingers were clean and 4 were refused. Those sweeps were run by scripts that are not committed, on the shared working tree while the other generators were still being changed, so they support the rules above but are not a record of the committed generators. The fixed points below are, and tests/test_box.py runs them again.

## The fixed points

`python -m toksar.box sweep` draws a fixed list of points and signs each drawn one off for DRC and LVS through signoff/box.toml, a sign-off configuration of its own that runs sign-off's DRC (the kit's KLayout deck and Magic's full rules) and LVS on the storage cell, the amplifier, the precharge cell on its own and the tile with its replica cells. The list holds today's sizes, each size at its least and at its greatest with the rest at today's, every size at its least, every size at its greatest, and mixtures of the cell's ends with the amplifier's. Where a mixture leaves a device on an illegal width, that width moves inwards to the nearest legal one and the point's name says so. It also runs toksar.layout.rules on every layout of each drawn point, for poly.7 and the enclosure of diffusion and tap by their implant (nsd.5a and psd.5a), which sign-off's deck does not check, and writes the result in the table's rules column. The sweep writes doc/studies/box.csv, and tests/test_box.py runs the sweep again and holds the fresh table to the committed one.

The last sweep was run on the tree committed as f32d372, which keeps every gate 250 nm from a diffusion step and the amplifier's substrate taps inside their psdm, with four workers on eight cores, and tests/test_box.py gave the same table in the CI runs of that commit. It drew all 43 points, each clean in DRC and LVS of the storage cell, the amplifier, the precharge cell and the tile and in toksar.layout.rules, and refused none. doc/studies/box.csv is its table.
