"""Layout generator of the storage cell: the written GDS, its labels and the junctions it reports"""

import copy

import klayout.db as db
import pytest

from toksar import design as sizes, netlist
from toksar.layout import devices as dev, rf_cell

METAL_LABELS = {(67, 5): "li", (68, 5): "met1", (69, 5): "met2", (70, 5): "met3"}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    design = sizes.load()
    path, plan = rf_cell.write(folder, design)
    layout = db.Layout()
    layout.read(str(path))
    return design, plan, layout


def labels(layout):
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, set()).add(METAL_LABELS.get((info.layer, info.datatype), str(info)))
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
