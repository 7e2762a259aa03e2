"""Column model of the read path"""

import copy

import pytest

from toksar import coupling, design as sizes, netlist, wiring
from toksar.benches import column
from toksar.predict import extract

CELL = """.subckt rf_cell_2w4r WBL0 WBL1 WWL0 WWL1 WWLB0 WWLB1 RWL0 RWL1 RWL2 RWL3 RBL0 RBL1 RBL2 RBL3 VDD VSS
X0 a_1# Q VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.09 pd=1.05 as=0.12 ps=1.12 w=0.84 l=0.35
X1 RBL0 RWL0 a_1# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.24 pd=2.25 as=0.09 ps=1.05 w=0.84 l=0.35
X2 VSS Q a_2# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.12 pd=1.12 as=0.09 ps=1.05 w=0.84 l=0.35
X3 a_2# RWL1 RBL1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.09 pd=1.05 as=0.24 ps=2.25 w=0.84 l=0.35
X4 a_3# Q VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.09 pd=1.05 as=0.12 ps=1.12 w=0.84 l=0.35
X5 RBL2 RWL2 a_3# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.24 pd=2.25 as=0.09 ps=1.05 w=0.84 l=0.35
X6 a_4# Q VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.09 pd=1.05 as=0.12 ps=1.12 w=0.84 l=0.35
X7 RBL3 RWL3 a_4# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.24 pd=2.25 as=0.09 ps=1.05 w=0.84 l=0.35
X8 Q S VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2 as=0.3 ps=2 w=1.26 l=0.35
C0 RBL0 VSS 1f
.ends rf_cell_2w4r
"""

AMPLIFIER = """.subckt rf_sense_amp RBL REF SE DOUT VDD VSS
X0 a_5# RBL a_6# VSS sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.78 as=0.7 ps=5.57 w=2.5 l=0.15
X1 a_7# REF a_6# VSS sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.78 as=0.7 ps=5.57 w=2.5 l=0.15
X2 a_8# DOUT VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.3 pd=1.7 as=0.3 ps=1.7 w=1.2 l=0.35
X3 DOUT a_8# VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.3 pd=1.7 as=0.3 ps=1.7 w=1.2 l=0.35
X4 a_9# a_10# a_5# VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=6.5 as=0.8 ps=6.5 w=3 l=0.15
X5 a_10# a_9# a_7# VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=6.5 as=0.8 ps=6.5 w=3 l=0.15
X6 a_6# SE VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.5 as=0.3 ps=2.5 w=1 l=0.15
C0 RBL a_5# 0.2f
C3 RBL VSS 0.5f
C1 REF VSS 0.3f
C2 DOUT a_8# 0.4f
.ends rf_sense_amp
"""


def test_read_stack_takes_the_select_and_data_devices_of_each_port():
    print("finding the read stacks of a hand-written cell")
    for port in range(4):
        (select, _), (data, _) = column.read_stack(CELL, port)
        assert select[1] == f"RWL{port}" and f"RBL{port}" in (select[0], select[2])
        assert data[1] == "Q" and "VSS" in (data[0], data[2])
        middle = select[2] if select[0] == f"RBL{port}" else select[0]
        assert middle in (data[0], data[2])


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("X1 RBL0 RWL0", "X1 RBL0 RWL3"), "not one"),
    (lambda text: text.replace("X0 a_1# Q VSS", "X0 a_1# S VSS"), "gated by Q"),
    (lambda text: text + "X9 RBL0 RWL0 a_9# VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35\n", "not one"),
])
def test_read_stack_refuses_a_cell_without_exactly_one_stack(edit, message):
    with pytest.raises(column.ColumnError, match=message):
        column.read_stack(edit(CELL), 0)


def test_stack_lines_hold_the_data_device_and_merge_idle_words():
    stack = column.read_stack(CELL, 2)
    on = column.stack_lines(stack, 2, "RBL2_1", "RWL2_0", "Q0_1", "k")
    merged = column.stack_lines(stack, 2, "REF2", "RWL2_2", "VSS", "m", count=14)
    assert on[0].split()[1:5] == ["RBL2_1", "RWL2_0", "nk", "VSS"]
    assert on[1].split()[1:5] == ["nk", "Q0_1", "VSS", "VSS"]
    assert merged[1].split()[2] == "VSS" and all(line.endswith("m=14") for line in merged)


def test_amplifier_is_flattened_with_its_complement_named_and_its_line_capacitors_dropped():
    print("flattening a hand-written amplifier for port 3, bit 1")
    lines = column.amplifier_lines(AMPLIFIER, 3, 1)
    text = "\n".join(lines)
    assert "xa3_1_doutb" in text and "a_8#" not in text
    assert "RBL3_1" in text and "REF3" in text and "DOUT3_1" in text
    assert "Cxa3_1_3 RBL3_1 VSS 0.5f" not in lines and "Cxa3_1_1 REF3 VSS 0.3f" not in lines
    assert "Cxa3_1_0 RBL3_1 xa3_1_dr 0.2f" in lines
    assert "Cxa3_1_2 DOUT3_1 xa3_1_doutb 0.4f" in lines


def test_inner_nodes_are_the_pair_drains_and_the_latch_nodes_above_them():
    assert column.inner_nodes(AMPLIFIER) == ["a_5#", "a_7#", "a_9#", "a_10#"]


def test_amplifier_without_a_tail_shared_by_the_pair_is_refused():
    with pytest.raises(column.ColumnError, match="one tail"):
        column.inner_nodes(AMPLIFIER.replace("X1 a_7# REF a_6#", "X1 a_7# REF a_11#"))


@pytest.mark.parametrize("edit", [lambda text: text.replace("X2 a_8# DOUT VDD", "X2 a_8# SE VDD"),
                                  lambda text: text.replace(".ends", "X4 a_9# DOUT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35\n.ends")])
def test_amplifier_without_one_complement_is_refused(edit):
    with pytest.raises(column.ColumnError, match="pfets from VDD gated by DOUT"):
        column.output_complement(edit(AMPLIFIER))


def test_amplifier_with_an_unparsed_line_is_refused():
    with pytest.raises(column.ColumnError, match="not parsed"):
        column.amplifier_lines(AMPLIFIER.replace("C2 DOUT", "R2 DOUT"), 0, 0)


def table(rows):
    return wiring.Wiring({key: wiring.Row(*value) for key, value in rows.items()},
                         {"cell_height_um": 10.0, "amplifier_height_um": 17.0, "channel_height_um": 3.0})


def full(rows):
    """A table with every line and class, zero where rows do not say"""
    found = {}
    for line in wiring.LINES:
        amplifiers = wiring.amplifiers_passed(line)
        for net in wiring.CLASSES:
            found[(line, net)] = rows.get((line, net), (16, amplifiers, 0.0, 0.0))
    return table(found)


def test_wiring_lines_give_each_line_its_total_and_count_a_shared_coupling_once():
    print("laying out a table with 1 fF a word to ground and a coupling between RBL0 and RBL2")
    rows = full({("rbl0", "supply"): (16, 1, 1.0, 5.0), ("rbl0", "rbl2"): (16, 1, 0.1, 0.0),
                 ("rbl2", "rbl0"): (16, 3, 0.1, 0.0), ("rbl1", "rwl_own"): (16, 2, 0.5, 0.0),
                 ("ref3", "supply"): (16, 16, 4.0, 2.0)})
    caps = coupling.capacitors("\n".join(column.wiring_lines(rows, 16, 4, 1.0, 1.0)))
    assert caps[("RBL0_0", "VSS")] == pytest.approx(21e-15)
    assert caps[("RBL0_3", "RBL2_3")] == pytest.approx(1.6e-15)
    assert caps[("RBL1_2", "RWL1_7")] == pytest.approx(0.5e-15)
    assert caps[("REF3", "VSS")] == pytest.approx(96e-15)


def test_wiring_lines_scale_the_parts_per_word_and_per_amplifier_apart():
    rows = full({("rbl3", "supply"): (16, 4, 1.0, 5.0)})
    caps = coupling.capacitors("\n".join(column.wiring_lines(rows, 16, 4, 1.5, 2.0)))
    assert caps[("RBL3_0", "VSS")] == pytest.approx((16 * 1.5 + 4 * 2.0 * 5.0) * 1e-15)


def test_reduced_tile_has_the_tiles_pins_and_every_read_stack():
    print("rendering the column model of the committed sizes from a hand-written cell and amplifier")
    design = sizes.load()
    text = column.reduced_tile(design, CELL, AMPLIFIER, full({}))
    header = text.splitlines()[1].split()
    assert header[1] == design["tile"]["name"] and header[2:] == netlist.tile_ports(design)
    stacks = [line for line in text.splitlines() if line.startswith("XS")]
    assert len(stacks) == 4 * (4 + 4) * 3
    assert sum(1 for line in stacks if "m=14" in line) == 4 * 8
    assert sum(1 for line in text.splitlines() if line.startswith("XP")) == 4 * 8
    sources = [line for line in text.splitlines() if line.startswith("VQ")]
    assert len(sources) == 3 * 4


@pytest.mark.parametrize("fingers, w", [(1, 1.5), (2, 0.84)])
def test_reduced_tile_has_a_precharge_pfet_a_finger_at_the_candidates_size(fingers, w):
    print(f"rendering the column model with {fingers} precharge fingers of {w} um")
    design = copy.deepcopy(sizes.load())
    design["tile"]["device"]["precharge"] |= {"fingers": fingers, "w": w}
    text = column.reduced_tile(design, CELL, AMPLIFIER, full({}))
    pfets = [line.split() for line in text.splitlines() if line.startswith("XP")]
    assert len(pfets) == 4 * 8 * fingers
    on_pchb0 = [words for words in pfets if words[2] == "PCHB0"]
    assert len(on_pchb0) == 8 * fingers
    assert {words[1] for words in on_pchb0} == {f"RBL0_{bit}" for bit in range(4)} | {"REF0"}
    junctions = column.rf_precharge.junctions(design)
    for words in pfets:
        fields = dict(word.split("=") for word in words[6:])
        assert words[5] == "sky130_fd_pr__pfet_01v8_lvt"
        assert float(fields["w"]) == w
        finger = words[0].rsplit("_", 1)[1]
        assert float(fields["ad"]) == pytest.approx(junctions[f"P{words[2][-1]}_{finger}"]["ad"], rel=1e-3)


def test_storage_nodes_flip_at_the_write_to_the_value_the_testbench_writes():
    print("checking the storage sources against the read testbench's data")
    schedule = column.read.Schedule(se_delay_ps=450)
    lines = {line.split()[0]: line for line in column.storage_sources(2, 4, schedule)}
    assert lines["VQ0_0"].endswith("pwl(0 {vdd} 150p {vdd} 200p 0)")
    assert lines["VQ0_2"].endswith("pwl(0 0 150p 0 200p {vdd})")
    assert lines["VQ1_0"].endswith("pwl(0 0 150p 0 200p {vdd})")


def test_subcircuit_refuses_a_lost_port_and_an_unparsed_line():
    body = CELL.split("\n", 1)[1].rsplit(".ends", 1)[0]
    ports = ["RBL0", "RWL0", "RBL1", "VSS"]
    text = extract.subcircuit(body + "C9 RBL0 RBL1 0\n", "rf_cell_2w4r", ports)
    assert "C9" not in text and text.startswith(".subckt rf_cell_2w4r RBL0 RWL0 RBL1 VSS\n")
    with pytest.raises(extract.ExtractError, match="no net WWL0"):
        extract.subcircuit(body, "rf_cell_2w4r", ports + ["WWL0"])
    with pytest.raises(extract.ExtractError, match="not parsed"):
        extract.subcircuit(body + "R1 RBL0 VSS 1k\n", "rf_cell_2w4r", ports)


def test_column_deck_keeps_the_latches_and_drops_the_cells_initial_conditions():
    print("rendering the column model's deck at ss_hot from a hand-written cell and amplifier")
    design = sizes.load()
    found = extract.Extracted(CELL, AMPLIFIER, 5.78, 9.76, 5.29, 16.96)
    bench = column.Column(table=full({}), controls={})
    deck = bench.deck_at([(design, found)], column.spice.resolve("ss_hot"))
    conditions = [line for line in deck.splitlines() if line.startswith(".ic")]
    assert len(conditions) == 16 and all("_doutb)" in line for line in conditions)
    with pytest.raises(ValueError, match="one candidate"):
        bench.deck_at([(design, found)] * 2, column.spice.resolve("tt"))


def test_run_that_dropped_an_initial_condition_is_refused(tmp_path):
    run = column.spice.Run(tmp_path, "Warning: .ic: non-existent node xtile.xa0_0_doutb", {}, [],
                           column.spice.resolve("tt"))
    with pytest.raises(column.spice.MissingFigure, match="dropped an initial condition"):
        column.Column(table=full({}), controls={}).figures(run, 0, (sizes.load(), None))


def test_run_without_waveforms_is_a_missing_figure(tmp_path):
    run = column.spice.Run(tmp_path, "", {}, [], column.spice.resolve("tt"))
    with pytest.raises(column.spice.MissingFigure, match="read.txt"):
        column.Column(table=full({}), controls={}).figures(run, 0, (sizes.load(), None))


def test_wiring_lines_spread_a_bitlines_coupling_over_the_amplifiers_it_passes():
    print("spreading 0.8 fF of RBL2's coupling to other amplifiers over the inner nodes of ports 0 and 1")
    rows = full({("rbl2", "amp_other"): (16, 3, 0.0, 0.8 / 3), ("rbl2", "amp_own"): (16, 3, 0.0, 1.0)})
    caps = coupling.capacitors("\n".join(column.wiring_lines(rows, 16, 4, 1.0, 1.0)))
    passed = {pair: value for pair, value in caps.items() if "RBL2_1" in pair}
    assert len(passed) == 8 and sum(passed.values()) == pytest.approx(0.8e-15)
    assert ("RBL2_1", "xa1_1_or") in passed and not any("xa2_1" in net for pair in passed for net in pair)


def test_lumped_wiring_puts_every_coupling_to_vss():
    rows = full({("rbl0", "rbl2"): (16, 1, 0.1, 0.0), ("rbl0", "wbl1"): (16, 1, 0.05, 0.0),
                 ("rbl0", "supply"): (16, 1, 1.0, 0.0)})
    caps = coupling.capacitors("\n".join(column.wiring_lines(rows, 16, 4, 1.0, 1.0, lumped=True)))
    assert all("VSS" in pair for pair in caps)
    assert caps[("RBL0_0", "VSS")] == pytest.approx((16 * 1.0 + 16 * 0.05 + 16 * 0.1) * 1e-15)
