# Throughput of the ngspice driver

A model load from the PDK's sky130.lib.spice takes about 4 to 5 s of an ngspice run on this machine, longer than the transient of a small cell. The driver (toksar.spice.evaluate) therefore loads the models once for each deck and places up to 40 candidates in one deck as independent circuits. A gm/ID flow or a one-corner optimiser that starts one ngspice process for each evaluation pays the load every time.

## Benchmark

`python -m toksar.throughput` runs the same evaluations twice in one run: the write-time sweep of the cell-sizing study (48 candidates of the sizes file, each written with 1 and 0 through port 0) at tt, ss_cold and sf_cold, which is 144 evaluations. The first pass is batched by the driver with its default of 40 candidates to a deck, so it takes six ngspice runs. The second pass gives every evaluation its own ngspice process, 144 runs. Both passes use the same pool of eight workers with one ngspice thread each, and the command checks that both give every candidate the same feasibility and write time.

The run below was made on this tree, with the sizes file of the loaded-bitline resizing, on a machine with 8 cores while no other simulation was running:

```
throughput: 8 cores, 8 workers, write-time sweep of the cell-sizing study
throughput: batched, 48 candidates at 3 corners, 40 a deck
throughput: batched took 20.7 s, 6.95 evaluations/s
throughput: one process each, 48 candidates at 3 corners, 1 a deck
throughput: one process each took 98.9 s, 1.46 evaluations/s
throughput: largest write-time difference between the two ways 0.250 ps
throughput: batched 6.95 evaluations/s, one process each 1.46 evaluations/s, ratio 4.8
```

Batching evaluates 4.8 times as many candidates a second. The gain is smaller than the ratio of load time to transient time would suggest, because the six batched decks keep only six of the eight cores busy, and a deck's transient is as slow as its hardest candidate, since all candidates share one timestep. A deck of 40 write transients took about 20 s against 4 to 5 s for a deck of one. That shared timestep is also why the two passes differ by up to 0.25 ps in write time, under 0.1% of a 400 ps write. The benchmark is not part of CI, and its rates depend on the machine and its load. An earlier run of the same command, during which another study's nine decks shared the cores, gave 7.71 and 1.04 evaluations a second (a ratio of 7.4), because the load fell mostly on the longer one-process pass.
