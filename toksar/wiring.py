"""Wiring of the tile's lines"""

import argparse
import copy
import csv
import math
import re
import sys
import time
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

from toksar import coupling, design as sizes
from toksar.layout import rf_tile
from toksar.studies import wiring_factor

GDS = wiring_factor.GDS
FOLDER = sizes.ROOT / "build" / "wiring"
TABLE = sizes.ROOT / "design" / "wiring.csv"
CONTROL_TABLE = sizes.ROOT / "design" / "control_wiring.csv"
STYLE = wiring_factor.STYLES["nominal"]
SHORT_WORDS = 8
PORTS = wiring_factor.PORTS
BITS = wiring_factor.BITS
WRITE_PORTS = 2

LINES = [f"rbl{port}" for port in range(PORTS)] + [f"ref{port}" for port in range(PORTS)] + \
        [f"wbl{port}" for port in range(WRITE_PORTS)]
CLASSES = [f"rbl{port}" for port in range(PORTS)] + [f"wbl{port}" for port in range(WRITE_PORTS)] + \
          [f"{kind}_{side}" for kind in ("rwl", "wwl", "ref", "pchb", "se", "dout", "amp") for side in ("own", "other")] + \
          ["s", "q", "other_bit", "supply", "other"]
COLUMNS = ["line", "net", "words", "amplifiers", "per_word_fF", "per_amplifier_fF"]
HEIGHTS = ("cell_height_um", "amplifier_height_um", "channel_height_um")
CONTROLS = [f"{kind}{port}" for kind in ("rwl", "pchb", "se") for port in range(PORTS)]
CONTROL_NET = re.compile(r"(rwl|pchb|se)(\d+)(?:_(\d+))?")
READ_LINE = re.compile(r"rbl\d+_\d+|ref\d+")
NODES = ("S", "Q")
REMAINDER = 0.01  # largest share of a write bitline's wiring allowed outside the array, which has no amplifier to go to
ROUNDING = 1e-4  # largest share of a line's total that the table's five decimals may lose

TABLE_LINE = re.compile(r"(rbl|ref|wbl)(\d+)")
FLAT_LINE = re.compile(r"(rbl|wbl)(\d+)_(\d+)|(ref)(\d+)")
NAMED = re.compile(r"(rbl|wbl|dout)(\d+)_(\d+)|(rwl|wwlb?)(\d+)_(\d+)|(ref|pchb|se)(\d+)|([sq])_(\d+)_(\d+)|(vdd|vss)")
HEIGHT_LINE = re.compile(r"#\s*heights:\s*(.*)")


class WiringError(ValueError):
    pass


class Row(NamedTuple):
    words: int
    amplifiers: int
    per_word_fF: float
    per_amplifier_fF: float


class Wiring(dict):
    """{(line, net): Row} of the table, with the cell's, amplifier's and channel's heights it was taken at"""

    def __init__(self, rows, heights):
        super().__init__(rows)
        self.heights = heights


# Floorplan

def amplifiers_passed(line):
    """Amplifier rows that a table line runs through.

    A read bitline of port k passes the amplifiers of ports 0 to k-1 and ends in its own. Each of the four replica
    tracks of a reference line passes the same rows beside the amplifiers, and the line drops into its four own
    amplifiers. A write bitline stays in the array.
    """
    kind, port = parse_line(line)
    return {"rbl": port + 1, "ref": BITS * (port + 1), "wbl": 0}[kind]


def parse_line(line):
    match = TABLE_LINE.fullmatch(line)
    if not match or line not in LINES:
        raise WiringError(f"{line!r} is not one of the table's lines {', '.join(LINES)}")
    return match[1], int(match[2])


def heights(design):
    """{height: um} of the storage cell, the amplifier and the channel above it, from the tile generator's plan"""
    plan = rf_tile.place(design)
    return {"cell_height_um": plan.cell.height / 1000, "amplifier_height_um": plan.amplifier.height / 1000,
            "channel_height_um": rf_tile.CHANNEL / 1000}


# Net classes

def amplifier_nodes(text):
    """{unnamed net: (port, bit)} of every net inside an amplifier.

    Unnamed nets that share a device are joined into groups, and a group whose devices reach DOUTk_b lies in
    that amplifier. No other block of the tile has a device on DOUT.
    """
    parent = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    # join the unnamed terminals of each device, and note the named ones
    touched = []
    for number, line in coupling.lines(text):
        if line[0] not in "Xx":
            continue
        fields = line.split()
        if len(fields) < 6 or not fields[5].startswith("sky130_fd_pr__"):
            raise WiringError(f"netlist line {number} is not a four-terminal kit device: {line[:80]!r}")
        terminals = fields[1:5]
        unnamed = [net for net in terminals if net.endswith("#")]
        for net in unnamed[1:]:
            parent[root(net)] = root(unnamed[0])
        if unnamed:
            touched.append((unnamed[0], [net for net in terminals if not net.endswith("#")]))

    # find the one DOUT of each group
    outputs = {}
    for net, named in touched:
        for other in named:
            match = re.fullmatch(r"dout(\d+)_(\d+)", other.lower())
            if match:
                outputs.setdefault(root(net), set()).add((int(match[1]), int(match[2])))
    nodes = {}
    for net in parent:
        found = outputs.get(root(net), set())
        if len(found) > 1:
            raise WiringError(f"the unnamed net {net} joins the amplifiers of {sorted(found)} through devices")
        if found:
            nodes[net] = next(iter(found))
    return nodes


def classify(line, net, nodes):
    """The class of net as seen from a flat line (rbl2_1, ref0 or wbl1_3)"""
    match = FLAT_LINE.fullmatch(line)
    if not match:
        raise WiringError(f"{line!r} is not a read bitline, reference line or write bitline of the flat tile")
    kind = match[1] or match[4]
    port = int(match[2] or match[5])
    bit = int(match[3]) if match[3] is not None else None
    read_port = port if kind in ("rbl", "ref") else None
    write_port = port if kind == "wbl" else None

    def own(of_port, side_bit=None):
        return of_port == read_port and (bit is None or side_bit is None or side_bit == bit)

    def same_bit(other_bit):
        return bit is None or other_bit == bit

    # unnamed nets, inside an amplifier or not
    if net.endswith("#"):
        if net not in nodes:
            return "other"
        return "amp_own" if own(*nodes[net]) else "amp_other"

    found = NAMED.fullmatch(net.lower())
    if not found:
        raise WiringError(f"{line} couples to {net}, which no class names")
    if found[1]:
        name, number, other_bit = found[1], int(found[2]), int(found[3])
        if name == "dout":
            return "dout_own" if own(number, other_bit) else "dout_other"
        return f"{name}{number}" if same_bit(other_bit) else "other_bit"
    if found[4]:
        name, number = found[4], int(found[5])
        if name == "rwl":
            return "rwl_own" if number == read_port else "rwl_other"
        return "wwl_own" if number == write_port else "wwl_other"
    if found[7]:
        return f"{found[7]}_own" if found[8] and int(found[8]) == read_port else f"{found[7]}_other"
    if found[9]:
        return found[9] if same_bit(int(found[10])) else "other_bit"
    return "supply"


def flat_lines():
    return [f"rbl{port}_{bit}" for port in range(PORTS) for bit in range(BITS)] + \
           [f"ref{port}" for port in range(PORTS)] + \
           [f"wbl{port}_{bit}" for port in range(WRITE_PORTS) for bit in range(BITS)]


def reduce(text):
    """{table line: {class: fF}} of a flat extraction, with the bitlines' figures the mean of their bits"""
    wanted = flat_lines()
    caps, names = wiring_factor.named_lines(text, wanted)
    nodes = amplifier_nodes(wiring_factor.uncommented(text)[0])

    # sum each flat line's capacitors by class
    flat = {}
    for line in wanted:
        sums = dict.fromkeys(CLASSES, 0.0)
        total, coupled = coupling.couplings(caps, names[line], supplies=())
        for net, farads in coupled.items():
            sums[classify(line, net, nodes)] += farads * 1e15
        if not math.isclose(sum(sums.values()), total * 1e15, rel_tol=1e-9):
            raise WiringError(f"the classes of {line} do not add up to its total of {total * 1e15:.3f} fF")
        flat[line] = sums

    # take the mean over the bits of each bitline
    found = {}
    for line in LINES:
        members = [flat[name] for name in flat if name == line or name.startswith(f"{line}_")]
        found[line] = {net: sum(sums[net] for sums in members) / len(members) for net in CLASSES}
    return found


def control_line(net):
    """The control line (rwl2, pchb0, se3) of a flat net, or None"""
    match = CONTROL_NET.fullmatch(net.lower())
    return f"{match[1]}{match[2]}" if match else None


def check_controls(found, source):
    """Refuse control capacitors that leave a control line without any"""
    present = {control_line(net) for key in found for net in key} - {None}
    missing = [line for line in CONTROLS if line not in present]
    if missing:
        raise WiringError(f"{source} has no capacitor on the control line {missing[0]}")


def controls(text):
    """{(net, other): fF} of every capacitor on a read wordline, precharge line or sense-enable line of the flat
    tile, under its flat names, with its supplies as VSS. Capacitors to the read lines are left to the lines' own
    rows and those to the amplifiers' inner nets to the amplifiers' own extraction, and a net that no column
    model carries is taken as VSS."""
    text, _ = wiring_factor.uncommented(text)
    inner = {net.lower() for net in amplifier_nodes(text)}
    found = {}
    for (first, second), farads in coupling.capacitors(text).items():
        net, other = sorted((first.lower(), second.lower()), key=lambda name: control_line(name) is None)
        if control_line(net) is None or READ_LINE.fullmatch(other) or other in inner:
            continue
        key = tuple(sorted((net, other))) if control_line(other) else (net, "vss")
        found[key] = found.get(key, 0.0) + farads * 1e15
    check_controls(found, "the netlist")
    return dict(sorted(found.items()))


def control_text(found, source):
    lines = [f"# Generated by python -m toksar.wiring from an ngspice() extraction of {source}; do not edit",
             "# capacitors of the control lines in fF, under the flat tile's names, without those to the read lines",
             "# and to the amplifiers' inner nets", "net,other,fF"]
    return "\n".join(lines + [f"{net},{other},{fixed(value)}" for (net, other), value in found.items()]) + "\n"


def load_controls(path=CONTROL_TABLE):
    """{(net, other): fF} of the committed control wiring"""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path} is missing; run `python -m toksar.wiring` to write it")
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not rows or rows[0] != "net,other,fF":
        raise WiringError(f"{path.name} does not start with the header net,other,fF")
    found = {}
    for row in rows[1:]:
        fields = row.split(",")
        if len(fields) != 3 or not CONTROL_NET.fullmatch(fields[0]) or (fields[0], fields[1]) in found:
            raise WiringError(f"{path.name}: {row!r} is not a control line, another net and its wiring")
        if fields[1] != "vss" and not CONTROL_NET.fullmatch(fields[1]):
            raise WiringError(f"{path.name}: {row!r} couples to {fields[1]!r}, neither VSS nor a control line")
        found[(fields[0], fields[1])] = finite(fields[2], "fF", f"{path.name} {fields[0]} to {fields[1]}")
    check_controls(found, path.name)
    return found


# Split

def split(long, short, words, short_words):
    """{(line, net): Row} from the class sums of a tile of words and of one of short_words.

    The part per word is the difference over the extra words, and what remains of the long tile goes to the
    amplifiers the line passes. A write bitline passes none, so its whole wiring is given per word once its
    remainder is found negligible.
    """
    if not 0 < short_words < words:
        raise WiringError(f"the short tile must have fewer words than {words}, not {short_words}")
    rows = {}
    for line in LINES:
        amplifiers = amplifiers_passed(line)
        per_word = {net: (long[line][net] - short[line][net]) / (words - short_words) for net in CLASSES}
        remainder = {net: long[line][net] - words * per_word[net] for net in CLASSES}

        # check a write bitline leaves nothing outside the array
        if amplifiers == 0:
            total = sum(long[line].values())
            if abs(sum(remainder.values())) > REMAINDER * total:
                raise WiringError(f"{line} has {sum(remainder.values()):.3f} fF of its {total:.3f} fF outside the "
                                  f"array, where no amplifier takes it")
            rows |= {(line, net): Row(words, 0, long[line][net] / words, 0.0) for net in CLASSES}
            continue
        rows |= {(line, net): Row(words, amplifiers, per_word[net], remainder[net] / amplifiers) for net in CLASSES}
    return rows


def capacitance_fF(table, line, net, words=None, amplifiers=None, cell_scale=1.0, amplifier_scale=1.0):
    """fF of one line's wiring to one class, at the table's counts unless given, with the parts per word and per
    amplifier scaled by the ratios of a candidate's cell height and amplifier row to the table's"""
    try:
        row = table[(line, net)]
    except KeyError:
        raise WiringError(f"the wiring table has no row for {line} to {net}") from None
    words = row.words if words is None else words
    amplifiers = row.amplifiers if amplifiers is None else amplifiers
    for name, value in (("words", words), ("amplifiers", amplifiers), ("cell_scale", cell_scale),
                        ("amplifier_scale", amplifier_scale)):
        if not math.isfinite(value) or value < 0:
            raise WiringError(f"{name} = {value!r} is not a finite number of 0 or more")
    return words * cell_scale * row.per_word_fF + amplifiers * amplifier_scale * row.per_amplifier_fF


def total_fF(table, line, **counts):
    """fF of one line's wiring to every class, with capacitance_fF's counts and scales"""
    return sum(capacitance_fF(table, line, net, **counts) for net in CLASSES)


def scales(table, cell_height_um, amplifier_height_um):
    """(cell_scale, amplifier_scale) of a candidate against the table's heights.

    The part per amplifier covers a row of amplifier and channel, and the channel keeps its height.
    """
    drawn = table.heights
    for name, value in (("cell_height_um", cell_height_um), ("amplifier_height_um", amplifier_height_um)):
        if not math.isfinite(value) or value <= 0:
            raise WiringError(f"{name} = {value!r} is not a positive height")
    row = drawn["amplifier_height_um"] + drawn["channel_height_um"]
    return (cell_height_um / drawn["cell_height_um"],
            (amplifier_height_um + drawn["channel_height_um"]) / row)


# Table file

def fixed(value):
    """value with five decimals, and no minus sign on a zero"""
    return f"{round(value, 5) + 0.0:.5f}"


def table_text(rows, source, short_words, drawn):
    lines = [f"# Generated by python -m toksar.wiring from {STYLE} extractions of {source} and of a "
             f"copy with {short_words} words; do not edit",
             "# heights: " + ", ".join(f"{name}={drawn[name]:.3f}" for name in HEIGHTS),
             ",".join(COLUMNS)]
    for line in LINES:
        for net in CLASSES:
            row = rows[(line, net)]
            lines.append(f"{line},{net},{row.words},{row.amplifiers},{fixed(row.per_word_fF)},"
                         f"{fixed(row.per_amplifier_fF)}")
    return "\n".join(lines) + "\n"


def read_heights(comments):
    for comment in comments:
        match = HEIGHT_LINE.fullmatch(comment.strip())
        if not match:
            continue
        found = {}
        for field in match[1].split(","):
            name, _, value = field.strip().partition("=")
            try:
                found[name] = float(value)
            except ValueError:
                raise WiringError(f"the heights line gives {field.strip()!r}, not NAME=NUMBER") from None
            if not math.isfinite(found[name]) or found[name] <= 0:
                raise WiringError(f"the heights line gives {field.strip()!r}, not a positive height")
        if sorted(found) != sorted(HEIGHTS):
            raise WiringError(f"the heights line names {', '.join(found)}, not {', '.join(HEIGHTS)}")
        return found
    raise WiringError(f"the table has no '# heights:' line giving {', '.join(HEIGHTS)}")


def whole(field, least, name, where):
    if not re.fullmatch(r"\d+", field.strip()) or int(field) < least:
        raise WiringError(f"{where} has {name} {field!r}, not a whole number of {least} or more")
    return int(field)


def finite(field, name, where):
    try:
        value = float(field)
    except ValueError:
        raise WiringError(f"{where} has {name} {field!r}, not a number") from None
    if not math.isfinite(value):
        raise WiringError(f"{where} has {name} {field!r}, not a finite number")
    return value


def read_table(text):
    """A Wiring of the table's text, refusing a garbled, repeated or missing row or a wrong header"""
    comments = [line for line in text.splitlines() if line.startswith("#")]
    body = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    drawn = read_heights(comments)
    rows = list(csv.reader(body))
    if not rows or [field.strip() for field in rows[0]] != COLUMNS:
        raise WiringError(f"the table does not begin with the header {','.join(COLUMNS)}")

    # read each row
    found = {}
    for row_number, fields in enumerate(rows[1:], 2):
        where = f"row {row_number}"
        if len(fields) != len(COLUMNS):
            raise WiringError(f"{where} has {len(fields)} fields, not {len(COLUMNS)}: {','.join(fields)!r}")
        line, net = fields[0].strip(), fields[1].strip()
        if line not in LINES:
            raise WiringError(f"{where} names the line {line!r}, not one of {', '.join(LINES)}")
        if net not in CLASSES:
            raise WiringError(f"{where} names the class {net!r}, not one of {', '.join(CLASSES)}")
        where = f"row {row_number} ({line} to {net})"
        if (line, net) in found:
            raise WiringError(f"{where} repeats its line and class")
        found[(line, net)] = Row(whole(fields[2], 1, "words", where), whole(fields[3], 0, "amplifiers", where),
                                 finite(fields[4], "per_word_fF", where), finite(fields[5], "per_amplifier_fF", where))

    # every class of every line, with one count of words and amplifiers a line
    missing = [line for line in LINES if not any(key[0] == line for key in found)]
    if missing:
        raise WiringError(f"the table has no row for the line {', '.join(missing)}")
    for line in LINES:
        absent = [net for net in CLASSES if (line, net) not in found]
        if absent:
            raise WiringError(f"the table has no row for {line} to {', '.join(absent)}")
        counts = {(found[(line, net)].words, found[(line, net)].amplifiers) for net in CLASSES}
        if len(counts) != 1:
            raise WiringError(f"the rows of {line} give different counts of words and amplifiers: {sorted(counts)}")
        if found[(line, CLASSES[0])].amplifiers == 0 and any(found[(line, net)].per_amplifier_fF for net in CLASSES):
            raise WiringError(f"{line} passes no amplifier but has a part per amplifier")
        if total_fF(found, line) <= 0:
            raise WiringError(f"{line} has no positive wiring in the table")
    return Wiring(found, drawn)


def load(path=TABLE):
    """The committed wiring table as a Wiring keyed by (line, net)"""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path} is missing; run `python -m toksar.wiring` to write it")
    return read_table(path.read_text())


# Extraction

def draw(design, words, folder):
    """A GDS of the tile drawn from a copy of the design with a given count of words"""
    changed = copy.deepcopy(design)
    changed["tile"]["words"] = words
    folder.mkdir(parents=True, exist_ok=True)
    return rf_tile.write(folder, changed)[0]


def same_layout(first, second):
    layouts = []
    for path in (first, second):
        layout = db.Layout()
        layout.read(str(path))
        layouts.append(layout)
    return db.LayoutDiff().compare(layouts[0], layouts[1], db.LayoutDiff.Silent)


def extraction(gds, folder, design, words=None):
    """{table line: {class: fF}} of one tile's nominal extraction, run in folder, and with words given, the
    {control line: fF} of its control lines too"""
    flat = folder / "flat.gds"
    folder.mkdir(parents=True, exist_ok=True)
    cell, _ = wiring_factor.labelled_flat(gds, flat, {design["cell"]["name"]: list(NODES)})
    text = wiring_factor.extract(flat, cell, STYLE, folder / "nominal")
    return reduce(text) if words is None else (reduce(text), controls(text))


def compare(table, found, words):
    """(largest share of a line's total, its line) and (largest error of one class in fF, its line and class)
    of the table at words against an extraction"""
    shares, errors = [], []
    for line in LINES:
        for net in CLASSES:
            errors.append((capacitance_fF(table, line, net, words=words) - found[line][net], line, net))
        total = sum(found[line].values())
        shares.append((abs(total_fF(table, line, words=words) - total) / total, line))
    return max(shares), max(errors, key=lambda error: (abs(error[0]), error[1:]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract the tile's wiring and write its table of parts per "
                                                 "word and per amplifier.")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--controls", type=Path, default=CONTROL_TABLE)
    parser.add_argument("--short", type=int, default=SHORT_WORDS, help="words of the short tile (%(default)s)")
    parser.add_argument("--check", type=int, nargs="*", default=[],
                        help="extract tiles of these words too and compare them with the table")
    options = parser.parse_args(argv)

    try:
        design = sizes.load()
        words = design["tile"]["words"]
        drawn = heights(design)
        if not 0 < options.short < words:
            raise WiringError(f"--short must be under the tile's {words} words, not {options.short}")

        # draw the tile afresh and check the GDS to extract is the same
        fresh = draw(design, words, options.folder / f"words{words}")
        if not options.gds.is_file():
            raise WiringError(f"{options.gds} is missing; run `make layouts` first")
        if not same_layout(options.gds, fresh):
            raise WiringError(f"{options.gds} differs from the tile that the design draws; run `make layouts`")
        print(f"wiring: {options.gds.name} matches the design's {words}-word tile", flush=True)

        # extract the tile and a copy with fewer words
        found = {}
        for size, gds in ((words, options.gds), (options.short, None)):
            started = time.monotonic()
            folder = options.folder / f"words{size}"
            found[size], control = extraction(gds or draw(design, size, folder), folder, design, size)
            if size == words:
                long_control = control
            print(f"wiring: {size} words extracted in {time.monotonic() - started:.1f} s", flush=True)

        # split, and check the table's text gives back the long tile before writing it
        rows = split(found[words], found[options.short], words, options.short)
        try:
            source = options.gds.resolve().relative_to(sizes.ROOT)
        except ValueError:
            source = options.gds.name
        text = table_text(rows, source, options.short, drawn)
        table = read_table(text)
        (share, line), _ = compare(table, found[words], words)
        if share > ROUNDING:
            raise WiringError(f"the table gives back the {words}-word extraction of {line} only within "
                              f"{100 * share:.3f}%")
        options.table.write_text(text)
        options.controls.write_text(control_text(long_control, source))

        # compare other tiles if asked
        checks = []
        for size in options.check:
            started = time.monotonic()
            folder = options.folder / f"words{size}"
            checks.append((size, compare(table, extraction(draw(design, size, folder), folder, design), size)))
            print(f"wiring: {size} words extracted in {time.monotonic() - started:.1f} s", flush=True)
    except (WiringError, wiring_factor.WiringFactorError, coupling.CouplingError, sizes.DesignError,
            rf_tile.TileError) as error:
        sys.exit(f"wiring: {error}")

    # show each line's parts
    print(f"{'line':6s} {'words':>5s} {'amps':>4s} {'total fF':>9s} {'per word':>9s} {'per amp':>8s} "
          f"{'supply':>7s} largest signal classes at {words} words")
    for line in LINES:
        row = table[(line, CLASSES[0])]
        per_word = sum(table[(line, net)].per_word_fF for net in CLASSES)
        per_amplifier = sum(table[(line, net)].per_amplifier_fF for net in CLASSES)
        signals = sorted(((capacitance_fF(table, line, net), net) for net in CLASSES if net != "supply"), reverse=True)
        largest = ", ".join(f"{net} {value:.2f}" for value, net in signals[:4])
        print(f"{line:6s} {row.words:5d} {row.amplifiers:4d} {total_fF(table, line):9.2f} {per_word:9.4f} "
              f"{per_amplifier:8.4f} {capacitance_fF(table, line, 'supply'):7.2f} {largest}")
    for size, ((share, line), (error, worst_line, net)) in checks:
        print(f"wiring: at {size} words the table is off by {100 * share:.3f}% of {line}'s total at most, "
              f"and by {error:+.4f} fF at most in one class ({worst_line} to {net})")
    print(f"wiring: wrote {len(rows)} rows to {options.table} and {len(long_control)} capacitors of the control "
          f"lines to {options.controls}")


if __name__ == "__main__":
    main()
