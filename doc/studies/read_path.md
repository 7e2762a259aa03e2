# Read path of the tile

The read path of rf_tile_16x4 is the read stack of the selected cell, its read bitline with the precharge pfet, the reference line of the port with its replica stacks, and the sense amplifier with its NAND output latch. When a read wordline rises, a stored 1 discharges the bitline through the stack while the reference line falls at half that rate, and SE fires the amplifier a fixed delay later. You can find the testbench in benches/read.sp and run it with toksar.tile_bench.

## Testbench

The testbench writes word 0 with Q = 0 in bits 0 and 1 and Q = 1 in bits 2 and 3, and words 1 to 15 with the inverse. Ports 0 and 1 read word 0 in even cycles and word 1 in odd ones, and ports 2 and 3 the other word. Each read of word 0 after the first cycle therefore follows a read of the opposite value, so every timed DOUT has an edge, and the neighbouring bitline of each read bitline (RBL2 beside RBL0, RBL3 beside RBL1) reads the value that hurts it. Both write bitlines of each bit switch in the harmful direction at the end of every precharge, falling in the read-0 bits and rising in the read-1 bits. Their edge ends as the precharge driver's input starts to rise, the latest time that the write-bitline rule allows.

| Signal | Driver or load |
|---|---|
| PCHB0 to PCHB3 | inverter, nfet_01v8 2 x 1.0/0.15 um, pfet_01v8_lvt 2 x 2.0/0.35 um |
| RWLk_w | inverter, nfet_01v8 2 x 1.0/0.15 um, pfet_01v8_lvt 2 x 3.0/0.35 um |
| SE0 to SE3 | inverter, nfet_01v8 2 x 1.0/0.15 um, pfet_01v8_lvt 2 x 3.0/0.35 um |
| DOUTk_b | load inverter, nfet_01v8 1.0/0.15 um, pfet_01v8_lvt 1.0/0.35 um |
| WBL, WWL, WWLB | ideal sources with 50 ps edges |

A cycle is 3.5 ns: 1.5 ns of precharge, then the read wordline's driver input falls 0.1 ns after that of the precharge driver. The SE driver's input falls the sizes file's se_delay (0.45 ns) after the wordline's, at every corner. The read wordline falls 200 ps after SE rises, because the amplifier's latch holds its decision once SE is high and a longer wordline only discharges a read-1 bitline further than the precharge can restore. The testbench runs three read cycles after the write, so each port is timed once for each data value.

At the slow corners (cap = high) every extracted capacitor on a read bitline or reference line is multiplied by the high wiring factor, and at the fast corners (cap = low) by the low one, both from the kit's Magic extraction styles as doc/studies/wiring_factor.md describes. The other corners keep the nominal extraction.

| Figure | Definition |
|---|---|
| access_time | RWL 50% to DOUT 50%, the worst port, bit and data value, in ns. A DOUT that never crosses gives the time from RWL 50% to the end of its cycle. |
| sense_swing | the smallest signed margin at SE 50%, RBL less REF for a read 0 and REF less RBL for a read 1, in mV |
| balance | for each port, the smaller read-0 margin over the sum of the smaller read-0 and read-1 margins |
| settled_margin_pkdd | the same margins 100 ps after SE 50%, the smaller bit |
| read_energy | charge drawn from the tile's supply over the last cycle times VDD, over the 16 reads of that cycle, in fJ |
| ref_at_se_pk | REF of port k at SE 50%, in V |
| se_delay_pk | RWL 50% to SE 50% at the tile's pins, in ns |
| slope_pk | the read-1 bitline's fall from 25 to 125 mV below its level at RWL 50%, in mV/ns |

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

Side runs that were not taken are listed here with their figures. With the read stacks at 0.63 um and precharge 1.5 um, SE 0.55 ns gave 30.0 mV and 1.437 ns at ss_hot. Moving SE to 0.75 ns at the sizes of attempt 3 raised the swing at ss_hot to 49.4 mV but took access to 1.706 ns. At the sizes of attempt 6, SE 0.50 ns gave 87.9 mV at ss_hot but 1.590 ns at ff_cold. A 3.0 um precharge at a 1.0 ns precharge gave 89.4 mV at ss_hot. A 2.0 um precharge does not fit under the port-0 bitline beside the cell's edge (the tile then fails DRC), so 1.5 um is the widest that the precharge cell takes.

## What limits the window

Attempt 0 failed for three reasons that the sizes alone did not show. A read-1 bitline that stayed selected to the end of its cycle fell to about 0.5 V, and a 1.0 um precharge pfet could not restore it in 1 ns at the slow corners, so the next read 0 started 60 to 100 mV under the reference line. The wordline driver of one 2.0 um pfet took about 300 ps to raise the wordline at ss_hot. And at the fast cold corners, where the read stacks discharge a bitline about five times as fast as at ss_hot, a long SE delay leaves both inputs of the amplifier low (RBL near 0.45 V and REF near 0.75 V at sf_cold in attempt 4). The nfet input pair then conducts weakly, and DOUT took up to 1.76 ns.

The SE delay is therefore bounded on both sides. Below about 0.45 ns, port 3's bitline at ss_hot has not fallen far enough. Above about 0.5 ns, the input common mode at ff_cold and sf_cold is too low for the amplifier to resolve inside the access time. The chosen design has 4.5 mV of swing and 93 ps of access time to spare at ss_hot.

## Chosen design

| Quantity | Value |
|---|---|
| read stacks (read_select, read_data) | nfet_01v8_lvt 0.84/0.35 um |
| precharge | pfet_01v8_lvt 1.5/0.35 um |
| output stage pfets | pfet_01v8_lvt 1.2/0.35 um |
| SE delay | 0.45 ns between the drivers' inputs, 0.50 to 0.53 ns at the pins |
| precharge phase | 1.5 ns in a 3.5 ns cycle |
| storage cell | 5.78 x 9.76 um |
| sense amplifier | 5.29 x 16.96 um |
| tile | 46.24 x 240.37 um |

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

The offset testbench holds REF at the mean REF level of the tt, ss_cold and ff_hot runs, which the sizes file records as reference_level.

Note that the read stacks at 0.84 um put more gate on Q. The storage cell's write time at sf_cold rose from 504.0 to 523.7 ps on a trial build of these sizes (`signoff sim ... write --corner sf_cold`), inside the 600 ps row.

## Hand check of the bitline slope

tests/test_tile_bench.py compares slope_p3 of a tt run (tests/cases/read_tt.txt) with the read stack's current over the bitline's capacitance. The current comes from a DC run of the two stack devices with the drain at 1.15 V. The capacitance is the extracted wiring of rbl3_2 plus the amplifier's input gate and the zero-bias drain junctions on the net, with the oxide and junction parameters read from the kit's tt models. The test holds the two within 30%.
