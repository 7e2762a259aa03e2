"""Bitline coupling of an extracted cell"""

import argparse
import math
import re
import sys
from pathlib import Path

BOUND = 0.02
SUPPLIES = ("VDD", "VSS")

VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}


class CouplingError(ValueError):
    pass


def value(field):
    """A SPICE number such as 3.747e-17, 37.47a or 0.03747f, in base units."""
    match = VALUE.fullmatch(field)
    if not match:
        raise CouplingError(f"{field!r} is not a SPICE number")
    number = float(match.group(1)) * SCALE[match.group(2).lower()] if match.group(2) else float(match.group(1))
    if not math.isfinite(number):
        raise CouplingError(f"{field!r} overflows a float")
    return number


def lines(text):
    """The logical lines of a netlist as (first line number, text), with continuations joined."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise CouplingError(f"line {number}: a continuation with no line to continue")
            first, previous = joined[-1]
            joined[-1] = (first, f"{previous} {stripped[1:]}")
        else:
            joined.append((number, stripped))
    return joined


def capacitors(text):
    """{(net_a, net_b): farads} of every capacitor, summed per pair of nets, with each key sorted."""
    caps = {}
    for number, line in lines(text):
        if line[0] not in "Cc":
            continue

        # read name, two nodes and a value
        fields = line.split()
        if len(fields) != 4:
            raise CouplingError(f"line {number}: expected a name, two nets and a value, not {line!r}")
        try:
            farads = value(fields[3])
        except CouplingError as error:
            raise CouplingError(f"line {number}: {error}") from None
        if farads < 0:
            raise CouplingError(f"line {number}: {fields[0]} is negative ({fields[3]})")

        # sum per unordered pair
        pair = tuple(sorted(fields[1:3]))
        caps[pair] = caps.get(pair, 0.0) + farads

    if not caps:
        raise CouplingError("the netlist holds no capacitor")
    return caps


def couplings(caps, net, supplies=SUPPLIES):
    """(total, {other signal net: farads}) of one net.

    The total counts every capacitor on the net, including those to the supplies. A capacitor
    from the net to itself counts nowhere.
    """
    total = 0.0
    coupled = {}
    for (first, second), farads in caps.items():
        if net not in (first, second) or first == second:
            continue
        other = second if first == net else first
        total += farads
        if other not in supplies:
            coupled[other] = coupled.get(other, 0.0) + farads

    # refuse a net that has nothing to divide by
    if total <= 0:
        raise CouplingError(f"{net} has no capacitor in the netlist")
    return total, coupled


def ranked(coupled):
    """(other, farads) from the largest down, exact ties in name order."""
    return sorted(coupled.items(), key=lambda item: (-item[1], item[0]))


def worst(caps, nets, bound=BOUND, supplies=SUPPLIES):
    """([(net, other, fraction)] of each net's worst signal neighbour, largest first, and those at or above bound).

    A net coupled to no signal net at all is listed with None and a fraction of zero.
    """
    found = []
    for net in dict.fromkeys(nets):
        total, coupled = couplings(caps, net, supplies)
        if coupled:
            other, farads = ranked(coupled)[0]
            found.append((net, other, farads / total))
        else:
            found.append((net, None, 0.0))

    found.sort(key=lambda entry: (-entry[2], entry[0], entry[1] or ""))
    failing = [entry for entry in found if entry[2] >= bound]
    return found, failing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that each net couples less than a bound of its total "
                                                 "capacitance to every other signal net.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--bound", type=float, default=BOUND, help="largest allowed fraction (default %(default)s)")
    options = parser.parse_args(argv)

    # read and check every net
    try:
        caps = capacitors(options.netlist.read_text(errors="replace"))
        report = {net: couplings(caps, net) for net in options.nets}
        _, failing = worst(caps, options.nets, options.bound)
    except OSError as error:
        print(f"coupling: {options.netlist}: cannot read the netlist ({error.strerror or error})", file=sys.stderr)
        return 2
    except CouplingError as error:
        print(f"coupling: {options.netlist}: {error}", file=sys.stderr)
        return 2

    # print each net's largest neighbours
    for net, (total, coupled) in report.items():
        largest = ", ".join(f"{other} {100 * farads / total:.2f} %" for other, farads in ranked(coupled)[:3])
        print(f"{net}: total {total * 1e15:.3f} fF, {largest or 'no signal coupling'}")

    for net, other, fraction in failing:
        print(f"coupling: {net} to {other} is {100 * fraction:.2f} %, the bound is {100 * options.bound:.2f} %")
    if failing:
        return 1
    print(f"coupling: every net stays under {100 * options.bound:.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
