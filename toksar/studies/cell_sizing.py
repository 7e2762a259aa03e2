"""Sizing sweeps of the storage cell"""

import argparse
import copy
import itertools
import sys
from pathlib import Path

from toksar import corners, design as sizes, devices, netlist, snm, spice
from toksar.benches import cell as cell_bench

# Candidate grid around the chosen sizes
FEEDBACK_LENGTHS = (0.35, 0.7, 1.0, 1.5)
FEEDBACK_FLAVOURS = {"low": ("nfet_01v8_lvt", "pfet_01v8_lvt"), "high": ("nfet_01v8", "pfet_01v8_hvt")}
WRITE_WIDTHS = (0.84, 1.26, 1.68)
FORWARD_N_WIDTHS = (0.84, 1.26)

# Resizing candidates for the loaded write bitline, as changes to the sizes that the ideal-bitline sweep chose
BEFORE_LOADING = {"forward_n": {"w": 0.84}, "forward_p": {"w": 0.84}, "write_p": {"w": 1.68}}
LOADED = {
    "ideal-bitline choice": {},
    "write p 2.1": {"write_p": {"w": 2.1}},
    "write p 2.5": {"write_p": {"w": 2.5}},
    "write n and p 2.1": {"write_n": {"w": 2.1}, "write_p": {"w": 2.1}},
    "feedback n L 1.0": {"feedback_n": {"l": 1.0}},
    "feedback n L 1.5": {"feedback_n": {"l": 1.5}},
    "forward 0.62": {"forward_n": {"w": 0.62}, "forward_p": {"w": 0.62}},
    "forward 1.26": {"forward_n": {"w": 1.26}, "forward_p": {"w": 1.26}},
    "forward p 0.62": {"forward_p": {"w": 0.62}},
    "forward n 1.26": {"forward_n": {"w": 1.26}},
    "write p 2.1, forward 1.06": {"write_p": {"w": 2.1}, "forward_n": {"w": 1.06}, "forward_p": {"w": 1.06}},
    "write p 2.1, forward 1.26": {"write_p": {"w": 2.1}, "forward_n": {"w": 1.26}, "forward_p": {"w": 1.26}},
    "write p 2.5, forward 1.26 (committed)": {"write_p": {"w": 2.5}, "forward_n": {"w": 1.26}, "forward_p": {"w": 1.26}},
    "write p 2.5, forward n 1.26 p 1.06": {"write_p": {"w": 2.5}, "forward_n": {"w": 1.26}, "forward_p": {"w": 1.06}},
}

# Wiring of the storage nodes in fF, from Magic's extraction of the cell with 0.84 um forward devices
# (S carried 2.68 fF and Q 2.20 fF in all, 0.43 fF of it between them). The schematic has junctions but no
# wires, and the write after extraction was 195 ps slower at sf_cold than on the schematic.
WIRING = (("S", "VSS", 2.25), ("Q", "VSS", 1.77), ("S", "Q", 0.43))


def candidates(base):
    """Variants of the sizes file: feedback length and flavours, write-gate width, forward nfet width."""
    found = []
    grid = itertools.product(FEEDBACK_LENGTHS, FEEDBACK_FLAVOURS.items(), WRITE_WIDTHS, FORWARD_N_WIDTHS)
    for length, (threshold, flavours), width, forward in grid:
        design = copy.deepcopy(base)
        devices = design["device"]
        devices["feedback_n"] |= {"flavour": flavours[0], "l": length}
        devices["feedback_p"] |= {"flavour": flavours[1], "l": length}
        devices["write_n"]["w"] = devices["write_p"]["w"] = width
        devices["forward_n"]["w"] = forward
        found.append((f"feedback {threshold} L={length:g} write W={width:g} forward n W={forward:g}", design))
    return found


def illegal(design):
    """The first device of design outside the legality table, as text, or ''."""
    try:
        sizes.check_devices(design)
    except sizes.DesignError as error:
        return str(error)
    return ""


def model_snm(design, corner):
    """The analytic model's SNM (mV) of the cell and '', or None and the reason it has none.

    The read stacks load Q with gates only, so both lobes take the model's hold form and its read SNM equals its hold
    SNM. The single threshold is the forward nfet's.
    """
    try:
        found = devices.betas(design, devices.square_law(), corner.name, ("forward_n", "forward_p", "feedback_n", "feedback_p"))
        beta = {role: value[0] for role, value in found.items()}
        lobes = snm.latch_lobes(beta["forward_n"], beta["forward_p"], beta["feedback_n"], beta["feedback_p"], 0, 0)
        return snm.cell_snm(corner.vdd, found["forward_n"][1], *lobes).snm * 1e3, ""
    except (LookupError, snm.SnmError) as error:
        return None, str(error)


def wired(text):
    """A cell netlist with the storage nodes' wiring added before its .ends"""
    lines = [f"CWIRE{index} {first} {second} {value:g}f" for index, (first, second, value) in enumerate(WIRING)]
    body, ends, rest = text.rpartition(".ends")
    if not ends:
        raise ValueError("the cell netlist holds no .ends line")
    return body + "\n".join(lines) + "\n" + ends + rest


def figure(result, name):
    return f"{result.figures[name]:.0f}" if result.feasible else "infeasible"


def print_table(named, results, text, label_width, cell_width):
    """A row of text(result) at each corner for every (label, design), then the reason of each infeasible one"""
    print(f"{'candidate':{label_width + 2}s}" + "".join(f"{name:>{cell_width}s}" for name in results))
    for index, (label, design) in enumerate(named):
        mark = "*" if illegal(design) else " "
        print(f"{label:{label_width}s} {mark}" + "".join(f"{text(results[name][index]):>{cell_width}s}" for name in results))
    for index, (label, design) in enumerate(named):
        for name, outcome in results.items():
            if not outcome[index].feasible:
                print(f"{label} at {name} is infeasible: {outcome[index].reason}")


def sweep(options):
    """Write time of every candidate of the grid."""
    named = candidates(sizes.load())
    chosen = options.corners.split(",")
    results = spice.evaluate(cell_bench.Write(), [design for _, design in named], chosen, Path(options.folder) / "sweep",
                             workers=options.workers)
    print("write time (ps), port 0, ideal bitline; * marks a candidate with a device outside the legality table")
    print_table(named, results, lambda outcome: figure(outcome, "write_time"), 52, 11)


def loaded(options):
    """Write time and energy of the resizing candidates on the loaded bitline, schematic with the nodes' wiring."""
    base = sizes.load()
    named = []
    for label, changes in LOADED.items():
        design = copy.deepcopy(base)
        for role, size in (BEFORE_LOADING | changes).items():
            design["device"][role] = design["device"][role] | size
        named.append((label, design))
    chosen = options.corners.split(",")
    texts = [wired(netlist.render_cell(design)) for _, design in named]
    results = spice.evaluate(cell_bench.ColumnWrite(), texts, chosen, Path(options.folder) / "loaded", workers=options.workers,
                             per_deck=4)
    print("write time (ps) of write 1 / write 0, and write energy (fJ), on the 16-word bitline with the storage nodes' wiring")

    def both(outcome):
        if not outcome.feasible:
            return "infeasible"
        figures = outcome.figures
        return f"{figures['write_time_p0d1']:.0f} / {figures['write_time_p0d0']:.0f} / {figures['write_energy']:.1f}"

    print_table(named, results, both, 36, 20)


def check(options):
    """Column write and butterfly of the sizes file at every corner on the schematic, with the model's SNM."""
    design = sizes.load()
    every = corners.load()
    names = [corner.name for corner in every]
    folder = Path(options.folder) / "check"
    write = spice.evaluate(cell_bench.ColumnWrite(), [netlist.render_cell(design)], names, folder / "write",
                           workers=options.workers)
    snms = spice.evaluate(cell_bench.Butterfly(), [netlist.render_cell(design)], names, folder / "butterfly",
                          workers=options.workers)
    print("every device of the sizes file is a legal point of the legality table")
    print(f"{'corner':10s}{'write_time ps':>15s}{'write_energy fJ':>17s}{'hold_snm mV':>13s}{'read_snm mV':>13s}"
          f"{'snm_loss mV':>13s}{'model snm mV':>14s}")
    reasons = {}
    for corner in every:
        written, butterfly = write[corner.name][0], snms[corner.name][0]
        if not (written.feasible and butterfly.feasible):
            print(f"{corner.name:10s} infeasible: {written.reason or butterfly.reason}")
            continue
        figures = butterfly.figures
        predicted, reasons[corner.name] = model_snm(design, corner)
        print(f"{corner.name:10s}{written.figures['write_time']:15.0f}{written.figures['write_energy']:17.1f}{figures['hold_snm']:13.1f}"
              f"{figures['read_snm']:13.1f}{figures['snm_loss']:13.2f}{'-' if predicted is None else f'{predicted:.1f}':>14s}")
    for name, reason in reasons.items():
        if reason:
            print(f"no model at {name}: {reason}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=("sweep", "loaded", "check"))
    parser.add_argument("--folder", default="build/studies/cell_sizing")
    parser.add_argument("--corners", default="tt,ss_cold,sf_cold,fs_cold,ff_hot", help="corners of the sweep")
    parser.add_argument("--workers", type=int, default=None)
    options = parser.parse_args(argv)
    {"sweep": sweep, "loaded": loaded, "check": check}[options.step](options)


if __name__ == "__main__":
    sys.exit(main())
