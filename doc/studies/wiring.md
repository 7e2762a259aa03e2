# Wiring table of the tile

design/wiring.csv holds the extracted wiring capacitance of every read bitline, reference line and write bitline of rf_tile_16x4. Each line's wiring is sorted by the class of net at the other end of each capacitor, and each class is split into a part per word and a part per amplifier row that the line runs through. The column model of one read port reads the table for each sizing candidate. A candidate's cell height scales the part per word, and its amplifier's height scales the part per amplifier.

## The table

The first line names the command that wrote the table. The second line gives the heights of the drawn tile that the parts were taken at, from the tile generator's plan (`# heights: cell_height_um=9.760, amplifier_height_um=17.015, channel_height_um=2.700`). A CSV header and one row per line and class follow.

| Column | Meaning |
|---|---|
| line | rbl0 to rbl3 and wbl0, wbl1 (each the mean of its four bits), ref0 to ref3 |
| net | class of the nets at the other end |
| words | words of the extracted tile, 16 |
| amplifiers | amplifier rows that the line runs through |
| per_word_fF | part per word |
| per_amplifier_fF | part per amplifier row |

words x per_word_fF + amplifiers x per_amplifier_fF gives the 16-word extraction's capacitance of that line to that class, and the sum over the classes gives the line's whole wiring. Every line has a row for each of the 25 classes, which is zero where the class does not apply, such as a line to itself.

| Class | Seen from a read bitline of port k and bit b | From the reference line of port k | From a write bitline of port p and bit b |
|---|---|---|---|
| rbl0 to rbl3, wbl0, wbl1 | that line of bit b | that line of every bit | that line of bit b |
| rwl_own, rwl_other | RWLk of every word, the other ports' RWL | as for a bitline | none, every RWL |
| wwl_own, wwl_other | none, every WWL and WWLB | none, every WWL and WWLB | WWLp and WWLBp of every word, the other port's |
| ref_own, ref_other | REFk, the other REF lines | none, the other REF lines | none, every REF line |
| pchb_own, pchb_other, se_own, se_other | PCHBk or SEk, the other ports' | as for a bitline | none, all of them |
| dout_own, dout_other | DOUTk_b, every other DOUT | DOUTk of every bit, the others | none, every DOUT |
| amp_own, amp_other | nodes inside the amplifier of port k and bit b, inside the others | inside the four amplifiers of port k, the others | none, every amplifier's |
| s, q | S and Q of bit b's cells | S and Q of every cell | S and Q of bit b's cells |
| other_bit | RBL, WBL, S and Q of another bit | none | RBL, WBL, S and Q of another bit |
| supply | VDD and VSS | VDD and VSS | VDD and VSS |
| other | any other unnamed node, such as the middle of a read stack | | |

No separate substrate node is extracted, so the capacitance to the substrate is part of supply.

## Method

`python -m toksar.wiring` draws the tile from design/regfile_2w4r.toml into build/wiring/words16 and stops unless build/gds/rf_tile_16x4.gds holds the same shapes, because both tiles of the split must come from one design. It then draws a copy of the design with 8 words into build/wiring/words8.

Each tile is flattened by `labelled_flat` of toksar.studies.wiring_factor, which labels every read bitline and reference line at its amplifier (doc/studies/wiring_factor.md). The storage cells' own S and Q labels are kept on each cell as S_b_w and Q_b_w, with bit b and word w counted from the left and from the bottom. The write bitlines, wordlines, PCHB, SE and DOUT keep the tile's pin labels. Each flat tile is extracted with the study's Magic script and checks in the ngspice() style, capacitance only and with `ext2spice cthresh 0`.

Each capacitor on a line goes to the class of the net at its other end. The amplifier has no labels inside it, so its nodes are found from the devices. Unnamed nets that share a device are grouped, and a group whose devices reach DOUTk_b lies inside the amplifier of port k and bit b. The run stops on a named net that no class takes, on a group that reaches two DOUT pins, and on a line that ext2spice notes as floating.

The part per word of each line and class is its difference between the two tiles divided by 8. What remains of the 16-word figure (2 x C8 - C16) is the wiring outside the array: the precharge row, the channels, the reference tracks and the amplifiers. It is divided by the number of amplifier rows that the line runs through, which follows the floorplan of doc/studies/tile.md.

| Line | Amplifiers | Why |
|---|---|---|
| rbl0 to rbl3 | k + 1 | RBLk passes the amplifiers of ports 0 to k-1 on met4 and ends in its own |
| ref0 to ref3 | 4 (k + 1) | each of REFk's four replica tracks runs beside the amplifier rows of ports 0 to k-1 down to channel k, and the line drops into the four amplifiers of port k |
| wbl0, wbl1 | 0 | the write bitlines end at the bottom of the array |

The write bitlines have only 0.011 fF (wbl0) and 0.010 fF (wbl1) outside the array, so their part per word is their 16-word figure divided by 16. The run stops if that remainder exceeds 1% of a write bitline's wiring. Before the table is written, the run checks that it gives back each line's 16-word total within 0.01%.

## Results

These figures are from `python -m toksar.wiring --check 4 12`, run from the repository root on 2026-12-24, after the precharge cell's VSS strap was drawn, with Magic 8.3.629 and the sky130A tech file under $PDK_ROOT. Each extraction took 2.3 to 6.5 s, on a machine that was running a sign-off at the same time.

| Line | Amplifiers | Per word (fF) | Per amplifier (fF) | 16 words (fF) | Outside the array (fF) | Total (fF) | Supply (fF) |
|---|---|---|---|---|---|---|---|
| rbl0 | 1 | 2.486 | 3.576 | 39.78 | 3.58 | 43.36 | 36.79 |
| rbl1 | 2 | 2.585 | 4.535 | 41.36 | 9.07 | 50.43 | 42.84 |
| rbl2 | 3 | 2.612 | 4.501 | 41.79 | 13.50 | 55.29 | 47.43 |
| rbl3 | 4 | 2.499 | 4.588 | 39.99 | 18.35 | 58.34 | 51.36 |
| ref0 | 4 | 9.755 | 7.097 | 156.07 | 28.39 | 184.46 | 161.78 |
| ref1 | 8 | 10.127 | 5.459 | 162.03 | 43.67 | 205.70 | 181.14 |
| ref2 | 12 | 10.152 | 5.103 | 162.44 | 61.23 | 223.67 | 200.95 |
| ref3 | 16 | 9.801 | 4.719 | 156.81 | 75.50 | 232.31 | 210.99 |
| wbl0 | 0 | 2.810 | 0 | 44.96 | 0 | 44.96 | 12.06 |
| wbl1 | 0 | 2.501 | 0 | 40.01 | 0 | 40.01 | 8.26 |

The array gives every bitline 2.49 to 2.61 fF a word, so port 3's bitline carries 15 fF more than port 0's because of its 18.35 fF outside the array against 3.58 fF. Each reference line carries 3.9 times a bitline's wiring per word. The totals of the read lines agree with the nominal figures of design/wiring_factor.csv, averaged over the bits, within 0.006 fF.

The largest signal classes at 16 words, in fF:

| Line | rwl_own | rwl_other | wwl_other | ref_own | ref_other | se_own | amp_own | s | q | rbl0 to rbl3 | other |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rbl0 | 1.13 | 1.56 | 1.28 | 0.12 | 0.00 | 0.10 | 0.38 | 0.61 | 0.60 | 0.44 | 0.06 |
| rbl1 | 1.40 | 1.52 | 1.30 | 0.13 | 0.09 | 0.11 | 0.38 | 0.74 | 0.37 | 0.74 | 0.20 |
| rbl2 | 1.29 | 1.19 | 1.34 | 0.12 | 0.08 | 0.10 | 0.38 | 0.86 | 1.03 | 0.56 | 0.26 |
| rbl3 | 1.17 | 1.04 | 1.39 | 0.14 | 0.20 | 0.11 | 0.39 | 0.61 | 0.17 | 0.64 | 0.06 |
| ref0 | 4.53 | 6.36 | 5.09 | 0 | 2.46 | 0.46 | 1.63 | 0 | 0 | 1.24 | 0.24 |
| ref1 | 5.65 | 6.10 | 5.11 | 0 | 3.11 | 0.46 | 1.63 | 0 | 0 | 0.92 | 0.82 |
| ref2 | 5.17 | 4.85 | 5.42 | 0 | 2.45 | 0.46 | 1.63 | 0 | 0 | 0.85 | 1.03 |
| ref3 | 4.72 | 4.16 | 5.35 | 0 | 3.20 | 0.46 | 1.63 | 0 | 0 | 0.55 | 0.23 |

The write bitlines of a bit couple 14.63 fF to each other. wbl0 couples 6.92 fF to S and 4.75 fF to its own write wordlines, and wbl1 4.24 fF to S and 6.23 fF to its own write wordlines.

The same run drew and extracted tiles of 4 and 12 words to test the split. The table gives each line's total at 4 words within 0.081% (wbl1) and at 12 words within 0.009%, and no class is off by more than 0.011 fF (wbl1 to the supplies at 4 words).

## Using the table

You read the table in Python with `toksar.wiring.load()`, which returns a dict keyed by (line, net) with a Row of words, amplifiers, per_word_fF and per_amplifier_fF, and the drawn heights in its `heights` attribute. It raises a WiringError when the file is missing, the header or the heights line is wrong, or a row is missing, repeated, garbled or not finite.

```
from toksar import wiring

table = wiring.load()
cell_scale, amplifier_scale = wiring.scales(table, cell_height_um=10.2, amplifier_height_um=18.5)
own = wiring.capacitance_fF(table, "rbl3", "rwl_own", cell_scale=cell_scale, amplifier_scale=amplifier_scale)
whole = wiring.total_fF(table, "ref3", words=32, cell_scale=cell_scale, amplifier_scale=amplifier_scale)
```

`capacitance_fF` takes the table's counts of words and amplifiers unless you give others. `scales` gives the ratio of the cell heights and the ratio of the amplifier rows, amplifier plus channel, because the part per amplifier covers the channel above each amplifier as well and the channel keeps its 2.70 um. You can pass ratios of your own instead.

## Rerunning

You must rerun the table after the tile's layout changes:

```
make netlists layouts
.venv/bin/python -m toksar.wiring
.venv/bin/python -m pytest -q tests/test_wiring.py
```

The run exits with an error on a missing or stale GDS, a Magic failure or warning, an unparsed netlist line or any of the refusals above. tests/test_wiring.py checks the classes, the mean over bits, the split and the refusals on synthetic text, and that the committed totals match design/wiring_factor.csv. One test reruns the whole command into build/tests/wiring and a temporary table and compares every part with design/wiring.csv within 0.5% or 0.0002 fF. The whole file runs in about 6 s.

## Limits

- The part per amplifier holds all the wiring outside the array, including the precharge row, the channels, the met3 reference track across the tile and the line's path inside its own amplifier, and all of it is scaled with the amplifier row. From the fixed parts, a row passed on met4 adds 4.4 to 5.5 fF to a bitline and the rest about 3.5 fF, which does not follow the amplifier's height.
- A wordline crosses a bitline over the line's width, not the cell's height, so scaling the rwl and wwl classes with the cell height overstates them for a taller cell. A wider cell, which moves the neighbours of every line, is not modelled.
- The split is linear in words and was tested at 4, 8, 12 and 16 words only.
- Only the nominal style is extracted. The corner styles change each line by the ratios of design/wiring_factor.csv, and resistance is not extracted.
- amp_own lumps every node inside the amplifier (tail, input-pair drains and latch), because the amplifier's layout names none of them.
- The mean over bits hides the edge of the tile, where bit 0's bitlines carry up to 0.24 fF less than the others.
