"""Agreement of predictions with sign-off"""

import argparse
import csv
import dataclasses
import fnmatch
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "regfile_2w4r.limits.toml"
CONFIG = ROOT / "signoff" / "regfile_2w4r.toml"
PENDING = ROOT / "signoff" / "pending"

BALANCE = "reference_balance"
OFFSET = "offset_mismatch_off"
OFFSET_LIMITS = "offset_mean"
PREDICTED = ("hold_snm", "read_snm", "snm_loss", "write_time", "write_energy", "leakage_per_bit", "access_time",
             "sense_swing", BALANCE, OFFSET)
NOT_PREDICTED = ("cell_area", "pattern_errors")
PORTS = 4

RATIO_LOW, RATIO_HIGH = 0.9, 1.1
LIMIT_FRACTION = 0.1
BALANCE_TOLERANCE = 0.01

# A figure exactly on an edge (0.485 against 0.475) must not fall outside by rounding
SLACK = 1e-9

PENDING_ROW = "toksar:prediction_agreement"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PREDICTIONS_HEADER = ["row", "corner", "port", "value", "unit"]
STATISTICAL = ("sample", "sigma of", "mean of")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
OFFSET_LINE = re.compile(r"offset (\S+): (.*)")


class CompareError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    corners: tuple
    unit: str
    limit: float | None


@dataclasses.dataclass(frozen=True)
class Comparison:
    row: str
    corner: str
    port: int | None
    prediction: float
    signed: float
    unit: str
    tolerance: float | None
    ratio: float | None
    inside: bool

    @property
    def key(self):
        name = f"{self.row}.{self.corner}"
        return name if self.port is None else f"{name}.p{self.port}"

    @property
    def difference(self):
        return self.prediction - self.signed

    @property
    def distance(self):
        """How far the ratio is from 1 on a log scale, the same for a/b as for b/a, with the difference as tie-break"""
        if self.ratio is None or self.ratio <= 0:
            return math.inf, abs(self.difference)
        return abs(math.log(self.ratio)), abs(self.difference)


def number(text, where):
    """A finite decimal number"""
    text = text.strip()
    if NUMBER.fullmatch(text) and math.isfinite(float(text)):
        return float(text)
    if NUMBER.fullmatch(text) or text.lower().lstrip("+-") in ("nan", "inf", "infinity"):
        raise CompareError(f"{where}: {text} is not a finite number")
    raise CompareError(f"{where}: {text!r} is not a number")


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"{path}: cannot read it ({getattr(error, 'strerror', None) or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise CompareError(f"{path}: {error}") from None


def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"{path}: cannot read the {what} ({getattr(error, 'strerror', None) or error})") from None


def specification(limits_path=LIMITS, config_path=CONFIG):
    """(corner names, {row name: Row}) of the locked limits and the project's own rows"""
    limits = read_toml(limits_path)
    config = read_toml(config_path)

    # collect the corners
    corners = tuple(entry.get("name") for entry in limits.get("corner", []))
    if not corners or not all(isinstance(name, str) for name in corners):
        raise CompareError(f"{limits_path}: no named [[corner]]")

    # collect the rows of both files
    rows = {}
    for path, table in ((limits_path, limits), (config_path, config)):
        for entry in table.get("spec", []):
            name = entry.get("name")
            if not isinstance(name, str) or name in rows:
                raise CompareError(f"{path}: a [[spec]] without a name or named twice ({name})")
            try:
                bounds = [abs(float(entry[side])) for side in ("min", "max") if side in entry]
                row = Row(name, tuple(entry.get("corners", corners)), str(entry.get("unit", "")),
                          max(bounds) if bounds else None)
            except (TypeError, ValueError):
                raise CompareError(f"{path}: the limits or corners of {name} are garbled") from None
            if not set(row.corners) <= set(corners):
                raise CompareError(f"{path}: {name} names a corner that is not in {limits_path}")
            rows[name] = row

    # judge the mismatch-off offset against the mean offset's limit at the same corners
    for name in PREDICTED:
        if name != OFFSET and name not in rows:
            raise CompareError(f"{limits_path}: no [[spec]] named {name}")
    if OFFSET_LIMITS not in rows:
        raise CompareError(f"{limits_path}: no [[spec]] named {OFFSET_LIMITS}")
    mean = rows[OFFSET_LIMITS]
    rows[OFFSET] = Row(OFFSET, mean.corners, mean.unit, mean.limit)
    return corners, rows


def read_values(text, corners, path="values.csv"):
    """({(row, corner, port): (value, unit)}, {statistical rows}, {rows with a figure not at a corner}) of values.csv"""
    reader = csv.reader(text.splitlines())
    if next(reader, None) != VALUES_HEADER:
        raise CompareError(f"{path}: the header is not {','.join(VALUES_HEADER)}")

    figures, listed, statistical, elsewhere = {}, {}, set(), set()
    for line, fields in enumerate(reader, 2):
        if len(fields) != len(VALUES_HEADER):
            raise CompareError(f"{path} line {line}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, _ = fields
        value = number(value, f"{path} line {line}")

        # keep the figures of a corner, set aside the statistical ones
        if any(word in where for word in STATISTICAL):
            statistical.add(row)
            continue
        if where not in corners:
            elsewhere.add(row)
            continue

        # number the balance's four rows of a corner in port order
        port = None
        if row == BALANCE:
            port = listed.get((row, where), 0)
            if port >= PORTS:
                raise CompareError(f"{path} line {line}: more than {PORTS} rows of {row} at {where}")
        elif (row, where) in listed:
            raise CompareError(f"{path} line {line}: a second row of {row} at {where}")
        listed[(row, where)] = (port or 0) + 1
        figures[(row, where, port)] = (value, unit)

    # check that every corner of the balance has all its ports
    for (row, where), count in listed.items():
        if row == BALANCE and count != PORTS:
            raise CompareError(f"{path}: {count} rows of {row} at {where}, not {PORTS}")
    return figures, statistical, elsewhere


def read_predictions(text, corners, path="predictions"):
    """{(row, corner, port): (value, unit)} of the prediction run's CSV"""
    lines = text.splitlines()
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    reader = csv.reader(lines)
    if next(reader, None) != PREDICTIONS_HEADER:
        raise CompareError(f"{path}: the header is not {','.join(PREDICTIONS_HEADER)}")

    figures = {}
    for line, fields in enumerate(reader, len(text.splitlines()) - len(lines) + 2):
        if len(fields) != len(PREDICTIONS_HEADER):
            raise CompareError(f"{path} line {line}: {len(fields)} fields, not {len(PREDICTIONS_HEADER)}")
        row, corner, port, value, unit = fields
        where = f"{path} line {line}"
        if corner not in corners:
            raise CompareError(f"{where}: {corner!r} is not a corner of the limits file")

        # give a port to the balance only
        if row == BALANCE:
            if port not in [str(index) for index in range(PORTS)]:
                raise CompareError(f"{where}: {row} needs a port from 0 to {PORTS - 1}, not {port!r}")
            port = int(port)
        elif port:
            raise CompareError(f"{where}: {row} has no ports, but the line names port {port!r}")
        else:
            port = None

        if (row, corner, port) in figures:
            raise CompareError(f"{where}: a second prediction of {row} at {corner}")
        figures[(row, corner, port)] = (number(value, where), unit)
    return figures


def read_offset(text, path="offset output"):
    """(corner, offset) of the output of `signoff sim CONFIG offset --corner C --samples 0`"""
    found = []
    for line in text.splitlines():
        if not line.startswith("offset "):
            continue
        match = OFFSET_LINE.fullmatch(line.strip())
        if not match:
            raise CompareError(f"{path}: cannot parse {line.strip()!r}")
        fields = {}
        for field in match.group(2).split(","):
            name, equals, value = field.strip().partition("=")
            if not equals:
                raise CompareError(f"{path}: cannot parse {field.strip()!r} in {line.strip()!r}")
            fields[name] = value
        if "offset" not in fields:
            raise CompareError(f"{path}: no offset= in {line.strip()!r}")
        found.append((match.group(1), number(fields["offset"], path)))

    if len(found) != 1:
        raise CompareError(f"{path}: {len(found)} lines of the form 'offset CORNER: ... offset=X', not one")
    return found[0]


def read_pending(text, path="pending"):
    """[(key, reason)] of the pending rows of this comparison, without the bare row"""
    found = []
    for line, content in enumerate(text.splitlines(), 1):
        content = content.strip()
        if not content or content.startswith("#"):
            continue
        fields = content.split(None, 1)
        if len(fields) < 2:
            raise CompareError(f"{path} line {line}: {fields[0]} has no reason")
        if fields[0].startswith(PENDING_ROW + ":"):
            found.append((fields[0], fields[1]))
    return found


def judge(row, corner, port, prediction, signed, unit, limit):
    """A Comparison of one figure"""
    ratio = prediction / signed if signed != 0 else (1.0 if prediction == 0 else None)

    # judge the balance and a figure small against its limit by difference, the rest by ratio
    if row == BALANCE:
        tolerance = BALANCE_TOLERANCE
    elif limit is not None and abs(signed) < LIMIT_FRACTION * limit:
        tolerance = LIMIT_FRACTION * limit
    else:
        tolerance = None

    if tolerance is None:
        inside = ratio is not None and RATIO_LOW * (1 - SLACK) <= ratio <= RATIO_HIGH * (1 + SLACK)
    else:
        inside = abs(prediction - signed) <= tolerance * (1 + SLACK)
    return Comparison(row, corner, port, prediction, signed, unit, tolerance, ratio, inside)


def compare(rows, values, predictions, offsets):
    """Every Comparison in row, corner and port order.

    values and predictions are {(row, corner, port): (value, unit)}, offsets is {corner: offset}.
    """
    names = list(PREDICTED) + sorted({row for row, _, _ in predictions} - set(PREDICTED))
    expected = {}
    for name in names:
        if name not in rows:
            raise CompareError(f"the predictions hold {name}, which is no row of the specification")
        ports = range(PORTS) if name == BALANCE else [None]
        expected[name] = [(corner, port) for corner in rows[name].corners for port in ports]

    # refuse a stray or a missing prediction
    for row, corner, port in predictions:
        if (corner, port) not in expected[row]:
            raise CompareError(f"the predictions hold {row} at {corner}, where the row has no figure")
    for name in names:
        for corner, port in expected[name]:
            label = f"{name} at {corner}" + ("" if port is None else f" port {port}")
            if (name, corner, port) not in predictions:
                raise CompareError(f"the predictions have no {label}")
            if name == OFFSET:
                continue
            if (name, corner, port) not in values:
                raise CompareError(f"values.csv has no {label}")
            predicted_unit, signed_unit = predictions[(name, corner, port)][1], values[(name, corner, port)][1]
            if predicted_unit != signed_unit:
                raise CompareError(f"{label} is in {predicted_unit!r} in the predictions, in {signed_unit!r} in "
                                   f"values.csv")

    # check that the offset outputs cover exactly the offset corners
    wanted = set(rows[OFFSET].corners)
    if set(offsets) != wanted:
        missing, extra = sorted(wanted - set(offsets)), sorted(set(offsets) - wanted)
        raise CompareError("the offset outputs " + (f"lack {', '.join(missing)}" if missing else
                                                    f"hold {', '.join(extra)}, which the offset rows do not have"))

    comparisons = []
    for name in names:
        row = rows[name]
        for corner, port in expected[name]:
            prediction, unit = predictions[(name, corner, port)]
            if name == OFFSET:
                if unit != row.unit:
                    raise CompareError(f"{name} at {corner} is in {unit!r}, not {row.unit!r}")
                signed = offsets[corner]
            else:
                signed = values[(name, corner, port)][0]
            comparisons.append(judge(name, corner, port, prediction, signed, unit, row.limit))
    return comparisons


def excuse(comparisons, pending):
    """({key: reason} of the listed misses, [(key, reason)] of stale pending rows)"""
    listed, used = {}, set()
    for comparison in comparisons:
        if comparison.inside:
            continue
        name = f"{PENDING_ROW}:{comparison.key}"
        for key, reason in pending:
            if fnmatch.fnmatchcase(name, key):
                listed.setdefault(comparison.key, reason)
                used.add(key)
    stale = [(key, reason) for key, reason in pending if key not in used]
    return listed, stale


def worst(comparisons):
    """{row: the Comparison whose ratio is farthest from 1}, the first in corner and port order on a tie"""
    found = {}
    for comparison in comparisons:
        held = found.get(comparison.row)
        if held is None or comparison.distance > held.distance:
            found[comparison.row] = comparison
    return found


def in_order(names, rows):
    """Row names in the order of the specification, any others after them"""
    order = list(rows)
    ranked = sorted(names, key=lambda name: (order.index(name) if name in order else len(order), name))
    return ", ".join(ranked) or "none"


def figure(value, unit):
    return f"{value:.6g} {unit}".strip()


def report(comparisons, listed, stale, notes):
    """The printed lines: table, notes, worst ratios, stale rows and the tally"""
    header = ("row", "corner/port", "prediction", "signed-off", "ratio or difference", "tolerance", "verdict")
    table = [header]
    for comparison in comparisons:
        where = comparison.corner if comparison.port is None else f"{comparison.corner} p{comparison.port}"
        if comparison.tolerance is None:
            measure = "ratio " + ("n/a" if comparison.ratio is None else f"{comparison.ratio:.4f}")
            tolerance = f"{RATIO_LOW:g} to {RATIO_HIGH:g}"
        else:
            measure = f"difference {comparison.difference:+.4g} {comparison.unit}".rstrip()
            tolerance = f"within {comparison.tolerance:g} {comparison.unit}".rstrip()
        if comparison.inside:
            verdict = "inside"
        elif comparison.key in listed:
            verdict = f"listed: {listed[comparison.key]}"
        else:
            verdict = "outside"
        table.append((comparison.row, where, figure(comparison.prediction, comparison.unit),
                      figure(comparison.signed, comparison.unit), measure, tolerance, verdict))

    # align every column but the last
    widths = [max(len(line[column]) for line in table) for column in range(len(header) - 1)]
    lines = ["  ".join([cell.ljust(width) for cell, width in zip(line, widths)] + [line[-1]]).rstrip()
             for line in table]

    lines.append("")
    lines.extend(f"note: {note}" for note in notes)

    # list the worst ratio of each row
    lines.append("")
    for row, comparison in worst(comparisons).items():
        where = comparison.corner if comparison.port is None else f"{comparison.corner} p{comparison.port}"
        ratio = "n/a" if comparison.ratio is None else f"{comparison.ratio:.4f}"
        lines.append(f"worst ratio of {row}: {ratio} at {where} (prediction "
                     f"{figure(comparison.prediction, comparison.unit)}, signed-off "
                     f"{figure(comparison.signed, comparison.unit)})")

    lines.extend(f"stale: {key} excuses no miss ({reason})" for key, reason in stale)
    inside = sum(comparison.inside for comparison in comparisons)
    excused = sum(not comparison.inside and comparison.key in listed for comparison in comparisons)
    outside = len(comparisons) - inside - excused
    lines.append(f"prediction agreement: {inside} inside, {excused} listed, {outside} outside, {len(stale)} stale")
    return lines, outside, len(stale)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m toksar.predict compare",
                                     description="Compare the predicted figures with sign-off's, row by row and "
                                                 "corner by corner.")
    parser.add_argument("--values", type=Path, required=True, help="values.csv of a sign-off run")
    parser.add_argument("--predictions", type=Path, required=True, help="CSV of the prediction run")
    parser.add_argument("--offset", type=Path, nargs="+", required=True,
                        help="saved outputs of `signoff sim CONFIG offset --corner C --samples 0`, one per corner")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="locked limits (default %(default)s)")
    parser.add_argument("--config", type=Path, default=CONFIG, help="project configuration with its own rows "
                                                                    "(default %(default)s)")
    parser.add_argument("--pending", type=Path, default=PENDING, help="pending list (default %(default)s)")
    parser.add_argument("--report", type=Path, help="file to write the printed table to")
    options = parser.parse_args(argv)

    try:
        # read every input
        corners, rows = specification(options.limits, options.config)
        values, statistical, elsewhere = read_values(read_text(options.values, "sign-off values"), corners,
                                                     options.values)
        predictions = read_predictions(read_text(options.predictions, "predictions"), corners, options.predictions)
        offsets = {}
        for path in options.offset:
            corner, offset = read_offset(read_text(path, "offset output"), path)
            if corner in offsets:
                raise CompareError(f"{path}: a second offset output for {corner}")
            offsets[corner] = offset
        pending = read_pending(read_text(options.pending, "pending list"), options.pending)
        print(f"compare: {len(values)} figures of sign-off, {len(predictions)} predictions, "
              f"{len(offsets)} offset outputs, {len(pending)} pending rows of {PENDING_ROW}")

        # compare and excuse
        comparisons = compare(rows, values, predictions, offsets)
        listed, stale = excuse(comparisons, pending)
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 2

    # note what is not compared
    compared = {comparison.row for comparison in comparisons}
    skipped = ({row for row, _, _ in values} | elsewhere | set(NOT_PREDICTED)) - compared
    notes = [f"not predicted, so not compared: {in_order(skipped, rows)}",
             f"statistical, so not compared here: {in_order(statistical - compared, rows)}",
             "the offset sigma is compared outside CI over 300 samples (doc/studies/prediction.md)",
             f"a bare pending row {PENDING_ROW} excuses no miss here",
             f"{OFFSET} is compared with the offset that `signoff sim` finds with mismatch off at "
             f"{', '.join(rows[OFFSET].corners)}",
             f"a figure whose signed-off size is under a tenth of its row's limit is judged by its difference, "
             f"within a tenth of the limit ({OFFSET} against the limit of {OFFSET_LIMITS})"]

    lines, outside, stale_count = report(comparisons, listed, stale, notes)
    print("\n".join(lines))
    if options.report:
        try:
            options.report.parent.mkdir(parents=True, exist_ok=True)
            options.report.write_text("# written by python -m toksar.predict compare\n" + "\n".join(lines) + "\n")
        except OSError as error:
            print(f"compare: {options.report}: cannot write the report ({error.strerror or error})",
                  file=sys.stderr)
            return 2
    return 0 if outside == 0 and stale_count == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
