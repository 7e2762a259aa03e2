"""Wiring table of the tile"""

import math

import pytest

from toksar import design as sizes, wiring
from toksar.studies import wiring_factor

BUILD = sizes.ROOT / "build" / "tests" / "wiring"
HEIGHTS = {"cell_height_um": 9.76, "amplifier_height_um": 16.96, "channel_height_um": 2.7}


def flat_netlist(extra=(), devices=(), drop=()):
    """A flat netlist with 1 fF from every line to VSS, then the extra capacitors and devices"""
    lines = ["* NGSPICE file created from flat.ext - technology: sky130A"]
    lines += [f"X{number} {terminals} sky130_fd_pr__nfet_01v8 w=1 l=0.15" for number, terminals in enumerate(devices)]
    lines += [f"C{number} {name.upper()} VSS 1f" for number, name in enumerate(wiring.flat_lines()) if name not in drop]
    lines += [f"C{100 + number} {capacitor}" for number, capacitor in enumerate(extra)]
    return "\n".join(lines) + "\n"


# Net classes of a read bitline

AMPLIFIER = ["a_10_20# RBL1_2 a_30_40# VSS", "a_30_40# SE1 VSS VSS", "DOUT1_2 a_50_60# VDD VDD",
             "a_50_60# a_10_20# VSS VSS"]
OTHER_AMPLIFIER = ["a_70_80# RBL0_2 VSS VSS", "DOUT0_2 a_70_80# VDD VDD"]
NEIGHBOURS = {"RBL3_2": ("rbl3", 0.5), "RBL3_1": ("other_bit", 0.25), "WBL1_2": ("wbl1", 0.125),
              "RWL1_5": ("rwl_own", 0.0625), "RWL2_5": ("rwl_other", 0.03125), "WWLB0_3": ("wwl_other", 0.015625),
              "REF1": ("ref_own", 0.75), "REF0": ("ref_other", 0.375), "PCHB1": ("pchb_own", 0.1875),
              "SE3": ("se_other", 0.09375), "DOUT1_2": ("dout_own", 0.046875), "DOUT0_2": ("dout_other", 0.875),
              "S_2_4": ("s", 0.4375), "Q_2_9": ("q", 0.21875), "Q_1_4": ("other_bit", 0.109375),
              "a_10_20#": ("amp_own", 0.625), "a_70_80#": ("amp_other", 0.3125), "a_90_99#": ("other", 0.15625),
              "VDD": ("supply", 2.0)}


def test_each_neighbour_of_a_read_bitline_takes_its_class():
    text = flat_netlist([f"RBL1_2 {net} {farads}f" for net, (_, farads) in NEIGHBOURS.items()],
                        AMPLIFIER + OTHER_AMPLIFIER)
    nodes = wiring.amplifier_nodes(text)
    print(f"amplifier nodes {nodes}")
    for net, (expected, _) in NEIGHBOURS.items():
        found = wiring.classify("rbl1_2", net, nodes)
        print(f"rbl1_2 to {net}: {found}")
        assert found == expected


def test_classes_sum_to_the_mean_over_bits():
    text = flat_netlist([f"RBL1_2 {net} {farads}f" for net, (_, farads) in NEIGHBOURS.items()],
                        AMPLIFIER + OTHER_AMPLIFIER)
    found = wiring.reduce(text)["rbl1"]
    print({net: round(value, 6) for net, value in found.items() if value})

    # each class takes a quarter of bit 2's coupling, and the supply each bit's 1 fF as well
    expected = dict.fromkeys(wiring.CLASSES, 0.0)
    for net, (name, farads) in NEIGHBOURS.items():
        expected[name] += farads / 4
    expected["supply"] += 1.0
    for net in wiring.CLASSES:
        assert math.isclose(found[net], expected[net], abs_tol=1e-12), net


def test_reference_line_takes_every_bit_as_its_own():
    nodes = {"a_1_1#": (2, 3), "a_2_2#": (1, 3)}
    cases = {"RBL0_3": "rbl0", "S_1_7": "s", "DOUT2_1": "dout_own", "DOUT1_1": "dout_other", "a_1_1#": "amp_own",
             "a_2_2#": "amp_other", "REF1": "ref_other", "RWL2_0": "rwl_own", "WWL1_0": "wwl_other"}
    for net, expected in cases.items():
        found = wiring.classify("ref2", net, nodes)
        print(f"ref2 to {net}: {found}")
        assert found == expected


def test_write_bitline_owns_its_write_wordlines_only():
    cases = {"WWL0_4": "wwl_own", "WWLB0_4": "wwl_own", "WWL1_4": "wwl_other", "RWL0_4": "rwl_other",
             "SE0": "se_other", "REF0": "ref_other", "WBL1_3": "wbl1", "WBL1_2": "other_bit", "DOUT0_3": "dout_other"}
    for net, expected in cases.items():
        found = wiring.classify("wbl0_3", net, {})
        print(f"wbl0_3 to {net}: {found}")
        assert found == expected


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_amplifier_nodes_do_not_depend_on_device_order(order):
    devices = AMPLIFIER + OTHER_AMPLIFIER
    nodes = wiring.amplifier_nodes(flat_netlist(devices=devices if order == "forward" else devices[::-1]))
    print(f"{order}: {nodes}")
    assert nodes == {"a_10_20#": (1, 2), "a_30_40#": (1, 2), "a_50_60#": (1, 2), "a_70_80#": (0, 2)}


@pytest.mark.parametrize("text, message", [
    (flat_netlist(["RBL1_2 XYZ 1f"]), "no class names"),
    (flat_netlist(drop=("wbl1_3",)), "no capacitor on wbl1_3"),
    (flat_netlist(devices=["a_1_1# DOUT0_0 VSS VSS", "a_1_1# DOUT1_0 VSS VSS"]), "joins the amplifiers"),
    (flat_netlist(["REF2 VSS 0.1f $ **FLOATING"]), "REF2 as floating"),
    (flat_netlist() + "R0 RBL1_2 VSS 10\n", "not parsed"),
    (flat_netlist(devices=["a_1_1# RBL0_0 VSS"]), "four-terminal kit device"),
    (flat_netlist(["RBL1_2 VSS 0.1q"]), "not a SPICE number"),
])
def test_bad_netlists_are_refused(text, message):
    with pytest.raises(ValueError, match=message) as error:
        wiring.reduce(text)
    print(error.value)


# Split

def sums(value):
    return {line: {net: value if net == "supply" else 0.0 for net in wiring.CLASSES} for line in wiring.LINES}


def test_split_gives_parts_per_word_and_per_amplifier():
    long, short = sums(48.0), sums(24.0)
    long["rbl2"]["supply"], short["rbl2"]["supply"] = 60.0, 40.0
    long["ref3"]["rwl_own"], short["ref3"]["rwl_own"] = 5.0, 3.0
    rows = wiring.split(long, short, 16, 8)
    table = wiring.Wiring(rows, HEIGHTS)
    print(f"rbl2 {rows[('rbl2', 'supply')]}, ref3 {rows[('ref3', 'rwl_own')]}, wbl0 {rows[('wbl0', 'supply')]}")

    # rbl2 gains 2.5 fF a word and keeps 20 fF over its three amplifiers
    assert rows[("rbl2", "supply")] == wiring.Row(16, 3, 2.5, 20 / 3)
    assert rows[("ref3", "rwl_own")] == wiring.Row(16, 16, 0.25, 1 / 16)
    assert rows[("wbl0", "supply")] == wiring.Row(16, 0, 3.0, 0.0)
    assert math.isclose(wiring.capacitance_fF(table, "rbl2", "supply"), 60.0)
    assert math.isclose(wiring.capacitance_fF(table, "rbl2", "supply", words=8), 40.0)

    # a taller cell scales the words and a taller amplifier the rest
    found = wiring.capacitance_fF(table, "rbl2", "supply", cell_scale=1.1, amplifier_scale=1.2)
    print(f"rbl2 with cells 1.1 and amplifiers 1.2 times as tall: {found:.3f} fF")
    assert math.isclose(found, 16 * 1.1 * 2.5 + 3 * 1.2 * 20 / 3)
    assert math.isclose(wiring.total_fF(table, "rbl2", words=32, amplifiers=1), 32 * 2.5 + 20 / 3)


@pytest.mark.parametrize("remainder, refused", [(0.99, False), (1.01, True)])
def test_write_bitline_outside_the_array_is_refused_past_one_percent(remainder, refused):
    long, short = sums(48.0), sums(24.0)
    short["wbl1"]["supply"] = 24.0 + remainder / 100 * 48.0 / 2
    print(f"wbl1 with {remainder}% of its wiring outside the array")
    if refused:
        with pytest.raises(wiring.WiringError, match="outside the array") as error:
            wiring.split(long, short, 16, 8)
        print(error.value)
    else:
        assert wiring.split(long, short, 16, 8)[("wbl1", "supply")] == wiring.Row(16, 0, 3.0, 0.0)


def test_short_tile_must_be_shorter():
    with pytest.raises(wiring.WiringError, match="fewer words"):
        wiring.split(sums(1.0), sums(1.0), 16, 16)


def test_amplifiers_follow_the_floorplan():
    found = {line: wiring.amplifiers_passed(line) for line in wiring.LINES}
    print(found)
    assert found == {"rbl0": 1, "rbl1": 2, "rbl2": 3, "rbl3": 4, "ref0": 4, "ref1": 8, "ref2": 12, "ref3": 16,
                     "wbl0": 0, "wbl1": 0}


def test_amplifier_scale_keeps_the_channel():
    table = wiring.Wiring({}, HEIGHTS)
    cell, amplifier = wiring.scales(table, 9.76 * 1.25, 16.96 * 2)
    print(f"cell scale {cell:.4f}, amplifier scale {amplifier:.4f}")
    assert math.isclose(cell, 1.25)
    assert math.isclose(amplifier, (2 * 16.96 + 2.7) / (16.96 + 2.7))


@pytest.mark.parametrize("first, second", [(0.02, 0.05), (0.05, 0.02)])
def test_comparison_reports_the_larger_error(first, second):
    table = wiring.Wiring(wiring.split(sums(48.0), sums(24.0), 16, 8), HEIGHTS)
    found = sums(48.0)
    found["rbl1"]["supply"] += first
    found["ref2"]["supply"] += second
    (share, line), (error, error_line, net) = wiring.compare(table, found, 16)
    print(f"rbl1 off by {first}, ref2 by {second}: largest share {share:.6f} on {line}, {error:+.3f} fF on {error_line}")
    assert (error_line, net) == (("rbl1" if first > second else "ref2"), "supply")
    assert math.isclose(error, -max(first, second))
    assert line == error_line


# Table file

def table_text():
    rows = wiring.split(sums(48.0), sums(24.0), 16, 8)
    return wiring.table_text(rows, "a synthetic tile", 8, HEIGHTS)


def test_table_reads_back():
    table = wiring.read_table(table_text())
    print(f"{len(table)} rows, heights {table.heights}")
    assert len(table) == len(wiring.LINES) * len(wiring.CLASSES)
    assert table.heights == HEIGHTS
    assert table[("rbl3", "supply")] == wiring.Row(16, 4, 3.0, 0.0)
    assert math.isclose(wiring.total_fF(table, "ref1"), 48.0)


def replaced(old, new):
    text = table_text()
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("text, message", [
    ("\n".join(line for line in table_text().splitlines() if not line.startswith("ref2,")), "no row for the line ref2"),
    ("\n".join(line for line in table_text().splitlines() if not line.startswith("rbl1,se_own,")), "rbl1 to se_own"),
    (replaced("rbl1,supply,16,2,3.00000", "rbl1,supply,16,2,3.0x000"), "not a number"),
    (replaced("rbl1,supply,16,2,3.00000", "rbl1,supply,16,2,nan"), "not a finite number"),
    (replaced("rbl1,supply,16,2,3.00000,0.00000", "rbl1,supply,16,2,3.00000,inf"), "not a finite number"),
    (replaced("rbl1,supply,16,2,3.00000,0.00000", "rbl1,supply,16,2,3.00000"), "fields"),
    (replaced("rbl1,supply,16,2", "rbl1,supply,16.0,2"), "words"),
    (replaced("rbl1,supply,16,2", "rbl1,supply,16,3"), "different counts"),
    (replaced("wbl0,supply,16,0,3.00000,0.00000", "wbl0,supply,16,0,3.00000,0.10000"), "no amplifier"),
    (replaced("rbl1,supply,16,2", "rbl9,supply,16,2"), "the line 'rbl9'"),
    (replaced("rbl1,supply,16,2", "rbl1,ground,16,2"), "the class 'ground'"),
    (table_text() + "rbl1,supply,16,2,3.00000,0.00000\n", "repeats"),
    (replaced("per_amplifier_fF", "per_amp_fF"), "header"),
    (replaced("# heights:", "# sizes:"), "no '# heights:' line"),
    (replaced("channel_height_um=2.700", "channel_height_um=0"), "not a positive height"),
    (replaced(", channel_height_um=2.700", ""), "not cell_height_um"),
    (replaced("rbl0,supply,16,1,3.00000", "rbl0,supply,16,1,-3.00000"), "no positive wiring"),
])
def test_bad_tables_are_refused(text, message):
    with pytest.raises(wiring.WiringError, match=message) as error:
        wiring.read_table(text)
    print(error.value)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(wiring.WiringError, match="is missing") as error:
        wiring.load(tmp_path / "wiring.csv")
    print(error.value)


@pytest.mark.parametrize("counts", [{"words": -1}, {"amplifiers": float("nan")}, {"cell_scale": float("inf")}])
def test_bad_counts_are_refused(counts):
    table = wiring.read_table(table_text())
    with pytest.raises(wiring.WiringError, match="not a finite number of 0 or more") as error:
        wiring.capacitance_fF(table, "rbl0", "supply", **counts)
    print(error.value)


# Committed table

def test_committed_totals_match_the_wiring_factor_table():
    table = wiring.load()
    nominal = {line: row["nominal_fF"] for line, row in wiring_factor.read_table(wiring_factor.TABLE.read_text()).items()}
    for line in wiring.LINES[:8]:
        members = [value for name, value in nominal.items() if name == line or name.startswith(f"{line}_")]
        expected = sum(members) / len(members)
        print(f"{line}: {wiring.total_fF(table, line):.3f} fF here, {expected:.3f} fF in the wiring-factor table")
        assert math.isclose(wiring.total_fF(table, line), expected, abs_tol=0.01)


def test_fresh_extraction_matches_the_committed_table(tmp_path):
    committed = wiring.load()
    path, controls = tmp_path / "wiring.csv", tmp_path / "control_wiring.csv"
    try:
        wiring.main(["--folder", str(BUILD), "--table", str(path), "--controls", str(controls)])
    except SystemExit as stop:
        pytest.fail(f"python -m toksar.wiring stopped: {stop}")
    fresh = wiring.load(path)
    assert fresh.heights == committed.heights
    assert sorted(fresh) == sorted(committed)

    # compare every part, with a floor for the smallest
    changes = []
    for key, row in committed.items():
        found = fresh[key]
        assert found[:2] == row[:2], key
        for new, old in zip(found[2:], row[2:]):
            assert math.isclose(new, old, rel_tol=0.005, abs_tol=2e-4), f"{key}: {new} against {old}"
            changes.append((abs(new - old), key))
    largest, (line, net) = max(changes)
    print(f"largest change {largest:.5f} fF, {line} to {net}")

    # compare the control lines' capacitors
    fresh_controls, committed_controls = wiring.load_controls(controls), wiring.load_controls()
    assert sorted(fresh_controls) == sorted(committed_controls)
    for key, value in committed_controls.items():
        assert math.isclose(fresh_controls[key], value, rel_tol=0.005, abs_tol=2e-4), key


CONTROL_NETLIST = """C0 rwl0_0 rwl1_0 5f
C1 rwl0_0 VSS 3f
C2 VDD rwl0_0 1f
C3 rwl0_0 rbl0_0 0.1f
C4 se0 a_5_6# 0.4f
C5 pchb0 rwl0_0 2f
C6 se0 VSS 7f
C7 pchb0 wbl0_1 0.2f
X0 a_5_6# se0 a_7_8# VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 dout0_0 a_5_6# VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
"""


def test_controls_keep_couplings_between_control_lines_and_leave_the_read_lines_and_amplifiers_out():
    print("reducing a hand-written netlist of control lines")
    text = CONTROL_NETLIST + "".join(f"C{9 + index} {name} VSS 1f\n" for index, name in enumerate(
        [f"rwl{port}_0" for port in range(1, 4)] + [f"pchb{port}" for port in range(1, 4)] + [f"se{port}" for port in range(1, 4)]))
    found = wiring.controls(text)
    assert found[("rwl0_0", "rwl1_0")] == pytest.approx(5.0)
    assert found[("rwl0_0", "vss")] == pytest.approx(4.0)
    assert found[("pchb0", "rwl0_0")] == pytest.approx(2.0)
    assert found[("pchb0", "vss")] == pytest.approx(0.2)
    assert found[("se0", "vss")] == pytest.approx(7.0)
    assert not any("rbl0_0" in key or "a_5_6#" in key for key in found)


def test_controls_refuse_a_netlist_without_a_control_line():
    with pytest.raises(wiring.WiringError, match="no capacitor on the control line"):
        wiring.controls(CONTROL_NETLIST)


@pytest.mark.parametrize("text, message", [
    ("line,fF\nrwl0,1\n", "header"),
    ("net,other,fF\nrwl0_0,vss,abc\n", "not a number"),
    ("net,other,fF\nrwl0_0,dout0_0,1\n", "neither VSS"),
    ("net,other,fF\nrwl0_0,vss,1\n", "no capacitor on the control line rwl1"),
])
def test_load_controls_refuses_a_garbled_table(tmp_path, text, message):
    path = tmp_path / "control_wiring.csv"
    path.write_text(text)
    with pytest.raises(wiring.WiringError, match=message):
        wiring.load_controls(path)


def test_load_controls_refuses_a_missing_file(tmp_path):
    with pytest.raises(wiring.WiringError, match="missing"):
        wiring.load_controls(tmp_path / "absent.csv")
