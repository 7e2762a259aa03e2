# Wiring factor of the read bitlines and reference lines

The locked corners select the kit's passive models through their res and cap settings, but the extracted wiring of rf_tile_16x4 is the same at every corner. The read testbench therefore multiplies every extracted capacitor that touches a read bitline or a reference line by a wiring factor. The factor is taken from the kit's own Magic extraction styles, and design/wiring_factor.csv holds the figures it is reduced from.

| Corners | cap setting | Magic style | Factor |
|---|---|---|---|
| ss_cold, ss_hot | high | ngspice(hrhc) | 1.268 |
| ff_cold, ff_hot | low | ngspice(lrlc) | 0.970 |
| tt and the skewed corners | none | ngspice() | 1 |

You read the two factors in Python with `toksar.studies.wiring_factor.factors()`, which returns `{"high": 1.268, "low": 0.970}` and raises an error when the table is missing, lacks one of the 20 lines, or holds a garbled, non-finite or non-positive value.

## Method

Every bit's amplifier and every storage cell carry the same RBL and REF labels inside their own cells, which would join unrelated nets once the tile is flattened. The study therefore writes a flattened copy of build/gds/rf_tile_16x4.gds (build/studies/wiring_factor/flat.gds) that keeps the tile's own labels, which name each bitline and reference line at its amplifier, and drops those of the sub-cells. It also labels each amplifier's RBL pin as RBLk_b and its REF pin as REFk, where port k and bit b are read from the tile's DOUTk_b label on the same amplifier.

Magic then extracts the flat copy three times, each run in its own folder under build/studies/wiring_factor/ (nominal, high, low). Each run selects its style with `extract style` before extracting, extracts capacitance only with `extract no resistance`, and writes a flat netlist with `ext2spice cthresh 0`, so no coupling capacitor is dropped. The run is refused unless Magic reports the requested style back, the .ext file names the same style, the log has no error and no extraction warning, and every line of the netlist is a device, a capacitor or a subcircuit bracket. An extraction warning is fatal because Magic merges one label placed on two unconnected nets without an error.

For each of the 16 read bitlines (rbl0_0 to rbl3_3, port then bit) and the four reference lines (ref0 to ref3), the study sums every capacitor with the line on one side: to ground, to the supplies and to other signal nets alike. The netlist is parsed with `toksar.coupling.capacitors`. The high ratio of a line is its hrhc total over its nominal total, and the low ratio its lrlc total over its nominal total. A ratio of exactly 1 is refused, because it means the style did not take.

## Results

These figures are from `python -m toksar.studies.wiring_factor`, run from the repository root on 2026-12-24, after the precharge cell's VSS strap was drawn, with Magic 8.3.629 and the sky130A tech file under $PDK_ROOT. The study took 20 s in all.

| Line | Nominal (fF) | hrhc (fF) | lrlc (fF) | High ratio | Low ratio |
|---|---|---|---|---|---|
| rbl0_0 | 43.17 | 54.73 | 44.23 | 1.268 | 1.024 |
| rbl0_1 | 43.42 | 54.97 | 44.43 | 1.266 | 1.023 |
| rbl0_2 | 43.42 | 54.97 | 44.43 | 1.266 | 1.023 |
| rbl0_3 | 43.42 | 54.97 | 44.43 | 1.266 | 1.023 |
| rbl1_0 | 50.33 | 63.07 | 49.85 | 1.253 | 0.990 |
| rbl1_1 | 50.47 | 63.18 | 49.97 | 1.252 | 0.990 |
| rbl1_2 | 50.47 | 63.18 | 49.97 | 1.252 | 0.990 |
| rbl1_3 | 50.47 | 63.18 | 49.97 | 1.252 | 0.990 |
| rbl2_0 | 55.13 | 67.96 | 53.86 | 1.233 | 0.977 |
| rbl2_1 | 55.34 | 68.18 | 54.04 | 1.232 | 0.976 |
| rbl2_2 | 55.34 | 68.18 | 54.04 | 1.232 | 0.976 |
| rbl2_3 | 55.34 | 68.18 | 54.05 | 1.232 | 0.977 |
| rbl3_0 | 58.25 | 71.08 | 56.52 | 1.220 | 0.970 |
| rbl3_1 | 58.37 | 71.18 | 56.63 | 1.219 | 0.970 |
| rbl3_2 | 58.37 | 71.18 | 56.63 | 1.219 | 0.970 |
| rbl3_3 | 58.37 | 71.18 | 56.64 | 1.220 | 0.970 |
| ref0 | 184.46 | 231.79 | 187.50 | 1.257 | 1.016 |
| ref1 | 205.69 | 259.19 | 208.38 | 1.260 | 1.013 |
| ref2 | 223.67 | 279.86 | 227.87 | 1.251 | 1.019 |
| ref3 | 232.31 | 289.80 | 239.70 | 1.247 | 1.032 |

The nominal totals agree with those that `signoff extract` gives for the tile (doc/studies/tile.md) to the figures listed there, which confirms that the labels name the right nets.

The slow corners take the largest high ratio (1.268, rbl0_0) and the fast corners the smallest low ratio (0.970, the port-3 bitlines). A single factor per corner is applied to every line, so each corner takes the end of the spread that is harder for its own check. More wiring slows the read at the slow corners, and less wiring leaves a line more easily moved by coupling and by the amplifier's kick at the fast corners.

Note that the lrlc style raises rather than lowers the capacitance of the port 0 bitlines (by 2.3 to 2.4%) and of every reference line (by 1.3 to 3.2%). The rise is in the capacitance to the supply shields beside the lines, while the capacitance to signal nets falls (on the tile of the earlier sizes, rbl0_0 had 33.8 fF to VDD and VSS at nominal and 36.2 fF in lrlc, and 6.0 fF and 4.4 fF to signal nets). The nominal style and the corner styles use different fits for sidewall capacitance. For met2 the nominal style uses 50 / (d + 0.3) and lrlc 37.61 / (d + 0.14), with d the spacing in um. The lrlc fit is the larger of the two below a spacing of about 0.35 um. The fast corners still take 0.970 for every line, so those lines are modelled with less wiring than the lrlc style itself gives them. If the fast-corner checks must follow each line's own style instead, you will have to read the per-line ratios from design/wiring_factor.csv.

Every run also notes 768 capacitors as floating (`$ **FLOATING` in the netlist). Each of them joins an internal node to VSS, and none touches a read line, which the study checks.

## Rerunning

You must rerun the study after the tile's layout changes, because the ratios depend on the mix of layers and spacings along each line:

```
make
.venv/bin/python -m toksar.studies.wiring_factor
.venv/bin/python -m pytest -q tests/test_wiring_factor.py
```

The study exits with an error on a missing GDS, a Magic failure or warning, a style that did not take, a missing net or an unparsed netlist line. tests/test_wiring_factor.py checks the parsing and the reduction on synthetic text, and checks that the committed table holds all 20 lines with a high factor between 1.0 and 1.6 and a low factor between 0.7 and 1.0. The tests do not run Magic.

## Limits

- Resistance is not extracted, so the hrhc and lrlc styles change only the capacitance here. The res setting of the corners is not modelled on the wiring.
- The devices' own junction and gate capacitance is not scaled. It is outside the extracted wiring and follows the corner's device models.
- The skewed corners (sf and fs) have no res or cap setting and keep the nominal wiring.
- The lrhc and hrlc styles were not extracted.
- The factor is a ratio of total capacitance. The split between ground and coupling capacitance of a line is not checked against its own corner style.
