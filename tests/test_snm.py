"""Butterfly SNM tests."""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from toksar import snm

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "butterfly_post.py"
LIMITS = ROOT / "signoff" / "regfile_2w4r.limits.toml"
VDD = 1.2


def limit(row, bound):
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    return next(spec[bound] for spec in specs if spec["name"] == row)


def inverter(low, high, points=61):
    """Output at VDD up to low, at 0 from high on and linear between, sampled on a 20 mV grid."""
    grid = np.linspace(0.0, VDD, points)
    before = grid[grid < low]
    after = grid[grid > high]
    sweep = np.concatenate([before, [low, high], after])
    response = np.concatenate([np.full(len(before), VDD), [VDD, 0.0], np.zeros(len(after))])
    return np.column_stack([sweep, response])


def step(threshold):
    return inverter(threshold, threshold)


def write_curve(path, curve):
    path.write_text("".join(f" {x:.9e}  {y:.9e}\n" for x, y in curve))


def write_folder(folder, hold, read):
    for condition, (forward, feedback) in (("hold", hold), ("read", read)):
        write_curve(folder / f"{condition}_forward.txt", forward)
        write_curve(folder / f"{condition}_feedback.txt", feedback)


def run_post(folder, cwd=ROOT):
    result = subprocess.run([sys.executable, str(POST)], cwd=cwd, env={"SIGNOFF_DIR": str(folder)},
                            capture_output=True, text=True, timeout=60)
    print(result.stderr, end="")
    return result


# Hand calculations

def test_step_inverters():
    # A forward step at S = 0.5 V and a feedback step at Q = 0.7 V leave the squares
    # [0, 0.5] x [0.7, 1.2] (Q high) and [0.5, 1.2] x [0, 0.7] (Q low).
    lobes = snm.lobes(step(0.5), step(0.7))
    print(f"lobes {lobes}")
    assert lobes.q_high == pytest.approx(0.5, abs=1e-6)
    assert lobes.q_low == pytest.approx(0.7, abs=1e-6)
    assert snm.snm(step(0.5), step(0.7)) == pytest.approx(0.5, abs=1e-6)


def test_linear_transition():
    # The forward inverter falls from 1.2 V at S = 0.45 V to 0 at S = 0.75 V, so
    # Q = 1.2 - 4 (S - 0.45) = 3.0 - 4 S in between, a gain of 4. The feedback steps at Q = 0.55 V.
    # Q high lobe: the square [0, s] x [0.55, 0.55 + s] has its top right corner on the slope
    # once s > 0.45, so 0.55 + s = 3.0 - 4 s and s = 2.45 / 5 = 0.49 V.
    # Q low lobe: the square with its top right corner at (1.2, 0.55) has its bottom left corner
    # (1.2 - s, 0.55 - s) on the slope, so 0.55 - s = 3.0 - 4 (1.2 - s) and s = 2.35 / 5 = 0.47 V.
    lobes = snm.lobes(inverter(0.45, 0.75), step(0.55))
    print(f"lobes {lobes}")
    assert lobes.q_high == pytest.approx(0.49, abs=1e-6)
    assert lobes.q_low == pytest.approx(0.47, abs=1e-6)


def test_sweep_direction_and_repeated_points():
    forward, feedback = inverter(0.45, 0.75), step(0.55)
    reference = snm.lobes(forward, feedback)

    # run both sweeps downwards and repeat every point
    lobes = snm.lobes(np.repeat(forward[::-1], 2, axis=0), np.repeat(feedback[::-1], 2, axis=0))
    assert lobes == pytest.approx(reference, abs=1e-9)


# Lobes and limits

@pytest.mark.parametrize("threshold, smaller", [(0.3, "q_high"), (0.9, "q_low")])
def test_smaller_lobe_reported(threshold, smaller):
    lobes = snm.lobes(step(threshold), step(0.6))
    print(f"forward step at {threshold} V, lobes {lobes}")
    assert getattr(lobes, smaller) == pytest.approx(0.3, abs=1e-6)
    assert max(lobes) == pytest.approx(0.6, abs=1e-6)
    assert snm.snm(step(threshold), step(0.6)) == pytest.approx(0.3, abs=1e-6)


def test_one_lobe_butterfly():
    # Q never falls under 0.7 V, above the feedback's 0.6 V step, so the curves cross only at S = 0.
    sweep = np.linspace(0.0, VDD, 61)
    forward = np.column_stack([sweep, np.interp(sweep, [0, 0.5, 0.8, VDD], [VDD, VDD, 0.7, 0.7])])
    lobes = snm.lobes(forward, step(0.6))
    print(f"lobes {lobes}")
    assert lobes.q_high > 0.4
    assert lobes.q_low <= 0
    assert snm.snm(forward, step(0.6)) <= 0


@pytest.mark.parametrize("row", ["hold_snm", "read_snm"])
@pytest.mark.parametrize("offset, passes", [(-1, False), (1, True)])
def test_snm_limit(row, offset, passes):
    minimum = limit(row, "min")
    good = (step(0.6), step(0.6))
    tested = (step((minimum + offset) / 1e3), step(0.6))
    curves = dict(zip(snm.CURVES, (*tested, *good) if row == "hold_snm" else (*good, *tested)))

    value = snm.figures(curves)[row] * 1e3
    print(f"{row} {value:.3f} mV against at least {minimum} mV")
    assert value == pytest.approx(minimum + offset, abs=1e-3)
    assert (value >= minimum) == passes


@pytest.mark.parametrize("offset, passes", [(1, False), (-1, True)])
def test_loss_limit(offset, passes):
    maximum = limit("snm_loss", "max")
    curves = dict(zip(snm.CURVES, (step(0.4), step(0.6), step(0.4 - (maximum + offset) / 1e3), step(0.6))))

    value = snm.figures(curves)["snm_loss"] * 1e3
    print(f"snm_loss {value:.3f} mV against at most {maximum} mV")
    assert value == pytest.approx(maximum + offset, abs=1e-3)
    assert (value <= maximum) == passes


@pytest.mark.parametrize("hold, read", [(0.40, 0.39), (0.39, 0.40)])
def test_loss_sign(hold, read):
    curves = dict(zip(snm.CURVES, (step(hold), step(0.6), step(read), step(0.6))))
    loss = snm.figures(curves)["snm_loss"]
    print(f"hold {hold} V, read {read} V, loss {loss * 1e3:.3f} mV")
    assert loss == pytest.approx(hold - read, abs=1e-9)


# Post script

def test_post_good(tmp_path):
    write_folder(tmp_path, (inverter(0.45, 0.75), step(0.55)), (step(0.5), step(0.7)))
    result = run_post(tmp_path, cwd=tmp_path)
    assert result.returncode == 0, result.stderr

    lines = result.stdout.splitlines()
    figures = dict(re.fullmatch(r"(\w+) = (-?\d+\.\d+)", line).groups() for line in lines)
    assert len(lines) == 3
    assert float(figures["hold_snm"]) == pytest.approx(470.0, abs=1e-3)
    assert float(figures["read_snm"]) == pytest.approx(500.0, abs=1e-3)
    assert float(figures["snm_loss"]) == pytest.approx(-30.0, abs=1e-3)


def test_post_missing_file(tmp_path):
    write_folder(tmp_path, (step(0.6), step(0.6)), (step(0.6), step(0.6)))
    (tmp_path / "read_feedback.txt").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "read_feedback.txt" in result.stderr


GARBLED = {
    "truncated": lambda text: text[:len(text) // 2 + 7],
    "few_points": lambda text: "".join(text.splitlines(keepends=True)[:5]),
    "text_inside": lambda text: text.replace("\n", "\nError: timestep too small\n", 1),
    "one_column": lambda text: "".join(line.split()[0] + "\n" for line in text.splitlines()),
    "three_columns": lambda text: "".join(line + " 0.0\n" for line in text.splitlines()),
    "not_finite": lambda text: text.replace("\n", "\n 6.0e-01  nan\n", 1),
    "sweep_turns_back": lambda text: text + text,
    "short_sweep": lambda text: "".join(text.splitlines(keepends=True)[:-5]),
    "empty": lambda text: "",
}


@pytest.mark.parametrize("damage", GARBLED)
def test_post_garbled_file(tmp_path, damage):
    write_folder(tmp_path, (step(0.6), step(0.6)), (step(0.6), step(0.6)))
    path = tmp_path / "hold_forward.txt"
    path.write_text(GARBLED[damage](path.read_text()))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "hold_forward" in result.stderr


def test_post_without_folder():
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env={}, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
