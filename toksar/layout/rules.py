"""Front-end rules missing from sign-off's deck"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from toksar.layout import devices as dev

# The rule values are kept apart from the generators' own, so that a change there can't loosen the check.
SOURCE_DRAIN = 250
IMPLANT_ENCLOSURE = 125
SHOWN = 3

# rule: what it asks
RULES = {
    "poly.7": "min. extension of diffusion beyond a gate: 0.25 um",
    "nsd.5a": "min. enclosure of diffusion or tap by nsdm: 0.125 um",
    "psd.5a": "min. enclosure of diffusion or tap by psdm: 0.125 um",
}


class RuleError(Exception):
    """A layout that can't be read or checked"""


def load(path):
    """The layout of a GDS file and its one top cell"""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a layout KLayout can read ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, where one is needed")
    return layout, tops[0]


def flat(layout, cell, name):
    index = layout.find_layer(*dev.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def source_drain(diff, poly):
    """poly.7: every gate's diffusion reaches SOURCE_DRAIN past it on both sides"""
    gate = diff & poly
    pairs = diff.enclosing_check(gate, SOURCE_DRAIN, False, db.Metrics.Projection)
    return pairs.polygons().merged()


def implant_enclosure(active, implant, other):
    """nsd/psd.5a: implant reaches IMPLANT_ENCLOSURE past every edge of active that does not butt active of the
    other implant.

    A band is taken outward from each such edge, so an implant that ends exactly on the edge (as at a cell's
    boundary) is caught, which an enclosure check skips as a distance of zero.
    """
    edges = active.edges() - other.edges()
    bands = edges.extended(0, 0, IMPLANT_ENCLOSURE, 0, False)
    return (bands - implant - other).merged()


def check(layout, cell):
    """{rule: [marker boxes in um]} of every rule of RULES, each rule present even where clean"""
    diff, tap, poly = (flat(layout, cell, name) for name in ("diff", "tap", "poly"))
    nsdm, psdm = flat(layout, cell, "nsdm"), flat(layout, cell, "psdm")
    difftap = diff + tap
    n_active, p_active = (difftap & nsdm).merged(), (difftap & psdm).merged()
    found = {
        "poly.7": source_drain(diff, poly),
        "nsd.5a": implant_enclosure(n_active, nsdm, p_active),
        "psd.5a": implant_enclosure(p_active, psdm, n_active),
    }
    return {rule: sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()),
                         key=lambda marker: (marker.left, marker.bottom))
            for rule, region in found.items()}


def check_file(path):
    """(top cell name, report lines) of one GDS file"""
    layout, cell = load(path)
    return cell.name, lines(cell.name, check(layout, cell))


def lines(name, found):
    """One line for each broken rule of a cell, as '<cell>/<rule>: N of '<what>' at (x, y) ...'"""
    out = []
    for rule, markers in found.items():
        if not markers:
            continue
        places = ", ".join(f"({marker.center().x:.3f}, {marker.center().y:.3f})" for marker in markers[:SHOWN])
        more = f" and {len(markers) - SHOWN} more" if len(markers) > SHOWN else ""
        out.append(f"{name}/{rule}: {len(markers)} of '{RULES[rule]}' at {places}{more}")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check GDS files for the front-end rules that sign-off's deck "
                                                 "leaves out: " + ", ".join(RULES))
    parser.add_argument("gds", nargs="+")
    options = parser.parse_args(argv)
    broken = 0
    for path in options.gds:
        try:
            name, reported = check_file(path)
        except RuleError as error:
            print(f"rules: {error}", file=sys.stderr)
            return 2
        for line in reported:
            print(line)
        broken += len(reported)
        verdict = "clean" if not reported else f"{len(reported)} rule{'s' if len(reported) != 1 else ''} broken"
        print(f"rules: {name}: {verdict} in {path}", flush=True)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
