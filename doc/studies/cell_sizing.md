# Sizing of the 2W4R storage cell

The cell is sized so that the ratioed write is fast at the slow and skewed cold corners, where it is slowest, while both butterfly lobes stay far above 180 mV. The read stacks are left at the PDK's minimum width (0.42/0.35 um), because the reference replicas are whole read stacks. Every device is at L = 0.35 um or more, so each geometry is legal in every flavour and a later variant only changes flavours.

## Chosen sizes

| Role | Flavour | W (um) | L (um) |
|---|---|---|---|
| forward nfet (S to Q) | nfet_01v8_lvt | 0.84 | 0.35 |
| forward pfet | pfet_01v8_lvt | 0.84 | 0.35 |
| feedback nfet (Q to S) | nfet_01v8 | 0.42 | 0.7 |
| feedback pfet | pfet_01v8_hvt | 0.42 | 0.7 |
| write-gate nfet | nfet_01v8_lvt | 1.68 | 0.35 |
| write-gate pfet | pfet_01v8_lvt | 1.68 | 0.35 |
| read stack, both devices | nfet_01v8_lvt | 0.42 | 0.35 |

The variant puts the high threshold on the feedback inverter, which is off the write's critical edge and is the device that every write fights. The write gates keep low-threshold pfets, because writing a 1 into S is the slow edge and a high-threshold pfet passes too little current at ss and -40 C (review finding 8). The leakage of this variant and of the other three is not compared yet.

## Write-time sweep

The write is the binding constraint. Writing a 1 pulls S up through the write gate against the feedback nfet, and Q only falls once S passes the forward inverter's trip point, which sits high at sf. The sweep writes 1 and 0 through port 0 of each candidate from an ideal bitline, on the schematic with junction areas, and prints the later of S and Q reaching 90% of its swing after WWL at 50%. A cell that never flips prints the 2000 ps window.

Run `cell-sizing sweep` is `python -m toksar.studies.cell_sizing sweep --workers 5`. Each candidate takes the sizes file and replaces the feedback, write-gate and forward-nfet sizes. Its output, in ps:

```
write time (ps), port 0, ideal bitline
candidate                                                  tt  ss_cold  sf_cold  fs_cold   ff_hot
feedback low L=0.35 write W=0.84 forward n W=0.84        1374     2000     2000      794      666
feedback low L=0.35 write W=0.84 forward n W=1.26        1226     2000     2000      752      618
feedback low L=0.35 write W=1.26 forward n W=0.84         474      930     2000      394      376
feedback low L=0.35 write W=1.26 forward n W=1.26         455      907     2000      360      354
feedback low L=0.35 write W=1.68 forward n W=0.84         343      485     1084      301      299
feedback low L=0.35 write W=1.68 forward n W=1.26         338      462     1009      281      302
feedback high L=0.35 write W=0.84 forward n W=0.84        800     2000     2000      541      522
feedback high L=0.35 write W=0.84 forward n W=1.26        779     2000     2000      533      507
feedback high L=0.35 write W=1.26 forward n W=0.84        414      718     2000      341      337
feedback high L=0.35 write W=1.26 forward n W=1.26        406      712     2000      312      327
feedback high L=0.35 write W=1.68 forward n W=0.84        319      443      763      275      278
feedback high L=0.35 write W=1.68 forward n W=1.26        328      421      735      269      289
feedback low L=0.7 write W=0.84 forward n W=0.84          555     1277     2000      486      423
feedback low L=0.7 write W=0.84 forward n W=1.26          552     1258     2000      476      420
feedback low L=0.7 write W=1.26 forward n W=0.84          370      535      843      339      330
feedback low L=0.7 write W=1.26 forward n W=1.26          389      527      813      324      349
feedback low L=0.7 write W=1.68 forward n W=0.84          356      420      438      293      321
feedback low L=0.7 write W=1.68 forward n W=1.26          377      446      449      311      338
feedback high L=0.7 write W=0.84 forward n W=0.84         467      896     1637      406      372
feedback high L=0.7 write W=0.84 forward n W=1.26         479      905     1543      402      381
feedback high L=0.7 write W=1.26 forward n W=0.84         358      487      604      307      316
feedback high L=0.7 write W=1.26 forward n W=1.26         380      478      601      311      334
feedback high L=0.7 write W=1.68 forward n W=0.84         349      417      427      282      308
feedback high L=0.7 write W=1.68 forward n W=1.26         369      444      450      300      325
feedback low L=1 write W=0.84 forward n W=0.84            501      871     1632      448      411
feedback low L=1 write W=0.84 forward n W=1.26            501      871     1526      441      409
feedback low L=1 write W=1.26 forward n W=0.84            406      486      588      338      366
feedback low L=1 write W=1.26 forward n W=1.26            427      504      582      354      384
feedback low L=1 write W=1.68 forward n W=0.84            396      466      476      325      357
feedback low L=1 write W=1.68 forward n W=1.26            415      491      498      342      373
feedback high L=1 write W=0.84 forward n W=0.84           446      752     1038      399      370
feedback high L=1 write W=0.84 forward n W=1.26           460      764     1012      390      387
feedback high L=1 write W=1.26 forward n W=0.84           396      474      500      321      350
feedback high L=1 write W=1.26 forward n W=1.26           417      501      509      340      368
feedback high L=1 write W=1.68 forward n W=0.84           387      464      478      312      341
feedback high L=1 write W=1.68 forward n W=1.26           406      489      500      329      358
feedback low L=1.5 write W=0.84 forward n W=0.84          499      726      966      449      451
feedback low L=1.5 write W=0.84 forward n W=1.26          522      726      940      442      471
feedback low L=1.5 write W=1.26 forward n W=0.84          475      559      571      391      431
feedback low L=1.5 write W=1.26 forward n W=1.26          495      583      591      409      447
feedback low L=1.5 write W=1.68 forward n W=0.84          464      548      564      380      420
feedback low L=1.5 write W=1.68 forward n W=1.26          482      570      582      396      436
feedback high L=1.5 write W=0.84 forward n W=0.84         484      623      723      406      427
feedback high L=1.5 write W=0.84 forward n W=1.26         507      639      725      412      447
feedback high L=1.5 write W=1.26 forward n W=0.84         463      555      573      372      409
feedback high L=1.5 write W=1.26 forward n W=1.26         483      580      594      389      426
feedback high L=1.5 write W=1.68 forward n W=0.84         453      545      566      362      400
feedback high L=1.5 write W=1.68 forward n W=1.26         471      567      585      378      416
```

Write gates of 0.84 um do not write a 1 at sf_cold with any feedback inverter, and 1.26 um only with a feedback length of 1 um or more. With 1.68 um gates, a feedback inverter of high threshold at L = 0.7 um gives the shortest worst case (427 ps at sf_cold). A longer feedback device is weaker, but its larger gate loads Q and slows the end of the write. A wider forward nfet lowers the trip point but adds load, and does not help.

## Check of the chosen sizes

Run `cell-sizing check` is `python -m toksar.studies.cell_sizing check --workers 5`, on the sizes file as committed. It simulates each (flavour, W, L) point of the file at every corner and checks that its current rises with W, then the write transient above and the butterfly testbench (benches/butterfly.sp), all on the schematic. Its output:

```
every (flavour, w, l) point simulates at every corner, with current rising in W
corner      write_time ps  hold_snm mV  read_snm mV  snm_loss mV
tt                    349        374.9        374.9         0.00
ss_cold               417        390.2        390.2        -0.00
ss_hot                444        377.7        377.7         0.00
ff_cold               269        371.4        371.4         0.00
ff_hot                308        307.1        307.1         0.00
sf_cold               427        337.7        337.7        -0.00
sf_hot                429        353.1        353.1         0.00
fs_cold               282        354.0        354.0         0.00
fs_hot                331        263.3        263.3         0.00
```

The worst write time is 444 ps (ss_hot) and 427 ps at sf_cold, under the 540 ps that review finding 9 asks for, so the layout need not be redrawn when the write testbench with its 16-cell bitline load arrives. The smallest SNM is 263 mV at fs_hot, where the forward inverter's trip point is lowest. The read ports load Q with gates only, so snm_loss is zero to the printed digit.
