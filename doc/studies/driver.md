# Throughput of the ngspice driver

The driver (toksar.spice.evaluate) places up to 40 candidates in one deck as independent circuits and runs each deck in its own ngspice process with one thread. Every deck starts with a model header that loads the corner's section of the PDK's sky130.lib.spice.

## Model header

A section of sky130.lib.spice sets a few parameters, includes the corner's parameter files and the continuous models, and then includes the legacy discrete models (RF devices, vpp capacitors, SONOS and SRAM cells). Loading a whole section with `.lib` takes about 4 s of every ngspice run on this machine, almost all of it in the discrete models that no device of this project uses. The header therefore keeps only these lines of the section, in the section's order:

- every `.param` line of the section,
- the includes of continuous/parameters_*.spice,
- the includes of continuous/models_global.spice and continuous/models_fet.spice.

toksar.spice.model_lines reads the section from the kit at run time and gives the includes as absolute paths. It raises SimulationError if the section is missing, if it has no include of continuous/models_fet.spice, if any include of the section names a missing file (dropped ones too, since the full `.lib` would fail on them), or if it meets a line it cannot read.

A `_mm` section differs from its plain section only in `.param MC_MM_SWITCH=1`. The matching constants (sw_mm_*) are set in models_global.spice, and the AGAUSS terms that draw each device's sample are in models_fet.spice. None of the kept files includes another file. The legacy files include mismatch files of their own, for the special (SRAM), RF and SONOS devices, and no continuous model refers to them. The kept lines therefore switch mismatch on exactly as the full `.lib` does, and with the same seed every device draws the same sample.

The header loads FETs only. If you simulate a kit resistor, capacitor, diode, bipolar or any discrete device, ask for the whole section with `models="library"` (toksar.spice.header, simulate and evaluate all take it). Every device in the project's rendered cells and extracted netlists is one of nfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt and pfet_01v8_hvt.

`.venv/bin/python -m pytest -q tests/test_models.py` runs a chain of five inverters of those four flavours, with loads of 1 and 4 fF, at all nine locked corners with both headers, mismatch off and on (seed 1). It compares both delays, the charge drawn over the transient and each stage's leakage at the operating point to a relative 1e-9, and checks that mismatch moves both delays at every corner. In a run on commit 6e2bcc2 the largest relative difference was 0 at every corner with mismatch off and on. Its nine runs took 1.1 s with the continuous models and 19.2 s with the full library with mismatch off, and 1.3 s and 21.6 s with mismatch on, on three workers while other jobs loaded the machine.

The driver's own tests (`.venv/bin/python -m pytest -q tests/test_spice.py tests/test_devices.py tests/test_predict_rows.py tests/test_benches.py -x`) took 95.2 s with the full library and 5.4 s with the continuous models, and all 53 passed both times.

## Benchmark

`python -m toksar.throughput` first times one ngspice run of the inverter chain (one 2 fF load) at ss_cold with each header, best of three, and checks that both give the same figures. It then runs the same evaluations three ways: the write-time sweep of the cell-sizing study (48 candidates of the sizes file, each written with 1 and 0 through port 0) at tt, ss_cold and sf_cold, which is 144 evaluations.

| Pass | Header | Candidates a deck | ngspice runs |
|---|---|---|---|
| batched | continuous models | 40 | 6 |
| batched full library | whole section by `.lib` | 40 | 6 |
| one process each | continuous models | 1 | 144 |

All passes use the same pool of workers with one ngspice thread each. The command fails unless both batched passes give every candidate the same feasibility and exactly the same write time, and it reports the difference between the batched and the one-process pass.

The run below is `.venv/bin/python -m toksar.throughput --workers 3` on commit 6e2bcc2, on a machine with 8 cores. Other jobs (layout extraction and other ngspice runs) shared the machine during it, and the load average was 16 at its end, so its rates are lower than on an idle machine.

```
throughput: 8 cores, 3 workers, write-time sweep of the cell-sizing study
throughput: five-inverter chain at ss_cold, best of 3 runs with each model header
throughput: chain run took 0.17 s with the continuous models, 3.79 s with the full library, ratio 22.5
throughput: batched, 48 candidates at 3 corners, 40 a deck, continuous models
throughput: batched took 22.7 s, 6.35 evaluations/s
throughput: batched full library, 48 candidates at 3 corners, 40 a deck, library models
throughput: batched full library took 38.5 s, 3.74 evaluations/s
throughput: one process each, 48 candidates at 3 corners, 1 a deck, continuous models
throughput: one process each took 15.8 s, 9.12 evaluations/s
throughput: largest write-time difference between the model headers 0.000 ps
throughput: largest write-time difference between batched and one process each 0.170 ps
throughput: batched 6.35 evaluations/s, batched full library 3.74 evaluations/s, ratio 1.7
throughput: batched 6.35 evaluations/s, one process each 9.12 evaluations/s, ratio 0.7
```

A run of the small chain takes 0.17 s with the continuous models against 3.79 s with the full library. Batched decks evaluate 1.7 times as fast with the continuous models, and both headers give exactly the same write times.

Note that with the continuous models, one process for each evaluation is faster than the batched decks of 40 (9.12 against 6.35 evaluations a second). A deck's transient is as slow as its hardest candidate, because all candidates share one timestep. In this run a deck of 40 write transients took 17 to 19 s with the continuous models (23 to 26 s with the full library), while 144 runs of one candidate took 15.8 s in all on three workers. Once the model load is cheap, the shared timestep costs more than the loads that batching saves. Three workers also leave the six batched decks to run in two rounds, while the 144 small runs keep every worker busy. The shared timestep is also why the batched and one-process passes differ by up to 0.17 ps in write time, under 0.1% of a 400 ps write.

Before the continuous header, the same command with the full library in both of its two passes and eight workers (commit 3d1d521, no other simulation running) gave 6.95 evaluations a second batched and 1.46 with one process each, a ratio of 4.8. The benchmark is not part of CI, and its rates depend on the machine and its load.
