"""Parts of the column model against sign-off"""

import argparse
import sys
from pathlib import Path

from toksar import design as sizes, spice
from toksar.benches import column
from toksar.predict import compare, extract

# Each variant leaves one part of the column model out
VARIANTS = {
    "whole model": {},
    "storage nodes held from power-up": {"flip": False},
    "no control-line wiring": {"controls": False},
    "every coupling to VSS": {"lumped": True},
}
CORNERS = ("tt", "ss_hot", "ff_cold")


def signed_off(values_path, corner_names):
    """{corner: (access_time, sense_swing, [balance of each port])} of a sign-off values.csv"""
    corners, _ = compare.specification()
    figures, _, _ = compare.read_values(compare.read_text(values_path, "sign-off values"), corners, values_path)
    found = {}
    for corner in corner_names:
        try:
            found[corner] = (figures[("access_time", corner, None)][0], figures[("sense_swing", corner, None)][0],
                             [figures[(compare.BALANCE, corner, port)][0] for port in range(column.PORTS)])
        except KeyError as error:
            raise compare.CompareError(f"{values_path} has no {error.args[0][0]} at {corner}") from None
    return found


def deviations(figures, reference):
    """(access ratio, swing ratio, the balance difference of the port farthest from sign-off, that port)"""
    access, swing, balance = reference
    differences = [(abs(found - signed), port, found - signed)
                   for port, (found, signed) in enumerate(zip(figures["balance"], balance))]
    _, port, difference = max(differences)
    return figures["access_time"] / access, figures["sense_swing"] / swing, difference, port


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the column model with each of its parts left out in turn and "
                                                 "compare it with a sign-off run's read figures")
    parser.add_argument("--values", type=Path, default=sizes.ROOT / "build" / "signoff" / "regfile_2w4r" / "spec" / "values.csv")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--folder", type=Path, default=sizes.ROOT / "build" / "studies" / "column_parts")
    parser.add_argument("--workers", type=int)
    options = parser.parse_args(argv)

    try:
        reference = signed_off(options.values, options.corners)
        design = sizes.load()
        found = extract.extract(design, options.folder / "cells")
    except (compare.CompareError, extract.ExtractError, sizes.DesignError) as error:
        print(f"column_parts: {error}", file=sys.stderr)
        return 1

    # run each variant at every corner
    print(f"{'variant':34s} {'corner':8s} {'access ns':>9s} {'ratio':>6s} {'swing mV':>9s} {'ratio':>6s} "
          f"{'balance off by':>14s}")
    failed = False
    for number, (name, parts) in enumerate(VARIANTS.items()):
        results = spice.evaluate(column.Column(parts=parts), [(design, found)], options.corners,
                                 options.folder / f"variant{number}", workers=options.workers, per_deck=1)
        for corner in options.corners:
            result = results[corner][0]
            if not result.feasible:
                print(f"{name:34s} {corner:8s} failed: {result.reason}")
                failed = True
                continue
            access, swing, difference, port = deviations(result.figures, reference[corner])
            print(f"{name:34s} {corner:8s} {result.figures['access_time']:9.4f} {access:6.3f} "
                  f"{result.figures['sense_swing']:9.2f} {swing:6.3f} {difference:+10.4f} p{port}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
