# Edges of the write-and-read pattern

The pattern testbench judges each DOUT by its level at the end of its cycle, so a read that arrives 10 ps before the cycle ends passes as well as one that arrives 600 ps before. This study times the edges inside each cycle from the same deck, to show how much of the cycle each read leaves, how far the testbench's 50 ps step moves an edge, and why the shared_sense_enable fault makes port 0 fail as well.

## Method

For every cycle in which a port reads, `toksar.studies.pattern_timing` finds SE's rising crossings of 10%, 50% and 90% of the supply between the scheduled rise of the read wordline and the end of the cycle, 1.9 ns later. For every DOUT bit whose expected value differs from the port's previous read, it finds the first crossing of half the supply in the new direction after SE's 50% crossing. A bit that has not crossed by the end of the cycle is counted as missed. For each port it then prints:

| Column | Meaning |
|---|---|
| SE rise | the slowest rise of SE from 10% to 90% of the supply, or "not reached" |
| DOUT rise after SE, DOUT fall after SE | the latest rising and falling DOUT, from SE's 50% crossing to the DOUT's |
| slack to cycle end | the least time from a DOUT crossing to the end of its cycle |
| changes, missed | the DOUT changes that the vector file asks for, and those that miss the cycle end |

benches/pattern.vec asks ports 0 to 3 for 21, 17, 13 and 21 changes after their first reads. The study also counts the pattern's errors with the testbench's own counter.

To check the step, the study renders benches/pattern.sp at each step you give, runs each on the netlist at the corner with its wiring factor, and compares every crossing of half the supply by every DOUT and SE between the first run and the others. Both runs must cross in the same directions the same number of times. A DOUT is compared only after the end of its port's first read, because before that read it is undefined and may drift differently at two steps. At ff_cold, DOUT3_0 fell at 3.87 ns in the 10 ps run and only at its first read, at 9.97 ns, in the 50 ps run.

```
python -m toksar.studies.pattern_timing --corner ss_hot --netlist build/signoff/regfile_2w4r/spec/pattern/tt/cells.spice --steps 10 50
python -m toksar.studies.pattern_timing --corner ss_hot --waveforms build/signoff/regfile_2w4r/spec/pattern/ss_hot/pattern.txt
```

The netlist is the extracted tile that `signoff run` hands to the pattern testbench, which is the same at every corner. The runs write to build/studies/pattern_timing/CORNER_STEPps.

## The clean tile

These figures are from the first command at nine corners, with steps of 10 and 50 ps. The nine commands ran at once on eight cores. The netlist came from `signoff run` in a run of .ci/run on a clean clone of commit 70a80ac. Each figure is the worst over the four ports, at a 50 ps step.

| Corner | SE rise (ps) | DOUT rise after SE (ps) | DOUT fall after SE (ps) | Slack to cycle end (ps) | Errors at 10 and 50 ps | Largest crossing shift (ps) | ngspice at 10 and 50 ps (s) |
|---|---|---|---|---|---|---|---|
| tt | 234 | 511 | 712 | 589 | 0, 0 | 1.2 | 368, 135 |
| ss_cold | 250 | 653 | 850 | 424 | 0, 0 | 5.2 | 358, 135 |
| ss_hot | 281 | 672 | 888 | 390 | 0, 0 | 1.6 | 362, 137 |
| ff_cold | 187 | 376 | 728 | 594 | 0, 0 | 11.9 | 375, 134 |
| ff_hot | 239 | 433 | 624 | 691 | 0, 0 | 1.7 | 362, 126 |
| sf_cold | 272 | 489 | 711 | 557 | 0, 0 | 3.9 | 360, 140 |
| sf_hot | 290 | 507 | 652 | 621 | 0, 0 | 2.7 | 375, 128 |
| fs_cold | 183 | 531 | 886 | 437 | 0, 0 | 1.9 | 368, 134 |
| fs_hot | 236 | 596 | 868 | 448 | 0, 0 | 1.8 | 369, 130 |

No change was missed at either step. Every read of the pattern settles at least 390 ps before its cycle ends (ss_hot, port 0), and a falling DOUT is always the later edge, as in the read testbench. The 50 ps step moved no crossing by more than 11.9 ps (a falling DOUT of port 0 at ff_cold), changed no error count, and moved the farthest judged DOUT from its rail by at most 0.3 mV (3.2 and 3.5 mV at ff_cold). It ran 2.7 times as fast as the 10 ps step.

At tt the pattern's port 0 agrees with the read testbench, which times port 0 from RWL at the same corner. From SE's middle, the read testbench's DOUT rises after 498 ps and falls after 708 ps (access_p0d0 and access_p0d1 less se_delay_p0), and the pattern's DOUT rises after 500 ps and falls after 702 ps in cycle 6. tests/test_pattern_timing.py holds that comparison on a cut of the tt run.

## The shared_sense_enable fault

The fault gives all sixteen amplifiers SE0, so the SE0 driver carries four times the load. The second command, given the clean and the faulted waveforms of `signoff run` (build/signoff/regfile_2w4r/faults/shared_sense_enable/run/spec/pattern/CORNER/pattern.txt), gives these figures for port 0 from the same run of .ci/run, clean and faulted. Errors are the testbench's count for port 0 under the fault.

| Corner | SE0 rise, clean and faulted (ps) | Ratio | DOUT fall after SE0, clean and faulted (ps) | Slack, clean and faulted (ps) | Missed under the fault | Port 0 errors under the fault |
|---|---|---|---|---|---|---|
| tt | 234, 933 | 3.99 | 712, 970 | 589, 39 | 0 | 10 |
| ss_cold | 250, 970 | 3.88 | 850, none | 424, none | 21 | 21 |
| ss_hot | 281, 1112 | 3.96 | 884, none | 392, none | 21 | 25 |
| ff_cold | 187, 754 | 4.03 | 728, 952 | 594, 131 | 0 | 3 |
| ff_hot | 239, 945 | 3.95 | 624, 860 | 691, 205 | 0 | 0 |
| sf_cold | 272, 1098 | 4.04 | 711, none | 557, 145 | 10 | 21 |
| sf_hot | 290, 1121 | 3.87 | 652, 881 | 621, 31 | 0 | 21 |
| fs_cold | 183, 690 | 3.77 | 886, none | 437, 276 | 10 | 10 |
| fs_hot | 236, 924 | 3.92 | 868, none | 448, 149 | 10 | 24 |

SE0 rises 3.8 to 4.0 times slower under the fault. That ratio follows from the load of a fixed driver. toksar.coupling gives SE0 22.35 fF of extracted wiring in the clean tile and 91.56 fF in the faulted one, and each amplifier puts two nfet fingers of 1.0 x 0.15 um and four pfets of 0.6 x 0.35 um on SE, about 9.5 fF of gate at 8.32 fF/um2. Four and sixteen amplifiers give 60.3 and 243.3 fF, a ratio of 4.04. Port 0's amplifiers fire later, so its DOUTs reach half the supply 31 to 276 ps before the cycle ends, and at ss_cold and ss_hot none of its 21 changes crosses half the supply by the end of the cycle. A DOUT that crosses half the supply but is still more than 10% of the supply from its rail at the cycle end counts as an error, which is why sf_hot has 21 errors on port 0 and no missed change. "none" marks a figure with no crossing to time, because every such change was missed.

Under the fault, the SE1 to SE3 pins drive only their own stubs and rise in 36 ps, and the amplifiers of ports 1 to 3 fire with SE0, so the study's delays for those ports are not timed from the edge that fires them and are left out of the table.
