"""Strong-inverter sweep and the loaded-bitline resizing cell"""

import pytest

from toksar import design as sizes, netlist, spice
from toksar.studies import cell_sizing, strong_inverter


def device_lines(text):
    return sorted(line for line in text.splitlines() if line.startswith("X"))


def test_study_cell_at_four_ports_is_the_design_cell():
    design = sizes.load()
    width = design["device"]["forward_n"]["w"]
    assert design["device"]["forward_p"]["w"] == width
    study = strong_inverter.study_cell(strong_inverter.study_design(design, width), 4)
    print(study)
    assert device_lines(study) == device_lines(netlist.render_cell(design))


def test_extra_stacks_copy_the_junctions_of_the_drawn_ones():
    design = strong_inverter.study_design(sizes.load(), 0.84)
    lines = {line.split()[0]: line for line in device_lines(strong_inverter.study_cell(design, 8))}
    assert len([name for name in lines if name.startswith("XR")]) == 16
    for port in range(4, 8):
        for kind in "SD":
            assert lines[f"XR{port}{kind}"].split()[5:] == lines[f"XR{port % 4}{kind}"].split()[5:]
    assert "w=0.84" in lines["XFN"] and "w=0.84" in lines["XFP"]


def test_study_refuses_an_illegal_width():
    with pytest.raises(sizes.DesignError):
        strong_inverter.study_design(sizes.load(), 0.43)


def test_optimum_is_the_least_product_in_both_orders():
    assert strong_inverter.optimum((1, 2, 3), (5.0, 4.0, 6.0)) == 2
    assert strong_inverter.optimum((1, 2, 3), (6.0, 4.0, 5.0)) == 2
    assert strong_inverter.optimum((1, 2), (4.0, 4.5)) == 1
    assert strong_inverter.optimum((1, 2), (4.5, 4.0)) == 2
    assert strong_inverter.optimum((1, 2, 3), (None, 7.0, None)) == 2
    assert strong_inverter.optimum((1, 2), (None, None)) is None


def test_product_by_hand():
    assert strong_inverter.product({"write_time": 400.0, "write_energy": 30.0}) == pytest.approx(12.0)
    with pytest.raises(KeyError):
        strong_inverter.product({"write_time": 400.0})


def test_table_leaves_an_infeasible_point_empty():
    keys = [(1, strong_inverter.WIDTHS[0]), (1, strong_inverter.WIDTHS[1])]
    results = {"tt": [spice.Result({"write_time": 1.0, "write_energy": 2.0}), spice.Result(None, "deck000: aborted")]}
    found = strong_inverter.table(results, keys, "tt")
    assert found[1][0] == {"write_time": 1.0, "write_energy": 2.0}
    assert found[1][1] is None


def test_wiring_goes_inside_the_cell():
    text = cell_sizing.wired(netlist.render_cell(sizes.load()))
    body = text[text.index(".subckt"):text.index(".ends")]
    assert body.count("CWIRE") == len(cell_sizing.WIRING)
    assert "CWIRE2 S Q 0.43f" in body
    with pytest.raises(ValueError, match=".ends"):
        cell_sizing.wired(".subckt broken A B\n")
