"""Write-and-read pattern testbench of the extracted tile"""

import argparse
import sys
from pathlib import Path

import numpy as np

from toksar import design as sizes, netlist, pattern
from toksar.benches import drivers as bench_drivers, read as read_bench
from toksar.benches.read import ReadError, Schedule, pulse_train, pwl, simulate, value_at

WAVEFORMS = "pattern.txt"
FIRST_CYCLE_PS = 200
DATA_DELAY_PS = 200
LEVEL_BAND = 0.1
SHOWN = 8

# A 50 ps step moved no SE crossing, and no DOUT crossing after its port's first read, by more than 11.9 ps against
# a 10 ps step on the extracted tile at nine corners, and ran 2.7 times as fast (doc/studies/pattern_timing.md)
STEP_PS = 50

DRIVERS = bench_drivers.PATTERN


def schedule_of(design, cycles, step_ps=STEP_PS):
    """The read testbench's cycle, started soon after power-up, for a pattern of this many cycles"""
    return Schedule(se_delay_ps=round(design["tile"]["read"]["se_delay"] * 1000), first_cycle_ps=FIRST_CYCLE_PS,
                    cycles=cycles, step_ps=step_ps)


def write_drivers(design, cycles, schedule):
    """[{pin, role, input}] of the inverters that drive the write bitlines and write wordlines"""
    tile = design["tile"]
    drivers = []

    # move each write bitline to its port's data early in the precharge phase of each cycle that writes
    for port in range(pattern.WRITE_PORTS):
        writes = [(index, cycle.writes[port][1]) for index, cycle in enumerate(cycles) if cycle.writes[port]]
        for bit in range(tile["bits"]):
            levels = [(index, data >> bit & 1) for index, data in writes]
            low = "{vdd}"  # the driver's input is high while the bitline is low
            level = levels[0][1] if levels else 0
            points = [(0, "0" if level else low)]
            for index, new in levels:
                if new != level:
                    when = schedule.start(index) + DATA_DELAY_PS
                    points += [(when, points[-1][1]), (when + schedule.slew_ps, "0" if new else low)]
                    level = new
            drivers.append({"pin": f"WBL{port}_{bit}", "role": "wbl", "input": pwl(points)})

    # pulse the write wordline of the written word through the evaluate phase, and its complement
    for port in range(pattern.WRITE_PORTS):
        for word in range(tile["words"]):
            written = [index for index, cycle in enumerate(cycles) if cycle.writes[port] and cycle.writes[port][0] == word]
            starts = [schedule.wordline(index) for index in written]
            stops = [schedule.end(index) - schedule.release_ps for index in written]
            drivers.append({"pin": f"WWL{port}_{word}", "role": "wwl", "input": pulse_train(schedule, starts, stops)})
            drivers.append({"pin": f"WWLB{port}_{word}", "role": "wwl",
                            "input": pulse_train(schedule, starts, stops, idle="0")})
    return drivers


def vectors(design):
    """Names of the waveforms that the deck writes, in order"""
    names = [f"v(dout{port}_{bit})" for port in range(pattern.READ_PORTS) for bit in range(design["tile"]["bits"])]
    return names + [f"v(se{port})" for port in range(pattern.READ_PORTS)]


def render(design, cycles=None, step_ps=STEP_PS):
    """The text of benches/pattern.sp"""
    tile = design["tile"]
    cycles = cycles or pattern.load(words=tile["words"], bits=tile["bits"])
    schedule = schedule_of(design, len(cycles), step_ps)
    drivers = [DRIVERS[role].context() | {"role": role} for role in DRIVERS]
    outputs = [f"DOUT{port}_{bit}" for port in range(pattern.READ_PORTS) for bit in range(tile["bits"])]
    return netlist.template("pattern_bench.sp.j2").render(
        tile=tile["name"], words=tile["words"], bits=tile["bits"], cycles=len(cycles), period_ps=schedule.period_ps,
        precharge_ps=schedule.precharge_ps, slew_ps=schedule.slew_ps, se_delay_ps=schedule.se_delay_ps,
        hold_ps=schedule.wordline_hold_ps, release_ps=schedule.release_ps, first_ps=schedule.first_cycle_ps,
        data_ps=DATA_DELAY_PS, band=round(LEVEL_BAND * 100), drivers=drivers,
        pins=write_drivers(design, cycles, schedule) + read_bench.pin_drivers(design, schedule, [cycle.reads for cycle in cycles]),
        outputs=outputs,
        ports=read_bench.instance_ports(design),
        step_ps=schedule.step_ps, stop_ps=schedule.stop_ps + schedule.release_ps, vectors=vectors(design))


# Measurement

def measure(waves, cycles, schedule, vdd, bits, log=None):
    """errors, the DOUT values that are not within the band of their expected rail at the end of their cycle,
    with the count judged, the errors of each port, the judged DOUT farthest from its rail, and the farthest that
    a held DOUT strays from its rail at any time in a cycle in which its port idles"""
    time = waves["time"]
    errors, judged, worst, excursion = [0] * pattern.READ_PORTS, 0, 0.0, None
    shown = []
    for index, cycle in enumerate(cycles):
        when = schedule.end(index) * 1e-12
        inside = (time >= schedule.start(index) * 1e-12) & (time <= when)
        for port, data in enumerate(cycle.expected):
            if data is None:
                continue
            idle = cycle.reads[port] is None
            for bit in range(bits):
                expected = data >> bit & 1
                dout = waves[f"v(dout{port}_{bit})"]
                rail = vdd if expected else 0.0
                level = value_at(time, dout, when)
                distance = abs(level - rail)
                judged += 1
                worst = max(worst, distance)
                if distance > LEVEL_BAND * vdd:
                    errors[port] += 1
                    shown.append(f"cycle {index}: DOUT{port}_{bit} is {level:.3f} V, expected {expected}")
                if idle and inside.any():
                    excursion = max(excursion or 0.0, float(np.max(np.abs(dout[inside] - rail))), distance)
    if judged == 0:
        raise ReadError("the pattern judges no DOUT")
    for line in shown[:SHOWN]:
        print(f"pattern: {line}", file=log or sys.stderr)
    figures = {"errors": sum(errors), "judged": judged, "worst_level_mv": worst * 1e3}
    if excursion is not None:
        figures["idle_excursion_mv"] = excursion * 1e3
    return figures | {f"errors_p{port}": count for port, count in enumerate(errors)}


def run(body, tile_text, factor, folder, header, design, cycles, vdd):
    """Run the pattern deck on the tile's netlist with its lines scaled by factor, and count its errors"""
    schedule = schedule_of(design, len(cycles))
    waves, facts = simulate(body, tile_text, factor, folder, header, WAVEFORMS, vectors(design))
    return measure(waves, cycles, schedule, vdd, design["tile"]["bits"]) | facts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the write-and-read pattern on a tile netlist and count its errors")
    parser.add_argument("deck", nargs="?", type=Path, help="the rendered deck; default: render it from the vector file")
    parser.add_argument("--vectors", type=Path, default=pattern.VECTORS)
    parser.add_argument("--corner", help="run outside sign-off at this locked corner")
    parser.add_argument("--netlist", type=Path, help="the tile's netlist outside sign-off")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--sizes", type=Path, default=sizes.SIZES)
    parser.add_argument("--write", type=Path, help="write the rendered deck here and stop")
    options = parser.parse_args(argv)

    try:
        design = sizes.load(options.sizes)
        tile = design["tile"]
        cycles = pattern.load(options.vectors, tile["words"], tile["bits"])
        body = options.deck.read_text() if options.deck else render(design, cycles)
    except (ValueError, OSError) as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    print(f"pattern: {len(cycles)} cycles", file=sys.stderr, flush=True)
    return read_bench.command("pattern", body, options, lambda tile_text, factor, folder, header, vdd:
                              run(body, tile_text, factor, folder, header, design, cycles, vdd))

if __name__ == "__main__":
    sys.exit(main())
