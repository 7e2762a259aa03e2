"""Run time of one transient of the extracted tile"""

import argparse
import re
import sys
import time
from pathlib import Path

from toksar import design as sizes, netlist, spice

EXTRACTED = sizes.ROOT / "build" / "extracted" / "rf_tile_16x4.spice"
SOLVERS = {"sparse": ".options sparse", "klu": ".options klu"}
STOP_NS = 5.0
STEP_PS = 10
ELAPSED = re.compile(r"(?m)^\s*Total elapsed time \(seconds\)\s*=\s*(\d+(?:\.\d+)?)\s*$")
ANALYSIS = re.compile(r"(?m)^\s*Total analysis time \(seconds\)\s*=\s*(\d+(?:\.\d+)?)\s*$")
TRANSIENT = re.compile(r"(?m)^\s*Transient analysis time\s*=\s*(\d+(?:\.\d+)?)\s*$")
PROGRAM = re.compile(r"(?m)^\s*Maximum ngspice program size\s*=\s*(\d+(?:\.\d+)?)\s*([kMG]?B)\.?\s*$")
STEPS = re.compile(r"(?m)^\s*Accepted timepoints\s*=\s*(\d+)\s*$")
UNITS = {"B": 1 / 2 ** 20, "kB": 1 / 2 ** 10, "MB": 1.0, "GB": 2 ** 10}


class TimingError(RuntimeError):
    pass


def deck(design, extracted, solver):
    """A read of word 0 on every port after precharge: PCHB rises at 1 ns, RWL at 1.1 ns and SE at 1.7 ns"""
    ports = netlist.tile_ports(design)
    tile = design["tile"]
    levels = {f"WWLB{port}_{word}": "{vdd}" for port in range(2) for word in range(tile["words"])}
    pulses = {f"PCHB{port}": "pulse(0 {vdd} 1n 50p 50p 10n 20n)" for port in range(4)}
    pulses |= {f"RWL{port}_0": "pulse(0 {vdd} 1.1n 50p 50p 10n 20n)" for port in range(4)}
    pulses |= {f"SE{port}": "pulse(0 {vdd} 1.7n 50p 50p 10n 20n)" for port in range(4)}
    lines = [SOLVERS[solver], f".include \"{extracted}\"", "vvdd VDD 0 {vdd}", "vvss VSS 0 0"]

    # drive every input pin, leave the read data open
    for pin in ports:
        if pin in ("VDD", "VSS") or pin.startswith("DOUT"):
            continue
        source = pulses.get(pin, "dc " + levels.get(pin, "0"))
        lines.append(f"v_{pin.lower()} {pin} 0 {source}")
    lines.append(f"xtile {' '.join(ports)} {tile['name']}")
    lines += [".control", f"tran {STEP_PS}p {STOP_NS}n", "rusage all",
              "print dout0_0[length(dout0_0)-1] dout3_3[length(dout3_3)-1]", ".endc"]
    return "\n".join(lines) + "\n"


def run(design, extracted, solver, folder):
    """The figures of read() for one run through the project's driver, and its wall-clock seconds"""
    started = time.monotonic()
    outcome = spice.simulate(deck(design, extracted, solver), Path(folder) / solver, spice.resolve("tt"),
                             f"tile timing with {solver}")
    figures = read(outcome.log, outcome.problems, solver)
    figures["wall"] = time.monotonic() - started
    return figures


def read(log, problems, solver):
    """Set-up, operating-point and transient seconds, peak memory in MB and accepted time points from a run's log.

    problems are those that the driver found in the run, such as its exit status.
    """
    found = [pattern.search(log) for pattern in (ELAPSED, ANALYSIS, TRANSIENT, STEPS, PROGRAM)]
    problem = next((line.strip() for line in log.splitlines() if spice.PROBLEM.search(line)), "")
    if problems or problem or not all(found):
        missing = [name for name, match in zip(("elapsed", "analysis", "transient", "time points", "memory"), found)
                   if not match]
        reason = problem or (problems[0] if problems else f"no {', '.join(missing)} in its log")
        raise TimingError(f"the {solver} run did not finish cleanly: {reason}")
    elapsed, analysis, transient, steps, program = found
    return {"setup": float(elapsed[1]) - float(analysis[1]), "operating": float(analysis[1]) - float(transient[1]),
            "transient": float(transient[1]), "memory": float(program[1]) * UNITS[program[2]], "steps": int(steps[1])}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--folder", type=Path, default=sizes.ROOT / "build" / "studies" / "tile_timing")
    options = parser.parse_args(argv)
    if not options.extracted.is_file():
        sys.exit(f"{options.extracted} is missing; run `signoff extract signoff/regfile_2w4r.toml rf_tile_16x4` first")
    design = sizes.load()
    print(f"| Solver | Set-up (s) | Operating point (s) | Transient of {STOP_NS:g} ns (s) | Wall (s) | Peak memory (MB) | Time points |")
    print("|---|---|---|---|---|---|---|")
    for solver in SOLVERS:
        print(f"tile timing: running {solver}", file=sys.stderr, flush=True)
        figures = run(design, options.extracted.resolve(), solver, options.folder)
        print(f"| {solver} | {figures['setup']:.1f} | {figures['operating']:.1f} | {figures['transient']:.1f} | {figures['wall']:.1f} | "
              f"{figures['memory']:.0f} | {figures['steps']} |", flush=True)


if __name__ == "__main__":
    main()
