"""Edges of the write-and-read pattern"""

import argparse
import math
import sys
from pathlib import Path

from toksar import design as sizes, pattern, spice
from toksar.benches import pattern as pattern_bench, read as read_bench
from toksar.benches.read import ReadError, crossing, crossings

FOLDER = sizes.ROOT / "build" / "studies" / "pattern_timing"
EDGE_LOW = 0.1
EDGE_HIGH = 0.9


def port_timing(waves, cycles, schedule, vdd, bits, ports=range(pattern.READ_PORTS)):
    """{port: figures} over the cycles in which the port reads: the slowest SE rise from 10% to 90% of the supply,
    the latest rising and falling DOUT crossing half the supply after SE does, the least time from such a crossing to
    the cycle end, and how many DOUT changes miss the cycle end"""
    time = waves["time"]
    ps = 1e-12
    timing = {}
    for port in ports:
        rises, delays, slacks, missing, before = [], {True: [], False: []}, [], 0, None
        for index, cycle in enumerate(cycles):
            expected = cycle.expected[port]
            if cycle.reads[port] is not None:
                start, end = schedule.wordline(index) * ps, schedule.end(index) * ps
                name = f"v(se{port})"

                # time SE's rise, which may never reach 90%
                low = read_bench.edge(waves, name, EDGE_LOW * vdd, True, start, end)
                middle = read_bench.edge(waves, name, vdd / 2, True, low, end)
                high = crossing(time, waves[name], EDGE_HIGH * vdd, True, middle, end)
                rises.append(math.inf if high is None else high - low)

                # time each DOUT that must change from its last value
                for bit in range(bits) if before is not None else ():
                    level = expected >> bit & 1
                    if level == before >> bit & 1:
                        continue
                    when = crossing(time, waves[f"v(dout{port}_{bit})"], vdd / 2, bool(level), middle, end)
                    if when is None:
                        missing += 1
                    else:
                        delays[bool(level)].append(when - middle)
                        slacks.append(end - when)
            if expected is not None:
                before = expected
        if not rises:
            raise ReadError(f"port {port} reads in no cycle of the pattern")
        timing[port] = {"se_rise_ps": max(rises) / ps, "slack_ps": min(slacks) / ps if slacks else None,
                        "changes": len(delays[True]) + len(delays[False]) + missing, "missed": missing}
        for rising, name in ((True, "rise"), (False, "fall")):
            timing[port][f"{name}_after_se_ps"] = max(delays[rising]) / ps if delays[rising] else None
    return timing


def largest_shift(first, second, vdd, starts=None):
    """The largest move in ps of a crossing of half the supply between two runs of one deck, with its waveform;
    every waveform must cross in the same directions in both runs from its start in starts on, in seconds"""
    worst, where = 0.0, None
    for name in first:
        if name == "time":
            continue
        if name not in second:
            raise ReadError(f"{name} is missing from the second run")
        start = (starts or {}).get(name, -math.inf)
        one = crossings(first["time"], first[name], vdd / 2, start)
        other = crossings(second["time"], second[name], vdd / 2, start)
        if [rising for _, rising in one] != [rising for _, rising in other]:
            raise ReadError(f"{name} crosses {len(one)} times in one run and {len(other)} times in the other")
        for (when, _), (then, _) in zip(one, other):
            if abs(when - then) > worst:
                worst, where = abs(when - then), name
    return worst * 1e12, where


def defined_from(cycles, schedule, bits):
    """{DOUT waveform: end in seconds of its port's first reading cycle}; a DOUT is undefined until that read, which
    may or may not move it"""
    starts = {}
    for port in range(pattern.READ_PORTS):
        first = next((index for index, cycle in enumerate(cycles) if cycle.reads[port] is not None), None)
        if first is None:
            raise ReadError(f"port {port} reads in no cycle of the pattern")
        starts |= {f"v(dout{port}_{bit})": schedule.end(first) * 1e-12 for bit in range(bits)}
    return starts


def report(label, timing):
    """Lines of one run's port timing"""
    lines = [f"pattern timing: {label}",
             "port  SE rise ps  DOUT rise after SE ps  DOUT fall after SE ps  slack to cycle end ps  changes  missed"]
    for port, figures in timing.items():
        rise = figures["se_rise_ps"]
        shown = ["none" if figures[name] is None else f"{figures[name]:.0f}"
                 for name in ("rise_after_se_ps", "fall_after_se_ps", "slack_ps")]
        lines.append(f"{port:4d}  {'not reached' if math.isinf(rise) else f'{rise:.0f}':>10s}  {shown[0]:>21s}  "
                     f"{shown[1]:>21s}  {shown[2]:>21s}  {figures['changes']:7d}  {figures['missed']:6d}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, help="the locked corner of the runs or of the waveforms")
    parser.add_argument("--netlist", type=Path, help="the tile's netlist to run the pattern on")
    parser.add_argument("--steps", type=int, nargs="+", default=[pattern_bench.STEP_PS],
                        help="transient steps in ps, one run each; the first is the reference of the shift")
    parser.add_argument("--waveforms", type=Path, nargs="+", help="measure these pattern waveforms and run nothing")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--sizes", type=Path, default=sizes.SIZES)
    options = parser.parse_args(argv)
    if (options.netlist is None) == (options.waveforms is None):
        parser.error("give either --netlist or --waveforms")

    try:
        design = sizes.load(options.sizes)
        tile = design["tile"]
        cycles = pattern.load(words=tile["words"], bits=tile["bits"])
        schedule = pattern_bench.schedule_of(design, len(cycles))
        vdd = spice.resolve(options.corner).vdd
        names = pattern_bench.vectors(design)

        def show(label, waves):
            print("\n".join(report(label, port_timing(waves, cycles, schedule, vdd, tile["bits"]))), flush=True)
            judged = pattern_bench.measure(waves, cycles, schedule, vdd, tile["bits"], log=sys.stdout)
            print(f"pattern timing: {label} counts {judged['errors']} errors in {judged['judged']} judged values, "
                  f"the farthest {judged['worst_level_mv']:.1f} mV from its rail", flush=True)

        # measure written waveforms
        if options.waveforms:
            for path in options.waveforms:
                show(str(path), read_bench.read_waveforms(path, names))
            return 0

        # run the pattern at each step
        runs = []
        for step in options.steps:
            folder, header, tile_path, cap, _ = read_bench.setting(options.corner, options.netlist,
                                                                   options.folder / f"{options.corner}_{step}ps", "pattern_timing")
            print(f"pattern timing: {options.corner} at a {step} ps step in {folder}", flush=True)
            body = pattern_bench.render(design, cycles, step)
            waves, facts = read_bench.simulate(body, tile_path.read_text(), read_bench.factor_of(cap), folder, header,
                                               pattern_bench.WAVEFORMS, names)
            runs.append(waves)
            label = f"{options.corner} {step} ps"
            show(label, waves)
            print(f"pattern timing: {label} took {facts['simulation_time_s']:.1f} s of ngspice", flush=True)
            if len(runs) > 1:
                shift, where = largest_shift(runs[0], waves, vdd, defined_from(cycles, schedule, tile["bits"]))
                print(f"pattern timing: the largest crossing shift of {label} against {options.steps[0]} ps is {shift:.1f} ps "
                      f"({where or 'none'})", flush=True)
    except (ReadError, ValueError, OSError, spice.SimulationError) as error:
        print(f"pattern timing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
