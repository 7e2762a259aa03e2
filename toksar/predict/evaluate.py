"""One candidate's prediction, cheapest rows first"""

import dataclasses
import json
import math
import resource
import statistics
import time
from pathlib import Path

from toksar import corners as locked, spice
from toksar.benches import amplifier as amplifier_bench, cell as cell_bench, column
from toksar.predict import extract
from toksar.studies import sense_amp

# Guard bands of the search, (least, greatest) in the row's unit: the limit tightened by the comparison's tolerance
GUARDS = {
    "hold_snm": (200.0, None),
    "read_snm": (200.0, None),
    "snm_loss": (None, 13.5),
    "write_time": (None, 545.0),
    "access_time": (None, 1.36),
    "sense_swing": (83.5, None),
    "reference_balance": (0.46, 0.54),
    "offset_sigma": (None, 12.0),
    "offset_mean_bound": (None, 5.0),
    "sense_margin_sigmas": (5.6, None),
}

# Samples of the mean that the offset_mean row takes in sign-off, whose standard error bounds the mismatch-off offset
MEAN_SAMPLES = 30
SEARCH_SAMPLES = 60

# One sample a deck, because the samples of a deck share its time steps: 30 samples in one deck cost 3.6 core-s each
# at tt against 1.6 to 2.0 core-s at one to ten a deck (doc/studies/prediction.md)
SAMPLES_PER_DECK = 1

# Stages in the order run, each with the rows it predicts
CELL_BENCHES = (("leakage", cell_bench.Leakage, {"leakage_per_bit": "leakage_per_bit"}),
                ("butterfly", cell_bench.Butterfly, {"hold_snm": "hold_snm", "read_snm": "read_snm",
                                                     "snm_loss": "snm_loss"}),
                ("write", cell_bench.ColumnWrite, {"write_time": "write_time", "write_energy": "write_energy"}))
COLUMN_ROWS = {"access_time": "access_time", "sense_swing": "sense_swing", "reference_balance": "balance"}
# Corners run first in each stage, where the committed sizes meet their worst: the read path at ss_hot and fs_cold,
# the write at ss_hot and sf_cold, the SNM and the leakage at fs_hot
LEADING = ("ss_hot", "fs_cold", "sf_cold", "fs_hot")

STAGES = ("draw",) + tuple(name for name, _, _ in CELL_BENCHES) + ("column", "offset")


class EvaluateError(ValueError):
    pass


@dataclasses.dataclass
class Evaluation:
    """What one candidate's evaluation found: figures {corner: {row: value}}, the offset rows {corner: {sigma, mean,
    nominal}} in mV, the core-seconds of each stage run, and the first guard missed"""

    figures: dict = dataclasses.field(default_factory=dict)
    offset: dict = dataclasses.field(default_factory=dict)
    costs: dict = dataclasses.field(default_factory=dict)
    failed: str = ""
    stage: str = ""
    cached: bool = False
    area_um2: float | None = None

    @property
    def feasible(self):
        return not self.failed and self.stage == "done"


def core_seconds():
    """Processor seconds of this process and of its finished children"""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def worst(row, values):
    """The worst of a row's values, each a number or a list of one number a port: the least where the row has a
    least bound, else the greatest; a row bounded both ways gives (least, greatest)"""
    flat = []
    for value in values:
        flat += value if isinstance(value, list) else [value]
    if not flat or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in flat):
        raise EvaluateError(f"{row} has no finite figure to judge: {values!r}")
    least, greatest = GUARDS.get(row, (None, None))
    if least is not None and greatest is not None:
        return min(flat), max(flat)
    return min(flat) if least is not None else max(flat)


def miss(row, values):
    """The reason the row's worst figure misses its guard, or ''"""
    least, greatest = GUARDS[row]
    found = worst(row, values)
    low, high = found if isinstance(found, tuple) else (found, found)
    if least is not None and not low >= least:
        return f"{row} = {low:.6g} under its guard of {least:g}"
    if greatest is not None and not high <= greatest:
        return f"{row} = {high:.6g} over its guard of {greatest:g}"
    return ""


def offset_rows(offset):
    """{row: [value at each offset corner]} of the offset guards, from {corner: {sigma, mean, nominal}}"""
    sigmas = [figures["sigma"] for figures in offset.values()]
    bounds = [abs(figures["nominal"]) + 2 * figures["sigma"] / math.sqrt(MEAN_SAMPLES) for figures in offset.values()]
    return {"offset_sigma": sigmas, "offset_mean_bound": bounds}


def margin_sigmas(figures, offset):
    """The goal of the specification from the worst swing over every corner and the worst offset rows"""
    swing = worst("sense_swing", [figures[corner]["sense_swing"] for corner in figures])
    mean = max(abs(values["mean"]) for values in offset.values())
    sigma = max(values["sigma"] for values in offset.values())
    if not sigma > 0:
        raise EvaluateError(f"the offset sigma is {sigma}, so the sense margin in sigmas is undefined")
    return (swing - mean) / sigma


def amplifier_key(design):
    """The part of a candidate that its offset depends on: the amplifier's sizes and the reference levels"""
    return json.dumps({"amplifier": design["amplifier"], "levels": amplifier_bench.reference_levels(design)},
                      sort_keys=True)


class Evaluator:
    """Predicts one candidate at a time at every corner: the storage cell's rows cheapest first, then the column
    model, then the offset, stopping at the first guard that a row misses. The offset is sampled once for each
    distinct amplifier sizing, every deck holding samples of that candidate alone."""

    def __init__(self, folder, corners=None, samples=SEARCH_SAMPLES, workers=1, report=None, stop=True):
        if samples < 2:
            raise EvaluateError(f"the offset sigma needs at least 2 samples, not {samples}")
        self.folder = Path(folder)
        self.corners = [spice.resolve(corner).name for corner in (corners or locked.load())]
        self.samples = samples
        self.workers = workers
        self.report = report or (lambda text: None)
        self.stop = stop
        self.offsets = {}
        offset_corners = list(amplifier_bench.LEVEL_CORNERS)
        self.offset_corners = [corner for corner in offset_corners if corner in self.corners]
        leading = [corner for corner in self.corners if corner in LEADING]
        self.groups = [group for group in (leading, [corner for corner in self.corners if corner not in LEADING]) if group]

    def evaluate(self, design, name="candidate"):
        found = Evaluation()
        folder = self.folder / name
        found.figures = {corner: {} for corner in self.corners}

        def timed(stage, work):
            started = core_seconds()
            try:
                return work()
            finally:
                found.costs[stage] = found.costs.get(stage, 0.0) + core_seconds() - started

        def run(stage, bench, candidate, rows):
            """Run a stage at the leading corners and then at the rest, judging its rows after each group"""
            found.stage = stage
            done = []
            for group in self.groups:
                results = timed(stage, lambda: spice.evaluate(bench, [candidate], group, folder / stage,
                                                              workers=self.workers, per_deck=1, report=self.report))
                if not self.collect(found, stage, results, rows, group):
                    return False
                done += group
                for row in rows:
                    if row in GUARDS and not found.failed:
                        found.failed = miss(row, [found.figures[corner][row] for corner in done])
                if found.failed and self.stop:
                    return False
            return True

        # draw and extract, which a generator may refuse
        found.stage = "draw"
        try:
            extracted = timed("draw", lambda: extract.extract(design, folder / "cells"))
        except extract.ExtractError as error:
            found.failed = f"refused: {error}"
            return found
        found.area_um2 = extracted.cell_width * extracted.cell_height

        # storage cell, cheapest bench first, then the column model
        for stage, bench, rows in CELL_BENCHES:
            if not run(stage, bench(), extracted.cell, rows):
                return found
        if not run("column", column.Column(), (design, extracted), COLUMN_ROWS):
            return found

        # offset, once for each amplifier sizing
        found.stage = "offset"
        if not self.offset_corners:
            found.stage = "done"
            return found
        key = amplifier_key(design)
        found.cached = key in self.offsets
        if not found.cached:
            try:
                self.offsets[key] = timed("offset", lambda: self.sample(design, extracted, folder / "offset"))
            except (sense_amp.StudyError, EvaluateError) as error:
                found.failed = f"offset: {error}"
                return found
        found.offset = self.offsets[key]
        rows = offset_rows(found.offset) | {"sense_margin_sigmas": [margin_sigmas(found.figures, found.offset)]}
        for row, values in rows.items():
            found.failed = found.failed or miss(row, values)
        found.stage = "done"
        return found

    def collect(self, found, stage, results, rows, corners):
        """Put a stage's figures into found, or mark it failed where a run did not give them"""
        for corner in corners:
            result = results[corner][0]
            if not result.feasible:
                found.stage, found.failed = stage, f"{stage} at {corner}: {result.reason}"
                return False
            for row, figure in rows.items():
                found.figures[corner][row] = result.figures[figure]
        return True

    def sample(self, design, extracted, folder):
        """{corner: {sigma, mean, nominal}} in mV of the extracted amplifier, each deck holding its own samples"""
        text = cell_bench.renamed(extracted.amplifier, design["amplifier"]["name"])
        levels = amplifier_bench.reference_levels(design)
        chunks = math.ceil(self.samples / SAMPLES_PER_DECK)
        found = {}
        for corner in self.offset_corners:
            offsets, _ = sense_amp.sample_offsets(text, corner, self.samples, folder / corner, chunks=chunks,
                                                  workers=self.workers, levels=levels)
            nominal = spice.evaluate_one(amplifier_bench.Offset(1, levels), [text], corner, folder / corner / "nominal",
                                         workers=1)[0]
            if not nominal.feasible:
                raise EvaluateError(f"the mismatch-off offset at {corner}: {nominal.reason}")
            found[corner] = {"sigma": statistics.stdev(offsets), "mean": statistics.fmean(offsets),
                             "nominal": nominal.figures["offset_mean"]}
        return found


def timed_run(evaluator, design, name):
    """An evaluation and its wall seconds"""
    started = time.monotonic()
    found = evaluator.evaluate(design, name)
    return found, time.monotonic() - started


def cost_table(found, samples, offset_corners, cores=8):
    """Lines of a candidate's cost, stage by stage, and the trials an hour that it allows on cores"""
    total = sum(found.costs.values())
    lines = [f"{'stage':10s} {'core-s':>8s} {'share':>6s}"]
    for stage in STAGES:
        if stage in found.costs:
            lines.append(f"{stage:10s} {found.costs[stage]:8.1f} {found.costs[stage] / total:6.1%}")
    lines.append(f"{'total':10s} {total:8.1f}")
    if "offset" in found.costs:
        per_sample = found.costs["offset"] / (samples * len(offset_corners))
        lines.append(f"offset per sample and corner: {per_sample:.3f} core-s")
        lines.append(f"trials an hour on {cores} cores: {cores * 3600 / total:.0f} with every row, "
                     f"{cores * 3600 / (total - found.costs['offset']):.0f} with the offset cached")
    cheap = sum(found.costs.get(stage, 0.0) for stage in ("draw", "leakage", "butterfly", "write"))
    lines.append(f"trials an hour on {cores} cores that stop after the storage cell's rows: {cores * 3600 / cheap:.0f}")
    return lines
