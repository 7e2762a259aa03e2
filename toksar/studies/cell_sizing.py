"""Sizing sweeps of the storage cell"""

import argparse
import copy
import itertools
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from toksar import corners, design as sizes, netlist, snm, spice

WINDOW_PS = 2000
WWL_MID_PS = 110

# Candidate grid around the chosen sizes
FEEDBACK_LENGTHS = (0.35, 0.7, 1.0, 1.5)
FEEDBACK_FLAVOURS = {"low": ("nfet_01v8_lvt", "pfet_01v8_lvt"), "high": ("nfet_01v8", "pfet_01v8_hvt")}
WRITE_WIDTHS = (0.84, 1.26, 1.68)
FORWARD_N_WIDTHS = (0.84, 1.26)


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
        design["cell"]["name"] = f"cand{len(found)}"
        found.append((f"feedback {threshold} L={length:g} write W={width:g} forward n W={forward:g}", design))
    return found


def write_deck(designs):
    """One deck that writes 1 and 0 into every candidate through port 0, from an ideal bitline."""
    lines = [".param vdd=1.2", "vdd vdd 0 {vdd}", "vwwl wwl 0 pwl(0 0 100p 0 120p {vdd})",
             "vwwlb wwlb 0 pwl(0 {vdd} 100p {vdd} 120p 0)", "vone one 0 {vdd}", "vrbl rbl 0 {vdd}"]
    measures = []
    for index, design in enumerate(designs):
        name = design["cell"]["name"]
        lines.append(netlist.render_cell(design))
        for data in (1, 0):
            cell = f"x{name}w{data}"
            bitline = "one" if data else "0"
            lines.append(f"{cell} {bitline} 0 wwl 0 wwlb vdd 0 0 0 0 rbl rbl rbl rbl vdd 0 {name}")
            start_s, start_q = (0, "{vdd}") if data else ("{vdd}", 0)
            lines.append(f".ic v({cell}.s)={start_s} v({cell}.q)={start_q}")
            edge_s, edge_q = ("rise", "fall") if data else ("fall", "rise")
            level_s, level_q = ("0.9*vdd", "0.1*vdd") if data else ("0.1*vdd", "0.9*vdd")
            for node, edge, level in (("s", edge_s, level_s), ("q", edge_q, level_q)):
                measures.append(f".meas tran t_{cell}_{node} when v({cell}.{node})={{{level}}} {edge}=1")
    lines += measures
    lines.append(f".tran 2p {WINDOW_PS}p uic")
    return "\n".join(lines)


def write_times(designs, corner, folder):
    """{candidate index: worst write time in ps}, the window length where a node never arrives."""
    values = spice.run(write_deck(designs), folder, corner, "write sweep", may_fail=True)
    times = {}
    for index, design in enumerate(designs):
        name = design["cell"]["name"]
        worst = 0.0
        for data in (1, 0):
            for node in ("s", "q"):
                when = values.get(f"t_x{name}w{data}_{node}")
                worst = max(worst, WINDOW_PS if when is None else when * 1e12 - WWL_MID_PS)
        times[index] = worst
    return times


def butterfly(design, corner, folder):
    """hold_snm, read_snm and snm_loss (mV) of the butterfly bench on the schematic."""
    deck = (sizes.ROOT / "benches" / "butterfly.sp").read_text().split("\n", 1)[1].replace("\n.end\n", "\n")
    spice.run(netlist.render_cell(design) + deck, folder, corner, "butterfly")
    return {name: value * 1e3 for name, value in snm.figures(snm.read_folder(folder)).items()}


def legality_deck(points):
    """One deck with every (flavour, w, l) point at |Vgs| = |Vds| = vdd, at its width and 10% over it."""
    lines = [".param vdd=1.2"]
    printed = []
    for index, (flavour, width, length) in enumerate(points):
        sign = "-" if flavour.startswith("p") else ""
        lines.append(f"vg{index} g{index} 0 {{{sign}vdd}}")
        for name, scale in (("size", 1.0), ("wider", 1.1)):
            lines.append(f"v{name}{index} d{name}{index} 0 {{{sign}vdd}}")
            lines.append(f"x{name}{index} d{name}{index} g{index} 0 0 sky130_fd_pr__{flavour} w={width * scale:.4g} l={length:g}")
            printed.append(f"let {name}{index} = abs(i(v{name}{index})) * 1e6")
    names = " ".join(f"size{index} wider{index}" for index in range(len(points)))
    return "\n".join(lines + [".control", "op", *printed, f"print {names}", ".endc"])


def legality(design, corner, folder):
    """{(flavour, w, l): drain current in uA}; raises where a point fails to simulate or its current falls with W."""
    points = sorted({(device["flavour"], device["w"], device["l"]) for device in design["device"].values()})
    values = spice.run(legality_deck(points), folder, corner, "legality")
    currents = {}
    for index, point in enumerate(points):
        size, wider = values.get(f"size{index}"), values.get(f"wider{index}")
        if size is None or wider is None or not wider > size > 0:
            raise spice.SimulationError(f"{point} at {corner.name}: {size} uA at its width against {wider} uA 10% wider")
        currents[point] = size
    return currents


def sweep(options):
    """Write time of every candidate of the grid."""
    named = candidates(sizes.load())
    designs = [design for _, design in named]
    chosen = [corners.by_name(name) for name in options.corners.split(",")]
    with ProcessPoolExecutor(options.workers) as pool:
        jobs = {corner.name: pool.submit(write_times, designs, corner, Path(options.folder) / "sweep" / corner.name) for corner in chosen}
        results = {name: job.result() for name, job in jobs.items()}
    print("write time (ps), port 0, ideal bitline")
    print(f"{'candidate':52s}" + "".join(f"{name:>9s}" for name in results))
    for index, (label, _) in enumerate(named):
        print(f"{label:52s}" + "".join(f"{results[name][index]:9.0f}" for name in results))


def check(options):
    """Legality, write time and butterfly of the sizes file at every corner."""
    design = sizes.load()
    folder = Path(options.folder) / "check"
    every = corners.load()
    with ProcessPoolExecutor(options.workers) as pool:
        legal = {corner.name: pool.submit(legality, design, corner, folder / "legality" / corner.name) for corner in every}
        write = {corner.name: pool.submit(write_times, [design], corner, folder / "write" / corner.name) for corner in every}
        snms = {corner.name: pool.submit(butterfly, design, corner, folder / "butterfly" / corner.name) for corner in every}
        rows = {name: (legal[name].result(), write[name].result()[0], snms[name].result()) for name in legal}
    print("every (flavour, w, l) point simulates at every corner, with current rising in W")
    print(f"{'corner':10s}{'write_time ps':>15s}{'hold_snm mV':>13s}{'read_snm mV':>13s}{'snm_loss mV':>13s}")
    for name, (_, write_time, figures) in rows.items():
        print(f"{name:10s}{write_time:15.0f}{figures['hold_snm']:13.1f}{figures['read_snm']:13.1f}{figures['snm_loss']:13.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=("sweep", "check"))
    parser.add_argument("--folder", default="build/studies/cell_sizing")
    parser.add_argument("--corners", default="tt,ss_cold,sf_cold,fs_cold,ff_hot", help="corners of the sweep")
    parser.add_argument("--workers", type=int, default=4)
    options = parser.parse_args(argv)
    {"sweep": sweep, "check": check}[options.step](options)


if __name__ == "__main__":
    sys.exit(main())
