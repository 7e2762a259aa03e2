"""Front-end rule check: poly.7 and the implant enclosure of diffusion and tap"""

import os
import re
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

from toksar.layout import devices as dev, rules

GATE = (250, 400)  # poly x range of a lone gate, nm


def write(path, shapes, name="probe"):
    """A GDS file of one cell holding {layer name: [boxes in nm]}"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, boxes in shapes.items():
        index = layout.layer(*dev.LAYERS[layer])
        for one in boxes:
            cell.shapes(index).insert(one)
    layout.write(str(path))
    return path


def nfet(left=250, right=250, x=0, y=0, width=420):
    """A lone nfet whose diffusion reaches left and right (nm) past its gate, with nsdm 125 nm around"""
    x1, x2 = x + GATE[0] - left, x + GATE[1] + right
    diff = db.Box(x1, y, x2, y + width)
    return {"diff": [diff], "poly": [db.Box(x + GATE[0], y - 130, x + GATE[1], y + width + 130)],
            "nsdm": [diff.enlarged(125, 125)]}


def merged(*parts):
    found = {}
    for part in parts:
        for layer, boxes in part.items():
            found.setdefault(layer, []).extend(boxes)
    return found


def found(path):
    layout, cell = rules.load(path)
    result = rules.check(layout, cell)
    print({rule: [str(marker) for marker in markers] for rule, markers in result.items()})
    return result


def counts(result):
    return {rule: len(markers) for rule, markers in result.items()}


# poly.7

def test_a_gate_with_250_nm_each_side_is_clean(tmp_path):
    assert counts(found(write(tmp_path / "a.gds", nfet()))) == {"poly.7": 0, "nsd.5a": 0, "psd.5a": 0}


@pytest.mark.parametrize("left, right, box_um", [(245, 250, (0.005, 0, 0.25, 0.42)), (250, 245, (0.4, 0, 0.645, 0.42))])
def test_245_nm_on_either_side_is_one_marker_on_that_side(tmp_path, left, right, box_um):
    markers = found(write(tmp_path / "a.gds", nfet(left, right)))["poly.7"]
    assert len(markers) == 1
    assert (markers[0].left, markers[0].bottom, markers[0].right, markers[0].top) == pytest.approx(box_um)


def test_two_short_gates_are_two_markers(tmp_path):
    # counted by hand: two nfets 2 um apart, each 245 nm short on one side
    shapes = merged(nfet(245, 250), nfet(250, 245, x=2000))
    result = found(write(tmp_path / "a.gds", shapes))
    assert counts(result)["poly.7"] == 2
    assert [marker.center().x for marker in result["poly.7"]] == pytest.approx([0.1275, 2.5225])


def stepped(wide_reach, wide_first):
    """A wide gate (840 nm) and a narrow one (420 nm) sharing a terminal, the wide diffusion reaching wide_reach
    past the wide gate and stepping down 75 nm before the narrow gate"""
    gap = wide_reach + 75
    first, second = (840, 420) if wide_first else (420, 840)
    x_first = (250, 400)
    x_second = (400 + gap, 550 + gap)
    diff = db.Region(db.Box(0, 0, x_second[1] + 250, 420))
    diff.insert(db.Box(0, 0, x_first[1] + wide_reach, 840) if wide_first else db.Box(x_second[0] - wide_reach, 0, x_second[1] + 250, 840))
    poly = [db.Box(x_first[0], -130, x_first[1], first + 130), db.Box(x_second[0], -130, x_second[1], second + 130)]
    shapes = {"diff": [polygon.bbox() for polygon in diff.merged().decompose_convex()], "poly": poly,
              "nsdm": [diff.bbox().enlarged(125, 125)]}
    return shapes


@pytest.mark.parametrize("wide_first", [True, False])
def test_a_step_250_nm_past_the_wide_gate_is_clean_and_245_is_not(tmp_path, wide_first):
    assert counts(found(write(tmp_path / "a.gds", stepped(250, wide_first))))["poly.7"] == 0
    assert counts(found(write(tmp_path / "b.gds", stepped(245, wide_first))))["poly.7"] == 1


# nsd.5a and psd.5a

def pdiff(enclosure, kind="diff"):
    area = db.Box(0, 0, 600, 420)
    return {kind: [area], "psdm": [area.enlarged(enclosure, enclosure)]}


@pytest.mark.parametrize("kind", ["diff", "tap"])
@pytest.mark.parametrize("enclosure, markers", [(125, 0), (120, 4), (0, 1)])
def test_psdm_enclosure(tmp_path, kind, enclosure, markers):
    result = found(write(tmp_path / "a.gds", pdiff(enclosure, kind)))
    assert counts(result) == {"poly.7": 0, "nsd.5a": 0, "psd.5a": markers}


def test_psdm_cut_on_one_edge_is_one_marker_there(tmp_path):
    area = db.Box(0, 0, 600, 420)
    shapes = {"tap": [area], "psdm": [db.Box(-125, 0, 725, 545)]}
    markers = found(write(tmp_path / "a.gds", shapes))["psd.5a"]
    assert len(markers) == 1
    assert (markers[0].left, markers[0].bottom, markers[0].right, markers[0].top) == pytest.approx((0, -0.125, 0.6, 0))


@pytest.mark.parametrize("enclosure, markers", [(125, 0), (120, 4)])
def test_nsdm_enclosure(tmp_path, enclosure, markers):
    area = db.Box(0, 0, 600, 420)
    shapes = {"diff": [area], "nsdm": [area.enlarged(enclosure, enclosure)]}
    assert counts(found(write(tmp_path / "a.gds", shapes))) == {"poly.7": 0, "nsd.5a": markers, "psd.5a": 0}


@pytest.mark.parametrize("tap_left", [True, False])
def test_a_butting_edge_needs_no_enclosure(tmp_path, tap_left):
    tap, diff = db.Box(0, 0, 400, 420), db.Box(400, 0, 1000, 420)
    if not tap_left:
        tap, diff = db.Box(600, 0, 1000, 420), db.Box(0, 0, 600, 420)
    psdm = db.Region(tap.enlarged(125, 125)) - db.Region(diff)
    nsdm = db.Region(diff.enlarged(125, 125)) - db.Region(tap)
    shapes = {"tap": [tap], "diff": [diff], "psdm": [polygon.bbox() for polygon in psdm.decompose_convex()],
              "nsdm": [polygon.bbox() for polygon in nsdm.decompose_convex()]}
    assert counts(found(write(tmp_path / "a.gds", shapes))) == {"poly.7": 0, "nsd.5a": 0, "psd.5a": 0}


# reports and unreadable input

def test_lines_show_three_places_and_how_many_more(tmp_path):
    shapes = merged(*(nfet(245, 250, x=2000 * index) for index in (3, 0, 2, 1)))
    lines = rules.lines("probe", found(write(tmp_path / "a.gds", shapes)))
    print(lines)
    assert lines == ["probe/poly.7: 4 of 'min. extension of diffusion beyond a gate: 0.25 um' at "
                     "(0.128, 0.210), (2.127, 0.210), (4.127, 0.210) and 1 more"]


def test_main_exits_1_on_a_broken_rule_and_0_when_clean(tmp_path, capsys):
    clean, broken = write(tmp_path / "clean.gds", nfet()), write(tmp_path / "broken.gds", nfet(245))
    assert rules.main([str(clean)]) == 0
    assert rules.main([str(clean), str(broken)]) == 1
    assert rules.main([str(broken), str(clean)]) == 1
    assert "probe/poly.7: 1 of" in capsys.readouterr().out


def test_main_fails_on_a_missing_or_garbled_file(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert rules.main([str(tmp_path / "missing.gds")]) == 2
    assert rules.main([str(garbled)]) == 2
    assert rules.main([str(write(tmp_path / "clean.gds", nfet())), str(tmp_path / "missing.gds")]) == 2
    assert "no such file" in capsys.readouterr().err


def test_two_top_cells_are_refused(tmp_path):
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(rules.RuleError, match="2 top cells"):
        rules.load(path)


# the kit's deck, front-end rules on, as a second check

def test_the_kit_deck_agrees_on_the_cases_it_can_see(tmp_path):
    deck = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/klayout/drc/sky130A.lydrc"
    text = deck.read_text()
    switched = re.sub(r"^FEOL\s*=\s*false", "FEOL    = true", text, count=1, flags=re.M)
    assert switched != text, "the kit's deck no longer has the FEOL switch"
    copy = tmp_path / "feol.lydrc"
    copy.write_text(switched)
    assert shutil.which("klayout"), "klayout is not on PATH"

    # a gate 245 nm short on one side, and p diffusion with psdm 120 nm around it, far apart
    area = db.Box(10000, 0, 10600, 420)
    shapes = merged(nfet(245, 250), {"diff": [area], "psdm": [area.enlarged(120, 120)],
                                     "nwell": [area.enlarged(500, 500)]})
    path = write(tmp_path / "a.gds", shapes)
    report = tmp_path / "kit.lyrdb"
    done = subprocess.run(["klayout", "-b", "-r", str(copy), "-rd", f"input={path}", "-rd", f"report={report}"],
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    kit = {}
    for item in ElementTree.parse(report).getroot().find("items"):
        category = item.find("category").text.strip("'")
        kit[category] = kit.get(category, 0) + 1
    ours = counts(found(path))
    print(f"kit: {kit}; ours: {ours}")
    assert kit.get("poly.7") == ours["poly.7"] == 1
    assert kit.get("n/psdm.5a") == ours["psd.5a"] == 4
