"""Layout generator of the storage cell: the written GDS, its labels and the junctions it reports"""

import copy
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

from toksar import design as sizes, netlist
from toksar.layout import devices as dev, rf_cell, rf_tile, rules

METAL_LABELS = {(67, 5): "li", (68, 5): "met1", (69, 5): "met2", (70, 5): "met3"}
DIFF_WIDTH = 150  # diff/tap.1


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    design = sizes.load()
    path, plan = rf_cell.write(folder, design)
    layout = db.Layout()
    layout.read(str(path))
    return design, plan, layout


def labels(layout):
    found = {}
    for text, layer, _ in dev.top_labels(layout):
        found.setdefault(text, set()).add(METAL_LABELS.get(layer, str(layer)))
    return found


def test_one_top_cell_of_the_planned_size(written):
    design, plan, layout = written
    top = layout.top_cell()
    print(f"top cell {top.name}, {top.bbox().width()} x {top.bbox().height()} nm, plan {plan.width} x {plan.height}")
    assert top.name == design["cell"]["name"]
    assert len(list(layout.each_cell())) == 1
    assert (top.bbox().width(), top.bbox().height()) == (plan.width, plan.height)


def test_every_port_and_both_storage_nets_are_labelled(written):
    _, _, layout = written
    found = labels(layout)
    print(found)
    for net in rf_cell.BITLINES:
        assert found[net] == {"met2"}, net
    for net in rf_cell.WORDLINES:
        assert found[net] == {"met3"}, net
    assert found["VDD"] == {"met1"} and found["VSS"] == {"met1"}
    assert found["S"] == {"met1"}
    assert found["Q"] == {"met1"}
    subcircuit = next(line for line in netlist.render_cell(sizes.load()).splitlines() if line.startswith(".subckt"))
    assert set(found) == set(subcircuit.split()[2:]) | {"S", "Q"}


def test_junctions_against_hand_calculation():
    design = sizes.load()
    found = rf_cell.junctions(design)
    end = dev.END_LENGTH / 1000
    # R0S: its drain is the contacted end of row A (RBL0), its source the uncontacted node R0 that it shares with R0D
    w = design["device"]["read_select"]["w"]
    plain = dev.PLAIN_GAP / 1000
    print(found["R0S"], found["R0D"])
    assert found["R0S"]["ad"] == pytest.approx(w * end)
    assert found["R0S"]["pd"] == pytest.approx(2 * (w + end))
    assert found["R0S"]["as"] == pytest.approx(w * plain / 2)
    assert found["R0S"]["ps"] == pytest.approx((w + plain))
    assert found["R0D"]["ad"] == pytest.approx(w * plain / 2)
    # FN: its drain is Q at the right end of the latch's n strip, its source the shared VSS terminal
    w = design["device"]["forward_n"]["w"]
    print(found["FN"])
    assert found["FN"]["ad"] == pytest.approx(w * end)
    assert found["FN"]["pd"] == pytest.approx(2 * (w + end))
    assert found["FN"]["as"] != pytest.approx(found["FN"]["ad"])


def test_netlist_carries_the_drawn_junctions():
    design = sizes.load()
    found = rf_cell.junctions(design)
    text = netlist.render_cell(design)
    line = next(line for line in text.splitlines() if line.startswith("XR0S "))
    print(line)
    assert f"ad={found['R0S']['ad']:.4g}" in line and f"as={found['R0S']['as']:.4g}" in line
    assert line.split()[1:5] == ["RBL0", "RWL0", "R0", "VSS"]


def test_missing_device_fails():
    design = copy.deepcopy(sizes.load())
    del design["device"]["read_data"]
    with pytest.raises(KeyError, match="read_data"):
        rf_cell.junctions(design)


def test_off_grid_size_fails():
    design = copy.deepcopy(sizes.load())
    design["device"]["read_data"]["w"] = 0.423
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        rf_cell.build(design)


def test_drawn_diffusion_equals_channels_and_junctions(written):
    """The diffusion in the GDS is the channels plus every junction that the netlist is given, counted once"""
    design, _, layout = written
    found = rf_cell.junctions(design)
    drawn = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(65, 20))).merged().area() / 1e6
    channels = sum(design["device"][role]["w"] * design["device"][role]["l"] for role in rf_cell.ROLES.values())
    terminals = sum(one["ad"] + one["as"] for one in found.values())
    print(f"drawn {drawn:.4f} um2, channels {channels:.4f} um2, junctions {terminals:.4f} um2")
    assert drawn == pytest.approx(channels + terminals, abs=1e-4)


def test_q_pad_off_its_contact_column_fails(monkeypatch):
    monkeypatch.setattr(rf_cell, "Q_PAD_RISE", 10 ** 4)
    with pytest.raises(rf_cell.LayoutError, match="leaves row N's Q contact column"):
        rf_cell.build(sizes.load())


# Sizes of the search's box

def resized(**sizes_um):
    """Today's design with some widths (role=w) or the feedback length (feedback_length=l) changed"""
    design = copy.deepcopy(sizes.load())
    for name, value in sizes_um.items():
        if name == "feedback_length":
            for role in ("feedback_n", "feedback_p"):
                design["device"][role]["l"] = value
        else:
            design["device"][name]["w"] = value
    return design


def terminal_widths(canvas):
    """Edge pairs where diffusion outside the gates is narrower than diff/tap.1 allows"""
    terminals = canvas.region("diff").merged() - canvas.region("poly").merged()
    return terminals.width_check(DIFF_WIDTH)


def source_drain_markers(canvas):
    """poly.7 markers of a canvas, from the project's own rule check"""
    return rules.source_drain(canvas.region("diff").merged(), canvas.region("poly").merged())


def test_gate_gap_steps_only_between_unequal_widths():
    select, data = dev.Gate("S", "RWL0", "nfet_01v8_lvt", 420, 350), dev.Gate("D", "Q", "nfet_01v8_lvt", 840, 350)
    stepped = dev.SOURCE_DRAIN + dev.POLY_DIFF_SPACE
    for first, second in ((select, data), (data, select)):
        for contacted in (False, True):
            print(first.w, second.w, contacted, dev.gate_gap(first, second, contacted))
            assert dev.gate_gap(first, second, contacted) == stepped
    assert dev.gate_gap(data, data, False) == dev.PLAIN_GAP
    assert dev.gate_gap(data, data, True) == dev.CONTACTED_GAP


@pytest.mark.parametrize("select, data", [(0.42, 0.84), (0.84, 0.42), (1.5, 0.84), (0.84, 1.5)])
def test_read_stacks_of_unequal_widths_keep_the_source_drain_length(select, data):
    canvas, plan = rf_cell.build(resized(read_select=select, read_data=data))
    node = plan.strips["A"].terminals[1]
    print(f"select {select} um, data {data} um: R0 is {node.x2 - node.x1} nm long")
    assert node.x2 - node.x1 == dev.SOURCE_DRAIN + dev.POLY_DIFF_SPACE
    assert terminal_widths(canvas).is_empty()
    assert source_drain_markers(canvas).is_empty()
    for kind in ("on", "off"):
        assert terminal_widths(rf_cell.draw(plan, kind)).is_empty()
        assert source_drain_markers(rf_cell.draw(plan, kind)).is_empty()


def test_read_stacks_of_equal_widths_keep_the_plain_gap():
    canvas, plan = rf_cell.build(sizes.load())
    node = plan.strips["A"].terminals[1]
    assert node.x2 - node.x1 == dev.PLAIN_GAP
    assert terminal_widths(canvas).is_empty()


def tracks_of(plan):
    return rf_cell.read_tracks(rf_cell.middle_shield(plan.strips["latch_n"], plan.strips["latch_p"]))


@pytest.mark.parametrize("length", [0.35, 0.5, 0.7])
def test_short_feedback_keeps_the_latch_and_the_read_columns(length):
    _, today = rf_cell.build(sizes.load())
    _, plan = rf_cell.build(resized(feedback_length=length))
    nets = [placed.item.net for placed in plan.strips["latch_n"].placed]
    print(f"L = {length} um: {plan.width} x {plan.height} nm, latch {nets}, shield from {tracks_of(plan)[4][1]} nm")
    assert not plan.mirrored
    assert nets == ["S", "Q", "VSS", "S", "Q"]
    assert tracks_of(plan) == tracks_of(today)
    assert tracks_of(plan)[4][1] == rf_cell.SHIELD_LEFT
    assert (plan.width, plan.height) == (today.width, today.height)


@pytest.mark.parametrize("length", [1.0, 1.5])
def test_long_feedback_mirrors_the_latch_and_keeps_the_read_columns(length):
    _, today = rf_cell.build(sizes.load())
    design = resized(feedback_length=length)
    canvas, plan = rf_cell.build(design)
    nets = [placed.item.net for placed in plan.strips["latch_n"].placed]
    columns = {net: (x1 + x2) // 2 for net, x1, x2 in tracks_of(plan) if net.startswith("RBL")}
    before = {net: (x1 + x2) // 2 for net, x1, x2 in tracks_of(today) if net.startswith("RBL")}
    print(f"L = {length} um: {plan.width} x {plan.height} nm, latch {nets}, read columns {columns} against {before}")
    assert plan.mirrored
    assert nets == ["Q", "S", "VSS", "Q", "S"]
    assert {net: columns[net] for net in ("RBL0", "RBL2")} == {net: before[net] for net in ("RBL0", "RBL2")}
    assert all(0 <= columns[net] - before[net] <= 20 for net in ("RBL1", "RBL3"))
    assert plan.middle - tracks_of(plan)[4][1] == today.middle - tracks_of(today)[4][1]
    assert plan.rows["N"][0] - plan.rows["B"][1] >= rf_cell.CROSSING_GAP

    # the junctions follow the mirrored strips, and the tile takes the cell
    found = rf_cell.junctions(design)
    end = dev.END_LENGTH / 1000
    assert found["FN"]["ad"] == pytest.approx(design["device"]["forward_n"]["w"] * end)
    assert found["BN"]["ad"] == pytest.approx(design["device"]["feedback_n"]["w"] * end)
    _, tile = rf_tile.build(design)
    assert tile.cell.width == plan.width


def clean_routes():
    """The wordline routes and height of the cell as drawn"""
    design = sizes.load()
    canvas, plan = rf_cell.build(design)
    captured = {}
    original = rf_cell.place_tracks

    def capture(routes, height):
        captured["routes"], captured["height"] = copy.deepcopy(routes), height
        return original(routes, height)

    rf_cell.place_tracks = capture
    try:
        rf_cell.draw(plan)
    finally:
        rf_cell.place_tracks = original
    return captured["routes"], captured["height"]


def test_outline_is_the_least_that_draws():
    design = sizes.load()
    _, plan = rf_cell.build(design)
    base = rf_cell.place(design)
    taller, wider = plan.height - base.height, plan.width - base.width
    print(f"outline {plan.width} x {plan.height} nm, {wider} nm wider and {taller} nm taller than placed")

    # scan every smaller extra height, then every smaller extra width
    for extra in rf_cell.EXTRA_HEIGHTS:
        if extra >= taller:
            break
        assert not rf_cell.reaches(design, 0, extra, rf_cell.WordlineError), extra
    for extra in rf_cell.EXTRA_WIDTHS:
        if extra >= wider:
            break
        assert not rf_cell.reaches(design, extra, taller, (rf_cell.WordlineError, rf_cell.BitlineError)), extra


def test_place_tracks_fails_before_searching(monkeypatch):
    routes, height = clean_routes()
    by_net = {route.net: index for index, route in enumerate(routes)}
    monkeypatch.setattr(rf_cell, "TRACK_STEPS", 0)

    # move RWL0's and RWL2's pads down to the lowest track, and RWL3's pad onto RWL1's pad
    squeezed, stacked = copy.deepcopy(routes), copy.deepcopy(routes)
    squeezed[by_net["RWL0"]].band = rf_cell.TRACK_EDGE
    squeezed[by_net["RWL2"]].band = rf_cell.TRACK_EDGE + 2 * rf_cell.VIA_END + dev.MET_SPACE
    stacked[by_net["RWL3"]].band = routes[by_net["RWL1"]].band
    cases = [("far too short", routes, height // 2, "need"), ("RWL0 under RWL2", squeezed, height, "no room"),
             ("RWL1 on RWL3", stacked, height, "share a riser column")]
    for name, case, tall, message in cases:
        start = time.perf_counter()
        with pytest.raises(rf_cell.WordlineError, match=message) as raised:
            rf_cell.place_tracks(copy.deepcopy(case), tall)
        print(f"{name}, {tall} nm: {raised.value} ({time.perf_counter() - start:.4f} s)")


def test_place_tracks_that_runs_out_of_steps_fails(monkeypatch):
    routes, height = clean_routes()
    placed = rf_cell.place_tracks(copy.deepcopy(routes), height)
    print("tracks", [route.track for route in placed])
    monkeypatch.setattr(rf_cell, "TRACK_STEPS", len(routes))
    with pytest.raises(rf_cell.WordlineError, match="gave up after"):
        rf_cell.place_tracks(routes, height)
    assert [route.track for route in routes] == [0] * len(routes)


# Fault patches

ROOT = Path(__file__).resolve().parent.parent
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))
BUILD_BOUND = 30  # s, to catch a track search of minutes; each build takes under a second


def patched_copy(patch, folder):
    """A copy of toksar/, design/ and any other top-level folder that the patch touches, with the patch applied"""
    touched = {line.split()[1].split("/", 2)[1] for line in patch.read_text().splitlines() if line.startswith("+++ ")}
    for name in sorted({"toksar", "design"} | touched):
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
        elif source.exists():
            shutil.copy2(source, folder / name)
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=folder, check=True)


def run_timed(folder, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(folder))
    start = time.perf_counter()
    done = subprocess.run([sys.executable, *arguments], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=BUILD_BOUND)
    elapsed = time.perf_counter() - start
    print(f"  {' '.join(arguments)}: exit {done.returncode} in {elapsed:.2f} s")
    print("  " + (done.stdout + done.stderr).strip().replace("\n", "\n  "))
    return done, elapsed


def test_there_are_fault_patches():
    print([patch.name for patch in FAULTS])
    assert FAULTS


@pytest.mark.parametrize("patch", FAULTS, ids=lambda patch: patch.stem)
def test_fault_builds_its_netlist_and_layout_in_seconds(patch, tmp_path):
    print(f"applying {patch.name}")
    patched_copy(patch, tmp_path)

    # check that the copy, not the working tree, is imported
    done, _ = run_timed(tmp_path, "-c", "import toksar; print(toksar.__file__)")
    assert done.returncode == 0
    assert Path(done.stdout.strip()).resolve().is_relative_to(tmp_path.resolve())

    # build the netlist and the layout
    for module in ("toksar.netlist", "toksar.layout"):
        print(f"building {module} with {patch.name}")
        done, elapsed = run_timed(tmp_path, "-m", module, str(tmp_path / "build"))
        assert done.returncode == 0, done.stderr
        assert elapsed < BUILD_BOUND
