# Offset of the sense amplifier

rf_sense_amp compares RBL with REF when SE rises. Its input-referred offset is the input RBL - REF at which its decision flips, so an amplifier whose RBL device is the weaker one has a positive offset. The specification holds the sigma of 30 mismatch samples to at most 15 mV and their mean to within 5 mV of zero, at tt, ss_cold and ff_hot on the extracted layout. The sizing target is a sigma of 12 mV over 300 samples, so that a 30-sample estimate stays under 15 mV with 95% confidence.

## Offset testbench

benches/offset.sp is rendered by `python -m toksar.benches` from toksar/templates/offset_bench.sp.j2. REF is held at VDD less 100 mV, which stands in for the common-mode level that the read testbench will show at SE. RBL is REF plus a source that the deck changes with `alter` inside one run. Each step is one transient in which SE rises at 1 ns, and the step is decided by DOUT at 2.9 ns. The ends of the 150 mV bracket are tried first, and 12 steps of bisection then leave the flip inside 0.073 mV. An amplifier that decides the same way at both ends prints the end that it never crossed.

resolve_time is SE at 50% to DOUT at 50%, the slower of a rising and a falling DOUT, each timed decision following one of the opposite value. The input is 20 mV past the amplifier's own offset, so that every mismatch sample has an edge.

tests/test_offset_bench.py checks the bench against ideal comparators whose offsets are known (+37, -12.3 and +149 mV come out within the step, and -151, +200 and -200 mV print the bracket), against one whose DOUT follows its decision through a 100 ps time constant (resolve time 100 ln 2 ps), and against the amplifier with one side of its input pair narrowed to 70% in either order (the weaker RBL side reads a positive offset).

## Sizes

Every nfet is nfet_01v8 at the PDK's minimum length of 0.15 um, where the legality table allows 0.96 to 3.0 um, and every pfet is pfet_01v8_lvt at 0.35 um, because pfet_01v8 is nearly off at 1.2 V at the cold slow corners.

| Role | Devices | W/L (um) |
|---|---|---|
| tail | 2 fingers | 1.0/0.15 |
| input pair | 4 fingers a side | 2.5/0.15 |
| latch nfets | 1 a side | 3.0/0.15 |
| latch pfets | 1 a side | 1.0/0.35 |
| resets of OR, OF, DR and DF | 4 | 0.6/0.35 |
| NAND nfets | 4 | 1.0/0.15 |
| NAND pfets | 4 | 0.6/0.35 |

The first sizes (pair 2 x 3.0 um a side, latch nfets 1.5 um, tail 2 x 2.0 um) gave a sigma of 13.75 mV over 120 samples at tt. The budget below showed the latch nfets contributing as much as the pair, so they were widened to 3.0 um, the pair was given four fingers a side, and the tail was narrowed to 2 x 1.0 um, which lowers the pair's overdrive and so the latch's share. Latch nfets of 2.0/0.5 um were tried in place of 1.5/0.15 um and doubled the sigma (26.3 against 12.9 mV over the same 60 samples), because the longer devices slow regeneration.

Each NAND of the output latch has its input device (gate OR or OF) next to VSS. With the input device next to DOUT, the channel under OR or OF followed the held DOUT, and the offset moved by 4.7 to 5.2 mV either way with the value that the latch held before SE rose. With the input device next to VSS that channel sits at ground in either state, and the move is 0.1 to 0.8 mV. tests/test_offset_bench.py holds it under 1 mV at tt.

## Estimates

The kit models local mismatch as a threshold shift of each device, drawn once for each instance. For nfet_01v8 its standard deviation is the matching constant sw_mm_vth0 (3.356 mV um) times three geometry factors of the device's delvto expression, over the square root of W L. At 2.5/0.15 um this is 9.49 mV a finger. `python -m toksar.studies.sense_amp` reads both from the kit's model files, and tests/test_offset_bench.py checks the figure at 2.0/0.15 um against the same formula written out in the test with the kit's constants.

The Pelgrom estimate of the amplifier's offset is the input pair alone: the threshold difference of its two sides, each the mean of its fingers, which is the square root of 2 times 9.49 mV over the square root of 4, or 6.71 mV. The latch's nfets add their own share, so the simulated sigma is expected to lie somewhat above it. The study and a CI test hold the ratio between 0.9 and 1.5, which catches an estimate or a bench that is off by a factor of 2 either way.

The study also budgets the offset device by device. Each device's gate is shifted by 10 mV in its own copy of the amplifier, with mismatch off, and the change of offset over the shift is its sensitivity. A device's contribution is its sensitivity times its threshold sigma, and the contributions add in quadrature.

## Results

These are the figures of `python -m toksar.studies.sense_amp` on the schematic with the junctions that the layout draws. The mismatch runs place 20 amplifiers in each of 15 decks with seeds 1 to 15, so 300 samples at each corner. The nominal columns have mismatch off.

| Corner | Mean (mV) | Sigma (mV) | Budget (mV) | Nominal offset (mV) | Resolve time (ps) | Slowest sample (ps) |
|---|---|---|---|---|---|---|
| tt | 0.32 | 8.44 | 8.18 | -0.04 | 521.5 | 556.3 |
| ss_cold | 0.27 | 8.20 | 7.92 | -0.11 | 668.3 | 727.4 |
| ff_hot | 0.25 | 8.94 | 8.62 | -0.04 | 439.9 | 466.3 |

The sigma is under the 12 mV target at all three corners, and the budget lies within 4% of it. At tt the sigma is 1.258 times the Pelgrom estimate of the pair alone (6.71 mV), inside the 0.9 to 1.5 band. The budget at tt puts 2.43 to 2.50 mV on each of the eight input fingers, 2.87 and 3.00 mV on the two latch nfets and at most 0.70 mV on any other device, so the pair gives 73% of the variance and the latch nfets 26%. The nominal offsets lie within two steps of the bisection (0.073 mV) of zero, because the schematic is symmetric.

The resolve time is measured with the input 20 mV past each amplifier's own offset, and most of it is spent in the NAND latch. At tt, OR or OF reaches 50% 213 to 214 ps after SE, DOUT rises 183 ps later, and it falls 308 ps later, because a falling DOUT waits for DOUTB to rise first.

## Sign-off

The sign-off run of this change simulates the offset bench on the extracted layout at tt, ss_cold and ff_hot over 30 seeded samples each.

| Corner | offset_sigma (mV) | offset_mean (mV) | Resolve time with mismatch off (ps) |
|---|---|---|---|
| tt | 9.66 | -2.57 | 638.8 |
| ss_cold | 9.31 | -2.65 | 824.2 |
| ff_hot | 10.28 | -3.18 | 536.2 |

Both rows are met (at most 15 mV, and within 5 mV of zero). The resolve times come from `signoff sim signoff/regfile_2w4r.toml offset --corner CORNER --samples 0` on the same extracted netlist, and run 22 to 23% slower than the schematic's because of the 18.5 fF of wiring that extraction adds. The means of -2.6 to -3.2 mV come from the same 30 seeded draws at each corner. With a sigma near 10 mV, a 30-sample mean has a standard error of about 1.8 mV, and the 300-sample means above are 0.25 to 0.32 mV.

The 30-sample sigma reads up to 1.21 times the truth at 95% (first review, finding 15), and the extracted figures lie within that of the 300-sample schematic figures above. The systematic offset of the extracted layout with mismatch off (`signoff sim signoff/regfile_2w4r.toml offset --samples 0`) is 0.48 mV at tt and ss_cold and -0.11 mV at ff_hot. Before the two sides were drawn as mirror images, the input pair was interleaved in a common-centroid order whose DR node had three diffusion terminals to DF's two, and the extracted means were 5.1 to 11.0 mV, which failed offset_mean.

## At the read testbench's reference level

The runs above held REF at VDD less 100 mV. The offset testbench now holds REF at the level that the read testbench shows at SE on the extracted tile (doc/studies/read_path.md), and the amplifier has output pfets of 1.2 um. `signoff run` on 2026-12-23 gave these figures over the same 30 seeded samples.

| Corner | REF (V) | Sigma (mV) | Mean (mV) |
|---|---|---|---|
| tt | 1.053 | 8.93 | -0.96 |
| ss_cold | 1.075 | 8.77 | -1.01 |
| ff_hot | 1.046 | 9.45 | -1.51 |

The 300-sample runs of this study were not repeated at these levels.
