"""Wiring factor of the read lines"""

import math

import pytest

from toksar import coupling
from toksar.studies import wiring_factor

HEADER = "# synthetic\nnet,nominal_fF,high_fF,low_fF,high_ratio,low_ratio\n"


def table(overrides=None, drop=()):
    """A table of every line at 1.2 high and 0.9 low, with some rows replaced or left out"""
    rows = {line: f"{line},40.00,48.00,36.00,1.200,0.900" for line in wiring_factor.LINES}
    rows |= overrides or {}
    return HEADER + "\n".join(row for line, row in rows.items() if line not in drop) + "\n"


# Reduction

@pytest.mark.parametrize("first, second", [("rbl0_0", "ref3"), ("ref3", "rbl0_0")])
def test_largest_high_and_smallest_low_are_picked(first, second):
    text = table({first: f"{first},40.00,52.40,34.40,1.310,0.860",
                  second: f"{second},40.00,50.00,35.20,1.250,0.880"})
    found = wiring_factor.reduce(wiring_factor.read_table(text))
    print(f"{first} then {second}: {found}")
    assert found == {"high": 1.31, "low": 0.86}


def test_high_and_low_come_from_different_lines():
    text = table({"rbl3_3": "rbl3_3,40.00,52.40,38.00,1.310,0.950",
                  "ref1": "ref1,40.00,44.00,33.60,1.100,0.840"})
    found = wiring_factor.reduce(wiring_factor.read_table(text))
    print(f"rbl3_3 highest, ref1 lowest: {found}")
    assert found == {"high": 1.31, "low": 0.84}


# Refused tables

@pytest.mark.parametrize("text, reason", [
    (table(drop=("rbl2_1",)), "a missing bitline"),
    (table(drop=("ref0",)), "a missing reference line"),
    (table({"rbl1_1": "rbl1_1,40.00,48.00,36.00,1.200"}), "a short row"),
    (table({"rbl1_1": "rbl1_1,40.00,48.00,36.00,1.2x0,0.900"}), "a garbled number"),
    (table({"rbl1_1": "rbl9_9,40.00,48.00,36.00,1.200,0.900"}), "an unknown net"),
    (table() + "rbl1_1,40.00,48.00,36.00,1.200,0.900\n", "a repeated net"),
    (table({"ref2": "ref2,40.00,48.00,36.00,0.000,0.900"}), "a zero high ratio"),
    (table({"ref2": "ref2,40.00,48.00,36.00,1.200,-0.900"}), "a negative low ratio"),
    (table({"ref2": "ref2,40.00,48.00,36.00,nan,0.900"}), "a ratio that is not finite"),
    (table().replace("high_ratio", "ratio"), "a wrong header"),
])
def test_bad_tables_are_refused(text, reason):
    with pytest.raises(wiring_factor.WiringFactorError) as error:
        wiring_factor.read_table(text)
    print(f"{reason}: {error.value}")


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(wiring_factor.WiringFactorError) as error:
        wiring_factor.factors(tmp_path / "wiring_factor.csv")
    print(f"missing file: {error.value}")


# Totals of an extracted netlist

NETLIST = """* NGSPICE file created from flat.ext - technology: sky130A
.subckt flat VSS VDD
X0 a_1# RWL0_0 RBL0_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
C0 RBL0_0 VSS 1.5f
C1 RBL0_0 REF0 0.25f
C2 VDD RBL0_0 2e-16
C3 REF0 VSS
+ 4f
C4 a_2# VSS 0.03f $ **FLOATING
C5 RBL0_0 RBL0_0 9f
.ends
"""


def test_totals_count_every_capacitor_on_a_line():
    found = wiring_factor.totals(NETLIST, ["rbl0_0", "ref0"])
    print({line: f"{farads * 1e15:.3f} fF" for line, farads in found.items()})
    assert math.isclose(found["rbl0_0"], 1.95e-15)
    assert math.isclose(found["ref0"], 4.25e-15)


@pytest.mark.parametrize("text, reason, message", [
    (NETLIST, "a missing line", "no capacitor on ref1"),
    (NETLIST.replace("C1 RBL0_0 REF0 0.25f", "R1 RBL0_0 REF0 12"), "a resistor", "not parsed"),
    (NETLIST.replace("0.25f", "0.25f 3"), "a capacitor with five fields", "expected a name, two nets and a value"),
    (NETLIST.replace("$ **FLOATING", "$ **UNKNOWN"), "an unknown note", "not parsed"),
    (NETLIST.replace("a_2# VSS", "REF0 VSS"), "a floating read line", "REF0 as floating"),
])
def test_bad_netlists_are_refused(text, reason, message):
    with pytest.raises((wiring_factor.WiringFactorError, coupling.CouplingError), match=message) as error:
        wiring_factor.totals(text, ["rbl0_0", "ref0", "ref1"] if reason == "a missing line" else ["rbl0_0", "ref0"])
    print(f"{reason}: {error.value}")


# Committed table

def test_committed_table_holds_every_line_within_range():
    found = wiring_factor.read_table(wiring_factor.TABLE.read_text())
    chosen = wiring_factor.factors()
    print(f"{len(found)} lines, high {chosen['high']:.3f}, low {chosen['low']:.3f}")
    assert sorted(found) == sorted(wiring_factor.LINES)
    assert 1.0 < chosen["high"] < 1.6
    assert 0.7 < chosen["low"] < 1.0
