"""One candidate's prediction, cheapest rows first"""

import copy
import math
import time

import pytest

from toksar import design as sizes, netlist, spice
from toksar.benches import cell as cell_bench
from toksar.predict import evaluate


@pytest.fixture(scope="module")
def design():
    return sizes.load()


# each guard at its bound, just inside and just past
@pytest.mark.parametrize("row", sorted(evaluate.GUARDS))
def test_each_guard_just_inside_and_just_past(row):
    least, greatest = evaluate.GUARDS[row]
    for bound, inward in ((least, 1), (greatest, -1)):
        if bound is None:
            continue
        step = abs(bound) * 1e-3
        assert evaluate.miss(row, [bound]) == ""
        assert evaluate.miss(row, [bound + inward * step]) == ""
        reason = evaluate.miss(row, [bound - inward * step])
        print(f"evaluate: {reason}")
        assert reason.startswith(row) and ("under" if inward > 0 else "over") in reason


def test_the_worst_of_unequal_values_in_both_orders():
    for values in ([1.30, 1.37], [1.37, 1.30]):
        assert evaluate.worst("access_time", values) == 1.37
        assert "1.37 over" in evaluate.miss("access_time", values)
    for values in ([90.0, 83.0], [83.0, 90.0]):
        assert evaluate.worst("sense_swing", values) == 83.0
    for values in ([[0.50, 0.47], [0.55, 0.49]], [[0.55, 0.49], [0.50, 0.47]]):
        assert evaluate.worst("reference_balance", values) == (0.47, 0.55)
        assert "0.55 over" in evaluate.miss("reference_balance", values)
    assert "0.45 under" in evaluate.miss("reference_balance", [[0.45, 0.5], [0.5, 0.5]])


@pytest.mark.parametrize("values", [[], [math.nan], [[0.5, math.inf]], ["1.2"], [None]])
def test_a_missing_or_garbled_figure_fails(values):
    with pytest.raises(evaluate.EvaluateError, match="no finite figure"):
        evaluate.miss("access_time", values)


def test_the_offset_guards_by_hand():
    offset = {"tt": {"sigma": 8.0, "mean": 1.0, "nominal": -2.0}, "ff_hot": {"sigma": 12.5, "mean": -3.0, "nominal": 0.5}}
    rows = evaluate.offset_rows(offset)
    assert rows["offset_sigma"] == [8.0, 12.5]

    # 2 + 2 * 8 / sqrt(30) = 4.921 meets the guard, 0.5 + 2 * 12.5 / sqrt(30) = 5.064 misses it
    assert rows["offset_mean_bound"] == pytest.approx([4.921, 5.064], abs=1e-3)
    assert "12.5 over" in evaluate.miss("offset_sigma", rows["offset_sigma"])
    assert "5.06" in evaluate.miss("offset_mean_bound", rows["offset_mean_bound"])
    assert evaluate.miss("offset_mean_bound", rows["offset_mean_bound"][:1]) == ""

    # (least swing - largest mean) / largest sigma
    figures = {"tt": {"sense_swing": 140.0}, "ss_hot": {"sense_swing": 80.0}}
    assert evaluate.margin_sigmas(figures, offset) == pytest.approx((80.0 - 3.0) / 12.5)
    with pytest.raises(evaluate.EvaluateError, match="undefined"):
        evaluate.margin_sigmas(figures, {"tt": {"sigma": 0.0, "mean": 0.0, "nominal": 0.0}})


def test_the_amplifier_key_ignores_the_cell(design):
    cell_only = copy.deepcopy(design)
    cell_only["device"]["forward_n"]["w"] = 1.3
    amplifier = copy.deepcopy(design)
    amplifier["amplifier"]["device"]["input"]["fingers"] = 3
    assert evaluate.amplifier_key(cell_only) == evaluate.amplifier_key(design)
    assert evaluate.amplifier_key(amplifier) != evaluate.amplifier_key(design)


def test_core_seconds_match_the_wall_of_a_serial_run(design, tmp_path):
    """A single ngspice run on one thread uses about one core for as long as it runs, so its core-seconds and its
    wall seconds agree; counting the children twice would double the ratio"""
    text = netlist.render_cell(design)
    started, wall = evaluate.core_seconds(), time.monotonic()
    results = spice.evaluate_one(cell_bench.Butterfly(), [text], "tt", tmp_path / "butterfly", workers=1)
    used, wall = evaluate.core_seconds() - started, time.monotonic() - wall
    print(f"evaluate: butterfly at tt used {used:.2f} core-s in {wall:.2f} s")
    assert results[0].feasible
    assert 0.6 <= used / wall <= 1.15


def test_a_candidate_that_fails_a_cheap_row_stops_there(design, tmp_path):
    strong = copy.deepcopy(design)
    for role in ("feedback_n", "feedback_p"):
        strong["device"][role].update(w=1.0, l=0.35)
    evaluator = evaluate.Evaluator(tmp_path, ["tt", "ss_hot"], samples=2)
    assert evaluator.groups == [["ss_hot"], ["tt"]]
    found = evaluator.evaluate(strong, "strong")
    print(f"evaluate: {found.stage}: {found.failed}; costs {found.costs}")
    assert found.stage == "write" and found.failed.startswith("write_time") and not found.feasible
    assert set(found.costs) == {"draw", "leakage", "butterfly", "write"}
    assert (tmp_path / "strong" / "write" / "ss_hot").is_dir() and not (tmp_path / "strong" / "write" / "tt").exists()
    assert not (tmp_path / "strong" / "column").exists() and not (tmp_path / "strong" / "offset").exists()


def test_the_offset_is_sampled_once_for_a_change_of_the_cell_alone(design, tmp_path):
    evaluator = evaluate.Evaluator(tmp_path, ["tt"], samples=2)
    first = evaluator.evaluate(design, "today")
    cell_only = copy.deepcopy(design)
    cell_only["device"]["forward_n"]["w"] = 1.3
    second = evaluator.evaluate(cell_only, "wider_forward_n")
    print(f"evaluate: {first.stage} {first.failed or 'met'} {first.costs}; {second.stage} {second.costs}")
    assert first.stage == second.stage == "done"
    assert not first.cached and "offset" in first.costs
    assert second.cached and "offset" not in second.costs and second.offset == first.offset
    assert not (tmp_path / "wider_forward_n" / "offset").exists()
    assert second.figures["tt"]["write_time"] != first.figures["tt"]["write_time"]


def test_a_refused_candidate_is_infeasible_at_the_draw(design, tmp_path):
    wide = copy.deepcopy(design)
    wide["amplifier"]["device"]["input"]["fingers"] = 40
    found = evaluate.Evaluator(tmp_path, ["tt"], samples=2).evaluate(wide, "wide")
    print(f"evaluate: {found.stage}: {found.failed}")
    assert found.stage == "draw" and found.failed.startswith("refused: rf_sense_amp cannot be drawn")
    assert not found.feasible and set(found.costs) == {"draw"} and found.area_um2 is None
