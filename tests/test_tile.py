"""Tile of 16 words by 4 bits: its layout, its pins and its schematic"""

import copy
import re
from collections import Counter

import klayout.db as db
import pytest

from toksar import design as sizes, netlist
from toksar.layout import devices as dev, rf_cell, rf_precharge, rf_sense_amp, rf_tile

LABEL_METALS = {(68, 5): (68, 20), (69, 5): (69, 20), (70, 5): (70, 20)}


@pytest.fixture(scope="module")
def built():
    design = sizes.load()
    print("drawing the tile")
    layout, plan = rf_tile.build(design)
    return design, layout, plan


def test_every_pin_is_labelled_on_metal_of_the_top_cell(built):
    design, layout, _ = built
    top = layout.top_cell()
    found = {text: (layer, point) for text, layer, point in dev.top_labels(layout)}
    ports = netlist.tile_ports(design)
    tile = design["tile"]
    probes = {f"RBL{port}_{bit}" for port in range(4) for bit in range(tile["bits"])} | {f"REF{port}" for port in range(4)}
    print(f"{len(found)} labels in {top.name}, {len(ports)} pins and {len(probes)} probe names")
    assert set(found) == set(ports) | probes
    for text, (layer, point) in found.items():
        metal = top.shapes(layout.layer(*LABEL_METALS[layer]))
        assert any(shape.bbox().contains(point) for shape in metal.each()), f"{text} is not on metal of the top cell"


def test_outline_holds_the_array_precharge_and_amplifiers(built):
    design, layout, plan = built
    _, cell = rf_cell.build(design)
    amplifier, precharge = rf_sense_amp.place(design), rf_precharge.place(design)
    top = layout.top_cell()
    print(f"tile {top.bbox().width()} x {top.bbox().height()} nm, cell {cell.width} x {cell.height} nm")
    columns = design["tile"]["bits"] + len(rf_tile.REPLICA_COLUMNS)
    assert top.bbox().width() == plan.width == columns * cell.width
    height = design["tile"]["words"] * cell.height + precharge.height + 4 * (amplifier.height + rf_tile.CHANNEL)
    assert top.bbox().height() == plan.height == height
    assert amplifier.width <= cell.width


def test_instances_of_each_block(built):
    design, layout, _ = built
    top = layout.top_cell()
    counted = Counter(layout.cell(instance.cell_index).name for instance in top.each_inst())
    print(dict(counted))
    words, bits = design["tile"]["words"], design["tile"]["bits"]
    assert counted == {design["cell"]["name"]: words * bits, "rf_replica_on": 2 * words, "rf_replica_off": 2 * words,
                       rf_precharge.NAME: bits + 4, design["amplifier"]["name"]: 4 * bits}


def test_odd_words_are_mirrored_so_that_rails_of_one_supply_meet(built):
    design, layout, plan = built
    top = layout.top_cell()
    cells = [instance for instance in top.each_inst() if layout.cell(instance.cell_index).name == design["cell"]["name"]]
    for instance in cells:
        word = (instance.bbox().bottom - plan.array_y) // plan.cell.height
        assert instance.trans.is_mirror() == (word % 2 == 1), f"word {word}"


def subcircuits(text):
    return {match[1]: match[2] for match in re.finditer(r"(?ms)^\.subckt (\S+)[^\n]*\n(.*?)^\.ends", text)}


def test_schematic_pins_follow_the_plan():
    design = sizes.load()
    ports = netlist.tile_ports(design)
    print(f"{len(ports)} pins, first {ports[:3]}, last {ports[-3:]}")
    assert len(ports) == 8 + 64 + 64 + 4 + 4 + 16 + 2
    assert len(set(ports)) == len(ports)
    text = netlist.render_tile(design)
    header = re.search(r"(?m)^\.subckt rf_tile_16x4 (.*)$", text)
    assert header[1].split() == ports


def test_each_reference_line_has_two_replicas_on_in_each_word():
    design = sizes.load()
    text = netlist.render_tile(design)
    blocks = subcircuits(text)
    on = [line.split() for line in blocks["rf_replica_on"].splitlines() if line.startswith("X")]
    off = [line.split() for line in blocks["rf_replica_off"].splitlines() if line.startswith("X")]
    print(f"replica on: {len(on)} devices, off: {len(off)} devices")
    assert [words[2] for words in on if words[0].endswith("D")] == ["VDD"] * 4
    assert [words[2] for words in off if words[0].endswith("D")] == ["VSS"] * 4

    # count the replicas held on that each word's read wordline switches onto each reference line
    tile = [line.split() for line in blocks["rf_tile_16x4"].splitlines() if line.startswith("XR")]
    for word in range(design["tile"]["words"]):
        kinds = Counter(words[-1] for words in tile if words[1] == f"RWL0_{word}")
        assert kinds == {"rf_replica_on": 2, "rf_replica_off": 2}, word
        assert all(words[5:9] == ["REF0", "REF1", "REF2", "REF3"] for words in tile if words[1] == f"RWL0_{word}")


def test_replica_stacks_take_the_read_stack_sizes_and_junctions():
    design = sizes.load()
    blocks = subcircuits(netlist.render_tile(design))
    cell = {line.split()[0]: line.split()[5:] for line in blocks["rf_cell_2w4r"].splitlines() if line.startswith("XR")}
    replica = {line.split()[0]: line.split()[5:] for line in blocks["rf_replica_on"].splitlines() if line.startswith("X")}
    print(replica["XR0S"])
    assert replica == cell


def test_every_bitline_and_reference_line_has_one_precharge_pfet_a_line():
    design = sizes.load()
    blocks = subcircuits(netlist.render_tile(design))
    pfets = [line.split() for line in blocks[rf_precharge.NAME].splitlines() if line.startswith("X")]
    size = design["tile"]["device"]["precharge"]
    print(pfets[0])
    assert [(words[1], words[2], words[3]) for words in pfets] == [(f"RBL{port}", f"PCHB{port}", "VDD") for port in range(4)]
    for words in pfets:
        fields = dict(word.split("=") for word in words[6:])
        assert words[5] == f"sky130_fd_pr__{size['flavour']}"
        assert (float(fields["w"]), float(fields["l"])) == (size["w"], size["l"])
    tile = [line.split() for line in blocks["rf_tile_16x4"].splitlines() if line.startswith("XP")]
    lines = Counter(net for words in tile for net in words[5:9])
    assert all(lines[f"RBL{port}_{bit}"] == 1 for port in range(4) for bit in range(4))
    assert all(lines[f"REF{port}"] == len(rf_tile.REPLICA_COLUMNS) for port in range(4))


def test_precharge_junctions_against_hand_calculation():
    # 1.5 um wide, with 0.285 um of diffusion from the gate to each end (contact, its enclosure and gate space)
    found = rf_precharge.junctions(sizes.load())
    print(found["P0_0"])
    assert sorted(found) == [f"P{port}_0" for port in range(4)]
    assert found["P0_0"]["ad"] == pytest.approx(1.5 * 0.285)
    assert found["P0_0"]["pd"] == pytest.approx(2 * (1.5 + 0.285))


def two_fingers():
    design = copy.deepcopy(sizes.load())
    design["tile"]["device"]["precharge"]["fingers"] = 2
    return design


def test_precharge_schematic_has_one_instance_a_finger():
    design = two_fingers()
    found = rf_precharge.junctions(design)
    pfets = [line.split() for line in subcircuits(netlist.render_tile(design))[rf_precharge.NAME].splitlines()
             if line.startswith("X")]
    print(pfets[:2])
    assert [words[0] for words in pfets] == [f"XP{port}_{finger}" for port in range(4) for finger in range(2)]
    for words in pfets:
        port = words[0][2]
        fields = dict(word.split("=") for word in words[6:])
        assert words[1:5] == [f"RBL{port}", f"PCHB{port}", "VDD", "VDD"]
        assert (float(fields["w"]), float(fields["l"])) == (1.5, 0.35)
        assert float(fields["ad"]) == pytest.approx(found[words[0][1:]]["ad"], rel=1e-3)
        assert float(fields["ad"]) == pytest.approx(1.5 * 0.14)


def test_tile_places_the_taller_precharge_of_two_fingers():
    design = two_fingers()
    print("drawing the tile with two precharge fingers")
    layout, plan = rf_tile.build(design)
    one = rf_precharge.place(sizes.load(), plan.cell)
    assert plan.precharge.height == one.height + 4 * (350 + dev.CONTACTED_GAP)
    assert plan.array_y == plan.precharge_y + plan.precharge.height
    assert layout.top_cell().bbox().height() == plan.height

    # each PCHB pin lies on its port's track of the precharge cell
    found = {text: point for text, _, point in dev.top_labels(layout)}
    for level in plan.precharge.levels:
        assert found[f"PCHB{level.port}"].y == plan.precharge_y + level.gate_y


def test_precharge_pfet_outside_the_legality_table_fails(tmp_path):
    text = sizes.SIZES.read_text().replace('[tile.device.precharge]\nflavour = "pfet_01v8_lvt"\nw = 1.5',
                                           '[tile.device.precharge]\nflavour = "pfet_01v8_lvt"\nw = 0.41')
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(sizes.DesignError, match="tile precharge"):
        sizes.load(path)


@pytest.mark.parametrize("fingers", ["fingers = 0", "fingers = 1.5", "fingers = true", ""])
def test_precharge_needs_a_whole_finger_count(tmp_path, fingers):
    text = sizes.SIZES.read_text()
    assert text.count("l = 0.35\nfingers = 1\n\n# Read timing") == 1
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace("l = 0.35\nfingers = 1\n\n# Read timing", f"l = 0.35\n{fingers}\n\n# Read timing"))
    with pytest.raises(sizes.DesignError, match="tile precharge has fingers"):
        sizes.load(path)


@pytest.mark.parametrize("words", ["0", "2.5", "true"])
def test_tile_needs_a_whole_word_count(tmp_path, words):
    path = tmp_path / "sizes.toml"
    path.write_text(sizes.SIZES.read_text().replace("words = 16", f"words = {words}"))
    with pytest.raises(sizes.DesignError, match="words"):
        sizes.load(path)


def test_amplifier_vdd_tap_close_to_other_met1_fails(monkeypatch):
    # 90 nm further right, the tap's pad comes 110 nm from the amplifier's VSS strap
    monkeypatch.setattr(rf_tile, "VDD_TAP", rf_tile.VDD_TAP + 90)
    with pytest.raises(rf_tile.TileError, match="VDD tap"):
        rf_tile.build(sizes.load())


def test_jog_across_another_bitline_fails(monkeypatch):
    # RBL3 jogging left to 1.5 um would cross RBL1 and RBL2
    monkeypatch.setattr(rf_tile, "PASSING", rf_tile.PASSING | {3: 1500})
    with pytest.raises(rf_tile.TileError, match="RBL3 .* crosses RBL1, RBL2|RBL3 .* crosses RBL2, RBL1"):
        rf_tile.build(sizes.load())


def test_replicas_draw_the_storage_cells_read_rows():
    design = sizes.load()
    canvas, plan = rf_cell.build(design)
    for kind in ("on", "off"):
        replica = rf_cell.draw(plan, kind)
        rows = db.Region(dev.box(0, plan.rows["A"][0], plan.width, plan.rows["B"][1]))
        for layer in ("diff", "poly"):
            print(f"{kind}: {layer} of the read rows")
            assert ((canvas.region(layer) & rows) ^ (replica.region(layer) & rows)).is_empty()
        assert replica.region("nwell").is_empty()
    with pytest.raises(rf_cell.LayoutError, match="on or off"):
        rf_cell.draw(plan, "half")
