# Read path of the tile

The read path of rf_tile_16x4 is the read stack of the selected cell, its read bitline with the precharge pfet, the reference line of the port with its replica stacks, and the sense amplifier with its NAND output latch. When a read wordline rises, a stored 1 discharges the bitline through the stack while the reference line falls at half that rate, and SE fires the amplifier a fixed delay later. You can find the testbench in benches/read.sp and run it with toksar.benches.read.

## Testbench

The testbench writes word 0 with Q = 0 in bits 0 and 1 and Q = 1 in bits 2 and 3, and words 1 to 15 with the inverse. Ports 0 and 1 read word 0 in even cycles and word 1 in odd ones, and ports 2 and 3 the other word. Each read after the first cycle therefore follows a read of the opposite value, and the neighbouring bitline of each read bitline (RBL2 beside RBL0, RBL3 beside RBL1) reads the value that hurts it. Both write bitlines of each bit switch in the harmful direction at the end of every precharge, falling in the read-0 bits and rising in the read-1 bits. Their edge ends as the precharge driver's input starts to rise, the latest time that the write-bitline rule allows.

| Signal | Driver or load |
|---|---|
| PCHB0 to PCHB3 | inverter, nfet_01v8 2 x 1.0/0.15 um, pfet_01v8_lvt 2 x 2.0/0.35 um |
| RWLk_w | inverter, nfet_01v8 2 x 1.0/0.15 um, pfet_01v8_lvt 2 x 3.0/0.35 um |
| SE0 to SE3 | inverter, nfet_01v8 2 x 1.0/0.15 um, pfet_01v8_lvt 2 x 3.0/0.35 um |
| DOUTk_b | load inverter, nfet_01v8 1.0/0.15 um, pfet_01v8_lvt 1.0/0.35 um |
| WBL, WWL, WWLB | ideal sources with 50 ps edges |

A cycle is 3.5 ns: 1.5 ns of precharge, then the read wordline's driver input falls 0.1 ns after that of the precharge driver. The SE driver's input falls the sizes file's se_delay (0.45 ns) after the wordline's, at every corner. The wordline driver's input switches back 200 ps after the SE driver's. The wordline is not held longer because at the cold corners the amplifier is still deciding then: while the wordline stays on, both the read bitline and the reference line keep falling, so the input pair's common mode drops and the decision slows, or comes too late. The testbench runs three read cycles after the write. Every output latch is set at power-up, by .ic on DOUT and DOUTB, to the value opposite its port's first read. Each of the twelve reads therefore moves every DOUT of its port, and the first read of each port drives two DOUTs high and two low.

At the slow corners (cap = high) every extracted capacitor on a read bitline or reference line is multiplied by the high wiring factor, and at the fast corners (cap = low) by the low one, both from the kit's Magic extraction styles as doc/studies/wiring_factor.md describes. The other corners keep the nominal extraction.

| Figure | Definition |
|---|---|
| access_time | RWL 50% to DOUT 50%, the worst of all twelve reads, every bit and data value, in ns. A DOUT that never crosses gives the time from RWL 50% to the end of its cycle. |
| access_pkdd | the same for the reads of port k after the first cycle that read d, in ns |
| first_access_pkdd | the same for the first read of port k, in ns |
| sense_swing | the smallest signed margin at SE 50%, RBL less REF for a read 0 and REF less RBL for a read 1, in mV |
| balance | for each port, the smaller read-0 margin over the sum of the smaller read-0 and read-1 margins |
| settled_margin_pkdd | the same margins 100 ps after SE 50%, the smaller bit |
| read_energy | charge drawn from the tile's supply over the last cycle times VDD, over the 16 reads of that cycle, in fJ |
| ref_at_se_pk | REF of port k at SE 50%, in V |
| se_delay_pk | RWL 50% to SE 50% at the tile's pins, in ns |
| slope_pk | the read-1 bitline's fall from 25 to 125 mV below its level at RWL 50%, in mV/ns |

A read 0 (d = 0) leaves RBL high and drives DOUT high. Every figure from sense_swing down to slope_pk is taken on the reads of word 0 after the first cycle, which follow a read of word 1 and meet the harmful write-bitline edges and 15 leaking cells in the read-0 bits. The first reads are left out of them because their margins are larger (see First read after power-up).

The balance is taken from margins and not from drops below VDD, because releasing precharge and raising the wordline lift both lines above VDD before SE.

## Sizing attempts

Each attempt ran the read testbench (`python -m toksar.tile_bench --corner C --netlist N --se-delay D --hold H --precharge-time P`) on 2026-12-23. Attempts 0 to 8 ran on the tile extracted at its first sizes (5.78 x 8.92 um cells). Where they change a size, the widths and junction areas of the extracted netlist's devices were edited in place by a script that is not kept in the repository, so their wiring is that of the old layout. Attempt 9 is the redrawn tile at the chosen sizes, extracted by `signoff extract`. Attempts 0 to 8 used the wiring factors 1.272 and 0.966 of the old tile, and attempt 9 the factors 1.267 and 0.970 of the redrawn one.

| Attempt | Change from the one before | Corners run | Worst access_time (ns) | Worst sense_swing (mV) | Balance |
|---|---|---|---|---|---|
| 0 | first sizes: read stacks 0.42 um, precharge 1.0 um, output pfets 0.6 um, RWL driver 1 x 1.0/1 x 2.0 um, SE 0.55 ns, wordline held to the cycle's end, 1.0 ns precharge | all nine | 1.751 (sf_cold) | -85.2 (sf_cold) | -1.62 to 0.46 |
| 1 | wordline falls 500 ps after SE | ss_hot, sf_cold | 1.570 (ss_hot) | 8.0 (ss_hot) | 0.38 to 0.49 |
| 2 | precharge 1.5 um, output pfets 1.2 um, output nfets 1.5 um | ss_hot, ss_cold, sf_cold | 1.460 (ss_hot) | 22.4 (ss_hot) | 0.46 to 0.50 |
| 3 | RWL driver 2 x 1.0/2 x 3.0 um | ss_hot, sf_cold | 1.511 (ss_hot) | 33.7 (ss_hot) | 0.45 to 0.49 |
| 4 | read stacks 0.84 um, precharge and output nfets back to 1.0 um, SE 0.45 ns, wordline falls 200 ps after SE | tt, ss_cold, ss_hot, ff_hot, sf_cold | 1.756 (sf_cold) | 42.6 (ss_hot) | 0.40 to 0.48 |
| 5 | as 4 with an nfet_01v8_lvt input pair | tt, ss_hot, ff_cold, sf_cold | 1.397 (ss_hot) | 42.1 (ss_hot) | 0.40 to 0.47 |
| 6 | as 4 with precharge 2.0 um | ss_hot, sf_cold | 1.401 (ss_hot) | 78.4 (ss_hot) | 0.47 to 0.49 |
| 7 | as 6 with a 1.5 ns precharge | ss_hot, sf_cold | 1.398 (ss_hot) | 91.4 (ss_hot) | 0.48 to 0.50 |
| 8 | precharge 1.5 um with the 1.5 ns precharge | all nine | 1.434 (fs_cold) | 84.0 (ss_hot) | 0.47 to 0.50 |
| 9 | attempt 8 redrawn and extracted (the chosen design) | all nine | 1.407 (ss_hot) | 79.5 (ss_hot) | 0.47 to 0.50 |

Side runs that were not taken are listed here with their figures. With the read stacks at 0.63 um and precharge 1.5 um, SE 0.55 ns gave 30.0 mV and 1.437 ns at ss_hot. Moving SE to 0.75 ns at the sizes of attempt 3 raised the swing at ss_hot to 49.4 mV but took access to 1.706 ns. At the sizes of attempt 6, SE 0.50 ns gave 87.9 mV at ss_hot but 1.590 ns at ff_cold. A 3.0 um precharge at a 1.0 ns precharge gave 89.4 mV at ss_hot. A 2.0 um precharge drawn as one finger did not fit under the port-0 bitline beside the cell's edge (the tile then failed DRC). The precharge generator now folds the pfet into fingers of up to 1.54 um each and refuses a wider finger before drawing (doc/studies/box.md).

## What limits the window

Attempt 0 failed for three reasons that the sizes alone did not show. A read-1 bitline that stayed selected to the end of its cycle fell to about 0.5 V, and a 1.0 um precharge pfet could not restore it in 1 ns at the slow corners, so the next read 0 started 60 to 100 mV under the reference line. The wordline driver of one 2.0 um pfet took about 300 ps to raise the wordline at ss_hot. And at the fast cold corners, where the read stacks discharge a bitline about five times as fast as at ss_hot, a long SE delay leaves both inputs of the amplifier low (RBL near 0.45 V and REF near 0.75 V at sf_cold in attempt 4). The nfet input pair then conducts weakly, and DOUT took up to 1.76 ns.

The SE delay is therefore bounded on both sides. Below about 0.45 ns, port 3's bitline at ss_hot has not fallen far enough. Above about 0.5 ns, the input common mode at ff_cold and sf_cold is too low for the amplifier to resolve inside the access time. The read wordline's fall bounds the read in the same way, for the reason that "Testbench" gives: with the wordline on longer than 200 ps after SE, timed at the drivers' inputs, the first read at ff_cold misses 1.5 ns, and with the wordline held through the evaluate phase the read returns wrong data at sf_cold. The project's testbenches run only the chosen timing, so no run of the chosen design kept here shows these two failures. In the sign-off run of 4e44475 on a clean clone, the chosen design has 2.9 mV of swing to spare at ss_hot. Its access time has 35 ps to spare at fs_cold once the first read after power-up is timed, and 93 ps at ss_hot on the later reads alone.

## Chosen design

| Quantity | Value |
|---|---|
| read stacks (read_select, read_data) | nfet_01v8_lvt 0.84/0.35 um |
| precharge | pfet_01v8_lvt 1.5/0.35 um |
| output stage pfets | pfet_01v8_lvt 1.2/0.35 um |
| SE delay | 0.45 ns between the drivers' inputs, 0.50 to 0.53 ns at the pins |
| precharge phase | 1.5 ns in a 3.5 ns cycle |
| storage cell | 5.78 x 9.76 um |
| sense amplifier | 5.29 x 17.015 um |
| tile | 46.24 x 240.59 um |

Attempt 9 gave these figures on the extracted tile.

| Corner | access_time (ns) | sense_swing (mV) | Balance, ports 0 to 3 | read_energy (fJ) | REF at SE, mean (V) |
|---|---|---|---|---|---|
| tt | 1.225 | 147.9 | 0.481, 0.493, 0.489, 0.493 | 121.7 | 1.053 |
| ss_cold | 1.378 | 105.8 | 0.474, 0.488, 0.479, 0.484 | 116.9 | 1.075 |
| ss_hot | 1.407 | 79.5 | 0.475, 0.490, 0.481, 0.485 | 119.9 | |
| ff_cold | 1.266 | 222.0 | 0.484, 0.495, 0.497, 0.501 | 125.5 | |
| ff_hot | 1.128 | 161.5 | 0.480, 0.493, 0.488, 0.492 | 136.7 | 1.046 |
| sf_cold | 1.270 | 197.1 | 0.476, 0.487, 0.485, 0.488 | 116.6 | |
| sf_hot | 1.178 | 149.2 | 0.479, 0.491, 0.488, 0.492 | 118.9 | |
| fs_cold | 1.387 | 148.7 | 0.482, 0.495, 0.496, 0.501 | 120.5 | |
| fs_hot | 1.367 | 106.1 | 0.477, 0.491, 0.481, 0.485 | 143.9 | |

Attempt 9 timed only the reads of word 0 after the first cycle. The next section gives access_time with every read timed.

The offset testbench holds REF at the mean REF level of the tt, ss_cold and ff_hot runs, which the sizes file records as reference_level.

Note that the read stacks at 0.84 um put more gate on Q. The storage cell's write time at sf_cold rose from 504.0 to 523.7 ps on a trial build of these sizes (`signoff sim ... write --corner sf_cold`), inside the 600 ps row.

## First read after power-up

The read testbench sets every output latch at power-up to the value opposite its port's first read and times every read. These figures come from `python -m toksar.benches.read --corner C --netlist build/extracted/rf_tile_16x4.spice --folder build/studies/first_read/C` at nine corners, three runs at a time, on the tile extracted by `signoff extract signoff/regfile_2w4r.toml rf_tile_16x4`. `signoff sim signoff/regfile_2w4r.toml read --corner tt,ss_hot,fs_cold` on the committed deck gave the same access_time at those three corners to five digits.

| Corner | access_time (ns) | Worst later read (ns) | First read 0 slower by, up to (ps) | First read 1 slower by, up to (ps) | Slack to 1.5 ns (ps) | sense_swing (mV) |
|---|---|---|---|---|---|---|
| tt | 1.269 | 1.225 | 20 | 44 | 231 | 147.9 |
| ss_cold | 1.412 | 1.378 | 20 | 34 | 88 | 105.7 |
| ss_hot | 1.443 | 1.407 | 31 | 36 | 57 | 79.5 |
| ff_cold | 1.363 | 1.266 | 13 | 97 | 137 | 222.0 |
| ff_hot | 1.165 | 1.128 | 17 | 36 | 335 | 161.5 |
| sf_cold | 1.321 | 1.270 | 12 | 51 | 179 | 197.1 |
| sf_hot | 1.206 | 1.178 | 17 | 28 | 294 | 149.2 |
| fs_cold | 1.466 | 1.387 | 22 | 79 | 34 | 148.7 |
| fs_hot | 1.418 | 1.367 | 33 | 51 | 82 | 106.1 |

At every corner the worst read is the first read 1 of port 0, and access_time still meets 1.5 ns, with 34 ps to spare at fs_cold. No size was changed. The later reads give the figures of attempt 9 to the picosecond, and sense_swing, the balance (0.474 to 0.502) and read_energy are those of attempt 9 within 0.001 of their printed digits. REF at SE averages 1.0526 V at tt, 1.0752 V at ss_cold and 1.0462 V at ff_hot, within 0.4 mV of reference_level.

The first read 1 of each port, in ns:

| Corner | First read, ports 0 to 3 | Later reads, ports 0 to 3 |
|---|---|---|
| tt | 1.269, 1.237, 1.229, 1.211 | 1.225, 1.202, 1.198, 1.185 |
| ss_cold | 1.412, 1.388, 1.383, 1.364 | 1.378, 1.362, 1.361, 1.348 |
| ss_hot | 1.443, 1.439, 1.439, 1.422 | 1.407, 1.405, 1.407, 1.394 |
| ff_cold | 1.363, 1.202, 1.146, 1.108 | 1.266, 1.143, 1.104, 1.073 |
| ff_hot | 1.165, 1.140, 1.134, 1.119 | 1.128, 1.111, 1.108, 1.096 |
| sf_cold | 1.321, 1.222, 1.199, 1.169 | 1.270, 1.192, 1.177, 1.151 |
| sf_hot | 1.206, 1.190, 1.189, 1.174 | 1.178, 1.167, 1.168, 1.155 |
| fs_cold | 1.466, 1.379, 1.347, 1.319 | 1.387, 1.322, 1.302, 1.280 |
| fs_hot | 1.418, 1.404, 1.400, 1.386 | 1.367, 1.359, 1.359, 1.349 |

The first read is not slower at the bitlines. Its margins at SE are larger than those of the later reads, and its smallest margin lies 6.6 mV (fs_cold) to 25.0 mV (sf_cold) above sense_swing, which is why the margins are judged on the later reads alone. At ss_hot the first read 1 of amplifier 0_2 has 138.8 mV against 130.2 mV two cycles later. The drivers give the same edges, so SE 50% follows RWL 50% by 528.7 ps in the first read and 530.1 ps in the later one, and SE rises from 10 to 90% in 281 and 276 ps. At RWL 50%, REF stands at 1.221 V in the first read and 1.219 V in the later one, and the read-1 bitline at 1.221 and 1.227 V. The write wordlines fall 150 ps before the first cycle starts and 1.75 ns before the first read wordline's driver switches, and the larger margins show that the write has not disturbed the bitlines.

The delay arises inside the amplifier before the latch decides. At ss_hot, DF of amplifier 0_2 falls to half the supply 277 ps after SE 50% in the first read and 236 ps after it in the later read. OF follows at 434 and 395 ps, DOUTB at 653 and 616 ps, and DOUT at 912 and 875 ps. The output latch adds 259 ps from DOUTB to DOUT in both reads, and its inner nodes (GR, GF) stand at ground before either read.

The cause is the state of TAIL, the node between the clocked tail device and the input pair. While SE is low the tail device is off, and TAIL charges through the input pair toward VDD less the pair's threshold. The operating point at power-up puts it at that level, 0.997 V at ss_hot, 0.871 V at ff_cold and 0.786 V at fs_cold, where it stays until the first SE. Before a later read, the previous evaluation has left TAIL at ground, and in the 2.3 ns from the fall of SE to the next SE it recharges through the pair in weak inversion only part of the way. As SE starts to rise (10%), TAIL of amplifier 0_2 stands at these levels before a read 1:

| Corner | First read (V) | Later read (V) | First read with TAIL started at ground (V) |
|---|---|---|---|
| ss_hot | 0.959 | 0.599 | 0.633 |
| ff_cold | 0.740 | 0.478 | 0.497 |
| fs_cold | 0.719 | 0.457 | 0.478 |

The tail device must first remove the extra charge, and the larger fall of TAIL couples through the gates of the input pair onto both inputs. At ff_cold, 300 ps after SE, REF stands at 0.768 V in the first read, 0.780 V in the later one and 0.778 V in a first read with TAIL started at ground. The read-1 bitline of port 0 has then fallen to about 0.64 V at SE and REF to 0.95 V, so the pair conducts weakly, and the lower common mode slows the regeneration most. DF is 28 ps late there, but OF is 75 ps late and DOUT 97 ps. Port 0, whose REF is the lowest at SE (0.950 V against 0.996 V for port 3 at ff_cold), loses the most. The first read 0, whose bitline stays near VDD, loses 11 to 33 ps at every corner.

To check this, a copy of the deck that also set TAIL to ground and DR, DF, OR and OF to VDD at power-up in every amplifier was run at ss_hot, ff_cold and fs_cold. The first read then took 1.408, 1.280 and 1.400 ns, against 1.407, 1.266 and 1.387 ns for the later reads. The remaining 13 to 14 ps at the cold corners match TAIL's slightly higher start, because it recharged for 3.5 ns instead of 2.3 ns. That copy and the one that wrote the amplifiers' inner nodes (amplifiers 0_0, 0_2, 2_0 and 2_2, the drivers' inputs and the write lines) are not kept in the repository. Their runs are in build/studies/first_read/probe_C and tail0_C.

Note that TAIL recharges the same way whenever SE stays low, so a read after its port has idled for longer than one cycle can be expected to lie between the two figures. The read testbench does not time that case.

## Power-up state of the storage cells

The margins of ports 2 and 3 are judged in cycle 1, on their first read of word 0. A read stack whose data device is off leaves its midpoint floating, so that first read finds the midpoint where the cell's earlier state left it. When the cell held 1 before the testbench wrote 0, the midpoint was discharged through the data device, and the select device shares the bitline's charge with it as the read wordline rises. That costs a read-0 bitline about 3 mV at ss_hot. Ports 0 and 1 are judged in cycle 2, after an earlier read of word 0 has charged the midpoints from their bitlines, so they do not see it. Until this change the cells started from whatever the operating point gave them, so that loss came and went with the operating point's solution at each corner.

The testbench now sets every storage cell at power-up with .ic on S and Q to the value opposite the one it writes, so every write flips its cell and every first read meets the discharged midpoint, which is the harmful state. The column model of doc/studies/prediction.md found the effect: its storage nodes were first held at their written values, and its read-0 margins of ports 2 and 3 came out 3.6 to 4.0 mV above the tile's at ss_hot.

These are the figures of `signoff sim signoff/regfile_2w4r.toml read --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,sf_cold,sf_hot,fs_cold,fs_hot -j 5 --out build/signoff/cells_ic` on the extracted tile, against the run of the previous section.

| Corner | sense_swing before (mV) | sense_swing now (mV) | Balance now, ports 0 to 3 | access_time now (ns) |
|---|---|---|---|---|
| tt | 147.9 | 145.9 | 0.481, 0.493, 0.486, 0.490 | 1.269 |
| ss_cold | 105.7 | 105.7 | 0.474, 0.489, 0.480, 0.484 | 1.412 |
| ss_hot | 79.5 | 78.0 | 0.476, 0.490, 0.477, 0.481 | 1.442 |
| ff_cold | 222.0 | 218.8 | 0.484, 0.496, 0.493, 0.496 | 1.364 |
| ff_hot | 161.5 | 161.3 | 0.481, 0.493, 0.488, 0.492 | 1.165 |
| sf_cold | 197.1 | 194.4 | 0.477, 0.487, 0.482, 0.485 | 1.321 |
| sf_hot | 149.2 | 148.4 | 0.478, 0.490, 0.484, 0.488 | 1.206 |
| fs_cold | 148.7 | 144.4 | 0.483, 0.495, 0.488, 0.492 | 1.467 |
| fs_hot | 106.1 | 105.8 | 0.478, 0.491, 0.481, 0.485 | 1.418 |

The smallest margin is still port 3's read 0 at ss_hot, now 78.0 mV, which leaves 3.0 mV to the 75 mV row. access_time did not move, and REF at SE still averages 1.0525 V at tt, 1.0752 V at ss_cold and 1.0462 V at ff_hot, so reference_level stays as it is. No size was changed.

## Hand check of the bitline slope

tests/test_tile_bench.py compares slope_p3 of a tt run (tests/cases/read_tt.txt, the figures that the read testbench printed at tt in the `signoff sim` run of the previous section) with the read stack's current over the bitline's capacitance. The current comes from a DC run of the two stack devices with the drain at 1.15 V. The capacitance is the extracted wiring of rbl3_2 plus the amplifier's input gate and the zero-bias drain junctions on the net, with the oxide and junction parameters read from the kit's tt models. The test holds the two within 30%.
