"""Write power-delay product against the strong inverter's width"""

import argparse
import copy
import json
import sys
from pathlib import Path

from toksar import corners, design as sizes, spice
from toksar.benches import cell as cell_bench
from toksar.layout import rf_cell
from toksar.studies import snm_port_trend

PORTS = tuple(range(1, 9))
WIDTHS = (0.42, 0.62, 0.84, 1.06, 1.26, 1.68, 2.1, 2.5)
PER_DECK = 4


class StudyError(ValueError):
    pass


def study_design(base, width):
    """The sizes file with both forward devices at width"""
    design = copy.deepcopy(base)
    for role in ("forward_n", "forward_p"):
        design["device"][role]["w"] = width
    sizes.check_devices(design, f"forward inverter at {width:g} um")
    return design


def study_cell(design, ports):
    """The .subckt text of the latch with ports isolated read stacks and the junctions that the layout draws.

    The layout has four read stacks, so stack k takes the junctions of stack k mod 4.
    """
    drawn = rf_cell.junctions(design)
    junctions = {}
    for name, area in drawn.items():
        junctions[name] = f"ad={area['ad']:.4g} as={area['as']:.4g} pd={area['pd']:.4g} ps={area['ps']:.4g}"
    for port in range(4, ports):
        for kind in "SD":
            junctions[f"R{port}{kind}"] = junctions[f"R{port % 4}{kind}"]
    return snm_port_trend.render(design, ports, "stack", name="strong_study_cell", junctions=junctions,
                                 generator="toksar.studies.strong_inverter for the strong-inverter sweep")


def product(figures):
    """Power-delay product of one write, fJ x ns"""
    return figures["write_energy"] * figures["write_time"] / 1000


def optimum(widths, products):
    """The width of the least product, or None where no product is known"""
    known = [(value, width) for width, value in zip(widths, products) if value is not None]
    if not known:
        return None
    return min(known)[1]


def table(results, keys, corner):
    """{ports: [figures or None for each width]} at one corner"""
    found = {ports: [None] * len(WIDTHS) for ports in PORTS}
    for index, (ports, width) in enumerate(keys):
        outcome = results[corner][index]
        if outcome.feasible:
            found[ports][WIDTHS.index(width)] = outcome.figures
    return found


def run(options):
    base = sizes.load()
    keys = [(ports, width) for ports in PORTS for width in WIDTHS]
    designs = {width: study_design(base, width) for width in WIDTHS}
    texts = [study_cell(designs[width], ports) for ports, width in keys]
    names = [corner.name for corner in corners.load()] if options.corners == "all" else options.corners.split(",")
    print(f"strong inverter: {len(PORTS)} port counts x {len(WIDTHS)} widths at {len(names)} corners, "
          f"{PER_DECK} cells a deck", flush=True)
    results = spice.evaluate(cell_bench.ColumnWrite(), texts, names, Path(options.folder), workers=options.workers,
                             per_deck=PER_DECK)

    # keep every figure for the report
    saved = {corner: [{"ports": ports, "width": width, "figures": outcome.figures, "reason": outcome.reason}
                      for (ports, width), outcome in zip(keys, results[corner])] for corner in names}
    Path(options.folder, "results.json").write_text(json.dumps(saved, indent=1))

    for corner in names:
        found = table(results, keys, corner)
        print(f"\n{corner}: write time (ps) / write energy (fJ) / product (fJ ns) by read ports and forward width (um)")
        print(f"{'N':>3s}" + "".join(f"{width:>19g}" for width in WIDTHS) + f"{'optimum':>10s}")
        for ports in PORTS:
            row = found[ports]
            cells = [f"{figures['write_time']:.0f}/{figures['write_energy']:.1f}/{product(figures):.2f}" if figures else "infeasible"
                     for figures in row]
            best = optimum(WIDTHS, [product(figures) if figures else None for figures in row])
            print(f"{ports:3d}" + "".join(f"{cell:>19s}" for cell in cells) + f"{'-' if best is None else f'{best:g}':>10s}")

    # summary of the optimum at each corner
    print("\noptimum forward width (um) by read ports and corner, with its product against the narrowest and widest")
    print(f"{'N':>3s}" + "".join(f"{corner:>22s}" for corner in names))
    for ports in PORTS:
        cells = []
        for corner in names:
            row = table(results, keys, corner)[ports]
            products = [product(figures) if figures else None for figures in row]
            best = optimum(WIDTHS, products)
            if best is None or products[0] is None or products[-1] is None:
                cells.append("-")
                continue
            least = products[WIDTHS.index(best)]
            cells.append(f"{best:g} ({least / products[0]:.2f}, {least / products[-1]:.2f})")
        print(f"{ports:3d}" + "".join(f"{cell:>22s}" for cell in cells))
    for corner in names:
        for (ports, width), outcome in zip(keys, results[corner]):
            if not outcome.feasible:
                print(f"{ports} ports, width {width:g} at {corner} is infeasible: {outcome.reason}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/studies/strong_inverter")
    parser.add_argument("--corners", default="all", help="comma-separated corner names, or all")
    parser.add_argument("--workers", type=int, default=None)
    options = parser.parse_args(argv)
    run(options)


if __name__ == "__main__":
    sys.exit(main())
