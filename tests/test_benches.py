"""Schematic testbenches of the sizing tool"""

import numpy as np
import pytest

from toksar import corners, design as sizes, netlist, snm, spice
from toksar.benches import cell as cell_bench

TT = corners.by_name("tt")
MID = cell_bench.Write.wordline_mid_ps


def fake_run(values, folder="unused"):
    return spice.Run(folder, "", values, [])


def crossings(index, write_one, write_zero):
    """Values as ngspice prints them for one candidate, in seconds."""
    values = {}
    for data, (at_s, at_q) in ((1, write_one), (0, write_zero)):
        for node, when in (("s", at_s), ("q", at_q)):
            if when is not None:
                values[f"t_xc{index}w{data}_{node}"] = (when + MID) * 1e-12
    return values


def test_later_node_is_taken_in_both_orders():
    bench = cell_bench.Write()
    assert bench.figures(fake_run(crossings(0, (300, 420), (200, 250))), 0, None)["write_time"] == pytest.approx(420)
    assert bench.figures(fake_run(crossings(0, (420, 300), (200, 250))), 0, None)["write_time"] == pytest.approx(420)
    assert bench.figures(fake_run(crossings(0, (200, 250), (300, 601))), 0, None)["write_time"] == pytest.approx(601)


def test_write_that_never_flips_gives_the_window():
    bench = cell_bench.Write()
    assert bench.figures(fake_run(crossings(0, (300, None), (200, 250))), 0, None)["write_time"] == bench.window_ps
    assert bench.figures(fake_run(crossings(1, (300, 320), (200, 250))), 0, None)["write_time"] == bench.window_ps


def test_garbled_butterfly_is_a_missing_figure(tmp_path):
    for name in snm.CURVES:
        np.savetxt(tmp_path / f"{name}_0.txt", np.column_stack([np.linspace(0, 1.2, 50), np.linspace(1.2, 0, 50)]))
    (tmp_path / "read_feedback_0.txt").write_text("0 1.2\n0.1 garbled\n")
    with pytest.raises(spice.MissingFigure, match="garbled"):
        cell_bench.Butterfly().figures(fake_run({}, tmp_path), 0, None)
    (tmp_path / "read_feedback_0.txt").unlink()
    with pytest.raises(spice.MissingFigure, match="cannot read"):
        cell_bench.Butterfly().figures(fake_run({}, tmp_path), 0, None)


def test_unknown_port_is_refused():
    with pytest.raises(ValueError, match="port XYZ"):
        cell_bench.connection(".subckt odd RWL0 XYZ VDD VSS\n.ends\n")


def test_renamed_keeps_the_body():
    text = netlist.render_cell(sizes.load())
    other = cell_bench.renamed(text, "cand3")
    assert ".subckt cand3 WBL0" in other and other.rstrip().endswith(".ends cand3")
    assert other.count("sky130_fd_pr__") == text.count("sky130_fd_pr__")


def test_write_time_against_waveform(tmp_path):
    """The bench's measures agree with crossings read off the saved waveform of a second run."""
    print("running the write deck at tt through the driver, then again with its waveform saved")
    design = sizes.load()
    measured = spice.evaluate_one(cell_bench.Write(), [design], "tt", tmp_path / "measured")[0].figures["write_time"]

    deck = cell_bench.Write().deck([design]).replace(".tran 2p 2000p uic", "")
    deck += "\n.control\ntran 2p 2000p uic\nwrdata wave.txt v(wwl) v(xc0w1.s) v(xc0w1.q) v(xc0w0.s) v(xc0w0.q)\n.endc"
    run = spice.simulate(deck, tmp_path / "wave", TT)
    assert not run.failed, run.problems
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


def test_butterfly_batch_matches_the_lone_cell(tmp_path):
    """Two candidates in one deck give the figures of one candidate alone."""
    print("running the butterfly of the cell alone and twice in one deck")
    text = netlist.render_cell(sizes.load())
    alone = spice.evaluate_one(cell_bench.Butterfly(), [text], "tt", tmp_path / "alone")[0]
    pair = spice.evaluate_one(cell_bench.Butterfly(), [text, text], "tt", tmp_path / "pair")
    for result in pair:
        assert result.figures == pytest.approx(alone.figures, abs=1e-6)


def test_cell_model_takes_the_smaller_hold_lobe_and_names_a_missing_fit():
    from toksar import devices
    from toksar.studies import cell_sizing

    design = sizes.load()
    table = devices.square_law()
    print("computing the model's SNM of the sizes file at tt and ss_cold")
    beta, vt = {}, None
    for role in ("forward_n", "forward_p", "feedback_n", "feedback_p"):
        size = design["device"][role]
        threshold, kprime, _ = devices.fitted(table, size["flavour"], size["l"], "tt")
        beta[role] = kprime * size["w"] / size["l"]
        vt = threshold if role == "forward_n" else vt

    # Q high lobe is held by the feedback nfet, Q low lobe by the forward nfet
    q_high = snm.hold_lobe_snm(TT.vdd, vt, beta["feedback_n"], beta["forward_p"] * beta["feedback_n"] / beta["forward_n"])
    q_low = snm.hold_lobe_snm(TT.vdd, vt, beta["forward_n"], beta["feedback_p"] * beta["forward_n"] / beta["feedback_n"])
    value, reason = cell_sizing.model_snm(design, TT)
    assert reason == "" and value == pytest.approx(min(q_high, q_low) * 1e3)
    value, reason = cell_sizing.model_snm(design, corners.by_name("ss_cold"))
    assert value is None and "pfet_01v8_hvt at ss_cold" in reason
