"""Predicted rows of the specification"""

import csv
import io
import math
import statistics
import sys
from pathlib import Path

from toksar import corners as locked, design as sizes, spice
from toksar.benches import amplifier as amplifier_bench, cell as cell_bench, column
from toksar.predict import compare, extract
from toksar.studies import sense_amp

COLUMNS = ["row", "corner", "port", "value", "unit"]

# Rows taken from each reduced testbench, with the figure that gives each
CELL_ROWS = {"butterfly": {"hold_snm": "hold_snm", "read_snm": "read_snm", "snm_loss": "snm_loss"},
             "write": {"write_time": "write_time", "write_energy": "write_energy"},
             "leakage": {"leakage_per_bit": "leakage_per_bit"}}
COLUMN_ROWS = {"access_time": "access_time", "sense_swing": "sense_swing"}


class PredictError(RuntimeError):
    """A prediction that cannot be made for the committed sizes"""


def specification():
    """{row: compare.Row} of the locked limits and the project's own rows, as the comparison reads them"""
    try:
        return compare.specification()[1]
    except compare.CompareError as error:
        raise PredictError(str(error)) from None


def offset_corners():
    return list(specification()[compare.OFFSET].corners)


def predict(designs, corner_names, folder, workers=None, report=None):
    """[{corner: {row: value or [value of each port]}} or a reason string] of each candidate sizes dict"""
    report = report or (lambda text: print(text, file=sys.stderr, flush=True))
    folder = Path(folder)
    workers = workers or spice.cores()
    outcome = [{corner: {} for corner in corner_names} for _ in designs]

    # draw and extract every candidate
    extracted = {}
    for index, design in enumerate(designs):
        try:
            extracted[index] = extract.extract(design, folder / "cells" / f"candidate{index}")
            report(f"predict: candidate {index} drawn and extracted")
        except extract.ExtractError as error:
            outcome[index] = f"refused: {error}"
    chosen = sorted(extracted)

    def collect(results, rows, corners):
        for corner in corners:
            for index, result in zip(chosen, results[corner]):
                if isinstance(outcome[index], str):
                    continue
                if not result.feasible:
                    outcome[index] = f"{corner}: {result.reason}"
                    continue
                for row, figure in rows.items():
                    outcome[index][corner][row] = result.figures[figure]

    # column model, one candidate a deck
    candidates = [(designs[index], extracted[index]) for index in chosen]
    results = spice.evaluate(column.Column(), candidates, corner_names, folder / "column", workers=workers,
                             per_deck=1, report=report)
    collect(results, COLUMN_ROWS | {"reference_balance": "balance"}, corner_names)

    # storage cell
    cells = [extracted[index].cell for index in chosen]
    for name, bench in (("butterfly", cell_bench.Butterfly()), ("write", cell_bench.ColumnWrite()),
                        ("leakage", cell_bench.Leakage())):
        results = spice.evaluate(bench, cells, corner_names, folder / name, workers=workers, report=report)
        collect(results, CELL_ROWS[name], corner_names)

    # amplifier offset with mismatch off, one instance a candidate
    amplifiers = [extracted[index].amplifier for index in chosen]
    levels = amplifier_bench.reference_levels(designs[chosen[0]]) if chosen else None
    offset = [name for name in offset_corners() if name in corner_names]
    if chosen and offset:
        results = spice.evaluate(amplifier_bench.Offset(1, levels), amplifiers, offset, folder / "offset",
                                 workers=workers, report=report)
        collect(results, {compare.OFFSET: "offset_mean"}, offset)
    return outcome


def offset_sigma(sizes_path, folder, samples, corner_names=None, workers=None):
    """{corner: (sigma, mean)} in mV of the sizes file's extracted amplifier over samples mismatch draws, in the
    sense-amplifier study's decks of their own seeds"""
    design = sizes.load(sizes_path)
    found = extract.extract(design, Path(folder) / "cells")
    text = cell_bench.renamed(found.amplifier, design["amplifier"]["name"])
    figures = {}
    for corner in corner_names or offset_corners():
        offsets, _ = sense_amp.sample_offsets(text, corner, samples, Path(folder) / corner, workers=workers)
        figures[corner] = (statistics.stdev(offsets), statistics.fmean(offsets))
    return figures


def table_text(prediction, command):
    """The predictions file of one candidate"""
    rows = specification()
    buffer = io.StringIO()
    buffer.write(f"# Predicted by {command}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COLUMNS)
    for corner, figures in prediction.items():
        for row, value in figures.items():
            unit = rows[row].unit
            for port, item in (enumerate(value) if isinstance(value, list) else [("", value)]):
                if not math.isfinite(item):
                    raise PredictError(f"{row} at {corner} is {item}, not a finite figure")
                writer.writerow([row, corner, port, f"{item:.6g}", unit])
    return buffer.getvalue()


def run(sizes_path, folder, output, workers=None, corner_names=None):
    """Predict the sizes file at every locked corner and write the predictions file"""
    design = sizes.load(sizes_path)
    names = corner_names or [corner.name for corner in locked.load()]
    found = predict([design], names, folder, workers)[0]
    if isinstance(found, str):
        raise PredictError(found)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    command = f"python -m toksar.predict run --sizes {Path(sizes_path).name}"
    output.write_text(table_text(found, command))
    return found
