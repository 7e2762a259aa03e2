"""Offset testbench of the sense amplifier"""

import statistics

from toksar import design as sizes, netlist, spice
from toksar.benches.cell import CellBench


# Temperature of each corner at which the offset rows run, which picks its reference level in the deck
LEVEL_CORNERS = {"ss_cold": -40, "tt": 25, "ff_hot": 85}


def reference_levels(design=None):
    """[(corner, temperature, volts)] of the REF level that the read testbench shows at SE, from the sizes file"""
    design = design or sizes.load()
    found = design.get("tile", {}).get("read", {}).get("reference_level", {})
    missing = [corner for corner in LEVEL_CORNERS if corner not in found]
    if missing:
        raise ValueError(f"the sizes file has no [tile.read] reference_level at {', '.join(missing)}")
    return [(corner, temperature, float(found[corner])) for corner, temperature in LEVEL_CORNERS.items()]


class Offset(CellBench):
    """Input-referred offset of each candidate amplifier by bisection, over samples instances of each.

    A candidate is a .subckt text. Under mismatch, every instance is its own sample. Figures are offset_mean
    and offset_sigma (mV) over the samples, with sigma taken with one degree of freedom less, resolve_time (ps),
    the slowest sample, and the offsets themselves under offsets.
    """

    title = "offset"
    bracket_mv = 150
    steps = 12
    overdrive_mv = 20
    edge_ps = 50
    se_rise_ps = 1000
    se_high_ps = 1950
    window_ps = 2900
    decision_step_ps = 10
    step_ps = 2

    def __init__(self, samples=1, levels=None):
        self.samples = samples
        self.levels = levels or reference_levels()

    def render(self, cells, title):
        context, keys, suffixes = [], [], []
        for index, (name, ports, text, suffix) in enumerate(cells):
            if ports != ["RBL", "REF", "SE", "DOUT", "VDD", "VSS"]:
                raise ValueError(f"{name} has ports {' '.join(ports)}, not RBL REF SE DOUT VDD VSS")
            samples = []
            for number in range(self.samples):
                key = f"c{index}s{number}"
                samples.append({"key": key, "number": number})
                keys.append(key)
                suffixes.append(f"{suffix}_{number}" if self.samples > 1 else suffix)
            context.append({"name": name, "subckt": text, "samples": samples})
        period = 4000
        return netlist.template("offset_bench.sp.j2").render(
            title=title, cells=context, keys=keys, suffixes=suffixes, count=len(keys), levels=self.levels,
            bracket_mv=self.bracket_mv, steps=self.steps, resolution_mv=2 * self.bracket_mv / 2 ** self.steps,
            overdrive_mv=self.overdrive_mv, edge_ps=self.edge_ps, se_rise_ps=self.se_rise_ps,
            se_high_ps=self.se_high_ps, se_period_ps=period, window_ps=self.window_ps, step_ps=self.step_ps,
            decision_step_ps=self.decision_step_ps, step_up_ps=period, step_down_ps=2 * period, resolve_window_ps=self.se_high_ps,
            resolve_end_ps=2 * period + self.se_rise_ps + self.se_high_ps)

    def figures(self, run, index, candidate):
        offsets, resolve = [], []
        for number in range(self.samples):
            suffix = f"_{index}_{number}" if self.samples > 1 else f"_{index}"
            for name, found in (("offset", offsets), ("resolve_time", resolve)):
                if f"{name}{suffix}" not in run.values:
                    raise spice.MissingFigure(f"{name}{suffix} is not printed")
                found.append(run.values[f"{name}{suffix}"])
        return {"offset_mean": statistics.fmean(offsets),
                "offset_sigma": statistics.stdev(offsets) if len(offsets) > 1 else 0.0,
                "resolve_time": max(resolve), "offsets": offsets}
