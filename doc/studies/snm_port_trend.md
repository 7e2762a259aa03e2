# Read SNM against the number of read ports

A traditional read port is one pass transistor from the storage node to a precharged bitline. While it reads, its current raises the low storage node, and every further port raises it more. "Low Power Multiple Access Port Register File Design in 100 nm CMOS Technology" (section 2C, Fig. 5) states that the SNM then "degrades almost linearly" with the number of ports, and shows in section 4A (Fig. 12) that an isolated read port keeps it. This study repeats both results on sky130 at 1.2 V with the project's asymmetric latch, for 1 to 8 read ports, and compares the simulated pass-port trend with the analytic model of section 2C (toksar.snm).

## Study cells

Every cell is rendered from toksar/templates/port_study_cell.spice.j2. It is the latch of the sizes file (forward inverter from S to Q, feedback inverter from Q to S) with its two write gates, which are off in the butterfly, and N read ports on Q. Its ports are WBL0, WBL1, WWL0, WWL1, WWLB0, WWLB1, RWL0 to RWL(N-1), RBL0 to RBL(N-1), VDD and VSS, and each device is a separate instance.

| Cell | Read port k | Forward nfet | Read devices |
|---|---|---|---|
| isolated stacks | stack from RBLk to VSS, upper gate RWLk, lower gate Q | as the sizes file | read_select and read_data of the sizes file |
| pass, committed ratio | nfet from Q to RBLk, gate RWLk | as the sizes file (1.26/0.35 um) | the read stack's flavour and size (nfet_01v8_lvt 0.42/0.35 um) |
| pass, study ratio | as above | widened to 3.5 um | lengthened to 0.42/1.5 um |

The committed-ratio pass cell is the read_ports_as_pass_transistors fault with N ports. Review finding 24 showed that, at the sizes of that review, its Q-low lobe was nearly gone at four ports. With the forward inverter at 1.26 um it still loses the lobe at eight ports at sf_hot and keeps only 2.2 mV at ff_hot, and a cell that loses a lobe cannot carry a trend over eight. The study cell is therefore given a pull-down-to-pass ratio that keeps both lobes at eight ports at every corner. Only the forward nfet and the pass devices differ from the sizes file, which the study reads at run time. Every device of the three cells is checked against the legality table before anything is simulated. Sizes are in um.

| Role | Flavour | W | L |
|---|---|---|---|
| forward_n | nfet_01v8_lvt | 3.5 | 0.35 |
| forward_p | pfet_01v8_lvt | 1.26 | 0.35 |
| feedback_n | nfet_01v8 | 0.42 | 0.7 |
| feedback_p | pfet_01v8_hvt | 0.44 | 0.7 |
| write_n | nfet_01v8_lvt | 1.68 | 0.35 |
| write_p | pfet_01v8_lvt | 2.5 | 0.35 |
| read_pass | nfet_01v8_lvt | 0.42 | 1.5 |

The W/L of the forward nfet is 35.7 times that of one pass device. In the model's terms, r = beta(forward_n) / (N beta(pass)) is 3.6 to 3.9 at eight ports (table below), and 8 times that at one port. The ratio is a compromise. Below some r, equation (1) stops falling with r and rises again until equation (4) fails, and that turn moves to higher r as vt rises. A smaller ratio would put eight ports past the turn, while a larger one shrinks the loss that is to be measured and moves more port counts into r > 5, where the model reads high. The table gives the r and the port count at which the model's SNM is least, over a continuous port count up to 40.

| Corner | r at 8 ports | vt of forward_n (V) | vt of pass (V) | Model least at r | at ports | Square-law fit |
|---|---|---|---|---|---|---|
| tt | 3.61 | 0.460 | 0.433 | 2.81 | 10.3 | feedback_p from L = 0.35 |
| ss_cold | - | - | - | - | - | no square-law fit of pfet_01v8_hvt at ss_cold at any length |
| ss_hot | 3.79 | 0.451 | 0.405 | 2.19 | 13.9 | own length |
| ff_cold | - | - | - | - | - | no square-law fit of pfet_01v8_hvt at ff_cold at any length |
| ff_hot | 3.72 | 0.368 | 0.355 | under 0.74 | over 40 | own length |
| sf_cold | - | - | - | - | - | no square-law fit of pfet_01v8_hvt at sf_cold at any length |
| sf_hot | 3.59 | 0.349 | 0.345 | under 0.72 | over 40 | own length |
| fs_cold | - | - | - | - | - | no square-law fit of pfet_01v8_hvt at fs_cold at any length |
| fs_hot | 3.94 | 0.471 | 0.415 | 3.57 | 8.8 | own length |

## Method

The butterfly testbench of the sizing tool (toksar.benches.cell.Butterfly) sweeps each cell idle and with every read wordline high, with the read bitlines at vdd. Read SNM is the smaller lobe of the read butterfly, and the Q-low lobe is the one that the pass ports disturb. All 24 cells (three cells at eight port counts) are one deck at each of the nine locked corners, in one evaluate call.

The model is toksar.snm.latch_lobes and cell_snm, with each beta taken as k' W/L from design/square_law.csv at the device's own flavour, length and corner. Where that row has no fit, the nearest fitted length of the same flavour at the same corner is used, and where the corner has none, no model is given. The model has a single threshold, and the study takes the fitted vt of the forward nfet, which holds Q low against the pass devices. The fitted vt of the pass device is the other choice, and its effect is shown below.

Each trend is a least-squares line of SNM against N. A lost lobe (an SNM of zero or less) ends the fit, and no later port count enters it even if its value is positive. A fit needs three points. Its linearity is given as R^2 and as the largest residual with the port count where it falls.

## Running the study

You run the study from the repository with

```
.venv/bin/python -m toksar.studies.snm_port_trend --workers 4
```

The command checks the cells against the legality table, simulates them, and prints every table of this page in Markdown, for all nine corners. Every figure below is from one such run on this tree, with the sizes file as of this change (forward inverter 1.26 um, write pfet 2.5 um). It took 2 min 4 s with four workers. The decks and logs are written to build/studies/snm_port_trend/run.

## Results

### Typical corner

SNM in mV at tt. The committed-ratio pass cell keeps its Q-low lobe to eight ports at this corner.

| Ports | Stack read | Stack Q low | Pass, committed read | Study hold | Study read | Study Q low | Model | Model less sim | Model, pass vt | r |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 372.6 | 372.6 | 250.7 | 390.9 | 363.0 | 363.0 | 488.6 | 125.6 | 481.8 | 28.89 |
| 2 | 372.6 | 372.6 | 191.9 | 390.9 | 341.9 | 341.9 | 450.3 | 108.3 | 443.7 | 14.45 |
| 3 | 372.6 | 372.6 | 153.8 | 390.9 | 324.6 | 324.6 | 422.9 | 98.3 | 414.8 | 9.63 |
| 4 | 372.6 | 372.6 | 126.0 | 390.9 | 309.7 | 309.7 | 402.9 | 93.2 | 392.2 | 7.22 |
| 5 | 372.6 | 372.6 | 104.5 | 390.9 | 296.6 | 296.6 | 388.0 | 91.4 | 374.2 | 5.78 |
| 6 | 372.6 | 372.6 | 87.2 | 390.9 | 284.9 | 284.9 | 377.0 | 92.1 | 359.6 | 4.82 |
| 7 | 372.6 | 372.6 | 72.8 | 390.9 | 274.3 | 274.3 | 369.1 | 94.7 | 347.5 | 4.13 |
| 8 | 372.6 | 372.6 | 60.6 | 390.9 | 264.7 | 264.7 | 363.6 | 98.9 | 337.6 | 3.61 |

### Worst corner

The worst corner is fs_hot, where the study cell's read SNM at eight ports is least (213.2 mV).

| Ports | Stack read | Stack Q low | Pass, committed read | Study hold | Study read | Study Q low | Model | Model less sim | Model, pass vt | r |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 261.1 | 261.1 | 181.1 | 323.1 | 299.6 | 299.6 | 510.0 | 210.4 | 502.6 | 31.52 |
| 2 | 261.1 | 261.1 | 141.5 | 323.1 | 281.1 | 281.1 | 471.4 | 190.4 | 466.0 | 15.76 |
| 3 | 261.1 | 261.1 | 116.8 | 323.1 | 265.8 | 265.8 | 443.6 | 177.8 | 436.4 | 10.51 |
| 4 | 261.1 | 261.1 | 99.4 | 323.1 | 252.6 | 252.6 | 423.2 | 170.6 | 412.2 | 7.88 |
| 5 | 261.1 | 261.1 | 86.1 | 323.1 | 241.1 | 241.1 | 408.4 | 167.3 | 392.0 | 6.30 |
| 6 | 261.1 | 261.1 | 75.5 | 323.1 | 230.8 | 230.8 | 397.8 | 167.0 | 374.9 | 5.25 |
| 7 | 261.1 | 261.1 | 66.6 | 323.1 | 221.6 | 221.6 | 390.8 | 169.2 | 360.3 | 4.50 |
| 8 | 261.1 | 261.1 | 59.0 | 323.1 | 213.2 | 213.2 | 386.9 | 173.7 | 347.7 | 3.94 |

In the stack and study cells the read SNM is the Q-low lobe at every port count and corner.

### Every corner

Study-cell read SNM in mV at 1, 4 and 8 ports, and the SNM at eight ports over that at one port (the normalised SNM of Fig. 5).

| Corner | Sim, 1 | Sim, 4 | Sim, 8 | Sim, 8 over 1 | Model, 1 | Model, 4 | Model, 8 | Model, 8 over 1 |
|---|---|---|---|---|---|---|---|---|
| tt | 363.0 | 309.7 | 264.7 | 0.729 | 488.6 | 402.9 | 363.6 | 0.744 |
| ss_cold | 364.8 | 317.9 | 278.2 | 0.763 | - | - | - | - |
| ss_hot | 370.8 | 320.4 | 277.0 | 0.747 | 499.9 | 410.5 | 360.2 | 0.721 |
| ff_cold | 354.0 | 298.4 | 252.3 | 0.713 | - | - | - | - |
| ff_hot | 323.5 | 267.7 | 220.1 | 0.680 | 486.1 | 397.5 | 325.6 | 0.670 |
| sf_cold | 315.9 | 271.3 | 230.3 | 0.729 | - | - | - | - |
| sf_hot | 336.5 | 285.6 | 239.4 | 0.712 | 471.6 | 378.6 | 305.4 | 0.648 |
| fs_cold | 356.3 | 301.0 | 259.6 | 0.728 | - | - | - | - |
| fs_hot | 299.6 | 252.6 | 213.2 | 0.712 | 510.0 | 423.2 | 386.9 | 0.759 |

### Trend of the study cell

| Corner | Sim slope (mV/port) | R^2 | Largest residual (mV) | at ports | Slope (% of 1 port) | Model slope (mV/port) | R^2 | Largest residual (mV) | at ports | Model fit over |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -13.8 | 0.983 | 7.3 | 1 | -3.80 | -17.1 | 0.914 | 21.1 | 1 | 1 to 8 |
| ss_cold | -12.1 | 0.983 | 6.4 | 1 | -3.33 | - | - | - | - | - |
| ss_hot | -13.2 | 0.984 | 6.6 | 1 | -3.55 | -19.3 | 0.942 | 19.2 | 1 | 1 to 8 |
| ff_cold | -14.2 | 0.982 | 7.8 | 1 | -4.02 | - | - | - | - | - |
| ff_hot | -14.5 | 0.984 | 7.4 | 1 | -4.49 | -22.7 | 0.980 | 11.7 | 1 | 1 to 8 |
| sf_cold | -12.1 | 0.989 | 5.1 | 1 | -3.82 | - | - | - | - | - |
| sf_hot | -13.7 | 0.988 | 5.9 | 1 | -4.07 | -23.3 | 0.978 | 13.8 | 1 | 1 to 8 |
| fs_cold | -13.4 | 0.973 | 9.3 | 1 | -3.77 | - | - | - | - | - |
| fs_hot | -12.1 | 0.983 | 6.4 | 1 | -4.05 | -16.9 | 0.903 | 22.0 | 1 | 1 to 8 |

The simulated SNM falls by 12.1 to 14.5 mV a port, or 3.3% to 4.5% of its one-port value, with R^2 of 0.973 to 0.989. The curve flattens slightly as ports are added. At tt the second port costs 21 mV and the eighth 10 mV. The largest residual is therefore always at one port, 5 to 9 mV above the line.

### Isolated stacks and the committed ratio

| Corner | Stack slope (mV/port) | Stack spread (mV) | Stack largest hold less read (mV) | Committed lost at | Committed fit over | Committed slope (mV/port) | R^2 | Largest residual (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.00 | 0.00 | 0.00 | none | 1 to 8 | -25.6 | 0.929 | 30.3 |
| ss_cold | 0.00 | 0.00 | 0.00 | none | 1 to 8 | -23.0 | 0.931 | 26.8 |
| ss_hot | 0.00 | 0.00 | 0.00 | none | 1 to 8 | -25.5 | 0.934 | 28.8 |
| ff_cold | 0.00 | 0.00 | 0.00 | none | 1 to 8 | -25.8 | 0.926 | 31.5 |
| ff_hot | 0.00 | 0.00 | 0.00 | none | 1 to 8 | -25.3 | 0.929 | 29.9 |
| sf_cold | 0.00 | 0.00 | 0.00 | none | 1 to 8 | -27.7 | 0.939 | 30.0 |
| sf_hot | 0.00 | 0.00 | 0.00 | 8 | 1 to 7 | -33.7 | 0.945 | 27.6 |
| fs_cold | 0.00 | 0.00 | 0.00 | none | 1 to 8 | -17.5 | 0.914 | 23.5 |
| fs_hot | 0.00 | 0.00 | 0.00 | none | 1 to 8 | -16.3 | 0.919 | 20.9 |

The isolated-stack cell's read SNM equals its hold SNM at every port count and corner, to the printed 0.01 mV. A read stack loads Q with gates only and draws no DC current from the storage node.

The committed-ratio pass cell loses its Q-low lobe only at sf_hot, from eight ports. Its figures are therefore given only up to seven ports there, and the lost value enters no fit. At eight ports only 2.2 mV remains at ff_hot and 15.9 mV at sf_cold. At tt it keeps 60.6 mV at eight ports. There its first port takes 122 mV of the 373 mV that the same latch keeps with isolated stacks, and its eighth port takes 12 mV. A straight line fits such a curve poorly (R^2 0.914 to 0.945). The four-port figure at tt is 126.0 mV, against 88.7 mV in review finding 24, which was found with the forward inverter at 0.84 um and the feedback pfet at 0.42 um. The finding's expectation that the lobe is lost from five ports at tt does not hold, because the loss per port falls as ports are added.

## Comparison with the reference

The reference gives no values for Fig. 5 or Fig. 12, only that the SNM "degrades almost linearly" with pass ports and is "maintained" by the new read port. Both statements are reproduced on sky130 at 1.2 V. With a pull-down strong enough to hold eight pass ports, the SNM falls by about 4% of its one-port value for every port, and at eight ports 68% to 76% of it remains. A straight line explains 97% to 99% of the variation, and what it misses is a mild flattening at high port counts. The isolated read stack keeps its SNM exactly. Note that with the pull-down of this project's cell, which was sized for isolated read stacks and for write time, the loss is far from linear and the cell stops storing at eight ports at sf_hot. The near-linear behaviour of the reference needs a ratio like the study cell's.

## Model against simulation

The model reads high at every point where it can be evaluated, by 66 to 210 mV. The error is least at sf_hot (66 to 135 mV) and largest at fs_hot (167 to 210 mV). Normalised to one port, the model follows the simulation more closely, because its SNM at eight ports over that at one port is within 0.07 of the simulated ratio. Its slope is 3 to 10 mV a port steeper.

Its shape also differs. At tt, ss_hot and fs_hot its line fits worse than the simulation's (R^2 0.90 to 0.94), because the driver's vt of 0.45 to 0.47 V puts the model's turn at 8.8 to 13.9 ports, and its curve flattens toward it. At fs_hot the turn is at 8.8 ports, and the model falls only 11 mV from six to eight ports, against 18 mV in simulation. At ff_hot and sf_hot, where the driver's vt is 0.35 to 0.37 V, there is no turn up to 40 ports and the model's line fits nearly as well as the simulation's (R^2 0.980 and 0.978 against 0.984 and 0.988). At one to five ports r is above 5 at every corner with a model, where the model is known to read high.

| Corner | 1 port | 4 ports | 8 ports | Fall at 1 | Fall at 4 | Fall at 8 |
|---|---|---|---|---|---|---|
| tt | 488.6 | 402.9 | 363.6 | 6.8 | 10.7 | 26.0 |
| ss_cold | - | - | - | - | - | - |
| ss_hot | 499.9 | 410.5 | 360.2 | 9.0 | 10.7 | 25.7 |
| ff_cold | - | - | - | - | - | - |
| ff_hot | 486.1 | 397.5 | 325.6 | 6.6 | 2.6 | 4.0 |
| sf_cold | - | - | - | - | - | - |
| sf_hot | 471.6 | 378.6 | 305.4 | 1.0 | 0.9 | 1.3 |
| fs_cold | - | - | - | - | - | - |
| fs_hot | 510.0 | 423.2 | 386.9 | 7.4 | 11.0 | 39.2 |

The table gives the model in mV and its fall when the pass device's fitted vt is taken instead of the forward nfet's. The fall is 0.9 to 39 mV, largest where the two thresholds differ most (56 mV at fs_hot) and at eight ports, nearest the turn. It does not close the gap to the simulation.

## Limitations

- No model is given at the four cold corners, because design/square_law.csv holds no fit of pfet_01v8_hvt there, and at tt the feedback pfet's k' is borrowed from L = 0.35 um. The model's q of the Q-low lobe depends on that k'.
- The model has one threshold for every device. In design/square_law.csv the feedback pfet (pfet_01v8_hvt at L = 0.7 um) has a vt of 0.82 to 0.89 V at the hot corners and the feedback nfet (nfet_01v8 at L = 0.7 um) 0.48 to 0.66 V, but both are given the forward nfet's threshold, which makes the feedback inverter far stronger in the model than in the PDK.
- At ss_cold and fs_cold the forward nfet's fitted vt is 0.56 to 0.58 V. There (Vs / Vr)^2 exceeds r + 1 at every r that the study cell reaches, and equation (4) would fail at those corners even with a fit of the hvt pfet.
- The figures are DC butterflies of the schematic without mismatch. They say nothing about read current or speed, which the longer pass devices reduce.
