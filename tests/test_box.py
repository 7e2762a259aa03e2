"""The search's box"""

import copy
import csv
import subprocess
import sys

import klayout.db as db
import pytest

from toksar import box, design as sizes
from toksar.layout import devices as dev

ROOT = sizes.ROOT


@pytest.fixture(scope="module")
def design():
    return sizes.load()


@pytest.fixture(scope="module")
def sizes_of_box(design):
    return box.load(design)


def step_outside(size, end):
    """The grid value one step outside an end of a size's range"""
    if size.name.endswith(".fingers"):
        return end - 1 if end == size.least else end + 1
    if size.name == "se_delay":
        return round(end - box.DELAY_STEP if end == size.least else end + box.DELAY_STEP, 2)
    grid = box.legality.WIDTHS if size.name.endswith(".w") else box.legality.CELL_LENGTHS
    index = grid.index(end)
    if end == size.least:
        return grid[index - 1] if index > 0 else round(end - 0.02, 2)
    return grid[index + 1] if index + 1 < len(grid) else round(end + 0.1, 2)


def test_today_lies_in_the_box(design, sizes_of_box):
    print(f"box: {len(sizes_of_box)} sizes")
    box.check(design, sizes_of_box)
    assert {size.name for size in sizes_of_box} >= {"feedback_length", "se_delay", "device.read_data.w",
                                                    "amplifier.input.fingers", "tile.precharge.w"}


def test_each_end_inside_and_one_step_outside(design, sizes_of_box):
    for size in sizes_of_box:
        for end in (size.least, size.greatest):
            inside = box.moved(design, {size: end})
            box.check(inside, sizes_of_box)
            beyond = step_outside(size, end)
            with pytest.raises(box.BoxError, match="outside the box"):
                box.check(box.moved(design, {size: beyond}), sizes_of_box)


def test_a_value_off_the_grid_lies_outside(design, sizes_of_box):
    size = next(size for size in sizes_of_box if size.name == "device.forward_n.w")
    assert box.outside(box.moved(design, {size: 1.27}), sizes_of_box) == [("device.forward_n.w", 1.27)]


@pytest.mark.parametrize("change, message", [
    (lambda search: search.clear(), "no size|does not move"),
    (lambda search: search.update(feedback_length=[1.5, 0.35]), "least value is above"),
    (lambda search: search.update(feedback_length=[0.35, 1.2]), "off the grid"),
    (lambda search: search.update(se_delay=[0.3, 0.605]), "off the grid"),
    (lambda search: search.update(se_delay=0.3), "not a list"),
    (lambda search: search.update(se_delay=[0.3, "0.6"]), "not a list"),
    (lambda search: search.update(gate_length=[0.35, 0.5]), "no size that the search moves"),
    (lambda search: search["device"].update(forward_n={"w": [0.84, 2.01]}), "off the grid"),
    (lambda search: search["device"].update(forward_n={"l": [0.35, 0.5]}), "w or fingers"),
    (lambda search: search["device"].update(forward_n=[0.84, 2.0]), "not a table"),
    (lambda search: search["device"].update(sixth_port={"w": [0.42, 1.0]}), "no device for"),
    (lambda search: search["device"].pop("read_data"), "does not move device.read_data"),
    (lambda search: search["amplifier"].update(tail={"fingers": [0, 4]}), "whole numbers"),
    (lambda search: search["amplifier"].update(tail={"fingers": [1.0, 4]}), "whole numbers"),
])
def test_a_garbled_box_is_refused(design, change, message):
    broken = copy.deepcopy(design)
    change(broken["search"])
    with pytest.raises(box.BoxError, match=message):
        box.load(broken)


def test_no_search_section_is_refused(design):
    broken = copy.deepcopy(design)
    del broken["search"]
    with pytest.raises(box.BoxError, match="no \\[search\\] section"):
        box.load(broken)


def test_an_illegal_point_is_refused_with_its_reason(design, tmp_path):
    point = copy.deepcopy(design)
    point["device"]["feedback_p"]["l"] = 0.35
    reason = box.draw(point, tmp_path / "illegal")
    print(f"box: {reason}")
    assert reason.startswith("illegal:") and "pfet_01v8_hvt W = 0.44 um, L = 0.35 um is illegal" in reason
    assert not list((tmp_path / "illegal").rglob("*.gds"))


def test_a_point_that_does_not_fit_is_refused_with_its_reason(design, tmp_path):
    point = copy.deepcopy(design)
    point["amplifier"]["device"]["input"]["fingers"] = 40
    reason = box.draw(point, tmp_path / "wide")
    print(f"box: {reason}")
    assert reason.startswith("refused by the generator:") and "does not fit" in reason
    assert not (tmp_path / "wide" / "gds").exists()


def test_mixtures_stay_legal(design, sizes_of_box):
    chosen = dict(box.points(design, sizes_of_box))
    assert "all least" in " ".join(chosen)
    for name, point in chosen.items():
        sizes.check_devices(point)
        box.check(point, sizes_of_box)


def test_every_point_drawn_clean_or_refused(tmp_path):
    """Draw every fixed point, sign each drawn one off for DRC and LVS, and hold the table to the committed one"""
    table = tmp_path / "box.csv"
    done = subprocess.run([sys.executable, "-m", "toksar.box", "sweep", "--table", str(table), "--workers", "2"],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout[-6000:], done.stderr[-3000:])
    assert done.returncode == 0, "a point of the box was drawn and failed DRC or LVS"
    fresh = list(csv.reader(table.read_text().splitlines()[1:]))
    committed = list(csv.reader(box.TABLE.read_text().splitlines()[1:]))
    assert fresh == committed, f"{box.TABLE.name} is stale; rerun `{box.COMMAND}`"


def test_rule_check_reports_a_broken_layout_and_refuses_an_empty_point(tmp_path):
    with pytest.raises(box.rules.RuleError, match="holds no drawn layout"):
        box.rule_check(tmp_path)

    # a gate with 200 nm of diffusion on its left
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    cell.shapes(layout.layer(*dev.LAYERS["diff"])).insert(db.Box(0, 0, 600, 420))
    cell.shapes(layout.layer(*dev.LAYERS["poly"])).insert(db.Box(200, -130, 350, 550))
    cell.shapes(layout.layer(*dev.LAYERS["nsdm"])).insert(db.Box(-125, -125, 725, 545))
    (tmp_path / "gds").mkdir()
    layout.write(str(tmp_path / "gds" / "probe.gds"))
    found = box.rule_check(tmp_path)
    print(found)
    assert len(found) == 1 and found[0].startswith("probe/poly.7: 1 of")
