"""Wiring factor of the read lines"""

import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db

from toksar import coupling, design as sizes, spice

GDS = sizes.ROOT / "build" / "gds" / "rf_tile_16x4.gds"
FOLDER = sizes.ROOT / "build" / "studies" / "wiring_factor"
TABLE = sizes.ROOT / "design" / "wiring_factor.csv"
PORTS = 4
BITS = 4
LINES = [f"rbl{port}_{bit}" for port in range(PORTS) for bit in range(BITS)] + [f"ref{port}" for port in range(PORTS)]
STYLES = {"nominal": "ngspice()", "high": "ngspice(hrhc)", "low": "ngspice(lrlc)"}
COLUMNS = ["net", "nominal_fF", "high_fF", "low_fF", "high_ratio", "low_ratio"]
TIMEOUT = 900
DOUT = re.compile(r"DOUT(\d+)_(\d+)")
WARNINGS = re.compile(r"(?m)^Total of (\d+) warnings?")
CURRENT = re.compile(r'The current style is "([^"]*)"')
NETLIST_LINE = re.compile(r"(?i)^(x|c|\.subckt\b|\.ends\b|\.end\b)")


class WiringFactorError(ValueError):
    pass


def texts(cell):
    """[(layer index, Text)] of a cell's own labels"""
    found = []
    for layer in cell.layout().layer_indexes():
        for shape in cell.shapes(layer).each(db.Shapes.STexts):
            found.append((layer, shape.text))
    return found


def labelled_flat(gds, path, nodes=None):
    """Write the tile flattened, with its own labels and one label a read line, and return the labels placed.

    The sub-cells' labels are dropped because every bit's amplifier and cell carries the same RBL names, which
    would name unconnected nets alike. Each line is labelled where its amplifier's RBL or REF pin lies, and the
    port and bit of each amplifier are read from the tile's own DOUT label on that amplifier's stub.

    nodes maps a sub-cell's name to some of its own labels, which are kept on every instance of that cell and
    renamed LABEL_column_row, counting the instances' columns from the left and their rows from the bottom.
    """
    if not Path(gds).is_file():
        raise WiringFactorError(f"{gds} is missing, so there is no tile to extract; run `make` first")
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise WiringFactorError(f"{gds} holds {len(tops)} top cells, not one")
    top = tops[0]

    # find the amplifier, the one cell with RBL, REF and DOUT pins
    amplifiers = []
    for cell in layout.each_cell():
        pins = {text.string: (layer, text) for layer, text in texts(cell)}
        if {"RBL", "REF", "DOUT"} <= pins.keys():
            amplifiers.append((cell, pins))
    if len(amplifiers) != 1:
        raise WiringFactorError(f"{gds} holds {len(amplifiers)} cells with RBL, REF and DOUT pins, not one")
    amplifier, pins = amplifiers[0]

    # name each amplifier's lines from the DOUT label over its stub
    own = texts(top)
    outputs = {}
    for _, text in own:
        match = DOUT.fullmatch(text.string)
        if match:
            outputs[(text.x, text.y)] = (int(match[1]), int(match[2]))
    labels = []
    for instance in top.each_inst():
        if instance.cell_index != amplifier.cell_index():
            continue
        for trans in instance.cell_inst.each_trans():
            stub = trans * pins["DOUT"][1]
            if (stub.x, stub.y) not in outputs:
                raise WiringFactorError(f"no DOUT label of the tile lies on the amplifier at {trans.disp}")
            port, bit = outputs[(stub.x, stub.y)]
            for pin, name in (("RBL", f"RBL{port}_{bit}"), ("REF", f"REF{port}")):
                layer, text = pins[pin]
                placed = trans * text
                labels.append((layer, db.Text(name, placed.trans)))
    names = {text.string.lower() for _, text in labels}
    if len(labels) != 2 * PORTS * BITS or names != set(LINES):
        raise WiringFactorError(f"the tile's amplifiers give labels {sorted(names)}, not the {len(LINES)} read lines")
    for name, kept in (nodes or {}).items():
        labels += instance_labels(layout, top, name, kept)

    # flatten, then keep only the tile's own labels and the new ones
    top.flatten(-1, True)
    for layer in layout.layer_indexes():
        shapes = top.shapes(layer)
        for shape in list(shapes.each(db.Shapes.STexts)):
            shapes.erase(shape)
    for layer, text in own + labels:
        top.shapes(layer).insert(text)
    layout.write(str(path))
    return top.name, labels


def instance_labels(layout, top, name, kept):
    """[(layer index, Text)] of the labels kept of one sub-cell, on each of its instances, named by column and row"""
    if not layout.has_cell(name):
        raise WiringFactorError(f"the tile holds no cell {name} to name nodes in")
    cell = layout.cell(name)
    pins = {text.string: (layer, text) for layer, text in texts(cell)}
    missing = [label for label in kept if label not in pins]
    if missing:
        raise WiringFactorError(f"the cell {name} has no label {', '.join(missing)}")

    # place each instance by the corner of its outline, which a mirrored instance keeps
    placed = []
    for instance in top.each_inst():
        if instance.cell_index == cell.cell_index():
            placed += [(trans, (trans * cell.bbox()).p1) for trans in instance.cell_inst.each_trans()]
    if not placed:
        raise WiringFactorError(f"the tile places no instance of {name}")
    columns = sorted({corner.x for _, corner in placed})
    rows = sorted({corner.y for _, corner in placed})

    found = []
    for trans, corner in placed:
        suffix = f"{columns.index(corner.x)}_{rows.index(corner.y)}"
        for label in kept:
            layer, text = pins[label]
            found.append((layer, db.Text(f"{label}_{suffix}", (trans * text).trans)))
    return found


def script(gds, cell, style):
    """Magic commands that extract one style's capacitance of the flat tile, with no resistance"""
    return "\n".join([
        "crashbackups stop",
        "if {[catch {",
        "drc off",
        f'gds read "{gds}"',
        f'if {{[cellname list exists "{cell}"] eq 0}} {{ error {{the cell {cell} was not read}} }}',
        f'load "{cell}"',
        "select top cell",
        f"extract style {style}",
        "extract style",
        "extract do local",
        "ext2spice lvs",
        "ext2spice hierarchy off",
        "ext2spice cthresh 0",
        "extract no resistance",
        "extract all",
        f'ext2spice -o "{cell}.spice"',
        '} problem]} { puts "Error: $problem" } else { puts "\\nSCRIPT FINISHED" }',
        "quit -noprompt",
        ""])


def magic_rc():
    try:
        return spice.kit_file("magic", "sky130A.magicrc", "Magic start-up file")
    except spice.SimulationError as error:
        raise WiringFactorError(str(error)) from None


def check_style(log, ext, style):
    """Refuse a run whose log or .ext file does not name style as the extraction style"""
    reported = CURRENT.findall(log)
    if not reported or reported[-1] != style:
        raise WiringFactorError(f"Magic reports the style {reported[-1] if reported else 'nowhere'}, not {style}")
    written = re.search(r"(?m)^style\s+(\S+)\s*$", ext)
    if not written or written[1] != style:
        raise WiringFactorError(f"the .ext file names the style {written[1] if written else 'nowhere'}, not {style}")


def check_netlist(text):
    """Refuse a netlist line that is neither a device, a capacitor nor a subcircuit bracket"""
    for number, line in coupling.lines(text):
        if not NETLIST_LINE.match(line):
            raise WiringFactorError(f"netlist line {number} is not parsed: {line[:80]!r}")


def extract(flat, cell, style, folder):
    """The extracted netlist of the flat tile in one style, from a fresh run in folder"""
    if shutil.which("magic") is None:
        raise WiringFactorError("magic is not on the PATH")
    rc = magic_rc()
    folder.mkdir(parents=True, exist_ok=True)
    netlist, ext = folder / f"{cell}.spice", folder / f"{cell}.ext"
    for stale in (netlist, ext):
        stale.unlink(missing_ok=True)
    (folder / "extract.tcl").write_text(script(flat.resolve(), cell, style))

    # run Magic in batch
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=folder,
                              capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise WiringFactorError(f"Magic did not finish the {style} extraction within {TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (folder / "extract.log").write_text(log)

    # check the run finished and wrote both files
    errors = [line for line in log.splitlines() if line.startswith("Error")]
    if done.returncode != 0 or errors or "SCRIPT FINISHED" not in log:
        reason = errors[0] if errors else f"exit status {done.returncode}, no SCRIPT FINISHED"
        raise WiringFactorError(f"Magic failed the {style} extraction: {reason} (see {folder / 'extract.log'})")

    # refuse extraction warnings, because Magic merges one label on two unconnected nets without an error
    warnings = WARNINGS.search(log)
    if warnings:
        raise WiringFactorError(f"Magic gave {warnings[1]} extraction warnings in the {style} run, such as a label "
                                f"on unconnected nets (see {folder / 'extract.log'})")
    if not netlist.is_file() or not ext.is_file():
        raise WiringFactorError(f"Magic wrote no {netlist.name} or {ext.name} in {folder}")
    check_style(log, ext.read_text(), style)
    return netlist.read_text()


def uncommented(text):
    """The netlist without the "$ **FLOATING" notes that ext2spice puts after a capacitor, and the noted lines"""
    kept, floating = [], []
    for line in text.splitlines():
        body, mark, note = line.partition(" $ ")
        if mark:
            if note.strip() != "**FLOATING":
                raise WiringFactorError(f"netlist note {note.strip()!r} is not parsed: {line[:80]!r}")
            floating.append(body)
        kept.append(body)
    return "\n".join(kept) + "\n", floating


def totals(text, lines=LINES):
    """{line: farads} of every capacitor on each read line, to ground, supplies and signals alike"""
    caps, names = named_lines(text, lines)
    return {line: coupling.couplings(caps, names[line])[0] for line in lines}


def named_lines(text, lines):
    """(capacitors, {line: its name in the netlist}) of a flat extraction, refusing a line that ext2spice found
    floating or that the netlist names twice or not at all"""
    text, floating = uncommented(text)
    check_netlist(text)
    caps = coupling.capacitors(text)

    # refuse a line that ext2spice found floating
    for line in floating:
        touched = [net for net in line.split()[1:3] if net.lower() in lines]
        if touched:
            raise WiringFactorError(f"ext2spice notes {touched[0]} as floating: {line!r}")

    # match the lines to the netlist's names, whatever their case
    names = {}
    for pair in caps:
        for net in pair:
            if net.lower() in lines and names.setdefault(net.lower(), net) != net:
                raise WiringFactorError(f"the netlist names {net.lower()} twice ({names[net.lower()]} and {net})")
    missing = [line for line in lines if line not in names]
    if missing:
        raise WiringFactorError(f"the netlist has no capacitor on {', '.join(missing)}")
    return caps, names


def ratios(nominal, high, low):
    """[row of COLUMNS] of each line, in fF and as ratios to nominal"""
    rows = []
    for line in LINES:
        if not all(math.isfinite(found[line]) and found[line] > 0 for found in (nominal, high, low)):
            raise WiringFactorError(f"{line} has no positive capacitance in every style")
        row = [line, nominal[line] * 1e15, high[line] * 1e15, low[line] * 1e15, high[line] / nominal[line],
               low[line] / nominal[line]]

        # refuse a corner style that changed nothing
        if abs(row[4] - 1) < 1e-6 or abs(row[5] - 1) < 1e-6:
            raise WiringFactorError(f"{line} keeps its nominal capacitance in a corner style, so the style did not take")
        rows.append(row)
    return rows


def table_text(rows, source):
    lines = [f"# Generated by toksar.studies.wiring_factor from {source}; rerun it after the tile changes",
             ",".join(COLUMNS)]
    for net, nominal, high, low, high_ratio, low_ratio in rows:
        lines.append(f"{net},{nominal:.2f},{high:.2f},{low:.2f},{high_ratio:.3f},{low_ratio:.3f}")
    return "\n".join(lines) + "\n"


def read_table(text):
    """{net: {column: value}} of a wiring-factor table, refusing a garbled, duplicate, missing or non-positive row"""
    body = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.reader(body))
    if not rows or [field.strip() for field in rows[0]] != COLUMNS:
        raise WiringFactorError(f"the table does not begin with the header {','.join(COLUMNS)}")

    # read each row
    found = {}
    for number, fields in enumerate(rows[1:], 2):
        if len(fields) != len(COLUMNS):
            raise WiringFactorError(f"row {number} has {len(fields)} fields, not {len(COLUMNS)}: {','.join(fields)!r}")
        net = fields[0].strip().lower()
        if net not in LINES:
            raise WiringFactorError(f"row {number} names {fields[0]!r}, which is not a read bitline or reference line")
        if net in found:
            raise WiringFactorError(f"row {number} repeats {net}")
        values = {}
        for column, field in zip(COLUMNS[1:], fields[1:]):
            try:
                values[column] = float(field)
            except ValueError:
                raise WiringFactorError(f"row {number} ({net}) has {column} {field!r}, not a number") from None
            if not math.isfinite(values[column]) or values[column] <= 0:
                raise WiringFactorError(f"row {number} ({net}) has {column} {field!r}, not a positive number")
        found[net] = values

    missing = [line for line in LINES if line not in found]
    if missing:
        raise WiringFactorError(f"the table has no row for {', '.join(missing)}")
    return found


def reduce(table):
    """{"high": the largest high ratio, "low": the smallest low ratio} over every line"""
    return {"high": max(row["high_ratio"] for row in table.values()),
            "low": min(row["low_ratio"] for row in table.values())}


def factors(path=TABLE):
    """The slow and fast corners' wiring factors from the committed table"""
    path = Path(path)
    if not path.is_file():
        raise WiringFactorError(f"{path} is missing; run `python -m toksar.studies.wiring_factor` to write it")
    return reduce(read_table(path.read_text()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--table", type=Path, default=TABLE)
    options = parser.parse_args(argv)

    try:
        # flatten and label the tile
        options.folder.mkdir(parents=True, exist_ok=True)
        flat = options.folder / "flat.gds"
        cell, labels = labelled_flat(options.gds, flat)
        print(f"wiring factor: flattened {options.gds.name} with {len(labels)} labels on the read lines", flush=True)

        # extract each style in turn
        found = {}
        for name, style in STYLES.items():
            started = time.monotonic()
            text = extract(flat, cell, style, options.folder / name)
            found[name] = totals(text)
            floating = len(uncommented(text)[1])
            print(f"wiring factor: {style} extracted in {time.monotonic() - started:.1f} s, "
                  f"{floating} capacitors noted floating, none on a read line", flush=True)

        # write and show the table
        rows = ratios(found["nominal"], found["high"], found["low"])
        try:
            source = options.gds.resolve().relative_to(sizes.ROOT)
        except ValueError:
            source = options.gds.name
        options.table.write_text(table_text(rows, source))
        chosen = factors(options.table)
    except (WiringFactorError, coupling.CouplingError) as error:
        sys.exit(f"wiring factor: {error}")

    print(f"{'net':8s} {'nominal fF':>10s} {'high fF':>9s} {'low fF':>9s} {'high':>6s} {'low':>6s}")
    for net, nominal, high, low, high_ratio, low_ratio in rows:
        print(f"{net:8s} {nominal:10.2f} {high:9.2f} {low:9.2f} {high_ratio:6.3f} {low_ratio:6.3f}")
    print(f"wiring factor: high {chosen['high']:.3f} for the slow corners, low {chosen['low']:.3f} for the fast ones, "
          f"written to {options.table}")


if __name__ == "__main__":
    main()
