"""Batch ngspice driver"""

import re

import pytest

from toksar import corners, spice

TT = corners.by_name("tt")


class Loads(spice.Bench):
    """Each candidate is a resistance in ohms from vdd to ground, or 'loop' for two sources that fight."""

    title = "loads"

    def deck(self, candidates):
        lines = []
        for index, load in enumerate(candidates):
            lines.append(f"v{index} n{index} 0 {{vdd}}")
            lines.append(f"r{index} n{index} 0 1e6" if load == "loop" else f"r{index} n{index} 0 {load}")
            if load == "loop":
                lines.append(f"vfight{index} n{index} 0 0")
        printed = " ".join(f"i{index}" for index in range(len(candidates)))
        lets = [f"let i{index} = -i(v{index})" for index in range(len(candidates))]
        return "\n".join(lines + [".control", "op", *lets, f"print {printed}", ".endc"])

    def figures(self, run, index, candidate):
        if f"i{index}" not in run.values:
            raise spice.MissingFigure(f"no current for candidate {index}")
        return {"current": run.values[f"i{index}"]}


class Ramps(spice.Bench):
    """Each candidate is a level in V that an RC node must cross while it charges to vdd."""

    title = "ramps"
    window = None

    def deck(self, candidates):
        lines = ["vin in 0 pwl(0 0 100p {vdd})"]
        for index, level in enumerate(candidates):
            lines += [f"r{index} in n{index} 1k", f"c{index} n{index} 0 10f",
                      f".meas tran t{index} when v(n{index})={level} rise=1"]
        return "\n".join(lines + [".tran 1p 200p"])

    def figures(self, run, index, candidate):
        when = run.values.get(f"t{index}")
        if when is None and self.window is None:
            raise spice.MissingFigure(run.line(rf"(?i)t{index}\b.*failed") or f"t{index} is empty")
        return {"time": self.window if when is None else when}


class Windowed(Ramps):
    window = 200e-12


def quiet(lines):
    return lambda text: lines.append(text)


def test_abort_condemns_only_the_failing_candidate(tmp_path):
    print("running four loads, one of which fights its source")
    lines = []
    results = spice.evaluate(Loads(), [1000, 2000, "loop", 4000], ["tt"], tmp_path, report=quiet(lines))["tt"]
    assert [result.feasible for result in results] == [True, True, False, True]
    assert results[0].figures["current"] == pytest.approx(1.2e-3, rel=1e-6)
    assert results[3].figures["current"] == pytest.approx(0.3e-3, rel=1e-6)
    assert re.search(r"(?i)singular|timestep|failed", results[2].reason)

    # one progress line a run: the deck, its halves, and the failing half's halves
    assert len(lines) == 5
    assert all(line.startswith("spice: loads at tt") for line in lines)


def test_culprit_outside_the_deck_falls_back_to_halves(tmp_path):
    class Misnamed(Loads):
        def culprits(self, run, count):
            return {count + 5: "a line about another deck"}

    print("running a failing deck whose log names a candidate it does not hold")
    results = spice.evaluate(Misnamed(), [1000, "loop"], ["tt"], tmp_path, report=quiet([]))["tt"]
    assert [result.feasible for result in results] == [True, False]


def test_empty_measure_is_rerun_alone_and_condemned(tmp_path):
    print("running three ramps, one to a level above the supply")
    results = spice.evaluate(Ramps(), [0.3, 2.0, 0.6], ["tt"], tmp_path, report=quiet([]))["tt"]
    assert [result.feasible for result in results] == [True, False, True]
    assert results[1].reason.startswith("deck000-rerun01: ") and "=2.0 rise=1 failed" in results[1].reason
    assert results[0].figures["time"] < results[2].figures["time"]
    assert (tmp_path / "tt" / "deck000-rerun01" / "run.sp").is_file()


def test_empty_measure_that_the_bench_defines_is_a_figure(tmp_path):
    print("running a ramp that never crosses, on a bench that gives its window")
    results = spice.evaluate(Windowed(), [2.0, 0.3], ["tt"], tmp_path, report=quiet([]))["tt"]
    assert results[0].feasible and results[0].figures["time"] == 200e-12
    assert not (tmp_path / "tt" / "deck000-rerun01").exists()


def test_reruns_are_limited_by_count(tmp_path):
    print("running a failing deck with no reruns allowed")
    results = spice.evaluate(Loads(), [1000, "loop"], ["tt"], tmp_path, retries=0, report=quiet([]))["tt"]
    assert not any(result.feasible for result in results)
    assert all(result.reason.startswith("no rerun left after 0 reruns") for result in results)


def test_decks_hold_at_most_their_count(tmp_path):
    print("running five loads two to a deck at two corners")
    lines = []
    results = spice.evaluate(Loads(), [1000, 2000, 3000, 4000, 5000], ["tt", "ff_hot"], tmp_path, per_deck=2,
                             workers=3, report=quiet(lines))
    assert len(lines) == 6
    assert [result.figures["current"] for result in results["ff_hot"]] == pytest.approx([1.2e-3 / k for k in range(1, 6)])
    assert sorted(path.name for path in (tmp_path / "tt").iterdir()) == ["deck000", "deck001", "deck002"]


def test_seeded_nominal_deck_loads_the_plain_section(tmp_path):
    """Equal devices give equal currents with a seed and no mismatch, and differ under mismatch."""
    class Pair(spice.Bench):
        def deck(self, candidates):
            lines = ["vg g 0 {vdd}"]
            for index in range(len(candidates)):
                lines += [f"vd{index} d{index} 0 {{vdd}}", f"x{index} d{index} g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"]
            lets = [f"let i{index} = -i(vd{index})" for index in range(len(candidates))]
            return "\n".join(lines + [".control", "op", *lets, "print " + " ".join(f"i{index}" for index in range(len(candidates))), ".endc"])

        def figures(self, run, index, candidate):
            return {"current": run.values[f"i{index}"]}

    print("running two equal devices, nominal then with mismatch")
    nominal = spice.evaluate(Pair(), [0, 1], ["tt"], tmp_path / "nominal", seed=7, report=quiet([]))["tt"]
    assert nominal[0].figures["current"] == nominal[1].figures["current"]
    deck = (tmp_path / "nominal" / "tt" / "deck000" / "run.sp").read_text()
    assert ".param MC_MM_SWITCH=0\n" in deck and "continuous/models_fet.spice\"\n" in deck and "\n.lib " not in deck
    sampled = spice.evaluate(Pair(), [0, 1], ["tt"], tmp_path / "sampled", seed=7, mismatch=True, report=quiet([]))["tt"]
    assert sampled[0].figures["current"] != sampled[1].figures["current"]
    assert ".param MC_MM_SWITCH=1\n" in (tmp_path / "sampled" / "tt" / "deck000" / "run.sp").read_text()


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT is not set"):
        spice.evaluate(Loads(), [1000], ["tt"], tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="no sky130A model library"):
        spice.evaluate(Loads(), [1000], ["tt"], tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="ngspice is not on PATH"):
        spice.evaluate(Loads(), [1000], ["tt"], tmp_path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="corner 'tt_nokit' is not in the limits file"):
        spice.evaluate(Loads(), [1000], ["tt", "tt_nokit"], tmp_path)


def test_process_outside_the_kit_fails(tmp_path):
    corner = corners.Corner("odd", "nokit", 1.2, 25)
    with pytest.raises(spice.SimulationError, match="process 'nokit', which the kit does not have"):
        spice.evaluate(Loads(), [1000], [corner], tmp_path)


def test_bad_counts_fail(tmp_path):
    with pytest.raises(ValueError):
        spice.evaluate(Loads(), [1000], ["tt"], tmp_path, per_deck=0)
    with pytest.raises(ValueError):
        spice.evaluate(Loads(), [1000], ["tt"], tmp_path, retries=-1)


def test_non_finite_value_is_a_problem(tmp_path):
    print("running a deck that prints a value that is not a number")
    run = spice.simulate(".control\nlet bad = 0/0\nprint bad\n.endc", tmp_path, TT)
    assert run.failed
