"""Static noise margin of the butterfly."""

import math
import re
from collections import namedtuple
from pathlib import Path

import numpy as np

CURVES = ("hold_forward", "hold_feedback", "read_forward", "read_feedback")
MIN_POINTS = 10
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
SQRT2 = math.sqrt(2.0)

# Solver noise that may turn a curve back in the rotated frame (V)
BACKTRACK = 1e-6

# Largest difference between the ends of the four sweeps (V)
SPAN_TOLERANCE = 1e-4

Lobes = namedtuple("Lobes", "q_high q_low")


class SnmError(ValueError):
    pass


def read_curve(path):
    """A wrdata file of one DC sweep as an (n, 2) array of sweep and response."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise SnmError(f"{path}: cannot read the curve ({error.strerror or error})") from None

    # parse two numbers a line
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise SnmError(f"{path}:{number}: expected two numbers, not {line.strip()!r}")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise SnmError(f"{path}:{number}: {field!r} is not a finite number")
        rows.append([float(field) for field in fields])

    curve = np.array(rows, dtype=float).reshape(-1, 2)
    if len(curve) < MIN_POINTS:
        raise SnmError(f"{path}: {len(curve)} points, at least {MIN_POINTS} are needed")
    if not np.all(np.isfinite(curve)):
        raise SnmError(f"{path}: a value overflows a float")

    # check the sweep runs one way
    step = np.diff(curve[:, 0])
    if not (np.all(step >= 0) or np.all(step <= 0)) or curve[0, 0] == curve[-1, 0]:
        raise SnmError(f"{path}: the swept column is not monotonic")
    return curve


def check_spans(curves):
    """Raise unless every sweep covers the same range, which a file cut short at a line end would not."""
    spans = {name: (curve[:, 0].min(), curve[:, 0].max()) for name, curve in curves.items()}
    first, (low, high) = next(iter(spans.items()))
    for name, (other_low, other_high) in spans.items():
        if abs(other_low - low) > SPAN_TOLERANCE or abs(other_high - high) > SPAN_TOLERANCE:
            raise SnmError(f"{name} sweeps {other_low:g} to {other_high:g} V but {first} sweeps {low:g} to {high:g} V, "
                           f"so one of them is incomplete")


def _rotated(name, x, y):
    """The curve in the 45 degree frame, ordered by rising u, with repeated u removed."""
    u = (x - y) / SQRT2
    v = (x + y) / SQRT2
    if u[-1] < u[0]:
        u, v = u[::-1], v[::-1]

    # flatten noise, refuse a curve that turns back
    rising = np.maximum.accumulate(u)
    backtrack = np.max(rising - u)
    if backtrack > BACKTRACK:
        raise SnmError(f"the {name} curve turns back by {backtrack * 1e3:.3f} mV in the rotated frame, "
                       f"so it is not an inverter curve")

    # keep the first point of each run of equal u
    keep = np.concatenate(([True], np.diff(rising) > 0))
    return rising[keep], v[keep]


def _as_curve(name, curve):
    curve = np.asarray(curve, dtype=float)
    if curve.ndim != 2 or curve.shape[1] != 2 or len(curve) < 2:
        raise SnmError(f"the {name} curve must be an (n, 2) array with n of at least 2, not shape {curve.shape}")
    if not np.all(np.isfinite(curve)):
        raise SnmError(f"the {name} curve holds a value that is not finite")
    return curve


def lobes(forward, feedback):
    """Signed square sides (V) of both lobes.

    forward holds (S, Q) pairs of Q = f(S) and feedback holds (Q, S) pairs of S = g(Q). The lobe
    around the stable state with Q high is where the forward curve lies above the feedback curve
    along a 45 degree diagonal. A lobe that is lost reads zero or less.
    """
    forward = _as_curve("forward", forward)
    feedback = _as_curve("feedback", feedback)

    # rotate both curves into the plane x = S, y = Q
    u_forward, v_forward = _rotated("forward", forward[:, 0], forward[:, 1])
    u_feedback, v_feedback = _rotated("feedback", feedback[:, 1], feedback[:, 0])

    # sample both on every breakpoint of either
    low = max(u_forward[0], u_feedback[0])
    high = min(u_forward[-1], u_feedback[-1])
    if not high > low:
        raise SnmError("the forward and feedback curves do not overlap in the rotated frame")
    grid = np.union1d(u_forward, u_feedback)
    grid = np.union1d(grid[(grid > low) & (grid < high)], [low, high])
    gap = np.interp(grid, u_forward, v_forward) - np.interp(grid, u_feedback, v_feedback)

    # anchor on the wider lobe and seek the other beyond it
    # The second lobe is searched only on the far side of the first one's widest diagonal, so a
    # lost lobe reads its missing margin instead of a sliver at the surviving stable point.
    if gap.max() >= (-gap).max():
        anchor = int(np.argmax(gap))
        q_high = gap[anchor]
        q_low = (-gap[anchor:]).max()
    else:
        anchor = int(np.argmax(-gap))
        q_low = -gap[anchor]
        q_high = gap[:anchor + 1].max()
    return Lobes(float(q_high) / SQRT2, float(q_low) / SQRT2)


def snm(forward, feedback):
    """The smaller lobe's square side (V), zero or less for a butterfly that has lost a lobe."""
    return min(lobes(forward, feedback))


def read_folder(folder):
    """The four butterfly curves of one run folder, checked."""
    folder = Path(folder)
    curves = {name: read_curve(folder / f"{name}.txt") for name in CURVES}
    check_spans(curves)
    return curves


def figures(curves):
    """hold_snm, read_snm and snm_loss (V) of the four curves."""
    hold = snm(curves["hold_forward"], curves["hold_feedback"])
    read = snm(curves["read_forward"], curves["read_feedback"])
    return {"hold_snm": hold, "read_snm": read, "snm_loss": hold - read}
