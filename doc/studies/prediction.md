# Prediction of the specification

The width search cannot afford the extracted tile for each candidate, so toksar predicts every deterministic row of the specification from reduced testbenches. Each candidate's storage cell and sense amplifier are drawn by the layout generators and extracted with Magic in its nominal style (about 1 s for both), and every testbench runs on those extracted netlists through the driver's batched runs. A size that a generator refuses makes the candidate infeasible. You predict the sizes file at the nine locked corners with

```
.venv/bin/python -m toksar.predict run
```

which writes build/predict/predictions.csv, and you compare it with a sign-off run with `make compare` (`python -m toksar.predict compare`). `make test` runs both after `signoff run`, so CI prints the comparison.

| Row | Reduced testbench |
|---|---|
| hold_snm, read_snm, snm_loss | the butterfly pair of the extracted cell (toksar.benches.cell.Butterfly) |
| write_time, write_energy | the extracted cell on its 16-cell write bitline with the write testbench's driver, an inverter of kit devices (nfet_01v8 2 x 2.0/0.15 um, pfet_01v8_lvt 3 x 3.0/0.35 um), and the other port's bitline switching the other way, the template of benches/write.sp |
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

The read testbench supplies its drivers, inverters of kit devices whose sizes the README gives under "Read timing", with their tile loads, the coupling's aggressors, the wiring factor of the corner, the cycle with a preceding read of the opposite value, and the latches set opposite their first read. A candidate's cell height scales the parts per word of design/wiring.csv and its amplifier's height the parts per amplifier row. The model's storage sources stand in for the testbench's initial conditions on the cells, and a run in which ngspice drops any other initial condition is refused.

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

A schematic column with one bitline, ideal RWL and SE sources and no aggressors read 116 mV and 1.19 ns at ss_hot against sign-off's 79.5 mV and 1.41 ns. The model's first run at nine corners, on the extracted cell and amplifier with the read testbench's drivers and the tabled line wiring but without the control lines' wiring or the storage flip, read 89.3 mV at ss_hot against the 79.5 mV that sign-off gave before the read testbench set its cells, and the balance of port 3 was 0.016 high. `python -m toksar.studies.column_parts` runs the finished model with one part left out at a time. These are its figures against the sign-off figures of the previous section.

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

`python -m toksar.predict cost --samples 60 --workers 1` predicts the sizes file at the nine corners the way the search will predict a candidate, with every row run and one worker, and measures the processor seconds of each stage from the process and its finished children. The search takes one candidate a worker, so one worker gives its cost exactly. Two runs on this machine gave these figures. The first ran on the evaluation code of commit e1af7ce with one sample a deck, while the generators were being changed and other sign-off runs loaded the machine. The second ran on commit 529ee20 with the test suite running beside it, on a lighter load. The spread between them, about 20% on every stage alike, is the machine's and not the code's.

| Stage | First run (core-s) | Second run (core-s) | Share |
|---|---|---|---|
| drawing and extraction of the cell and amplifier | 0.7 | 1.1 | 0.2% |
| leakage, nine operating points | 1.3 | 1.9 | 0.3% |
| butterfly pairs, nine corners | 10.6 | 14.2 | 2 to 3% |
| column write, nine corners | 60.3 | 81.2 | 13 to 14% |
| column model, nine corners | 134.4 | 169.5 | 28 to 29% |
| offset, 60 samples and the mismatch-off run at tt, ss_cold and ff_hot | 266.7 | 310.8 | 54 to 56% |
| total | 474.0 | 578.7 | |

One offset sample costs 1.5 to 1.7 core-s at one corner, so the offset is about half of a full candidate. Before the continuous model header, a run of the same command on the full library (the evaluation code of commit e1af7ce on commit 0471aa2, 30 samples a deck) took 819 core-s, with 35 s for leakage alone and 2.8 core-s an offset sample.

| Candidate | Core-s | Trials an hour on eight cores |
|---|---|---|
| every row run | 474 to 579 | 50 to 61 |
| every row run, offset cached (a change of the cell or the tile alone) | 207 to 268 | 107 to 139 |
| stopped after the storage cell's rows | 73 to 98 | 293 to 395 |
| refused by a generator | about 1 | |

An hour on eight cores therefore buys about 50 candidates that run every row, or about 300 that stop after the storage cell. A search that starts from the signed-off sizes and keeps an amplifier sizing across many trials lies between, so it can reach a chosen point within the hour only if most of its trials stop early or reuse an offset.

toksar.predict.evaluate orders the work to make the most of these. The storage cell's rows run first, cheapest first (leakage, butterfly, write), then the column model, then the offset, and a candidate stops at the first row whose worst figure misses its guard band. Each stage runs first at its leading corners, where the committed sizes meet their worst (ss_hot, fs_cold, sf_cold and fs_hot), and the other five corners run only when those pass, so a candidate that fails the write or the read at a slow corner costs less than half of the stage. The offset is sampled once for each distinct amplifier sizing and reference level, and the next candidate with the same amplifier takes it from the cache. Every offset deck holds samples of one candidate alone.

Samples go one to a deck, because the samples of a deck share its time steps. `python -m toksar.studies.offset_decks` times 30 samples at tt in decks of 1 to 30 on one worker. On a quiet machine it gave 2.02, 1.57, 1.71, 1.96 and 3.64 core-s a sample for 1, 2, 5, 10 and 30 a deck, and a repeat of 1 and 2 a deck gave 1.77 to 1.81 and 1.66 to 1.77. One to ten a deck are alike within the machine's spread, and 30 a deck costs twice as much. With the continuous header a deck loads its models in well under a second, so a deck of one sample loses nothing to the load.

## Limits

- The column model's control wiring is that of the committed tile under the tile's names. It scales with neither the cell nor the amplifier, so a candidate of another width is predicted with the committed control lines.
- The precharge's gates on PCHB follow the candidate's fingers and width, but its wiring does not. An extraction of the tile with two fingers of 1.5 um gave 16.11 fF of PCHB0 wiring against the 13.29 fF of design/control_wiring.csv, and 0.69 fF more on RBL0 and 2.8 fF more on REF0, which the model lacks.
- A candidate's offset is sampled at the sizes file's reference levels, not at the REF level that its own column model shows at SE, so that a change of the cell alone keeps the amplifier's cached offset.
- The parts of design/wiring.csv follow the limits in doc/studies/wiring.md. The wordline couplings scale with the cell's height, although they follow its width.
- The storage nodes are ideal sources. The model has no storage latches, write gates or write wordline loads, because the read testbench writes only before its first cycle.
- read_energy is not predicted, and neither is the reference level at SE that the offset testbench takes from the read testbench.
- The comparison covers one candidate, the committed sizes. The search will trust it for candidates of other sizes, whose wiring is scaled from this one.
