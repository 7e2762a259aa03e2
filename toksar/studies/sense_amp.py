"""Offset and resolve time of the sense amplifier"""

import argparse
import concurrent.futures
import math
import os
import re
import statistics
import sys
from pathlib import Path

from toksar import design as sizes, netlist, spice
from toksar.benches import amplifier as amplifier_bench, cell as cell_bench

CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = 300
CHUNKS = 15
MODELS = Path("sky130A") / "libs.tech" / "combined" / "continuous"
PELGROM_BAND = (0.9, 1.5)
SHIFT_MV = 10


class StudyError(RuntimeError):
    pass


def kit_file(name):
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "") / MODELS / name
    if not root or not path.is_file():
        raise StudyError(f"the kit's {name} is not under PDK_ROOT")
    return path.read_text(errors="replace")


def matching_constants(text):
    """{name: value} of the kit's sw_mm_* matching constants"""
    found = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^\+\s*(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)", text)}
    if not found:
        raise StudyError("the kit's global models hold no sw_mm_ matching constant")
    return found


def threshold_expressions(text, flavour):
    """The swx_vth and delvto expressions of one flavour's subcircuit, swx_vth '' where it has none"""
    match = re.search(rf"(?ms)^\.subckt\s+sky130_fd_pr__{flavour}\s.*?(?=^\.model)", text)
    if not match:
        raise StudyError(f"the kit's models have no subcircuit sky130_fd_pr__{flavour}")
    block = match[0]
    swx = re.search(r"(?m)^\+\s*swx_vth\s*=\s*\{(.*)\}\s*$", block)
    delvto = re.search(r"(?m)^\+\s*delvto\s*=\s*\{(.*)\}\s*$", block)
    if not delvto:
        raise StudyError(f"sky130_fd_pr__{flavour} has no delvto expression")
    return (swx[1] if swx else ""), delvto[1]


def evaluate_expression(expression, values):
    """An arithmetic expression of the kit's parameter names, with AGAUSS as a name"""
    expression = re.sub(r"AGAUSS\(0,1\.0,1\)", "gauss", expression)
    words = set(re.findall(r"[A-Za-z_]\w*", expression)) - {"sqrt"}
    unknown = [word for word in words if word not in values]
    if unknown:
        raise StudyError(f"the threshold expression names {', '.join(sorted(unknown))}, which the estimate does not know")
    return eval(expression, {"__builtins__": {}, "sqrt": math.sqrt}, values)


def threshold_sigma(flavour, width, length, constants=None, models=None):
    """Standard deviation of one device's threshold under the kit's mismatch, in mV (w and l in um)"""
    constants = constants or matching_constants(kit_file("models_global.spice"))
    swx, delvto = threshold_expressions(models or kit_file("models_fet.spice"), flavour)
    values = {"l": length, "w": width, "mult": 1.0, "mismatch_factor": 1.0, "MC_MM_SWITCH": 1.0}

    # every process term is zero, so the expression is linear in the gaussian draw
    for name in re.findall(r"\bsw_\w+", f"{swx} {delvto}"):
        values.setdefault(name, constants.get(name, 0.0))
    shifts = []
    for gauss in (0.0, 1.0):
        values["gauss"] = gauss
        if swx:
            values["swx_vth"] = evaluate_expression(swx, values)
        shifts.append(evaluate_expression(delvto, values))
    sigma = abs(shifts[1] - shifts[0]) * 1000
    if sigma == 0:
        raise StudyError(f"sky130_fd_pr__{flavour} carries no threshold mismatch in the kit's models")
    return sigma


def pelgrom(design):
    """Offset sigma of the input pair alone, in mV: the threshold difference of its two sides"""
    pair = design["amplifier"]["device"]["input"]
    side = threshold_sigma(pair["flavour"], pair["w"], pair["l"]) / math.sqrt(pair["fingers"])
    return math.sqrt(2) * side


def shifted(text, device, shift):
    """The amplifier text with a source of shift volts in series with one device's gate"""
    lines = text.split("\n")
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0] == device:
            gate = words[2]
            words[2] = f"{gate}_shifted"
            lines[number] = " ".join(words) + f"\nVSHIFT {gate}_shifted {gate} dc {shift:g}"
            return "\n".join(lines)
    raise StudyError(f"the amplifier has no device {device}")


def budget(text, corner, folder, shift_mv=SHIFT_MV):
    """[(device, flavour, sensitivity, threshold sigma mV, contribution mV)] and the predicted offset sigma.

    Each device's gate is shifted by shift_mv in its own copy of the amplifier, all with mismatch off, and the
    change of offset over the shift is that device's sensitivity. Its contribution is the sensitivity times its
    threshold sigma, and the contributions add in quadrature.
    """
    devices = netlist.kit_devices(text)
    copies = [cell_bench.renamed(text, "unshifted")]
    copies += [cell_bench.renamed(shifted(text, name, shift_mv / 1000), f"shift{number}")
               for number, (name, _, _) in enumerate(devices)]
    results = spice.evaluate_one(amplifier_bench.Offset(1), copies, corner, Path(folder), workers=1)
    failed = [result.reason for result in results if not result.feasible]
    if failed:
        raise StudyError(f"offset budget at {corner}: {failed[0]}")
    base = results[0].figures["offset_mean"]
    rows = []
    for (name, _, model), result in zip(devices, results[1:]):
        model, *fields = model.split()
        sizes_of = dict(field.split("=", 1) for field in fields)
        flavour = model.removeprefix("sky130_fd_pr__")
        sensitivity = (result.figures["offset_mean"] - base) / shift_mv
        sigma = threshold_sigma(flavour, float(sizes_of["w"]), float(sizes_of["l"]))
        rows.append((name, flavour, sensitivity, sigma, sensitivity * sigma))
    return rows, math.sqrt(sum(row[4] ** 2 for row in rows))


def agrees(sigma, estimate):
    """Whether a simulated offset sigma lies in the band about the pair's Pelgrom estimate"""
    low, high = PELGROM_BAND
    return low <= sigma / estimate <= high


def sample_offsets(text, corner, samples, folder, chunks=CHUNKS, workers=None, levels=None):
    """Offsets (mV) of samples mismatch draws and their slowest resolve time (ps), in decks with their own seeds,
    at the sizes file's reference levels unless levels are given"""
    per_chunk = math.ceil(samples / chunks)
    bench = amplifier_bench.Offset(per_chunk, levels)

    def chunk(number):
        result = spice.evaluate_one(bench, [text], corner, Path(folder) / f"seed{number}", workers=1, seed=number,
                                    mismatch=True)[0]
        if not result.feasible:
            raise StudyError(f"offset run at {corner}, seed {number}: {result.reason}")
        return result.figures

    with concurrent.futures.ThreadPoolExecutor(workers or min(chunks, spice.cores())) as pool:
        found = list(pool.map(chunk, range(1, chunks + 1)))
    offsets = [value for figures in found for value in figures["offsets"]][:samples]
    return offsets, max(figures["resolve_time"] for figures in found)


def nominal(text, corner, folder):
    """Offset (mV) and resolve time (ps) with mismatch off"""
    result = spice.evaluate_one(amplifier_bench.Offset(1), [text], corner, Path(folder), workers=1)[0]
    if not result.feasible:
        raise StudyError(f"nominal offset run at {corner}: {result.reason}")
    return result.figures["offset_mean"], result.figures["resolve_time"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--folder", default="build/studies/sense_amp")
    options = parser.parse_args(argv)
    design = sizes.load()
    text = netlist.render_amplifier(design)
    estimate = pelgrom(design)
    pair = design["amplifier"]["device"]["input"]
    print(f"sense amp: input pair {pair['fingers']} x {pair['w']:g}/{pair['l']:g} um {pair['flavour']} a side, "
          f"Pelgrom estimate {estimate:.2f} mV", flush=True)

    rows = []
    for corner in options.corners.split(","):
        print(f"sense amp: offset budget at {corner}", flush=True)
        parts, predicted = budget(text, corner, Path(options.folder) / corner / "budget")
        for device, flavour, sensitivity, sigma, contribution in parts:
            print(f"    {device:6s} {flavour:14s} sensitivity {sensitivity:+.3f}, threshold sigma {sigma:6.2f} mV, "
                  f"contribution {contribution:+6.2f} mV")
        print(f"sense amp: {options.samples} samples at {corner}", flush=True)
        offsets, slowest = sample_offsets(text, corner, options.samples, Path(options.folder) / corner / "mismatch")
        offset, resolve = nominal(text, corner, Path(options.folder) / corner / "nominal")
        rows.append((corner, statistics.fmean(offsets), statistics.stdev(offsets), predicted, offset, resolve, slowest))

    print(f"{'corner':8s} {'mean mV':>8s} {'sigma mV':>9s} {'budget mV':>10s} {'nominal mV':>11s} {'resolve ps':>11s} "
          f"{'slowest ps':>11s}")
    for corner, mean, sigma, predicted, offset, resolve, slowest in rows:
        print(f"{corner:8s} {mean:8.2f} {sigma:9.2f} {predicted:10.2f} {offset:11.3f} {resolve:11.1f} {slowest:11.1f}")
    tt = next((row for row in rows if row[0] == "tt"), None)
    if tt:
        inside = agrees(tt[2], estimate)
        low, high = PELGROM_BAND
        print(f"sigma at tt over the Pelgrom estimate: {tt[2] / estimate:.3f}, {'within' if inside else 'outside'} "
              f"{low} to {high}")
        return 0 if inside else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
