"""Read testbench of the extracted tile"""

import argparse
import dataclasses
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from toksar import coupling, design as sizes, netlist, spice
from toksar.benches import drivers as bench_drivers
from toksar.studies import wiring_factor

WAVEFORMS = "read.txt"
LINE = re.compile(r"(?i)^(rbl\d+_\d+|ref\d+)$")
# ngspice only warns when it drops an initial condition on a node that the netlist lacks
IGNORED = re.compile(r"(?i)non-existent node")
READ_ZERO_BITS = (0, 1)
SETTLE_PS = 100
SLOPE_FROM_MV, SLOPE_TO_MV = 25, 125

DRIVERS = bench_drivers.READ


class ReadError(RuntimeError):
    """A run whose waveforms cannot be measured: missing, garbled or without an edge that the schedule drives."""


@dataclasses.dataclass(frozen=True)
class Schedule:
    """Times of the read testbench in ps"""

    se_delay_ps: int
    slew_ps: int = 50
    write_start_ps: int = 100
    write_end_ps: int = 1100
    first_cycle_ps: int = 1300
    period_ps: int = 3500
    precharge_ps: int = 1500
    wordline_gap_ps: int = 100
    release_ps: int = 200
    wordline_hold_ps: int = 200
    cycles: int = 3
    step_ps: int = 10

    def start(self, cycle):
        return self.first_cycle_ps + cycle * self.period_ps

    def precharge_end(self, cycle):
        return self.start(cycle) + self.precharge_ps

    def wordline(self, cycle):
        return self.precharge_end(cycle) + self.wordline_gap_ps

    def end(self, cycle):
        return self.start(cycle + 1)

    @property
    def stop_ps(self):
        return self.start(self.cycles)


def word_read(port, cycle):
    """The word that a port reads in a cycle: ports 0 and 1 read word 0 in even cycles, ports 2 and 3 in odd ones"""
    return (cycle + port // 2) % 2


def timed_reads(schedule):
    """[(port, cycle)] of every read that moves DOUT: the first read of each port, whose latch starts at the other
    value, and every read of a word other than the one that the port read before"""
    return [(port, cycle) for cycle in range(schedule.cycles) for port in range(4)
            if cycle == 0 or word_read(port, cycle) != word_read(port, cycle - 1)]


def judged_reads(schedule):
    """[(port, cycle)] of the reads that the margins judge: every read of word 0 after the first cycle, which follows
    a read of word 1 and meets the harmful neighbours and write-bitline edges"""
    return [(port, cycle) for cycle in range(1, schedule.cycles) for port in range(4) if word_read(port, cycle) == 0]


def reads_zero(bit, word=0):
    """Whether a read of the word reads 0 (RBL stays high and DOUT goes high) in this bit; word 0 reads 0 in
    READ_ZERO_BITS and every other word holds the inverse"""
    return (bit in READ_ZERO_BITS) == (word == 0)


def latch_states(design):
    """[(DOUT net, DOUTB net, DOUT level)] that set each output latch at power-up to the value opposite its port's
    first read, with DOUTB named as in the flat extracted tile"""
    states = []
    for port in range(4):
        for bit in range(design["tile"]["bits"]):
            level = 0 if reads_zero(bit, word_read(port, 0)) else 1
            states.append((f"DOUT{port}_{bit}", f"xtile.xa{port}_{bit}_doutb", level))
    return states


def cell_states(design):
    """[(S net, Q net, Q level)] that start each storage cell at power-up at the value opposite the one that the
    testbench writes, with S and Q named as in the flat extracted tile"""
    tile = design["tile"]
    return [(f"xtile.xc{word}_{bit}_s", f"xtile.xc{word}_{bit}_q", 1 if reads_zero(bit, word) else 0)
            for word in range(tile["words"]) for bit in range(tile["bits"])]


def pwl(points):
    return "pwl(" + " ".join(f"{time_ps}p {level}" for time_ps, level in points) + ")"


def pulse_train(schedule, low_at, high_at, idle="{vdd}"):
    """A PWL input that idles at idle and moves to the other level between each (low_at, high_at) pair"""
    other = "0" if idle == "{vdd}" else "{vdd}"
    points = [(0, idle)]
    for start, stop in zip(low_at, high_at):
        points += [(start, idle), (start + schedule.slew_ps, other), (stop, other), (stop + schedule.slew_ps, idle)]
    return pwl(points)


def write_sources(design, schedule):
    """Sources of the write bitlines and write wordlines"""
    tile = design["tile"]
    high, low = "{vdd}", "0"
    slew = schedule.slew_ps
    lines = []

    # write the pattern, then give both write bitlines the harmful edge in every precharge
    for bit in range(tile["bits"]):
        zero = reads_zero(bit)
        before, after = (high, low) if zero else (low, high)
        for port in range(2):
            # S is the complement of Q, so a word that must hold Q = 0 is written with a high bitline
            word_zero = port == 0
            written = high if zero == word_zero else low
            points = [(0, written), (schedule.write_end_ps + slew, written)]
            for cycle in range(schedule.cycles):
                start, edge = schedule.start(cycle), schedule.precharge_end(cycle) - slew
                points += [(start, points[-1][1]), (start + slew, before), (edge, before), (edge + slew, after)]
            lines.append(f"vwbl{port}_{bit} WBL{port}_{bit} 0 {pwl(points)}")

    # pulse WWL0 of word 0 and WWL1 of every other word
    window = [(schedule.write_start_ps, low), (schedule.write_start_ps + slew, high), (schedule.write_end_ps, high),
              (schedule.write_end_ps + slew, low)]
    for word in range(tile["words"]):
        for port in range(2):
            on = (port == 0) == (word == 0)
            if on:
                lines.append(f"vwwl{port}_{word} WWL{port}_{word} 0 {pwl(window)}")
                lines.append(f"vwwlb{port}_{word} WWLB{port}_{word} 0 {pwl([(time_ps, low if level == high else high) for time_ps, level in window])}")
            else:
                lines.append(f"vwwl{port}_{word} WWL{port}_{word} 0 0")
                lines.append(f"vwwlb{port}_{word} WWLB{port}_{word} 0 {{vdd}}")
    return lines


def pin_drivers(design, schedule, reads=None):
    """[{pin, role, input}] of the inverters that drive PCHB, RWL and SE, each from an inverted input.
    reads gives the word that each port reads in each cycle, or None where the port idles and stays precharged;
    by default every port reads in every cycle as word_read says."""
    tile = design["tile"]
    if reads is None:
        reads = [[word_read(port, cycle) for port in range(4)] for cycle in range(schedule.cycles)]
    reading = {port: [cycle for cycle, words in enumerate(reads) if words[port] is not None] for port in range(4)}
    drivers = []

    # release precharge for each evaluate phase, with the input high from power-up to the end of each precharge
    for port in range(4):
        starts = [schedule.precharge_end(cycle) for cycle in reading[port]]
        stops = [schedule.end(cycle) - schedule.slew_ps for cycle in reading[port]]
        drivers.append({"pin": f"PCHB{port}", "role": "pchb", "input": pulse_train(schedule, starts, stops)})

    # raise each read wordline in the cycles that read its word
    for port in range(4):
        for word in range(tile["words"]):
            starts = [schedule.wordline(cycle) for cycle in reading[port] if reads[cycle][port] == word]
            stops = [start + schedule.se_delay_ps + schedule.wordline_hold_ps for start in starts]
            drivers.append({"pin": f"RWL{port}_{word}", "role": "rwl", "input": pulse_train(schedule, starts, stops)})

    # raise SE in every cycle that the port reads
    for port in range(4):
        starts = [schedule.wordline(cycle) + schedule.se_delay_ps for cycle in reading[port]]
        stops = [schedule.end(cycle) - schedule.release_ps for cycle in reading[port]]
        drivers.append({"pin": f"SE{port}", "role": "se", "input": pulse_train(schedule, starts, stops)})
    return drivers


def vectors(design):
    """Names of the waveforms that the deck writes, in order"""
    bits = range(design["tile"]["bits"])
    names = [f"v(pchb{port})" for port in range(4)]
    names += [f"v(rwl{port}_{word})" for port in range(4) for word in (0, 1)]
    names += [f"v(se{port})" for port in range(4)]
    names += [f"v(dout{port}_{bit})" for port in range(4) for bit in bits]
    names += [f"v(xtile.rbl{port}_{bit})" for port in range(4) for bit in bits]
    names += [f"v(xtile.ref{port})" for port in range(4)]
    return names + ["i(vtile)"]


def instance_ports(design):
    """Nets of the tile's instance in a testbench, with its supply on vtile"""
    return [{"VDD": "vtile", "VSS": "0"}.get(pin, pin) for pin in netlist.tile_ports(design)]


def render(design, schedule=None):
    """The text of benches/read.sp"""
    schedule = schedule or Schedule(se_delay_ps=round(design["tile"]["read"]["se_delay"] * 1000))
    tile = design["tile"]
    outputs = [f"DOUT{port}_{bit}" for port in range(4) for bit in range(tile["bits"])]
    drivers = [DRIVERS[role].context() | {"role": role} for role in DRIVERS]
    return netlist.template("read_bench.sp.j2").render(
        tile=tile["name"], words=tile["words"], period_ps=schedule.period_ps, precharge_ps=schedule.precharge_ps,
        slew_ps=schedule.slew_ps, se_delay_ps=schedule.se_delay_ps, hold_ps=schedule.wordline_hold_ps,
        release_ps=schedule.release_ps, cycles=schedule.cycles, drivers=drivers,
        write_sources=write_sources(design, schedule), pins=pin_drivers(design, schedule), outputs=outputs,
        latches=latch_states(design), cells=cell_states(design),
        ports=instance_ports(design), step_ps=schedule.step_ps, stop_ps=schedule.stop_ps, vectors=vectors(design))


def scaled(text, factor):
    """The netlist text with every capacitor on a read bitline or reference line multiplied by factor, and their count"""
    lines, count = [], 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Cc" and any(LINE.match(net) for net in fields[1:3]):
            if len(fields) != 4:
                raise ReadError(f"capacitor line {line!r} is not a name, two nets and a value")
            line = f"{fields[0]} {fields[1]} {fields[2]} {coupling.value(fields[3]) * factor!r}"
            count += 1
        lines.append(line)
    return "\n".join(lines) + "\n", count


def factor_of(cap, table=None):
    """The wiring factor of a corner's cap setting: the extraction styles' high or low ratio, else 1"""
    if cap not in ("high", "low"):
        return 1.0
    return (table or wiring_factor.factors())[cap]


# Measurement

def read_waveforms(path, names):
    """{name: array} with 'time' from a wrdata file written with one scale and vector names"""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if not lines:
        raise ReadError(f"{path.name} is empty")
    header = lines[0].split()
    expected = ["time", *[name.lower() for name in names]]
    if [name.lower() for name in header] != expected:
        raise ReadError(f"{path.name} holds {' '.join(header[:6])} ..., not the deck's vectors")
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ReadError(f"{path.name}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(expected) or len(rows) < 2:
        raise ReadError(f"{path.name} has rows of the wrong width or too few of them")
    if not np.all(np.isfinite(rows)) or not np.all(np.diff(rows[:, 0]) > 0):
        raise ReadError(f"{path.name} holds a value that is not finite or a time that does not rise")
    return {name: rows[:, index] for index, name in enumerate(expected)}


def crossings(time, values, level, after=-np.inf, before=np.inf):
    """[(time, rising)] of every crossing of level between time points in (after, before], interpolated"""
    low, high = values[:-1], values[1:]
    inside = (time[1:] > after) & (time[1:] <= before)
    found = []
    for index in np.nonzero(inside & (((low < level) & (level <= high)) | ((low > level) & (level >= high))))[0]:
        fraction = (level - low[index]) / (high[index] - low[index])
        found.append((float(time[index] + fraction * (time[index + 1] - time[index])), bool(high[index] > low[index])))
    return found


def crossing(time, values, level, rising, after, before):
    """The first time in (after, before) at which values cross level in the given direction, or None"""
    return next((when for when, up in crossings(time, values, level, after, before) if up == rising), None)


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise ReadError(f"{when * 1e9:.3f} ns is outside the run")
    return float(np.interp(when, time, values))


def edge(waves, name, level, rising, after, before):
    when = crossing(waves["time"], waves[name], level, rising, after, before)
    if when is None:
        raise ReadError(f"{name} has no {'rising' if rising else 'falling'} edge between {after * 1e9:.2f} and {before * 1e9:.2f} ns")
    return when


def balance(read_zero, read_one):
    """The read-0 margin over the sum of both; where the sum is not positive, 0 or 1 toward the smaller margin"""
    total = read_zero + read_one
    if total <= 0:
        return 0.0 if read_zero <= read_one else 1.0
    return read_zero / total


def read_edges(waves, schedule, port, cycle, half):
    """RWL 50%, SE 50% and the end of a port's read in a cycle, in s"""
    start, end = schedule.start(cycle) * 1e-12, schedule.end(cycle) * 1e-12
    rwl = edge(waves, f"v(rwl{port}_{word_read(port, cycle)})", half, True, start, end)
    se = edge(waves, f"v(se{port})", half, True, rwl, end)
    return rwl, se, end


def measure(waves, design, schedule, vdd):
    """Figures of the read testbench from its waveforms, in ns, mV, fJ and mV/ns"""
    bits = range(design["tile"]["bits"])
    half = vdd / 2
    ps = 1e-12
    figures, access, margins, slopes = {}, {}, {}, {}
    time = waves["time"]

    # refuse a schedule that leaves a first read untimed or a port without judged margins
    timed, judged = timed_reads(schedule), judged_reads(schedule)
    for port in range(4):
        if (port, 0) not in timed:
            raise ReadError(f"the schedule leaves the first read of port {port} untimed")
        if not any(read == port for read, _ in judged):
            raise ReadError(f"the schedule times no read of port {port} that the margins judge")

    # time every read that moves DOUT, keeping the worst of each port and data value, first reads apart
    for port, cycle in timed:
        word = word_read(port, cycle)
        rwl, _, end = read_edges(waves, schedule, port, cycle, half)
        for bit in bits:
            zero = reads_zero(bit, word)
            dout = waves[f"v(dout{port}_{bit})"]
            # A first read of the value that the latch already holds would give no edge, so the run is refused.
            if cycle == 0 and (value_at(time, dout, rwl) > half) == zero:
                raise ReadError(f"DOUT{port}_{bit} holds the value of its first read before the read; "
                                f"its latch's power-up state was not set")
            when = crossing(time, dout, half, zero, rwl, end)
            key = (cycle == 0, port, 0 if zero else 1)
            access[key] = max(access.get(key, 0.0), (end if when is None else when) - rwl)

    # judge the margins of the reads of word 0 after the first cycle
    for port, cycle in judged:
        rwl, se, end = read_edges(waves, schedule, port, cycle, half)
        figures[f"se_delay_p{port}"] = (se - rwl) * 1e9
        ref = waves[f"v(xtile.ref{port})"]
        figures[f"ref_at_se_p{port}"] = value_at(time, ref, se)
        for bit in bits:
            zero = reads_zero(bit)
            rbl = waves[f"v(xtile.rbl{port}_{bit})"]
            sign = 1 if zero else -1
            margin = (sign * (value_at(time, rbl, se) - value_at(time, ref, se)) * 1e3,
                      sign * (value_at(time, rbl, se + SETTLE_PS * ps) - value_at(time, ref, se + SETTLE_PS * ps)) * 1e3)
            margins[port, bit] = tuple(map(min, margins.get((port, bit), margin), margin))
            if not zero:
                level = value_at(time, rbl, rwl)
                first = crossing(time, rbl, level - SLOPE_FROM_MV / 1e3, False, rwl, end)
                last = crossing(time, rbl, level - SLOPE_TO_MV / 1e3, False, rwl, end)
                if first is not None and last is not None:
                    slopes[port, bit] = (SLOPE_TO_MV - SLOPE_FROM_MV) / ((last - first) * 1e9)

    # worst of each figure and the balance of each port
    for port in range(4):
        zero = min(margins[port, bit][0] for bit in bits if reads_zero(bit))
        one = min(margins[port, bit][0] for bit in bits if not reads_zero(bit))
        figures[f"read0_margin_p{port}"], figures[f"read1_margin_p{port}"] = zero, one
        figures[f"balance_p{port}"] = balance(zero, one)
        for data, chosen in ((0, True), (1, False)):
            picked = [bit for bit in bits if reads_zero(bit) == chosen]
            figures[f"access_p{port}d{data}"] = access[False, port, data] * 1e9
            figures[f"first_access_p{port}d{data}"] = access[True, port, data] * 1e9
            figures[f"settled_margin_p{port}d{data}"] = min(margins[port, bit][1] for bit in picked)
        found = [slopes[port, bit] for bit in bits if (port, bit) in slopes]
        if found:
            figures[f"slope_p{port}"] = min(found)
    figures["access_time"] = max(access.values()) * 1e9
    figures["sense_swing"] = min(margin for margin, _ in margins.values())
    figures["balance"] = [figures[f"balance_p{port}"] for port in range(4)]

    # supply energy of the last cycle, shared among its reads
    last = schedule.cycles - 1
    inside = (time >= schedule.start(last) * ps) & (time <= schedule.end(last) * ps)
    if inside.sum() < 2:
        raise ReadError("the last cycle holds too few time points for its energy")
    energy = -vdd * np.trapezoid(waves["i(vtile)"][inside], time[inside])
    figures["read_energy"] = energy / (4 * len(bits)) * 1e15
    return figures


def printed(figures):
    """The 'name = value' lines of the figures, one line for each value of a list"""
    lines = []
    for name, value in figures.items():
        for item in value if isinstance(value, list) else [value]:
            lines.append(f"{name} = {item:.6g}")
    return lines


# Runs

def deck_text(header, netlist_path, body, title="read testbench"):
    return f"* {title}\n.include \"{header}\"\n.include \"{netlist_path}\"\n{body}\n.end\n"


def simulate(body, tile_text, factor, folder, header, waveforms, names):
    """Run a deck on the tile's netlist with its lines scaled by factor; its waveforms and the run's own figures"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, count = scaled(tile_text, factor)
    if factor != 1.0 and count == 0:
        raise ReadError("the netlist holds no capacitor on a read bitline or reference line to scale")
    (folder / "tile.spice").write_text(text)
    (folder / waveforms).unlink(missing_ok=True)

    # run ngspice on one thread
    started = time.monotonic()
    title = f"{Path(waveforms).stem} testbench"
    log, problems = spice.run_deck(folder, deck_text(header, folder / "tile.spice", body, title))
    seconds = time.monotonic() - started
    problems += [line.strip() for line in log.splitlines() if IGNORED.search(line)]
    if problems:
        raise ReadError(problems[0])
    waves = read_waveforms(folder / waveforms, names)
    return waves, {"wiring_factor": factor, "scaled_capacitors": count, "simulation_time_s": seconds}


def run(body, tile_text, factor, folder, header, design, schedule, vdd):
    """Run the read deck on the tile's netlist with its lines scaled by factor, and measure it"""
    waves, facts = simulate(body, tile_text, factor, folder, header, WAVEFORMS, vectors(design))
    return measure(waves, design, schedule, vdd) | facts


def setting(corner_name, netlist_path, folder, study):
    """The run folder, model header, tile netlist, cap setting and supply of a run, from sign-off's environment
    or, outside sign-off, from a corner name and a netlist"""
    if corner_name:
        corner = spice.resolve(corner_name)
        folder = (folder or sizes.ROOT / "build" / "studies" / study / corner.name).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(spice.header(corner))
        tile_path, cap, vdd = netlist_path, corner.cap, corner.vdd
    else:
        environment = {key: os.environ.get(f"SIGNOFF_{key}") for key in ("DIR", "HEADER", "NETLIST", "CAP", "VDD")}
        missing = [key for key, value in environment.items() if value is None]
        if missing:
            raise ReadError(f"SIGNOFF_{missing[0]} is not set; give --corner and --netlist outside sign-off")
        folder, header, tile_path = Path(environment["DIR"]), environment["HEADER"], Path(environment["NETLIST"])
        cap, vdd = environment["CAP"], float(environment["VDD"])
    if tile_path is None or not tile_path.is_file():
        raise ReadError(f"the tile netlist {tile_path} is missing")
    return folder, header, tile_path, cap, vdd


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the read testbench on a tile netlist and print its figures")
    parser.add_argument("deck", nargs="?", type=Path, help="the rendered deck; default: render it from the sizes file")
    parser.add_argument("--corner", help="run outside sign-off at this locked corner")
    parser.add_argument("--netlist", type=Path, help="the tile's netlist outside sign-off")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--se-delay", type=float, help="SE delay in ns in place of the sizes file's")
    parser.add_argument("--hold", type=int, default=Schedule.wordline_hold_ps, help="ps from SE to the read wordline's fall")
    parser.add_argument("--precharge-time", type=int, default=Schedule.precharge_ps, help="ps of each precharge phase")
    parser.add_argument("--sizes", type=Path, default=sizes.SIZES)
    parser.add_argument("--write", type=Path, help="write the rendered deck here and stop")
    options = parser.parse_args(argv)

    design = sizes.load(options.sizes)
    delay = options.se_delay if options.se_delay is not None else design["tile"]["read"]["se_delay"]
    schedule = Schedule(se_delay_ps=round(delay * 1000), wordline_hold_ps=options.hold,
                        precharge_ps=options.precharge_time, period_ps=options.precharge_time + Schedule.period_ps - Schedule.precharge_ps)
    body = options.deck.read_text() if options.deck else render(design, schedule)
    return command("read", body, options, lambda tile_text, factor, folder, header, vdd:
                   run(body, tile_text, factor, folder, header, design, schedule, vdd))


def command(name, body, options, run_tile):
    """Write the deck and stop, or run it on the tile at sign-off's corner or the options' and print its figures;
    run_tile takes the netlist text, wiring factor, folder, header and supply"""
    if options.write:
        options.write.write_text(body)
        print(f"wrote {options.write}")
        return 0

    # take the corner from sign-off or from the options
    try:
        folder, header, tile_path, cap, vdd = setting(options.corner, options.netlist, options.folder, name)
        print(f"{name}: running {tile_path.name} in {folder}", file=sys.stderr, flush=True)
        figures = run_tile(tile_path.read_text(), factor_of(cap), folder, header, vdd)
    except (ReadError, ValueError, OSError, spice.SimulationError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(printed(figures)), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
