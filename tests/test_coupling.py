"""Bitline coupling of the extracted storage cell"""

import math
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from toksar import coupling

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/regfile_2w4r.toml"
READ_BITLINES = ("RBL0", "RBL1", "RBL2", "RBL3")
BITLINES = (*READ_BITLINES, "WBL0", "WBL1")


def netlist(*lines):
    body = "\n".join(lines)
    return (f"* synthetic cell\n.subckt cell RBL0 RWL0 RWL1 VDD VSS\n"
            f"X0 r0 RWL0 RBL0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35\n{body}\n.ends cell\n")


def bitline_with(percent):
    """A netlist whose RBL0 totals 1 fF and couples percent of it to RWL0."""
    signal = percent * 1e-17
    return netlist(f"C0 RBL0 RWL0 {signal!r}", f"C1 RBL0 VSS {1e-15 - signal!r}")


# Bound

@pytest.mark.parametrize("percent, passes", [(1.99, True), (2.01, False)])
def test_bound_is_applied_at_two_percent(percent, passes, tmp_path):
    caps = coupling.capacitors(bitline_with(percent))
    found, failing = coupling.worst(caps, ["RBL0"])
    print(f"RBL0 to RWL0 at {percent} %: worst {found}, failing {failing}")
    assert found[0][:2] == ("RBL0", "RWL0")
    assert math.isclose(found[0][2], percent / 100, rel_tol=1e-9)
    assert (failing == []) == passes

    # check the command agrees
    path = tmp_path / "cell.spice"
    path.write_text(bitline_with(percent))
    assert coupling.main([str(path), "RBL0"]) == (0 if passes else 1)


# Worst neighbour

def test_worst_neighbour_does_not_depend_on_file_order():
    first = ["C0 RBL0 RWL0 3e-17", "C1 RBL0 RWL1 2e-17", "C2 RBL0 VSS 1e-15"]
    results = [coupling.worst(coupling.capacitors(netlist(*lines)), ["RBL0"]) for lines in (first, first[::-1])]
    print(f"forward {results[0]}, reversed {results[1]}")
    assert results[0] == results[1]
    assert results[0][0][0][1] == "RWL0"


def test_exact_tie_goes_to_the_first_name():
    first = ["C0 RBL0 RWL1 2e-17", "C1 RBL0 RWL0 2e-17", "C2 RBL0 VSS 1e-15"]
    picked = {coupling.worst(coupling.capacitors(netlist(*lines)), ["RBL0"])[0][0][1] for lines in (first, first[::-1])}
    print(f"tie picks {picked}")
    assert picked == {"RWL0"}


def test_worst_list_runs_from_the_largest_fraction_down():
    caps = coupling.capacitors(netlist("C0 RBL0 RWL0 1e-17", "C1 RBL0 VSS 1e-15",
                                       "C2 RBL1 RWL1 3e-17", "C3 RBL1 VSS 1e-15"))
    found, _ = coupling.worst(caps, ["RBL0", "RBL1"])
    print(f"worst {found}")
    assert [net for net, _, _ in found] == ["RBL1", "RBL0"]


# Summing

def test_capacitors_between_the_same_pair_are_summed():
    caps = coupling.capacitors(netlist("C0 RBL0 RWL0 1e-17", "C1 RBL0 RWL0 2e-17", "C2 RWL0 RBL0 4e-17"))
    print(f"caps {caps}")
    assert list(caps) == [("RBL0", "RWL0")]
    assert math.isclose(caps["RBL0", "RWL0"], 7e-17)


def test_continued_line_is_joined():
    caps = coupling.capacitors(netlist("C0 RBL0", "+ RWL0 5e-17"))
    print(f"caps {caps}")
    assert caps == {("RBL0", "RWL0"): 5e-17}


# Supplies

def test_supplies_count_in_the_total_only():
    caps = coupling.capacitors(netlist("C0 RBL0 VDD 4e-16", "C1 RBL0 VSS 5e-16", "C2 RBL0 RWL0 1e-16",
                                       "C3 RBL0 RBL0 9e-16"))
    total, coupled = coupling.couplings(caps, "RBL0")
    print(f"total {total}, coupled {coupled}")
    assert math.isclose(total, 1e-15)
    assert coupled == {"RWL0": 1e-16}

    # check a supply that is not listed counts as a signal
    total, coupled = coupling.couplings(caps, "RBL0", supplies=("VSS",))
    assert set(coupled) == {"VDD", "RWL0"}


def test_bitline_with_only_supply_capacitors_has_no_neighbour():
    found, failing = coupling.worst(coupling.capacitors(netlist("C0 RBL0 VSS 1e-15")), ["RBL0"])
    print(f"worst {found}")
    assert found == [("RBL0", None, 0.0)] and failing == []


# Errors

@pytest.mark.parametrize("line", ["C0 RBL0 RWL0", "C0 RBL0 RWL0 1e-17 m=2", "C0 RBL0 RWL0 1e-17x", "C0 RBL0 RWL0 fast",
                                  "C0 RBL0 RWL0 1e999"])
def test_garbled_capacitor_is_refused(line):
    with pytest.raises(coupling.CouplingError) as raised:
        coupling.capacitors(netlist(line))
    print(f"{line!r}: {raised.value}")


def test_negative_capacitor_is_refused():
    with pytest.raises(coupling.CouplingError, match="negative") as raised:
        coupling.capacitors(netlist("C0 RBL0 RWL0 -1e-17"))
    print(raised.value)


def test_netlist_without_capacitors_is_refused():
    with pytest.raises(coupling.CouplingError, match="no capacitor") as raised:
        coupling.capacitors(netlist())
    print(raised.value)


def test_absent_net_is_refused():
    caps = coupling.capacitors(netlist("C0 RBL0 RWL0 1e-17"))
    with pytest.raises(coupling.CouplingError, match="RBL3") as raised:
        coupling.worst(caps, ["RBL0", "RBL3"])
    print(raised.value)


def test_missing_file_exits_2(tmp_path):
    status = coupling.main([str(tmp_path / "absent.spice"), "RBL0"])
    print(f"missing file exits {status}")
    assert status == 2


def test_unparsed_file_exits_2(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(netlist("C0 RBL0 RWL0 garbled"))
    status = coupling.main([str(path), "RBL0"])
    print(f"garbled file exits {status}")
    assert status == 2


# SPICE numbers

@pytest.mark.parametrize("field, expected", [
    ("3.747e-17", 3.747e-17), ("37.47a", 3.747e-17), ("0.03747f", 3.747e-17), ("0.03747F", 3.747e-17),
    ("2p", 2e-12), ("2u", 2e-6), ("2n", 2e-9), ("2m", 2e-3), ("2meg", 2e6), ("2MEG", 2e6), ("2k", 2e3),
    ("1.5e3f", 1.5e-12), (".5", 0.5), ("7", 7.0), ("1E-15", 1e-15)])
def test_spice_suffixes(field, expected):
    parsed = coupling.value(field)
    print(f"{field} reads {parsed!r}")
    assert math.isclose(parsed, expected, rel_tol=1e-12)


# Extracted cell

def extract(cell):
    """Capacitors of a cell's netlist as signoff extracts it"""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the PATH, so the cell cannot be extracted")

    # extract the cell and check the netlist is fresh
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    start = time.time()
    done = subprocess.run(["signoff", "extract", CONFIG, cell], cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(f"signoff extract of {cell} exits {done.returncode} after {time.time() - start:.1f} s")
    if done.returncode != 0:
        pytest.fail(f"signoff extract exits {done.returncode}:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    if not path.is_file() or path.stat().st_mtime < start - 1:
        pytest.fail(f"signoff extract did not write {path.relative_to(ROOT)}")
    return coupling.capacitors(path.read_text())


@pytest.fixture(scope="module")
def extracted():
    return extract("rf_cell_2w4r")


@pytest.fixture(scope="module")
def extracted_tile():
    return extract("rf_tile_16x4")


def test_read_bitlines_couple_under_two_percent_to_other_bitlines(extracted):
    for net in READ_BITLINES:
        total, coupled = coupling.couplings(extracted, net)
        others = {other: farads / total for other, farads in coupled.items() if other in BITLINES}
        print(f"{net}: total {total * 1e15:.3f} fF, " + ", ".join(f"{other} {100 * share:.2f} %"
                                                                  for other, share in sorted(others.items())))
        assert others, f"{net} couples to no other bitline, which the extraction would not give"
        for other, share in others.items():
            assert share < coupling.BOUND, f"{net} to {other} is {100 * share:.2f} %"


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="each read bitline couples 2.7 to 3.3 % to its own read wordline. RBL2 also couples 2.44 % "
                          "to q and 2.05 % to s, and RBL0 and RBL1 couple just under 2 % to RWL2 and RWL3 (1.89 and 1.90 %)")
def test_read_bitlines_couple_under_two_percent_to_every_signal(extracted):
    found, failing = coupling.worst(extracted, READ_BITLINES)
    for net, other, fraction in found:
        print(f"{net}: worst {other} {100 * fraction:.2f} %")
    assert failing == []


# Extracted tile, where each word's wordlines are nets of their own

TILE_LINES = [f"rbl{port}_{bit}" for port in range(4) for bit in range(4)] + [f"ref{port}" for port in range(4)]


def test_tile_lines_couple_under_two_percent_to_every_signal(extracted_tile):
    found, failing = coupling.worst(extracted_tile, TILE_LINES)
    for net, other, fraction in found[:6]:
        print(f"{net}: worst {other} {100 * fraction:.2f} %")
    assert len(found) == len(TILE_LINES)
    assert failing == []


def test_each_reference_line_carries_about_four_bitlines_of_wiring(extracted_tile):
    for port in range(4):
        bitlines = [coupling.couplings(extracted_tile, f"rbl{port}_{bit}")[0] for bit in range(4)]
        reference = coupling.couplings(extracted_tile, f"ref{port}")[0]
        ratio = reference / (sum(bitlines) / len(bitlines))
        print(f"port {port}: REF {reference * 1e15:.1f} fF, {ratio:.2f} times the mean bitline")
        assert 3.5 < ratio < 4.5
