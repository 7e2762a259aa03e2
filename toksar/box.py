"""The search's box and its drawn points"""

import argparse
import concurrent.futures
import copy
import csv
import dataclasses
import shutil
import subprocess
import sys
from pathlib import Path

from toksar import design as sizes, devices as legality, netlist, spice
from toksar.layout import rf_cell, rf_tile, rules

ROOT = sizes.ROOT
CONFIG = "signoff/box.toml"
FOLDER = Path("build") / "box"
TABLE = ROOT / "doc" / "studies" / "box.csv"
COMMAND = "python -m toksar.box sweep"
DELAY_STEP = 0.01
GROUPS = {"device": ("device",), "amplifier": ("amplifier", "device"), "tile": ("tile", "device")}
FIELDS = ("w", "l", "fingers")


class BoxError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Size:
    """One size that the search moves: where it sits in the sizes file and the grid values of its range"""

    name: str
    paths: tuple
    values: tuple

    @property
    def least(self):
        return self.values[0]

    @property
    def greatest(self):
        return self.values[-1]

    def get(self, design):
        return lookup(design, self.paths[0])

    def set(self, design, value):
        for path in self.paths:
            *parents, last = path
            lookup(design, parents)[last] = value


def lookup(design, path):
    for key in path:
        design = design[key]
    return design


def grid_values(name, field, ends):
    """The values of the grid from one end of a range to the other, refused where an end is off the grid"""
    if (not isinstance(ends, list) or len(ends) != 2
            or not all(isinstance(end, (int, float)) and not isinstance(end, bool) for end in ends)):
        raise BoxError(f"{name} has range {ends!r}, not a list of its least and greatest value")
    low, high = ends
    if low > high:
        raise BoxError(f"{name} has range {ends!r}, whose least value is above its greatest")
    if field == "fingers":
        if not all(sizes.is_count(end) for end in ends):
            raise BoxError(f"{name} has range {ends!r}, not whole numbers of fingers of 1 or more")
        return tuple(range(low, high + 1))
    if field == "se_delay":
        grid = [round(step * DELAY_STEP, 2) for step in range(round(low / DELAY_STEP), round(high / DELAY_STEP) + 1)]
    else:
        grid = legality.WIDTHS if field == "w" else legality.CELL_LENGTHS
    for end in ends:
        if not any(abs(end - value) < 1e-9 for value in grid):
            raise BoxError(f"{name} = {end:g} is off the grid of its range")
    return tuple(value for value in grid if low - 1e-9 <= value <= high + 1e-9)


def load(design):
    """[Size] of the sizes file's [search] section, checked against the devices that the design has"""
    box = design.get("search")
    if not isinstance(box, dict):
        raise BoxError("the sizes file has no [search] section")
    found = []
    for key, ends in box.items():
        if key in GROUPS:
            continue
        if key == "feedback_length":
            paths = (("device", "feedback_n", "l"), ("device", "feedback_p", "l"))
            found.append(Size(key, paths, grid_values(key, "l", ends)))
        elif key == "se_delay":
            found.append(Size(key, (("tile", "read", "se_delay"),), grid_values(key, "se_delay", ends)))
        else:
            raise BoxError(f"[search] has {key!r}, which is no size that the search moves")
    for group, prefix in GROUPS.items():
        devices = lookup(design, prefix)
        for role, ranges in box.get(group, {}).items():
            if role not in devices:
                raise BoxError(f"[search.{group}] names {role}, which the design has no device for")
            if not isinstance(ranges, dict) or not ranges:
                raise BoxError(f"[search.{group}] {role} is {ranges!r}, not a table of ranges")
            for field, ends in ranges.items():
                name = f"{group}.{role}.{field}"
                if field not in ("w", "fingers"):
                    raise BoxError(f"{name}: the search moves a device's w or fingers, not {field}")
                found.append(Size(name, ((*prefix, role, field),), grid_values(name, field, ends)))

    # every device of the cell and amplifier moves
    moved = {size.paths[0][:-1] for size in found}
    for group in ("device", "amplifier"):
        prefix = GROUPS[group]
        for role in lookup(design, prefix):
            if (*prefix, role) not in moved:
                raise BoxError(f"the box does not move {group}.{role}")
    return found


def outside(design, box):
    """[(size name, value)] of the sizes of design that lie outside their range or off its grid"""
    found = []
    for size in box:
        value = size.get(design)
        if not any(abs(value - allowed) < 1e-9 for allowed in size.values):
            found.append((size.name, value))
    return found


def check(design, box):
    """Raise BoxError unless every size of design lies in the box"""
    missed = outside(design, box)
    if missed:
        name, value = missed[0]
        size = next(size for size in box if size.name == name)
        raise BoxError(f"{name} = {value:g} lies outside the box's {size.least:g} to {size.greatest:g}")


def moved(design, changes):
    """A copy of design with {Size: value} applied"""
    changed = copy.deepcopy(design)
    for size, value in changes.items():
        size.set(changed, value)
    return changed


def legalised(design, box, changes):
    """design with changes applied, and each width that the change leaves illegal moved inwards to the nearest legal
    width of its range, with the names of the widths moved

    A legality table row can be illegal in patches (pfet_01v8_hvt at a long feedback length), so a mixture of ends
    would otherwise test the table and not the generators.
    """
    changed = moved(design, changes)
    shifted = []
    for size in box:
        if size.paths[0][-1] != "w":
            continue
        device = lookup(changed, size.paths[0][:-1])
        if is_legal(device, device["w"]):
            continue
        start = size.values.index(min(size.values, key=lambda value: abs(value - device["w"])))
        toward = range(start, -1, -1) if start > len(size.values) // 2 else range(start, len(size.values))
        for index in toward:
            if is_legal(device, size.values[index]):
                device["w"] = size.values[index]
                shifted.append(f"{size.name} {size.values[index]:g}")
                break
    return changed, shifted


def is_legal(device, width):
    try:
        legality.check(device["flavour"], width, device["l"])
    except legality.LegalityError:
        return False
    return True


def points(design, box):
    """[(name, design)] of the fixed points drawn: today's sizes, each size at each end with the rest at today's,
    every size at its least and at its greatest, and mixtures of the cell's and the amplifier's ends"""
    found = [("today", copy.deepcopy(design))]

    def add(name, changes):
        changed, shifted = legalised(design, box, changes)
        found.append((name + (f" ({', '.join(shifted)} to stay legal)" if shifted else ""), changed))

    for size in box:
        for value in (size.least, size.greatest):
            if value != size.get(design):
                add(f"{size.name}={value:g}", {size: value})

    def ends(which, groups):
        return {size: getattr(size, which) for size in box if group_of(size) in groups}

    cell, amplifier = ("device", "feedback_length"), ("amplifier", "tile", "se_delay")
    add("all least", ends("least", cell + amplifier))
    add("all greatest", ends("greatest", cell + amplifier))
    add("cell least, amplifier greatest", ends("least", cell) | ends("greatest", amplifier))
    add("cell greatest, amplifier least", ends("greatest", cell) | ends("least", amplifier))
    add("cell least", ends("least", cell))
    add("cell greatest", ends("greatest", cell))
    add("amplifier least", ends("least", amplifier))
    add("amplifier greatest", ends("greatest", amplifier))
    return found


def group_of(size):
    return size.name.split(".")[0]


def folder_name(index):
    return f"p{index:02d}"


def draw(design, folder):
    """Render the netlists and draw the layouts of a point into folder, or return the reason it is refused"""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "cells").mkdir(parents=True)
    (folder / "gds").mkdir()
    try:
        sizes.check_devices(design)
    except sizes.DesignError as error:
        return f"illegal: {error}"
    try:
        netlist.write_all(folder / "cells", design)
        rf_tile.write_all(folder / "gds", design)
    except rf_cell.LayoutError as error:
        shutil.rmtree(folder / "gds")
        return f"refused by the generator: {error}"
    return ""


def sign_off(point, log):
    """Run sign-off's DRC and LVS on a drawn point; its output goes to log. True where both pass."""
    done = subprocess.run(["signoff", "run", CONFIG, "--only", "drc,lvs", "-D", f"point={point}"],
                          cwd=ROOT, capture_output=True, text=True)
    Path(log).write_text(done.stdout + done.stderr)
    last = (done.stdout.strip().splitlines() or [""])[-1]
    return done.returncode == 0 and last.startswith("SIGNOFF PARTIAL"), last


def rule_check(folder):
    """Lines of the front-end rules that the drawn layouts in folder break"""
    paths = sorted((Path(folder) / "gds").glob("*.gds"))
    if not paths:
        raise rules.RuleError(f"{folder} holds no drawn layout")
    return [line for path in paths for line in rules.check_file(path)[1]]


def sweep(options):
    design = sizes.load(options.sizes)
    box = load(design)
    check(design, box)
    chosen = points(design, box)
    root = ROOT / FOLDER
    root.mkdir(parents=True, exist_ok=True)
    print(f"box: {len(box)} sizes, {len(chosen)} points")

    # draw every point, then sign off those drawn
    rows = []
    for index, (name, point) in enumerate(chosen):
        reason = draw(point, root / folder_name(index))
        rows.append({"point": name, "folder": folder_name(index), "drawn": "no" if reason else "yes", "reason": reason})
        print(f"box: {name}: {'refused, ' + reason if reason else 'drawn'}", flush=True)

    def judge(row):
        passed, last = sign_off(row["folder"], root / row["folder"] / "signoff.log")
        return row, passed, last

    # the front-end rules that sign-off's deck leaves out
    drawn = [row for row in rows if row["drawn"] == "yes"]
    for row in drawn:
        broken = rule_check(root / row["folder"])
        row["rules"] = "broken" if broken else "clean"
        for line in broken:
            print(f"box: {row['point']}: {line}", flush=True)

    with concurrent.futures.ThreadPoolExecutor(options.workers) as pool:
        for row, passed, last in pool.map(judge, drawn):
            row["signoff"] = "pass" if passed else "fail"
            print(f"box: {row['point']}: DRC and LVS {'pass' if passed else 'FAIL'} ({last})", flush=True)
    write_table(options.table, rows)
    failures = sum(row["signoff"] == "fail" or row["rules"] == "broken" for row in drawn)
    print(f"box: {len(drawn)} drawn, {len(rows) - len(drawn)} refused, {failures} drawn dirty; wrote {options.table}")
    return 1 if failures else 0


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by `{COMMAND}`; do not edit.\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["point", "drawn", "signoff", "rules", "reason"])
        for row in rows:
            writer.writerow([row["point"], row["drawn"], row.get("signoff", ""), row.get("rules", ""), row["reason"]])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the fixed points of the search's box and sign each off for DRC and LVS")
    parser.add_argument("step", choices=("sweep",))
    parser.add_argument("--sizes", default=str(sizes.SIZES))
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--workers", type=int, default=min(4, spice.cores()))
    options = parser.parse_args(argv)
    return sweep(options)


if __name__ == "__main__":
    sys.exit(main())
