"""Layout generator of the precharge: fingers, fits and the junctions it reports"""

import copy

import klayout.db as db
import pytest

from toksar import design as sizes
from toksar.layout import devices as dev, rf_cell, rf_precharge


@pytest.fixture(scope="module")
def cell():
    return rf_cell.build(sizes.load())[1]


def with_precharge(**size):
    design = copy.deepcopy(sizes.load())
    design["tile"]["device"]["precharge"] |= size
    return design


def gates_drawn(canvas):
    return (canvas.region("poly") & canvas.region("diff")).merged()


def test_one_finger_is_one_gate_a_port_between_source_and_drain(cell):
    plan = rf_precharge.place(with_precharge(fingers=1), cell)
    print([(level.port, level.bottom, level.top, level.contacts) for level in plan.levels])
    for level in plan.levels:
        assert [net for net, _ in level.contacts] == ["VDD", f"RBL{level.port}"]
        assert level.top - level.bottom == 2 * dev.END_LENGTH + 350
        assert level.gate_y == (level.gates[0][0] + level.gates[0][1]) // 2
    assert gates_drawn(rf_precharge.draw(plan)).count() == 4


def test_two_fingers_share_the_drain_and_grow_each_level(cell):
    one = rf_precharge.place(with_precharge(fingers=1), cell)
    two = rf_precharge.place(with_precharge(fingers=2), cell)
    grown = 350 + dev.CONTACTED_GAP
    print(f"cell {one.height} nm at one finger, {two.height} nm at two")
    assert two.height == one.height + 4 * grown
    for level in two.levels:
        nets = [net for net, _ in level.contacts]
        assert nets == ["VDD", f"RBL{level.port}", "VDD"]

        # gate contact and PCHB track on the shared drain's row, between the two gates
        assert level.gate_y == level.contacts[1][1]
        assert level.gates[0][1] < level.gate_y < level.gates[1][0]
    canvas = rf_precharge.draw(two)
    gates = gates_drawn(canvas)
    assert gates.count() == 8
    assert all(gate.bbox().width() == 1500 and gate.bbox().height() == 350 for gate in gates.each())

    # every port keeps one PCHB track and one label
    assert sorted(text for _, text, _, _ in canvas.texts if text.startswith("PCHB")) == [f"PCHB{port}" for port in range(4)]


def test_three_fingers_end_on_a_drain(cell):
    plan = rf_precharge.place(with_precharge(fingers=3, w=0.84), cell)
    nets = [net for net, _ in plan.levels[0].contacts]
    print(nets)
    assert nets == ["VDD", "RBL0", "VDD", "RBL0"]
    assert gates_drawn(rf_precharge.draw(plan)).count() == 12


def test_width_past_the_n_well_at_the_cells_edge_is_refused(cell):
    # RBL0 is 955 nm from the edge: 1.54 um leaves 185 nm of n-well, 1.56 um 175 nm
    print("placing 1.54 um and 1.56 um a finger")
    plan = rf_precharge.place(with_precharge(w=1.54, fingers=2), cell)
    assert plan.levels[0].left == 185
    rf_precharge.draw(plan)
    for fingers in (1, 2):
        with pytest.raises(rf_precharge.PrechargeError, match=r"1.56 um precharge pfet under RBL0 .* n-well's 180 nm enclosure"):
            rf_precharge.place(with_precharge(w=1.56, fingers=fingers), cell)
    with pytest.raises(rf_cell.LayoutError, match="2 um precharge pfet under RBL0"):
        rf_precharge.place(with_precharge(w=2.0, fingers=1), cell)


def test_p_implant_left_of_the_taps_takes_the_tap_implant_to_the_edge(cell):
    # at 1.5 um the p implant starts 10 nm right of the tap's, and at 1.54 um 10 nm left of it
    today = rf_precharge.draw(rf_precharge.place(with_precharge(w=1.5), cell))
    wide = rf_precharge.draw(rf_precharge.place(with_precharge(w=1.54), cell))
    print(f"nsdm at 1.5 um {today.region('nsdm').bbox()}, at 1.54 um {wide.region('nsdm').bbox()}")
    assert today.region("nsdm").bbox().left == 70
    assert wide.region("nsdm").bbox().left == 0
    for canvas in (today, wide):
        assert canvas.region("psdm").width_check(380).is_empty()
        assert (canvas.region("psdm") & canvas.region("nsdm")).is_empty()


@pytest.mark.parametrize("constant, fits, refused, message", [
    # port 3's 1.5 um pfet ends at 4180 nm, which needs the contact's licon at 4415 nm or further right
    ("STACK_RIGHT", 1280, 1285, "under RBL3 .* within 235 nm of its gate contact at 4410 nm"),
    # port 3's 1.5 um pfet starts at 2680 nm, 125 nm right of the tap's implant with the tap at 2225 nm
    ("TAP_X", 2225, 2230, "under RBL3 .* n-well tap's implant, which ends at 2560 nm"),
    # port 0's drain pad reaches 4905 nm and needs the VSS strap to start at 5045 nm or higher
    ("TOP_CLEAR", 295, 290, "up to 4905 nm, comes within 140 nm of the VSS strap, which starts at 5040 nm"),
])
def test_pfet_near_its_gate_contact_or_the_tap_is_refused(monkeypatch, cell, constant, fits, refused, message):
    monkeypatch.setattr(rf_precharge, constant, fits)
    rf_precharge.draw(rf_precharge.place(with_precharge(), cell))
    monkeypatch.setattr(rf_precharge, constant, refused)
    with pytest.raises(rf_precharge.PrechargeError, match=message):
        rf_precharge.place(with_precharge(), cell)


@pytest.mark.parametrize("fingers", [1, 2, 3])
def test_vss_shields_are_joined_by_the_strap_along_the_top_edge(fingers, cell):
    plan = rf_precharge.place(with_precharge(fingers=fingers, w=0.84), cell)
    canvas = rf_precharge.draw(plan)
    strap = canvas.region("met1").merged().interacting(db.Region(dev.square(plan.width // 2, plan.height - 1, 1)))
    print(f"strap {strap.bbox()}, vias {[cut.bbox() for cut in canvas.region('via').each()]}")
    assert strap.bbox() == db.Box(0, plan.height - rf_cell.RAIL, plan.width, plan.height)
    shields = [db.Box(x1, 0, x2, plan.height) for net, x1, x2 in plan.tracks if net == "VSS"]
    assert len(shields) == 3
    for shield in shields:
        cuts = canvas.region("via") & db.Region(shield) & strap
        assert cuts.count() == 1

    # the strap touches no other met2 track through a via
    others = db.Region([db.Box(x1, 0, x2, plan.height) for net, x1, x2 in plan.tracks if net != "VSS"])
    assert (canvas.region("via") & strap & others).is_empty()


@pytest.mark.parametrize("fingers", [0, 1.5, "2", True, None])
def test_finger_count_that_is_not_whole_is_refused(fingers, cell):
    design = with_precharge(fingers=fingers)
    for step in (lambda: rf_precharge.place(design, cell), lambda: rf_precharge.junctions(design)):
        with pytest.raises(rf_precharge.PrechargeError, match="not a whole number of 1 or more"):
            step()


def test_junctions_split_the_shared_drain_between_two_fingers():
    # 1.5 um a finger: 0.285 um of source at each end, 0.28 um of drain shared by the two gates
    found = rf_precharge.junctions(with_precharge(fingers=2))
    print(found["P0_0"], found["P0_1"])
    assert sorted(found) == [f"P{port}_{finger}" for port in range(4) for finger in range(2)]
    for name in ("P0_0", "P0_1"):
        assert found[name]["as"] == pytest.approx(1.5 * 0.285)
        assert found[name]["ps"] == pytest.approx(2 * (1.5 + 0.285))
        assert found[name]["ad"] == pytest.approx(1.5 * 0.28 / 2)
        assert found[name]["pd"] == pytest.approx(1.5 + 0.28)


def test_drawn_diffusion_equals_channels_and_junctions(cell):
    design = with_precharge(fingers=3, w=1.26)
    canvas = rf_precharge.draw(rf_precharge.place(design, cell))
    drawn = canvas.region("diff").merged().area() / 1e6
    found = rf_precharge.junctions(design)
    channels = len(found) * 1.26 * 0.35
    terminals = sum(one["ad"] + one["as"] for one in found.values())
    print(f"drawn {drawn:.4f} um2, channels {channels:.4f} um2, junctions {terminals:.4f} um2")
    assert drawn == pytest.approx(channels + terminals, abs=1e-4)
    assert canvas.region("diff").merged().count() == 4
