"""Read SNM against the number of read ports"""

import argparse
import copy
import functools
import math
import numbers
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from toksar import corners, design as sizes, devices, netlist, snm, spice
from toksar.benches import cell as cell_bench

TEMPLATE = "port_study_cell.spice.j2"
STYLES = ("pass", "stack")
PORTS = tuple(range(1, 9))
WRITE_PORTS = 2

# Study cell's own sizes
# The forward nfet is widened and the pass devices lengthened so that the Q-low lobe survives eight pass ports at
# every corner and r = beta(forward_n) / (8 beta(pass)) stays at about 3.5 to 4, above the r at which equation (4)
# of the model turns back (about 2.8 at vt = 0.46 V). Every other size is read from the sizes file at run time.
STUDY_FORWARD_N_WIDTH = 3.5
STUDY_PASS_LENGTH = 1.5

# A fit needs this many points, because R^2 of two points is always 1
MIN_FIT_POINTS = 3

Cell = namedtuple("Cell", "key style design")
Line = namedtuple("Line", "slope intercept r2 residual residual_port count")
Model = namedtuple("Model", "snm q_low q_high r vt reason")


class StudyError(ValueError):
    pass


def _check_ports(ports):
    if isinstance(ports, bool) or not isinstance(ports, numbers.Integral) or ports < 1:
        raise StudyError(f"a study cell needs a whole number of read ports, 1 or more, not {ports!r}")
    return int(ports)


def render(design, ports, style, name="port_study_cell", writes=WRITE_PORTS, junctions=None,
           generator="toksar.studies.snm_port_trend for the port-count SNM study"):
    """The .subckt text of the latch with ports read ports of style 'pass' or 'stack'.

    junctions, where given, maps each device name (FN, W0P, R5S) to its drain and source parameters.
    """
    ports = _check_ports(ports)
    if style not in STYLES:
        raise StudyError(f"read port style must be one of {', '.join(STYLES)}, not {style!r}")
    if isinstance(writes, bool) or not isinstance(writes, numbers.Integral) or writes < 0:
        raise StudyError(f"the write port count must be a whole number, 0 or more, not {writes!r}")
    roles = design["device"]

    def device(instance, role):
        if role not in roles:
            raise StudyError(f"the design has no {role} device")
        size = roles[role]
        text = f"sky130_fd_pr__{size['flavour']} w={size['w']:g} l={size['l']:g}"
        if junctions is not None:
            if instance not in junctions:
                raise StudyError(f"no junctions are given for {instance}")
            text += f" {junctions[instance]}"
        return text

    return netlist.template(TEMPLATE).render(name=name, ports=ports, style=style, writes=writes, device=device,
                                             generator=generator)


def pass_design(base, forward_width=None, pass_length=None):
    """The sizes file with a read_pass role of the read stack's flavour and width, and a forward nfet of forward_width."""
    design = copy.deepcopy(base)
    select = design["device"]["read_select"]
    design["device"]["read_pass"] = {"flavour": select["flavour"], "w": select["w"],
                                     "l": select["l"] if pass_length is None else pass_length}
    if forward_width is not None:
        design["device"]["forward_n"]["w"] = forward_width
    return design


def cells(base):
    """The isolated-stack cell, the pass cell at the committed ratio and the study cell."""
    study = pass_design(base, STUDY_FORWARD_N_WIDTH, STUDY_PASS_LENGTH)
    sizes.check_devices(study, "study cell")
    committed = pass_design(base)
    sizes.check_devices(committed, "committed-ratio pass cell")
    return [Cell("stack", "stack", copy.deepcopy(base)), Cell("committed", "pass", committed), Cell("study", "pass", study)]


def kept(ports, values):
    """The leading (ports, values) before the first lost lobe, which is a value that is missing or not above zero."""
    ports, values = list(ports), list(values)
    if len(ports) != len(values):
        raise StudyError(f"{len(ports)} port counts against {len(values)} values")
    points = []
    for port, value in zip(ports, values):
        if value is None or value <= 0:
            break
        if not math.isfinite(value):
            raise StudyError(f"the value at {port} ports is {value!r}, not a finite number")
        points.append((port, float(value)))
    return points


def lost_at(ports, values):
    """The least port count whose lobe is lost, a value not above zero, or None. A missing value is not a loss."""
    ports, values = list(ports), list(values)
    if len(ports) != len(values):
        raise StudyError(f"{len(ports)} port counts against {len(values)} values")
    return next((port for port, value in zip(ports, values) if value is not None and value <= 0), None)


def line_fit(ports, values):
    """Straight-line fit of values against ports over the leading run before a lost lobe, or None if too short."""
    points = kept(ports, values)
    if len(points) < MIN_FIT_POINTS:
        return None
    x, y = np.array(points).T
    slope, intercept = np.polyfit(x, y, 1)
    residuals = y - (slope * x + intercept)
    total = np.sum((y - y.mean()) ** 2)
    r2 = 1 - np.sum(residuals**2) / total if total > 0 else math.nan
    largest = int(np.argmax(np.abs(residuals)))
    return Line(float(slope), float(intercept), float(r2), float(residuals[largest]), int(x[largest]), len(points))


def worst_corner(values):
    """The corner name of the least value in {corner: value}, the first in order on a tie."""
    if not values:
        raise StudyError("no corners to choose from")
    for name, value in values.items():
        if value is None or not math.isfinite(value):
            raise StudyError(f"the value at {name} is {value!r}, so no worst corner can be chosen")
    return min(values, key=lambda name: values[name])


LATCH_ROLES = ("forward_n", "forward_p", "feedback_n", "feedback_p", "read_pass")


def model(design, table, corner, ports, vt_role="forward_n"):
    """Model SNM (mV) of the pass cell by equation (1), with the single vt taken from the fit of vt_role's device."""
    try:
        found = devices.betas(design, table, corner, LATCH_ROLES)
    except LookupError as error:
        return Model(None, None, None, None, None, str(error))

    # take the single vt of equation (1) from one device
    # The forward nfet holds Q low against the pass devices, so its fitted vt is the default. The pass device's vt is
    # printed beside it, and every other device's threshold is ignored, the hvt feedback pfet's (near 0.9 V) included.
    vt = found[vt_role][1]
    beta = {role: value[0] for role, value in found.items()}
    r = beta["forward_n"] / (ports * beta["read_pass"])
    try:
        lobes = snm.latch_lobes(beta["forward_n"], beta["forward_p"], beta["feedback_n"], beta["feedback_p"],
                                beta["read_pass"], ports)
        cell = snm.cell_snm(corner_vdd(corner), vt, *lobes)
    except snm.SnmError as error:
        return Model(None, None, None, r, vt, str(error))
    return Model(cell.snm * 1e3, cell.q_low * 1e3, cell.q_high * 1e3, r, vt, "")


def model_turn(design, table, corner, vt_role="forward_n", most=40, steps=3901):
    """(r, ports) where the model's SNM is least for a continuous port count up to most, or None without a model.

    Equation (1) falls with r only down to a point, below which it rises again until equation (4) fails, so a trend
    that reaches that point is an artefact of the model. A least value at most ports means no turn in the scan.
    """
    try:
        found = devices.betas(design, table, corner, LATCH_ROLES)
    except LookupError:
        return None
    vt, vdd = found[vt_role][1], corner_vdd(corner)
    beta = {role: value[0] for role, value in found.items()}
    least = None
    for ports in np.linspace(1, most, steps):
        # scale the access beta, since the model takes whole port counts only
        lobes = snm.latch_lobes(beta["forward_n"], beta["forward_p"], beta["feedback_n"], beta["feedback_p"],
                                beta["read_pass"] * ports, 1)
        try:
            value = snm.lobe_snm(vdd, vt, lobes.q_low)
        except snm.SnmError:
            break
        if least is None or value < least[0]:
            least = (value, ports)
    if least is None:
        return None
    return float(beta["forward_n"] / (least[1] * beta["read_pass"])), float(least[1])


@functools.cache
def corner_vdd(corner):
    return corners.by_name(corner).vdd


def figure(results, cell, ports, name):
    result = results[cell, ports]
    return result.figures[name] if result.feasible else None


def series(results, cell, name):
    return [figure(results, cell, ports, name) for ports in PORTS]


def text(value, digits=1):
    if value is None or not math.isfinite(value):
        return "-"

    # add zero to print a rounded -0 as 0
    return f"{round(value, digits) + 0.0:.{digits}f}"


def print_table(title, header, rows):
    """A Markdown table, so that the report can quote it as printed."""
    print(f"\n{title}\n")
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for row in rows:
        print("| " + " | ".join(str(cell) for cell in row) + " |")


def turn_text(turn, most):
    if turn is None:
        return "-", "-"
    if turn[1] >= most:
        return f"under {turn[0]:.2f}", f"over {most}"
    return f"{turn[0]:.2f}", f"{turn[1]:.1f}"


def print_sizes(study, table, every):
    """Sizes of the study cell and its ratio at every corner."""
    rows = [(role, size["flavour"], f"{size['w']:g}", f"{size['l']:g}") for role, size in study["device"].items()
            if role not in ("read_data", "read_select")]
    print_table("Study cell sizes (um)", ("Role", "Flavour", "W", "L"), rows)
    forward, access = study["device"]["forward_n"], study["device"]["read_pass"]
    print(f"\nW/L of forward_n over W/L of one pass device: {forward['w'] / forward['l'] / (access['w'] / access['l']):.2f}")

    # tabulate r and both thresholds from the fit
    rows = []
    for corner in every:
        try:
            found = devices.betas(study, table, corner, LATCH_ROLES)
        except LookupError as error:
            rows.append((corner, "-", "-", "-", "-", "-", str(error)))
            continue
        r = found["forward_n"][0] / (PORTS[-1] * found["read_pass"][0])
        turn = model_turn(study, table, corner)
        borrowed = [f"{role} from L = {found[role][2]:g}" for role in found if found[role][2] != study["device"][role]["l"]]
        rows.append((corner, f"{r:.2f}", f"{found['forward_n'][1]:.3f}", f"{found['read_pass'][1]:.3f}",
                     *turn_text(turn, 40), ", ".join(borrowed) or "own length"))
    print_table(f"Study cell ratio r = beta(forward_n) / ({PORTS[-1]} beta(pass)), fitted thresholds and the least "
                f"model SNM up to 40 ports", ("Corner", f"r at {PORTS[-1]} ports", "vt of forward_n (V)", "vt of pass (V)",
                                             "Model least at r", "at ports", "Square-law fit"), rows)


def corner_table(corner, results, study, table):
    """SNM of every cell at every port count at one corner, with the model, in mV."""
    committed = series(results, "committed", "read_snm")
    lost = lost_at(PORTS, committed)
    rows = []
    for ports in PORTS:
        main, other = model(study, table, corner, ports), model(study, table, corner, ports, "read_pass")
        simulated = figure(results, "study", ports, "read_snm")
        both = main.snm is not None and simulated is not None and main.snm > 0 and simulated > 0
        shown = text(committed[ports - 1]) if lost is None or ports < lost else "lost" if ports == lost else ""
        rows.append((ports, text(figure(results, "stack", ports, "read_snm")),
                     text(figure(results, "stack", ports, "read_q_low")),
                     shown, text(figure(results, "study", ports, "hold_snm")), text(simulated),
                     text(figure(results, "study", ports, "read_q_low")), text(main.snm),
                     text(main.snm - simulated if both else None), text(other.snm), text(main.r, 2)))
    print_table(f"{corner}: SNM in mV (committed-ratio pass cell up to its first lost lobe)",
                ("Ports", "Stack read", "Stack Q low", "Pass, committed read", "Study hold", "Study read",
                 "Study Q low", "Model", "Model less sim", "Model, pass vt", "r"), rows)
    for reason in sorted({model(study, table, corner, ports).reason for ports in PORTS} - {""}):
        print(f"\nNo model at {corner}: {reason}")


def summary_table(every, results, study, table):
    """Study-cell read SNM by simulation and by the model at 1, 4 and 8 ports at every corner, and 8 over 1."""
    shown = (1, 4, PORTS[-1])
    rows = []
    for corner in every:
        simulated = [figure(results[corner], "study", ports, "read_snm") for ports in shown]
        predicted = [model(study, table, corner, ports).snm for ports in shown]
        rows.append((corner, *map(text, simulated), text(ratio(simulated), 3), *map(text, predicted),
                     text(ratio(predicted), 3)))
    print_table("Study cell read SNM (mV) at every corner, and the SNM at 8 ports over that at 1 port",
                ("Corner", *(f"Sim, {ports}" for ports in shown), "Sim, 8 over 1",
                 *(f"Model, {ports}" for ports in shown), "Model, 8 over 1"), rows)


def ratio(values):
    """The last of values over the first, where both are kept by the fit rule."""
    points = kept(range(len(values)), values)
    return points[-1][1] / points[0][1] if len(points) == len(values) else None


def trend_tables(every, results, study, table):
    """Slope, R^2 and largest residual of each straight-line fit at every corner."""
    study_rows, other_rows = [], []
    for corner in every:
        simulated, stack, committed = (series(results[corner], cell, "read_snm") for cell in ("study", "stack", "committed"))
        predicted = [model(study, table, corner, ports).snm for ports in PORTS]
        sim, fit, flat, early = (line_fit(PORTS, values) for values in (simulated, predicted, stack, committed))
        share = 100 * sim.slope / simulated[0] if sim else None
        study_rows.append((corner, text(sim and sim.slope), text(sim and sim.r2, 3), text(sim and sim.residual),
                           sim.residual_port if sim else "-", text(share, 2),
                           text(fit and fit.slope), text(fit and fit.r2, 3), text(fit and fit.residual),
                           fit.residual_port if fit else "-", f"1 to {PORTS[fit.count - 1]}" if fit else "-"))
        spread = max(stack) - min(stack) if all(value is not None for value in stack) else None
        losses = series(results[corner], "stack", "snm_loss")
        loss = max(map(abs, losses)) if all(value is not None for value in losses) else None
        lost = lost_at(PORTS, committed)
        other_rows.append((corner, text(flat and flat.slope, 2), text(spread, 2), text(loss, 2), lost or "none",
                           f"1 to {PORTS[early.count - 1]}" if early else "-", text(early and early.slope),
                           text(early and early.r2, 3), text(early and early.residual)))
    print_table("Study cell trend: straight-line fit of read SNM against ports",
                ("Corner", "Sim slope (mV/port)", "R^2", "Largest residual (mV)", "at ports", "Slope (% of 1 port)",
                 "Model slope (mV/port)", "R^2", "Largest residual (mV)", "at ports", "Model fit over"), study_rows)
    print_table("Isolated-stack cell and committed-ratio pass cell",
                ("Corner", "Stack slope (mV/port)", "Stack spread (mV)", "Stack largest hold less read (mV)",
                 "Committed lost at", "Committed fit over",
                 "Committed slope (mV/port)", "R^2", "Largest residual (mV)"), other_rows)


def vt_table(every, study, table):
    """How far the model moves when the pass device's fitted vt replaces the driver's."""
    shown = (1, 4, PORTS[-1])
    rows = []
    for corner in every:
        driver = [model(study, table, corner, ports).snm for ports in shown]
        access = [model(study, table, corner, ports, "read_pass").snm for ports in shown]
        falls = [one - other if one is not None and other is not None else None for one, other in zip(driver, access)]
        rows.append((corner, *map(text, driver), *map(text, falls)))
    print_table("Model SNM (mV) with the vt of forward_n, and its fall when the pass device's vt is used",
                ("Corner", *(f"{ports} port{'s' if ports > 1 else ''}" for ports in shown),
                 *(f"Fall at {ports}" for ports in shown)), rows)


def simulate(chosen, every, folder, workers):
    """{corner: {(cell key, ports): Result}} of every cell at every port count, in one deck a corner."""
    keys = [(cell.key, ports) for cell in chosen for ports in PORTS]
    texts = [render(cell.design, ports, cell.style, f"{cell.key}{ports}") for cell in chosen for ports in PORTS]
    print(f"\nsnm_port_trend: {len(texts)} candidates a deck at {len(every)} corners, {workers} workers")
    outcome = spice.evaluate(cell_bench.Butterfly(), texts, every, Path(folder), workers=workers, per_deck=len(texts))

    # list every butterfly that could not be measured
    missing = 0
    for corner in every:
        for (key, ports), result in zip(keys, outcome[corner]):
            if not result.feasible:
                missing += 1
                print(f"snm_port_trend: {key} cell with {ports} ports at {corner} has no butterfly: {result.reason}")
    print(f"snm_port_trend: {len(texts) * len(every) - missing} of {len(texts) * len(every)} butterflies measured")
    return {corner: dict(zip(keys, outcome[corner])) for corner in every}


def report(results, study, table, every):
    for corner in every:
        corner_table(corner, results[corner], study, table)
    summary_table(every, results, study, table)
    trend_tables(every, results, study, table)
    vt_table(every, study, table)
    try:
        worst = worst_corner({corner: figure(results[corner], "study", PORTS[-1], "read_snm") for corner in every})
        print(f"\nWorst corner, the least study-cell read SNM at {PORTS[-1]} ports: {worst}")
    except StudyError as error:
        print(f"\nNo worst corner: {error}")


def run(options):
    base = sizes.load()
    every = [corner.name for corner in corners.load()]
    table = devices.square_law()
    chosen = cells(base)
    print("snm_port_trend: every device of the three cells is a legal point of the legality table")
    print_sizes(chosen[2].design, table, every)
    results = simulate(chosen, every, options.folder, options.workers)
    report(results, chosen[2].design, table, every)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/studies/snm_port_trend/run")
    parser.add_argument("--workers", type=int, default=4)
    options = parser.parse_args(argv)
    run(options)


if __name__ == "__main__":
    sys.exit(main())
