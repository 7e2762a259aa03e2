# Sizing of the 2W4R storage cell

The cell is sized so that the ratioed write is fast at the slow and skewed cold corners, where it is slowest, while both butterfly lobes stay far above 180 mV. The read stacks are left at the PDK's minimum width (0.42/0.35 um), because the reference replicas are whole read stacks. Every device is at L = 0.35 um or more, and every (flavour, W, L) point is a legal point of the legality table (see the legality study in doc/studies/legality.md), which toksar.design checks when it loads the sizes.

## Chosen sizes

| Role | Flavour | W (um) | L (um) |
|---|---|---|---|
| forward nfet (S to Q) | nfet_01v8_lvt | 1.26 | 0.35 |
| forward pfet | pfet_01v8_lvt | 1.26 | 0.35 |
| feedback nfet (Q to S) | nfet_01v8 | 0.42 | 0.7 |
| feedback pfet | pfet_01v8_hvt | 0.44 | 0.7 |
| write-gate nfet | nfet_01v8_lvt | 1.68 | 0.35 |
| write-gate pfet | pfet_01v8_lvt | 2.5 | 0.35 |
| read stack, both devices | nfet_01v8_lvt | 0.42 | 0.35 |

The feedback pfet was first chosen at 0.42/0.7 um. The legality run found that point illegal, because the kit's model check warns at ss_cold (Pscbe2 not positive), so it was moved to 0.44/0.7 um, the nearest legal point of the same length. The variant puts the high threshold on the feedback inverter, which is off the write's critical edge and is the device that every write fights. The write gates keep low-threshold pfets, because writing a 1 into S is the slow edge and a high-threshold pfet passes too little current at ss and -40 C (review finding 8). The sweep from an ideal bitline below chose the feedback inverter and 1.68 um write gates with a 0.84 um forward inverter. On the loaded write bitline of sign-off that cell missed 600 ps at sf_cold after extraction, so the write-gate pfet was widened to 2.5 um and the forward inverter to 1.26 um (see the section on the loaded bitline). The leakage of this variant is in doc/studies/leakage.md, and the other three variants are not compared yet.

## Write-time sweep

The write is the binding constraint. Writing a 1 pulls S up through the write gate against the feedback nfet, and Q only falls once S passes the forward inverter's trip point, which sits high at sf. The sweep writes 1 and 0 through port 0 of each candidate from an ideal bitline, on the schematic with junction areas, and prints the later of S and Q reaching 90% of its swing after WWL at 50%. A cell that never flips prints the 2000 ps window. A candidate whose run fails is reported as infeasible with its log line, never as a write time.

Run `cell-sizing sweep` is `python -m toksar.studies.cell_sizing sweep --workers 4`, on the sizes file of this change. It evaluates the 48 candidates through the ngspice driver, 40 to a deck, in 10 runs. Each candidate takes the sizes file and replaces the feedback sizes, the widths of both write-gate devices and the forward nfet's width, so every candidate has the committed 1.26 um forward pfet. A star marks a candidate with a device that the legality table refuses. Its output, in ps:

```
write time (ps), port 0, ideal bitline; * marks a candidate with a device outside the legality table
candidate                                                      tt    ss_cold    sf_cold    fs_cold     ff_hot
feedback low L=0.35 write W=0.84 forward n W=0.84            1369       2000       2000        744        677
feedback low L=0.35 write W=0.84 forward n W=1.26            1187       2000       2000        698        616
feedback low L=0.35 write W=1.26 forward n W=0.84             438        779       2000        366        367
feedback low L=0.35 write W=1.26 forward n W=1.26             415        755       2000        333        339
feedback low L=0.35 write W=1.68 forward n W=0.84             314        411        912        276        287
feedback low L=0.35 write W=1.68 forward n W=1.26             283        385        851        245        253
feedback high L=0.35 write W=0.84 forward n W=0.84   *        738       2000       2000        504        513
feedback high L=0.35 write W=0.84 forward n W=1.26   *        716       2000       2000        494        495
feedback high L=0.35 write W=1.26 forward n W=0.84   *        379        599       2000        314        325
feedback high L=0.35 write W=1.26 forward n W=1.26   *        368        591       1785        287        311
feedback high L=0.35 write W=1.68 forward n W=0.84   *        290        372        630        250        265
feedback high L=0.35 write W=1.68 forward n W=1.26   *        262        346        611        223        238
feedback low L=0.7 write W=0.84 forward n W=0.84              515       1056       2000        458        416
feedback low L=0.7 write W=0.84 forward n W=1.26              513       1045       2000        446        410
feedback low L=0.7 write W=1.26 forward n W=0.84              342        454        697        315        310
feedback low L=0.7 write W=1.26 forward n W=1.26              326        446        679        281        290
feedback low L=0.7 write W=1.68 forward n W=0.84              283        333        370        262        268
feedback low L=0.7 write W=1.68 forward n W=1.26              269        304        371        228        249
feedback high L=0.7 write W=0.84 forward n W=0.84             427        730       1359        377        360
feedback high L=0.7 write W=0.84 forward n W=1.26             441        748       1285        372        368
feedback high L=0.7 write W=1.26 forward n W=0.84             311        408        492        281        281
feedback high L=0.7 write W=1.26 forward n W=1.26             297        399        498        252        267
feedback high L=0.7 write W=1.68 forward n W=0.84             265        316        319        240        248
feedback high L=0.7 write W=1.68 forward n W=1.26             262        302        322        213        239
feedback low L=1 write W=0.84 forward n W=0.84       *        467        728       1365        422        403
feedback low L=1 write W=0.84 forward n W=1.26       *        467        735       1281        414        400
feedback low L=1 write W=1.26 forward n W=0.84       *        337        415        490        315        315
feedback low L=1 write W=1.26 forward n W=1.26       *        320        405        492        278        294
feedback low L=1 write W=1.68 forward n W=0.84       *        289        328        329        269        279
feedback low L=1 write W=1.68 forward n W=1.26       *        296        335        343        244        275
feedback high L=1 write W=0.84 forward n W=0.84               408        616        840        368        357
feedback high L=1 write W=0.84 forward n W=1.26               423        638        831        360        366
feedback high L=1 write W=1.26 forward n W=0.84               316        398        411        287        291
feedback high L=1 write W=1.26 forward n W=1.26               301        381        423        254        274
feedback high L=1 write W=1.68 forward n W=0.84               276        322        330        250        260
feedback high L=1 write W=1.68 forward n W=1.26               289        333        344        233        263
feedback low L=1.5 write W=0.84 forward n W=0.84              469        621        804        424        426
feedback low L=1.5 write W=0.84 forward n W=1.26              465        626        793        417        419
feedback low L=1.5 write W=1.26 forward n W=0.84              356        413        426        335        343
feedback low L=1.5 write W=1.26 forward n W=1.26              357        404        432        295        333
feedback low L=1.5 write W=1.68 forward n W=0.84              332        377        390        294        310
feedback low L=1.5 write W=1.68 forward n W=1.26              344        390        401        282        321
feedback high L=1.5 write W=0.84 forward n W=0.84    *        414        533        606        374        376
feedback high L=1.5 write W=0.84 forward n W=1.26    *        425        550        617        360        383
feedback high L=1.5 write W=1.26 forward n W=0.84    *        337        395        398        305        317
feedback high L=1.5 write W=1.26 forward n W=1.26    *        347        400        412        280        316
feedback high L=1.5 write W=1.68 forward n W=0.84    *        322        373        390        272        294
feedback high L=1.5 write W=1.68 forward n W=1.26    *        334        387        402        268        304
```

Write gates of 0.84 um write a 1 at sf_cold only with a high-threshold feedback inverter of L = 0.7 um or a feedback length of 1 um or more, and then take 600 to 1370 ps. Gates of 1.26 um need a feedback length of 0.7 um or more to write within 700 ps there. With 1.68 um gates, a feedback inverter of high threshold at L = 0.7 um gives the shortest worst case among the legal candidates (322 ps at sf_cold with a 1.26 um forward nfet). A longer feedback device is weaker, but its larger gate loads Q and slows the end of the write. A wider forward nfet lowers the trip point but adds load, and hardly changes the worst case.

## Resizing for the loaded write bitline

The ideal-bitline sweep misses two loads that sign-off's write testbench (benches/write.sp) carries: a bitline driven by an inverter of kit devices with 15 further cells on it, and the wiring of S and Q after extraction. In the runs of this section the inverter was nfet_01v8 2 x 2.0/0.15 um and pfet_01v8_lvt 2 x 3.0/0.35 um, and the idle port's bitline held still. Magic's extraction of the cell with the 0.84 um forward inverter put 2.68 fF of wiring on S and 2.20 fF on Q, 0.43 fF of it between them. With it, the write of a 1 at sf_cold took 614 ps after extraction against 419 ps on the schematic, and the write of a 0 took 522 ps. The write of a 1 is set by how fast the write gate charges S against the feedback nfet, and the write of a 0 by how fast the forward pfet charges Q.

Run `cell-sizing loaded` is `python -m toksar.studies.cell_sizing loaded --workers 8 --corners tt,ss_cold,ss_hot,sf_cold,sf_hot`. It starts from the ideal-bitline choice (forward inverter 0.84 um, write gates 1.68 um) and applies each change of the list. It simulates the write testbench of sign-off on the schematic with junctions, with that wiring added inside the cell (2.25 fF from S and 1.77 fF from Q to VSS, and 0.43 fF between them). It prints the write time of a 1 and of a 0 through port 0, and the write energy. Its output:

```
write time (ps) of write 1 / write 0, and write energy (fJ), on the 16-word bitline with the storage nodes' wiring
candidate                                               tt             ss_cold              ss_hot             sf_cold              sf_hot
ideal-bitline choice                      392 / 420 / 24.8    493 / 506 / 26.4    485 / 526 / 24.8    564 / 524 / 31.2    436 / 516 / 25.0
write p 2.1                               357 / 421 / 25.4    425 / 506 / 25.9    446 / 526 / 25.7    441 / 525 / 28.7    384 / 516 / 25.6
write p 2.5                               336 / 421 / 26.2    389 / 507 / 26.1    423 / 527 / 26.7    381 / 526 / 27.9    361 / 517 / 26.5
write n and p 2.1                         359 / 415 / 25.9    431 / 500 / 26.8    451 / 519 / 26.6    448 / 520 / 29.3    390 / 510 / 26.2
feedback n L 1.0                          386 / 444 / 23.5    467 / 535 / 24.3    483 / 556 / 23.8    476 / 557 / 25.9    422 / 547 / 23.6
feedback n L 1.5                          388 / 485 / 22.5    444 / 583 / 22.0    488 / 606 / 22.9    425 / 611 / 22.6    415 / 600 / 22.7
forward 0.62                              428 / 509 / 24.0    532 / 632 / 25.6    546 / 647 / 24.1    551 / 660 / 29.9    459 / 638 / 24.2
forward 1.26                              398 / 337 / 26.6    502 / 391 / 28.2    478 / 419 / 26.6    589 / 397 / 33.1    461 / 406 / 26.9
forward p 0.62                            380 / 521 / 24.2    478 / 648 / 25.8    470 / 664 / 24.3    547 / 675 / 30.4    424 / 652 / 24.4
forward n 1.26                            379 / 439 / 25.8    481 / 529 / 27.4    455 / 550 / 25.8    566 / 546 / 32.0    439 / 537 / 26.0
write p 2.1, forward 1.06                 338 / 369 / 26.3    409 / 437 / 26.9    417 / 460 / 26.6    458 / 448 / 29.9    398 / 448 / 26.6
write p 2.1, forward 1.26                 349 / 337 / 27.2    418 / 392 / 27.8    421 / 419 / 27.4    469 / 398 / 30.8    408 / 406 / 27.5
write p 2.5, forward 1.26 (committed)      319 / 337 / 28.0    371 / 392 / 28.0    388 / 419 / 28.5    407 / 399 / 30.1    377 / 406 / 28.4
write p 2.5, forward n 1.26 p 1.06        312 / 377 / 27.7    364 / 447 / 27.6    380 / 470 / 28.1    398 / 457 / 29.6    369 / 456 / 28.0
```

A wider write pfet alone speeds the write of a 1 but leaves the write of a 0 at 526 ps at ss_hot. A wider forward inverter speeds the write of a 0 and slows the write of a 1, because its gates load S. A longer feedback nfet helps the write of a 1 and loads Q. Widening both the write pfet (2.5 um) and the forward inverter (1.26 um) brings both values near 400 ps at every slow corner, and was chosen. The layout was redrawn from the sizes file (5.295 x 8.8 um, from 5.295 x 7.98 um). The sign-off run of this change gives 483.3 ps at sf_cold after extraction, the worst corner, for a 1 written through port 1 (467 ps through port 0). The wiring proxy reads low there, because the wider devices carry more wiring of their own. The strong-inverter study (doc/studies/strong_inverter.md) finds 1.26 um to be the forward width of least write power-delay product with four read ports at seven of nine corners.

## Check of the chosen sizes

Run `cell-sizing check` is `python -m toksar.studies.cell_sizing check --workers 4`, on the sizes file as committed. Loading the sizes checks each (flavour, W, L) point against the legality table. The run then simulates the write testbench of sign-off (benches/write.sp, through toksar.benches.ColumnWrite) and the butterfly testbench (the deck of benches/butterfly.sp, batched by toksar.benches) through the driver, all on the schematic without wiring, and prints the SNM of the analytic model (toksar.snm) beside them. Its output:

```
every device of the sizes file is a legal point of the legality table
corner      write_time ps  write_energy fJ  hold_snm mV  read_snm mV  snm_loss mV  model snm mV
tt                    272             22.7        372.6        372.6         0.00         544.4
ss_cold               311             22.1        389.6        389.6        -0.00             -
ss_hot                339             23.3        375.1        375.1         0.00         552.6
ff_cold               214             22.8        370.1        370.1         0.00             -
ff_hot                257             21.4        303.0        303.0         0.00         534.9
sf_cold               318             23.5        337.8        337.8        -0.00             -
sf_hot                328             23.0        352.9        352.9         0.00         516.7
fs_cold               224             22.6        354.0        354.0         0.00             -
fs_hot                275             18.9        261.1        261.1         0.00         562.6
no model at ss_cold: no square-law fit of pfet_01v8_hvt at ss_cold at any length
no model at ff_cold: no square-law fit of pfet_01v8_hvt at ff_cold at any length
no model at sf_cold: no square-law fit of pfet_01v8_hvt at sf_cold at any length
no model at fs_cold: no square-law fit of pfet_01v8_hvt at fs_cold at any length
```

On the schematic the worst write time is 339 ps (ss_hot) and 318 ps at sf_cold. After extraction the sign-off run of this change gives 483.3 ps at sf_cold, the worst corner, and 446.4 ps at ss_hot, both under the 540 ps that review finding 9 asks for. Every sign-off figure of the write is 25 to 52% above the schematic's, which is the wiring of S and Q. The smallest SNM is 261.1 mV at fs_hot, where the forward inverter's trip point is lowest. The read ports load Q with gates only, so snm_loss is zero to the printed digit.

The model is of no use for sizing this cell. With isolated read ports both of its lobes take the hold form, which reads 50 to 100 mV high even against a square-law butterfly, and its single threshold (the forward nfet's) makes the high-threshold feedback inverter far stronger than it is. It reads 160 to 300 mV above the simulation and does not find fs_hot as the worst corner. It has no value at the cold corners, where the square-law fit of pfet_01v8_hvt is missing (see the legality study). The port-count study in doc/studies/snm_port_trend.md compares it where it applies, on the read lobe of pass-transistor ports.
