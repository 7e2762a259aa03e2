"""Write-time and legality measurements of the sizing study"""

import numpy as np
import pytest

from toksar import corners, design as sizes, spice
from toksar.studies import cell_sizing

TT = corners.by_name("tt")


def fake_run(values):
    def run(deck, folder, corner, title, may_fail=False):
        return values
    return run


def times(cell, write_one, write_zero):
    """Values as ngspice prints them for one candidate, in seconds."""
    values = {}
    for data, (at_s, at_q) in ((1, write_one), (0, write_zero)):
        for node, when in (("s", at_s), ("q", at_q)):
            if when is not None:
                values[f"t_x{cell}w{data}_{node}"] = when * 1e-12 + cell_sizing.WWL_MID_PS * 1e-12
    return values


def test_later_node_is_taken_in_both_orders(monkeypatch):
    design = sizes.load()
    design["cell"]["name"] = "cand0"
    monkeypatch.setattr(spice, "run", fake_run(times("cand0", (300, 420), (200, 250))))
    assert cell_sizing.write_times([design], TT, "unused")[0] == pytest.approx(420)
    monkeypatch.setattr(spice, "run", fake_run(times("cand0", (420, 300), (200, 250))))
    assert cell_sizing.write_times([design], TT, "unused")[0] == pytest.approx(420)
    monkeypatch.setattr(spice, "run", fake_run(times("cand0", (200, 250), (300, 601))))
    assert cell_sizing.write_times([design], TT, "unused")[0] == pytest.approx(601)


def test_write_that_never_flips_gives_the_window(monkeypatch):
    design = sizes.load()
    design["cell"]["name"] = "cand0"
    monkeypatch.setattr(spice, "run", fake_run(times("cand0", (300, None), (200, 250))))
    assert cell_sizing.write_times([design], TT, "unused")[0] == cell_sizing.WINDOW_PS


def test_legality_refuses_current_that_falls_with_width(monkeypatch):
    design = {"device": {"a": {"flavour": "nfet_01v8", "w": 0.42, "l": 0.35}}}
    monkeypatch.setattr(spice, "run", fake_run({"size0": 50.0, "wider0": 49.9}))
    with pytest.raises(spice.SimulationError, match="10% wider"):
        cell_sizing.legality(design, TT, "unused")
    monkeypatch.setattr(spice, "run", fake_run({"size0": 50.0, "wider0": 55.0}))
    assert cell_sizing.legality(design, TT, "unused") == {("nfet_01v8", 0.42, 0.35): 50.0}
    monkeypatch.setattr(spice, "run", fake_run({"size0": 50.0}))
    with pytest.raises(spice.SimulationError):
        cell_sizing.legality(design, TT, "unused")


def test_simulator_error_fails(tmp_path):
    print("running a deck with an unknown model")
    with pytest.raises(spice.SimulationError):
        spice.run("x1 a 0 0 0 sky130_fd_pr__nfet_nokit w=1 l=1\n.op", tmp_path, TT)


def test_write_time_against_waveform(tmp_path):
    """The study's measures agree with crossings read off the saved waveform of a second run."""
    print("running the write deck at tt twice")
    design = sizes.load()
    design["cell"]["name"] = "cand0"
    measured = cell_sizing.write_times([design], TT, tmp_path / "measured")[0]

    deck = cell_sizing.write_deck([design]).replace(".tran 2p 2000p uic", "")
    deck += "\n.control\ntran 2p 2000p uic\nwrdata wave.txt v(wwl) v(xcand0w1.s) v(xcand0w1.q) v(xcand0w0.s) v(xcand0w0.q)\n.endc"
    spice.run(deck, tmp_path / "wave", TT, may_fail=True)
    data = np.loadtxt(tmp_path / "wave" / "wave.txt")
    time, wordline = data[:, 0], data[:, 1]
    supply = TT.vdd

    def crossing(wave, level, rising):
        above = wave > level if rising else wave < level
        index = int(np.argmax(above[1:] & ~above[:-1])) + 1
        return np.interp(level, *((wave[index - 1:index + 1], time[index - 1:index + 1]) if rising else
                                  (wave[index:index - 2:-1], time[index:index - 2:-1])))

    start = crossing(wordline, supply / 2, True)
    ends = [crossing(data[:, 3], 0.9 * supply, True), crossing(data[:, 5], 0.1 * supply, False),
            crossing(data[:, 7], 0.1 * supply, False), crossing(data[:, 9], 0.9 * supply, True)]
    second = (max(ends) - start) * 1e12
    print(f"measured {measured:.1f} ps, from the waveform {second:.1f} ps")
    assert measured == pytest.approx(second, rel=0.02)
