# Prediction of the specification

The width search cannot afford the extracted tile for each candidate, so toksar predicts every deterministic row of the specification from reduced testbenches. Each candidate's storage cell and sense amplifier are drawn by the layout generators and extracted with Magic in its nominal style (about 1 s for both), and every testbench runs on those extracted netlists through the driver's batched runs. A size that a generator refuses makes the candidate infeasible. You predict the sizes file at the nine locked corners with

```
.venv/bin/python -m toksar.predict run
```

which writes build/predict/predictions.csv, and you compare it with a sign-off run with `make compare` (`python -m toksar.predict compare`). `make test` runs both after `signoff run`, so CI prints the comparison.

| Row | Reduced testbench |
|---|---|
| hold_snm, read_snm, snm_loss | the butterfly pair of the extracted cell (toksar.benches.cell.Butterfly) |
| write_time, write_energy | the extracted cell on its 16-cell write bitline with the kit driver, the template of benches/write.sp |
| leakage_per_bit | the operating point of the extracted cell with both values, the template of benches/leakage.sp |
| offset with mismatch off | the extracted amplifier in the template of benches/offset.sp, at tt, ss_cold and ff_hot |
| offset sigma | 300 mismatch samples of the extracted amplifier, outside CI (`python -m toksar.predict offset --samples 300`) |
| access_time, sense_swing, reference balance | the column model below, in the read testbench |
| pattern_errors, cell_area, read_energy | not predicted |

## Column model

The column model is a netlist of the tile's read path with the tile's pins and the flat net names of its extracted netlist, so benches/read.sp runs on it unchanged and toksar.benches.read measures it with the same code. It holds:

- every read stack of the 16 bitlines and every replica stack of the four reference lines, copied with their junctions from the candidate's extracted cell. Words 2 to 15, which are never read, are one stack of multiplicity 14 on each line, because their wordlines stay low and they hold one value;
- the data devices of the storage stacks gated by a source per word and bit, which holds the value opposite the written one until the testbench's write and then flips, as the read testbench sets and writes its cells;
- the precharge pfet of every bitline and reference track;
- the 16 amplifiers flattened from the candidate's extracted amplifier, with DOUTB, DR, DF, OR and OF named, and without their capacitors from RBL and REF to their pins and supplies;
- the wiring of every bitline and reference line from design/wiring.csv (doc/studies/wiring.md), each coupling kept between its two nets where the other net moves during a read (neighbouring bitlines, write bitlines, read wordlines, REF, PCHB, SE, DOUT and the inner nodes of the amplifiers that a bitline passes over) and put to VSS otherwise;
- the capacitors of the read wordlines, precharge lines and sense-enable lines from design/control_wiring.csv, less what the flattened amplifiers carry on SE.

The read testbench supplies the kit drivers with their tile loads, the coupling's aggressors, the wiring factor of the corner, the cycle with a preceding read of the opposite value, and the latches set opposite their first read. A candidate's cell height scales the parts per word of design/wiring.csv and its amplifier's height the parts per amplifier row. The model's storage sources stand in for the testbench's initial conditions on the cells, and a run in which ngspice drops any other initial condition is refused.

## Comparison with sign-off

These are the predictions of `python -m toksar.predict run` on the committed sizes, against sign-off's figures on the extracted netlists: the cell rows of `signoff run` on a clean clone of 5870be0 (the cell and its testbenches have not changed since) and the read rows of `signoff sim signoff/regfile_2w4r.toml read` at all nine corners with the read testbench of this change (doc/studies/read_path.md, "Power-up state of the storage cells"). The comparison was `python -m toksar.predict compare` on both, which gave 111 figures inside and none outside.

The cell rows run the same testbench templates on an extraction with the same Magic style, so they agree to the printed digits at every corner (hold_snm, read_snm, write_time, write_energy and leakage_per_bit at a ratio of 1.0000, snm_loss within 0.0001 mV of sign-off's 0.0). The mismatch-off offset is 0.4028 mV at tt and ss_cold and -0.4761 mV at ff_hot on both sides.

| Corner | access_time predicted (ns) | signed off (ns) | Ratio | sense_swing predicted (mV) | signed off (mV) | Ratio | Balance, largest difference |
|---|---|---|---|---|---|---|---|
| tt | 1.263 | 1.269 | 0.995 | 147.0 | 145.9 | 1.007 | +0.0018 (port 1) |
| ss_cold | 1.404 | 1.412 | 0.994 | 106.6 | 105.7 | 1.008 | +0.0016 (port 1) |
| ss_hot | 1.437 | 1.442 | 0.996 | 78.9 | 78.0 | 1.012 | +0.0019 (port 1) |
| ff_cold | 1.357 | 1.364 | 0.995 | 220.3 | 218.8 | 1.007 | +0.0020 (port 3) |
| ff_hot | 1.160 | 1.165 | 0.996 | 162.6 | 161.3 | 1.008 | +0.0027 (port 3) |
| sf_cold | 1.314 | 1.321 | 0.995 | 196.6 | 194.4 | 1.012 | +0.0028 (port 3) |
| sf_hot | 1.200 | 1.206 | 0.995 | 150.0 | 148.4 | 1.011 | +0.0033 (port 3) |
| fs_cold | 1.459 | 1.467 | 0.995 | 144.6 | 144.4 | 1.001 | +0.0014 (port 1) |
| fs_hot | 1.411 | 1.418 | 0.995 | 106.5 | 105.8 | 1.007 | +0.0022 (port 1) |

The worst ratio of each row is 1.000 for every cell row, 0.994 for access_time (ss_cold), 1.012 for sense_swing (ss_hot) and a difference of +0.0033 for the balance (port 3 at sf_hot). The model reads every access 5 to 8 ps early and every swing 0.2 to 2.2 mV high, and it puts every balance but three 0.0002 to 0.0033 above sign-off's.

## What the column model had to carry

A schematic column with one bitline, ideal RWL and SE sources and no aggressors read 116 mV and 1.19 ns at ss_hot against sign-off's 79.5 mV and 1.41 ns. The model's first run at nine corners, on the extracted cell and amplifier with the kit drivers and the tabled line wiring but without the control lines' wiring or the storage flip, read 89.3 mV at ss_hot against the 79.5 mV that sign-off gave before the read testbench set its cells, and the balance of port 3 was 0.016 high. `python -m toksar.studies.column_parts` runs the finished model with one part left out at a time. These are its figures against the sign-off figures of the previous section.

| Part left out | Corner | access_time ratio | sense_swing ratio | Balance, largest difference |
|---|---|---|---|---|
| none | tt, ss_hot, ff_cold, fs_cold | 0.995 to 0.996 | 1.001 to 1.012 | +0.0014 to +0.0020 |
| storage nodes flipped at the write (held from power-up instead) | tt | 0.996 | 1.031 | +0.0130 (port 3) |
| | ss_hot | 0.997 | 1.056 | +0.0226 (port 3) |
| | ff_cold | 0.994 | 1.010 | +0.0087 (port 3) |
| | fs_cold | 0.995 | 1.026 | +0.0116 (port 3) |
| wiring of the control lines | tt | 0.997 | 1.071 | +0.0024 (port 3) |
| | ss_hot | 0.993 | 1.096 | +0.0026 (port 3) |
| | ff_cold | 1.020 | 1.057 | +0.0025 (port 3) |
| | fs_cold | 1.002 | 1.057 | +0.0014 (port 1) |
| couplings kept between their nets (all put to VSS instead) | tt | 0.992 | 1.032 | -0.0020 (port 2) |
| | ss_hot | 0.992 | 1.054 | -0.0055 (port 3) |
| | ff_cold | 0.994 | 1.026 | -0.0011 (port 2) |
| | fs_cold | 0.995 | 1.025 | -0.0032 (port 2) |

Leaving a part out moves the swing, which has the least slack, by up to 10% (the control wiring at ss_hot), and without the storage flip the balance of port 3 leaves its 0.01 band at three of the four corners. The flip matters because ports 2 and 3 are judged on their first read of word 0. Where a cell held 1 before the write, its stack's midpoint was discharged, and the select device shares the bitline's charge with it as the wordline rises. Finding this made the read testbench set its cells at power-up (doc/studies/read_path.md). The wiring of the control lines holds the coupling between the wordlines of ports that read together (5.9 fF from RWL0 to RWL1 of a word) and between the precharge lines, and SE's 14.6 fF to the supplies. Put to VSS, those capacitors slowed the wordline and SE edges, so the swing came out 5 to 10% high. The first model also put the whole of RWL0's and RWL1's coupling to VSS on both lines, which counted it twice.

## Offset sigma over 300 samples

The sigma is compared outside CI, because two 30-sample estimates differ by about 19% rms from sampling alone. `python -m toksar.predict offset --samples 300 --workers 5` samples the extracted amplifier in the sense-amplifier study's 15 decks of 20 instances with their own seeds, and `signoff sim signoff/regfile_2w4r.toml offset --corner C --samples 300 --out build/signoff/offset300_C` samples sign-off's. Both hold REF at reference_level.

| Corner | Predicted sigma (mV) | Sign-off sigma (mV) | Ratio | Predicted mean (mV) | Sign-off mean (mV) |
|---|---|---|---|---|---|
| tt | 8.031 | 7.483 | 1.073 | 0.204 | -0.033 |
| ss_cold | 7.857 | 7.357 | 1.068 | 0.163 | -0.084 |
| ff_hot | 8.534 | 7.871 | 1.084 | -0.265 | -0.488 |

All three are inside 10%. With 300 samples on each side the standard error of each sigma is about 4.1%, and 10% is about 1.7 standard errors of the difference. The prediction lies 7 to 8% high at all three corners. The two sides draw their mismatch from different seeds, and each side draws the same instances at every corner, so the three ratios are not independent and one sampling excursion can move them together. The 30-sample sigmas of `signoff run` (8.93, 8.77 and 9.45 mV) lie above both.

## Cost

One prediction of one candidate at nine corners took 152 s on three workers in the run above, with other simulations sharing the machine. Its decks took 199 s of one core for the column model (nine decks of 18 to 26 s), 96 s for the write testbench, 57 s for the butterflies, 40 s for leakage and 17 s for the three offset decks, about 410 core-seconds in all. Drawing and extracting the cell and amplifier took about 1 s. The column model costs about a third of the tile's read testbench, which ran 45 to 55 s a corner. CI's time for the prediction and comparison is in the README.

## Limits

- The column model's control wiring is that of the committed tile under the tile's names. It scales with neither the cell nor the amplifier, so a candidate of another width is predicted with the committed control lines.
- The parts of design/wiring.csv follow the limits in doc/studies/wiring.md. The wordline couplings scale with the cell's height, although they follow its width.
- The storage nodes are ideal sources. The model has no storage latches, write gates or write wordline loads, because the read testbench writes only before its first cycle.
- read_energy is not predicted, and neither is the reference level at SE that the offset testbench takes from the read testbench.
- The comparison covers one candidate, the committed sizes. The search will trust it for candidates of other sizes, whose wiring is scaled from this one.
