# Leakage of the storage cell

The leakage testbench (benches/leakage.sp, rendered by `python -m toksar.benches` from toksar/templates/leakage_bench.sp.j2) holds one instance of rf_cell_2w4r with S high and one with S low. Every port is off: the write and read wordlines are low, WWLB is high, the read bitlines are precharged to the supply, and both write bitlines sit at the value opposite S, the direction in which the write gates leak. Each instance has its own supply, write-bitline and read-bitline sources. Its total is the power drawn from those sources divided by the supply, so a write-bitline source at 0 V, which only returns the current that a write gate leaks out of S, adds nothing. leakage_per_bit is the larger of the two totals.

## Sign-off figures

These are the figures of the sign-off run of this change (`signoff run signoff/regfile_2w4r.toml`, extracted netlist). The stretch row asks for at most 100 pA.

| Corner | leakage_per_bit (pA) |
|---|---|
| tt | 16 176 |
| ss_cold | 15.5 |
| ss_hot | 31 950 |
| ff_cold | 3 933 |
| ff_hot | 1 159 541 |
| sf_cold | 12.8 |
| sf_hot | 12 527 |
| fs_cold | 20 653 |
| fs_hot | 2 201 054 |

The row is met only at ss_cold and sf_cold. It is a stretch row and gates nothing.

## Check against the devices biased alone

`python -m toksar.studies.leakage` runs the leakage testbench on the schematic with junctions at tt, and a second deck in which every device of the cell is biased alone at the rail levels of its nets in the same state. The two devices of each read stack are kept together, because their middle node has no rail level. The second deck sums the current drawn from every source at the supply.

| State | Testbench (pA) | Devices alone (pA) | Ratio |
|---|---|---|---|
| S high | 16 180 | 16 620 | 0.973 |
| S low | 13 690 | 13 690 | 1.000 |

With S high, the testbench reads 2.7% lower, because the write gates' leakage pulls S slightly below the supply. The schematic's 16 180 pA agrees with the extracted sign-off figure at tt. tests/test_column_benches.py holds the two within 5%, which catches a bench that drops a source or a state, and checks the bench against resistor cells whose totals are known by hand.

The break-down at tt shows where the current goes.

| Device | State | Off current (pA) |
|---|---|---|
| each write-gate pfet (pfet_01v8_lvt 2.5/0.35 um) | both | 6 839 |
| forward pfet (pfet_01v8_lvt 1.26/0.35 um) | S high | 2 929 |
| each write-gate nfet (nfet_01v8_lvt 1.68/0.35 um) | both | 2.3 |
| each read stack | both | 1.3 to 1.4 |
| feedback nfet (nfet_01v8 0.42/0.7 um) | S high | 1.3 |

The low-threshold pfets carry more than 99% of the leakage. Meeting 100 pA would need high-threshold pfets in the write gates and the forward inverter, and a high-threshold write pfet does not write a 1 at ss and -40 C (review finding 8). The dual-threshold variant study will weigh that trade. It is still open in signoff/pending.
