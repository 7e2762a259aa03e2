# Strong-inverter sizing against the number of read ports

A write flips S through the write gate against the weak feedback inverter, and the forward inverter then drives Q, which carries the gates of every read port. "Low Power Multiple Access Port Register File Design in 100 nm CMOS Technology" (section 4B, Figs. 15 and 16) sizes that forward inverter, the strong inverter, for the least power-delay product of a write. It states that proper sizing lowers the product by 50%, and that the optimum size moves with the number of ports, because each port adds load on Q. This study repeats the sweep on sky130 at 1.2 V.

## Method

Each study cell is the latch of the sizes file with both write gates and N isolated read stacks on Q (rendered from toksar/templates/port_study_cell.spice.j2). The forward nfet and pfet are set to the same width W at L = 0.35 um, and every other device keeps its committed size. Each device carries the drain and source junctions that the layout generator draws for that width. The layout has four read stacks, so stack k takes the junctions of stack k mod 4. At N = 4 and W = 1.26 um the study cell has exactly the devices of the committed schematic, which tests/test_strong_inverter.py checks.

Every cell is simulated in the write testbench of sign-off (toksar.benches.cell.ColumnWrite, the template of benches/write.sp) on the schematic. It has the same 16-word write bitline, bitline driver, edges and window as sign-off, and writes both values through both ports. The figures are the worst column's write time (WWL at 50% to the later of S and Q at 90%), the largest column's write energy (supply energy from WWL's rise to the end of the window, less the static current), and their product.

Run `strong-inverter sweep` is `python -m toksar.studies.strong_inverter --workers 8`, made with the sizes file of this change. It simulates 8 port counts and 8 widths at all nine corners through the ngspice driver, four cells to a deck, in 144 runs, and took about 18 minutes on 8 cores. No run failed.

## Results at tt

Each entry is write time (ps) / write energy (fJ) / product (fJ ns).

| N | W = 0.42 | 0.62 | 0.84 | 1.06 | 1.26 | 1.68 | 2.1 | 2.5 | Optimum (um) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 362/18.6/6.73 | 280/19.2/5.38 | 245/20.3/4.98 | 241/21.3/5.13 | 251/22.3/5.59 | 274/24.3/6.68 | 299/26.4/7.91 | 324/28.4/9.21 | 0.84 |
| 2 | 419/18.7/7.85 | 318/19.4/6.15 | 274/20.4/5.59 | 249/21.5/5.35 | 255/22.5/5.71 | 277/24.5/6.80 | 302/26.6/8.03 | 327/28.6/9.33 | 1.06 |
| 3 | 476/18.9/8.98 | 356/19.5/6.92 | 302/20.5/6.20 | 272/21.6/5.87 | 258/22.6/5.82 | 280/24.7/6.91 | 305/26.7/8.15 | 329/28.7/9.45 | 1.26 |
| 4 | 533/19.0/10.13 | 393/19.6/7.69 | 330/20.6/6.81 | 295/21.7/6.39 | 272/22.7/6.17 | 283/24.8/7.02 | 307/26.9/8.26 | 331/28.9/9.56 | 1.26 |
| 5 | 590/19.1/11.29 | 431/19.7/8.47 | 359/20.7/7.42 | 317/21.8/6.91 | 291/22.8/6.63 | 286/24.9/7.13 | 310/27.0/8.37 | 333/29.0/9.67 | 1.26 |
| 6 | 646/19.3/12.47 | 468/19.8/9.25 | 387/20.8/8.04 | 339/21.9/7.43 | 310/22.9/7.09 | 289/25.0/7.22 | 312/27.2/8.47 | 335/29.2/9.78 | 1.26 |
| 7 | 702/19.4/13.66 | 505/19.9/10.04 | 415/20.9/8.65 | 362/22.0/7.95 | 329/23.0/7.55 | 291/25.1/7.31 | 314/27.3/8.57 | 337/29.3/9.88 | 1.68 |
| 8 | 759/19.6/14.87 | 542/20.8/11.27 | 442/21.9/9.68 | 384/22.9/8.81 | 347/23.9/8.29 | 302/25.7/7.78 | 317/27.6/8.74 | 339/29.4/9.98 | 1.68 |

A narrow forward inverter is slow because it charges Q, with its N read gates, through a small device. A wide one is slow because its own gates load S, which the write gate must pull through the feedback inverter's trip point. The write time therefore has a minimum that moves to wider devices as N grows. The energy rises steadily with W, by about 10 fJ from 0.42 to 2.5 um, because the forward inverter's gates and junctions are charged on every write. It does not fall at small W. The weak feedback inverter (0.42/0.7 um, high threshold) draws little crowbar current even in a slow write, so the fall of short-circuit power that the reference shows in Fig. 15 is not seen here. The optimum of the product therefore sits at or just below the fastest width.

## Optimum at every corner

Each entry is the width (um) of the least product, with that product as a fraction of the product at the narrowest (0.42 um) and the widest (2.5 um) width.

| N | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.84 (0.74, 0.54) | 0.84 (0.69, 0.55) | 1.06 (0.67, 0.57) | 0.84 (0.79, 0.51) | 0.84 (0.79, 0.49) | 0.84 (0.71, 0.50) | 1.06 (0.70, 0.54) | 0.84 (0.77, 0.56) | 0.84 (0.79, 0.54) |
| 2 | 1.06 (0.68, 0.57) | 1.06 (0.63, 0.58) | 1.06 (0.61, 0.60) | 1.06 (0.75, 0.56) | 0.84 (0.75, 0.53) | 1.06 (0.67, 0.55) | 1.06 (0.64, 0.57) | 1.06 (0.72, 0.59) | 1.06 (0.74, 0.57) |
| 3 | 1.26 (0.65, 0.62) | 1.26 (0.59, 0.61) | 1.26 (0.57, 0.63) | 1.06 (0.71, 0.60) | 1.06 (0.70, 0.56) | 1.06 (0.62, 0.58) | 1.26 (0.59, 0.61) | 1.06 (0.68, 0.63) | 1.06 (0.69, 0.60) |
| 4 | 1.26 (0.61, 0.65) | 1.26 (0.55, 0.64) | 1.26 (0.55, 0.67) | 1.26 (0.66, 0.62) | 1.06 (0.67, 0.60) | 1.26 (0.57, 0.60) | 1.26 (0.57, 0.65) | 1.26 (0.64, 0.65) | 1.06 (0.64, 0.62) |
| 5 | 1.26 (0.59, 0.69) | 1.26 (0.53, 0.69) | 1.26 (0.53, 0.71) | 1.26 (0.63, 0.66) | 1.26 (0.64, 0.63) | 1.26 (0.54, 0.64) | 1.26 (0.55, 0.70) | 1.26 (0.61, 0.68) | 1.26 (0.61, 0.65) |
| 6 | 1.26 (0.57, 0.73) | 1.26 (0.52, 0.73) | 1.68 (0.51, 0.75) | 1.26 (0.62, 0.70) | 1.26 (0.62, 0.66) | 1.26 (0.53, 0.68) | 1.68 (0.52, 0.73) | 1.26 (0.60, 0.72) | 1.26 (0.60, 0.69) |
| 7 | 1.68 (0.54, 0.74) | 1.68 (0.48, 0.73) | 1.68 (0.47, 0.75) | 1.26 (0.60, 0.74) | 1.26 (0.60, 0.72) | 1.68 (0.51, 0.72) | 1.68 (0.49, 0.74) | 1.68 (0.56, 0.74) | 1.26 (0.58, 0.75) |
| 8 | 1.68 (0.52, 0.78) | 1.68 (0.46, 0.76) | 1.68 (0.46, 0.80) | 1.68 (0.55, 0.74) | 1.68 (0.57, 0.77) | 1.68 (0.47, 0.72) | 1.68 (0.48, 0.80) | 1.68 (0.54, 0.76) | 1.68 (0.56, 0.78) |

The optimum doubles from one port to eight, from 0.84 to 1.68 um at tt. At every corner it is within one grid step of tt's. It is one step narrower at some port counts at the fast and cold corners (five corners at three ports, ff_hot and fs_hot at four, ff_cold, ff_hot and fs_hot at seven), and one step wider at the hot slow corners (ss_hot and sf_hot at one and six ports). This is the shift with port count that the reference describes.

## Against the reference's 50%

Measured against the narrowest width, which equals the feedback inverter's (a latch without a strong inverter), the optimum lowers the product by 21 to 33% at one port, 33 to 45% at four ports and 43 to 54% at eight ports. The reference's 4W8R cell has eight read ports, and at eight ports the 50% of section 4B is reached at the slow corners (ss_cold, ss_hot, sf_cold and sf_hot), with 43 to 48% elsewhere. Against the widest width the saving is 20 to 51%. The trend is compared and not gated.

## The committed cell

The committed cell has four read ports and a forward inverter of 1.26 um, which is its N = 4 optimum at seven corners. At ff_hot and fs_hot the optimum is 1.06 um, whose product is lower by 0.7% and 0.4%. The size was not taken from this sweep. It was chosen by write time after extraction on the loaded bitline (run `cell-sizing loaded` in doc/studies/cell_sizing.md), and the sweep shows that it also lies at the product's optimum.

The sweep is on the schematic, without the wiring of S and Q. At N = 4 and 1.26 um it gives 272 ps and 22.7 fJ at tt, while the sign-off run of this change gives 340 ps and 35.5 fJ on the extracted cell. Absolute figures therefore read low, and the sweep is used only for its trend.
