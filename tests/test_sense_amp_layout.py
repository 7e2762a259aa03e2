"""Layout generator of the sense amplifier"""

import copy

import klayout.db as db
import pytest

from toksar import design as sizes, netlist
from toksar.layout import devices as dev, rf_cell, rf_sense_amp, rules

METAL = {(67, 5): "li", (68, 5): "met1", (69, 5): "met2", (70, 5): "met3"}
PINS = {(68, 16): "met1", (69, 16): "met2", (70, 16): "met3"}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    design = sizes.load()
    path, plan = rf_sense_amp.write(folder, design)
    layout = db.Layout()
    layout.read(str(path))
    print(f"wrote {path.name}, {plan.width} x {plan.height} nm")
    return design, plan, layout


def labels(layout):
    """{text: [(metal, x, y)]} of the labels in the top cell"""
    found = {}
    for text, layer, point in dev.top_labels(layout):
        found.setdefault(text, []).append((METAL.get(layer, str(layer)), point.x, point.y))
    return found


def pin_boxes(layout, metal):
    top = layout.top_cell()
    layer = next(key for key, name in PINS.items() if name == metal)
    return [shape.bbox() for shape in top.shapes(layout.layer(*layer)).each()]


def test_one_top_cell_no_wider_than_the_storage_cell(written):
    design, plan, layout = written
    top = layout.top_cell()
    cell_width = rf_cell.build(design)[1].width
    print(f"amplifier {top.bbox().width()} x {top.bbox().height()} nm, storage cell {cell_width} nm wide")
    assert top.name == design["amplifier"]["name"]
    assert len(list(layout.each_cell())) == 1
    assert (top.bbox().width(), top.bbox().height()) == (plan.width, plan.height)
    assert plan.width <= cell_width


def test_every_port_is_labelled_on_its_metal(written):
    _, plan, layout = written
    found = labels(layout)
    print(found)
    expected = {"RBL": "met2", "REF": "met2", "DOUT": "met2", "SE": "met3", "VDD": "met1", "VSS": "met1"}
    assert set(found) == set(expected)
    for net, metal in expected.items():
        assert {label[0] for label in found[net]} == {metal}, net

    # RBL and REF enter from above, so their pins reach the top edge
    for net in ("RBL", "REF"):
        _, x, y = found[net][0]
        pin = next(one for one in pin_boxes(layout, "met2") if one.contains(db.Point(x, y)))
        assert pin.top == plan.height, net


def test_junctions_cover_every_device_and_the_drawn_diffusion(written):
    design, _, layout = written
    found = rf_sense_amp.junctions(design)
    devices = design["amplifier"]["device"]
    assert set(found) == set(rf_sense_amp.names(design))
    assert all(value > 0 for junction in found.values() for value in junction.values())
    drawn = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(65, 20))).merged().area() / 1e6
    channels = sum(devices[role]["w"] * devices[role]["l"] for role in rf_sense_amp.names(design).values())
    terminals = sum(one["ad"] + one["as"] for one in found.values())
    print(f"drawn {drawn:.4f} um2, channels {channels:.4f} um2, junctions {terminals:.4f} um2")
    assert drawn == pytest.approx(channels + terminals, abs=1e-4)


def test_schematic_takes_the_drawn_junctions():
    design = sizes.load()
    found = rf_sense_amp.junctions(design)
    text = netlist.render_amplifier(design)
    line = next(line for line in text.splitlines() if line.startswith("XIR0 "))
    fields = dict(word.split("=") for word in line.split()[6:])
    assert float(fields["ad"]) == pytest.approx(found["IR0"]["ad"], rel=1e-3)
    assert float(fields["ps"]) == pytest.approx(found["IR0"]["ps"], rel=1e-3)


def test_mirror_sides_carry_equal_junctions():
    found = rf_sense_amp.junctions(sizes.load())
    for name, junction in found.items():
        other = found[rf_sense_amp.mirrored_name(name)]
        assert junction == pytest.approx(other), name


def test_width_just_past_the_limit_fails():
    design = sizes.load()
    with pytest.raises(rf_sense_amp.AmplifierError, match="wider than the 5285 nm"):
        rf_sense_amp.build(design, limit=rf_sense_amp.WIDTH - 5)
    _, plan = rf_sense_amp.build(design, limit=rf_sense_amp.WIDTH)
    assert plan.width == rf_sense_amp.WIDTH


def test_missing_amplifier_section_fails():
    design = copy.deepcopy(sizes.load())
    del design["amplifier"]
    with pytest.raises(rf_sense_amp.AmplifierError, match="no \\[amplifier\\]"):
        rf_sense_amp.place(design)


@pytest.mark.parametrize("role, fingers", [("input", 1), ("input", 2), ("input", 3), ("tail", 1), ("tail", 3)])
def test_other_finger_counts_draw(role, fingers):
    design = copy.deepcopy(sizes.load())
    design["amplifier"]["device"][role]["fingers"] = fingers
    _, plan = rf_sense_amp.build(design)
    print(f"{role} with {fingers} fingers: {plan.width} x {plan.height} nm")
    assert set(rf_sense_amp.junctions(design)) == set(rf_sense_amp.names(design))


def sized(role, **fields):
    design = copy.deepcopy(sizes.load())
    design["amplifier"]["device"][role].update(fields)
    return design


@pytest.mark.parametrize("fingers, rows", [(4, 1), (5, 2), (8, 2)])
def test_input_pair_folds_into_a_second_row(fingers, rows):
    design = sized("input", fingers=fingers)
    _, plan = rf_sense_amp.build(design)
    keys = [key for key in plan.strips if key.endswith("pair")]
    gates = [placed.item.name for key in keys for placed in plan.strips[key].gates]
    print(f"input with {fingers} fingers: rows {keys}, {plan.width} x {plan.height} nm")
    assert len(keys) == rows
    assert sorted(gates) == sorted(name for name, role in rf_sense_amp.names(design).items() if role == "input")
    found = rf_sense_amp.junctions(design)
    for name, junction in found.items():
        assert junction == pytest.approx(found[rf_sense_amp.mirrored_name(name)]), name


def test_folded_pair_junctions_cover_the_drawn_diffusion():
    design = sized("input", fingers=7)
    canvas, _ = rf_sense_amp.build(design)
    devices = design["amplifier"]["device"]
    found = rf_sense_amp.junctions(design)
    drawn = canvas.region("diff").merged().area() / 1e6
    channels = sum(devices[role]["w"] * devices[role]["l"] for role in rf_sense_amp.names(design).values())
    terminals = sum(one["ad"] + one["as"] for one in found.values())
    print(f"drawn {drawn:.4f} um2, channels {channels:.4f} um2, junctions {terminals:.4f} um2")
    assert drawn == pytest.approx(channels + terminals, abs=1e-4)


def test_input_pair_past_two_rows_is_refused():
    with pytest.raises(rf_sense_amp.AmplifierError, match="9 fingers does not fit in two rows.*at most 4 fingers a side") as refused:
        rf_sense_amp.place(sized("input", fingers=9))
    print(f"input with 9 fingers: {refused.value}")


@pytest.mark.parametrize("role", ["latch_n", "latch_p", "reset", "output_n", "output_p"])
def test_second_finger_of_a_latch_or_nand_device_is_refused(role):
    with pytest.raises(rf_sense_amp.AmplifierError, match=f"{role} has 2 fingers") as refused:
        rf_sense_amp.place(sized(role, fingers=2))
    print(f"{role} with 2 fingers: {refused.value}")
    rf_sense_amp.place(sized(role, fingers=1))


@pytest.mark.parametrize("width", [0.96, 1.0, 1.12, 1.26, 2.9, 3.0])
def test_latch_drain_contacts_clear_the_or_link(width):
    _, plan = rf_sense_amp.build(sized("latch_n", w=width))
    strip = plan.strips["n1_right"]
    column = strip.contact_column(1, narrow=True)
    li_bottom = column[0].bottom - dev.LI_ENCLOSES_LICON_END
    link_top = plan.levels["or_link"] + dev.MCON // 2
    print(f"latch_n {width} um: n1 at {plan.levels['n1']} nm, DF li {li_bottom - link_top} nm above the OR link")
    assert li_bottom - link_top >= dev.LI_SPACE


def test_latch_row_stays_put_at_todays_width():
    _, plan = rf_sense_amp.build(sizes.load())
    assert plan.levels["n1"] == plan.levels["c3_contact"] + dev.LICON // 2 + dev.PC_TO_DIFF + 55


def test_minimum_input_pair_of_the_planted_fault_still_draws():
    _, plan = rf_sense_amp.build(sized("input", w=0.42, fingers=1))
    print(f"input 0.42 um x 1: {plan.width} x {plan.height} nm")
    assert [placed.item.name for placed in plan.strips["pair"].gates] == ["IR0", "IF0"]


def test_front_end_rules_hold(written):
    _, _, layout = written
    found = rules.check(layout, layout.top_cell())
    print({rule: len(markers) for rule, markers in found.items()})
    assert all(not markers for markers in found.values())


def test_substrate_taps_keep_their_psdm_inside_the_cell(written):
    _, plan, layout = written
    top = layout.top_cell()
    taps = db.Region(top.shapes(layout.layer(*dev.LAYERS["tap"]))).merged()
    psdm = db.Region(top.shapes(layout.layer(*dev.LAYERS["psdm"]))).merged()
    for tap in (taps & psdm).each():
        edge = min(tap.bbox().bottom, plan.height - tap.bbox().top)
        print(f"substrate tap {tap.bbox()}: {edge} nm from the nearer edge")
        assert edge >= dev.IMPLANT_ENCLOSURE
        assert (db.Region(tap.bbox().enlarged(dev.IMPLANT_ENCLOSURE, dev.IMPLANT_ENCLOSURE)) - psdm).is_empty()


@pytest.mark.parametrize("reset, latch_p", [(0.6, 1.0), (1.0, 0.6), (1.0, 1.0)])
def test_reset_and_latch_pfets_of_unequal_widths_share_a_longer_terminal(reset, latch_p):
    design = sized("reset", w=reset)
    design["amplifier"]["device"]["latch_p"]["w"] = latch_p
    canvas, plan = rf_sense_amp.build(design)
    strip = plan.strips["p1_left"]
    shared = next(placed for placed in strip.terminals if placed.item.net == "OR")
    print(f"reset {reset} um, latch_p {latch_p} um: OR is {shared.x2 - shared.x1} nm long")
    wanted = dev.SOURCE_DRAIN + dev.POLY_DIFF_SPACE if reset != latch_p else dev.CONTACTED_GAP
    assert shared.x2 - shared.x1 == wanted
    assert rules.source_drain(canvas.region("diff").merged(), canvas.region("poly").merged()).is_empty()


def test_se_contact_that_would_leave_its_bar_is_refused(monkeypatch):
    # li half a micron wide pushes the contact past SOR
    monkeypatch.setattr(rf_sense_amp, "LI_HALF", 250)
    with pytest.raises(rf_sense_amp.AmplifierError, match="leaves their poly bar"):
        rf_sense_amp.build(sizes.load())
