"""Offset testbench of the sense amplifier and the Pelgrom estimate"""

import math
import re
import statistics
from pathlib import Path

import pytest

from toksar import design as sizes, netlist, spice
from toksar.benches import amplifier as amplifier_bench, cell as cell_bench, decks
from toksar.studies import sense_amp

ROOT = Path(__file__).resolve().parent.parent
AMPLIFIER_PORTS = ["RBL", "REF", "SE", "DOUT", "VDD", "VSS"]


def comparator(name, offset, tau_ps=None):
    """An ideal comparator subckt that decides RBL - REF against offset (V) while SE is high.

    With tau_ps, DOUT relaxes towards its decision through that time constant while SE is high and holds while it
    is low, so SE at 50% to DOUT at 50% is tau ln 2.
    """
    if tau_ps is None:
        body = "bout DOUT VSS v = v(VDD) * u(v(RBL) - v(REF) - ({offset})) * u(v(SE) - v(VDD) / 2)\ncout DOUT VSS 1f"
    else:
        body = ("bout VSS DOUT i = u(v(SE) - v(VDD) / 2) * (v(VDD) * u(v(RBL) - v(REF) - ({offset})) - v(DOUT)) / 10k\n"
                f"cout DOUT VSS {tau_ps / 10:g}f")
    return f".subckt {name} {' '.join(AMPLIFIER_PORTS)}\n{body.format(offset=offset)}\n.ends {name}\n"


def run(texts, folder, samples=1):
    results = spice.evaluate_one(amplifier_bench.Offset(samples), texts, "tt", folder, workers=1)
    for result in results:
        assert result.feasible, result.reason
    return [result.figures for result in results]


def test_bisection_finds_known_offsets_and_keeps_the_bracket(tmp_path):
    print("bisecting ideal comparators at +37, -12.3, +200, -200, +149 and -151 mV")
    offsets = (0.037, -0.0123, 0.2, -0.2, 0.149, -0.151)
    found = run([comparator(f"c{index}", offset) for index, offset in enumerate(offsets)], tmp_path)
    resolution = 2 * amplifier_bench.Offset.bracket_mv / 2 ** amplifier_bench.Offset.steps
    assert found[0]["offset_mean"] == pytest.approx(37, abs=resolution)
    assert found[1]["offset_mean"] == pytest.approx(-12.3, abs=resolution)
    assert found[2]["offset_mean"] == 150
    assert found[3]["offset_mean"] == -150

    # just inside and just past the bracket
    assert found[4]["offset_mean"] == pytest.approx(149, abs=resolution)
    assert found[5]["offset_mean"] == -150


def test_resolve_time_matches_its_time_constant(tmp_path):
    print("timing a comparator whose DOUT follows its decision through 100 ps")
    found = run([comparator("slow", 0.0, tau_ps=100)], tmp_path)[0]
    assert found["offset_mean"] == pytest.approx(0, abs=0.1)
    assert found["resolve_time"] == pytest.approx(100 * math.log(2), abs=3)


def test_a_comparator_that_never_holds_prints_the_window(tmp_path):
    print("timing a comparator that drops DOUT with SE")
    found = run([comparator("plain", 0.0)], tmp_path)[0]
    assert found["resolve_time"] == amplifier_bench.Offset.se_high_ps


def unbalanced(design, side, width):
    """rf_sense_amp with the input fingers of one side (IR for RBL, IF for REF) narrowed to width"""
    text = netlist.render_amplifier(design)
    pattern = re.compile(rf"(?m)^(X{side}\d+ .*? w=)\S+")
    assert pattern.search(text)
    return pattern.sub(rf"\g<1>{width:g}", text)


def test_offset_sign_follows_the_weaker_input_device(tmp_path):
    print("unbalanced pairs, nominal models at tt")
    design = sizes.load()
    width = design["amplifier"]["device"]["input"]["w"]
    rbl_weak, ref_weak = run([cell_bench.renamed(unbalanced(design, "IR", width * 0.7), "rbl_weak"),
                              cell_bench.renamed(unbalanced(design, "IF", width * 0.7), "ref_weak")], tmp_path)
    print(f"RBL device weaker: {rbl_weak['offset_mean']:.2f} mV, REF device weaker: {ref_weak['offset_mean']:.2f} mV")
    assert rbl_weak["offset_mean"] > 5
    assert ref_weak["offset_mean"] < -5
    assert rbl_weak["offset_mean"] == pytest.approx(-ref_weak["offset_mean"], rel=0.1)


class Printed:
    def __init__(self, values):
        self.values = values


@pytest.mark.parametrize("times", [(300.0, 420.0), (420.0, 300.0)])
def test_slowest_sample_gives_the_resolve_time(times):
    values = {"offset_0_0": 1.0, "offset_0_1": -3.0, "resolve_time_0_0": times[0], "resolve_time_0_1": times[1]}
    figures = amplifier_bench.Offset(2).figures(Printed(values), 0, None)
    assert figures["resolve_time"] == 420.0
    assert figures["offset_mean"] == -1.0
    assert figures["offset_sigma"] == pytest.approx(math.sqrt(8))


def test_missing_offset_is_an_error():
    with pytest.raises(spice.MissingFigure):
        amplifier_bench.Offset(2).figures(Printed({"offset_0_0": 1.0, "resolve_time_0_0": 1.0, "resolve_time_0_1": 1.0}), 0, None)


def test_wrong_ports_are_refused():
    with pytest.raises(ValueError, match="ports"):
        amplifier_bench.Offset().render([("amp", ["RBL", "REF", "SE", "DOUT", "VDD"], "", "")], "amp")


def test_committed_offset_bench_is_fresh(tmp_path):
    print("rendering the sign-off decks")
    decks.signoff_decks(tmp_path)
    assert (tmp_path / "offset.sp").read_text() == (ROOT / "benches" / "offset.sp").read_text()


def test_threshold_sigma_matches_the_hand_formula():
    # sw_mm_vth0 of nfet_01v8 with the geometry factors of its delvto, at 2.0/0.15 um
    width, length = 2.0, 0.15
    factors = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    hand = 3.356e-3 * factors / math.sqrt(width * length) * 1000
    print(f"hand {hand:.3f} mV")
    assert sense_amp.threshold_sigma("nfet_01v8", width, length) == pytest.approx(hand, rel=1e-6)


def test_pelgrom_estimate_scales_with_fingers():
    design = sizes.load()
    pair = design["amplifier"]["device"]["input"]
    one = sense_amp.threshold_sigma(pair["flavour"], pair["w"], pair["l"])
    assert sense_amp.pelgrom(design) == pytest.approx(math.sqrt(2) * one / math.sqrt(pair["fingers"]))


@pytest.mark.parametrize("ratio, inside", [(0.89, False), (0.91, True), (1.49, True), (1.51, False)])
def test_pelgrom_band_edges(ratio, inside):
    assert sense_amp.agrees(ratio * 10.0, 10.0) is inside


@pytest.mark.parametrize("models", [
    "",
    ".subckt sky130_fd_pr__nfet_01v8 d g s b\n+ delvto = {0}\n.model m nmos\n",
    ".subckt sky130_fd_pr__nfet_01v8 d g s b\n+ delvto = {sw_unknown*AGAUSS(0,1.0,1)}\n.model m nmos\n",
])
def test_garbled_models_fail(models):
    with pytest.raises(sense_amp.StudyError):
        sense_amp.threshold_sigma("nfet_01v8", 2.0, 0.15, constants={"sw_mm_vth0_x": 1.0}, models=models)


def test_sampled_sigma_agrees_with_the_pelgrom_estimate(tmp_path):
    design = sizes.load()
    estimate = sense_amp.pelgrom(design)
    print(f"sampling 40 amplifiers at tt in four seeded decks, Pelgrom estimate {estimate:.2f} mV")
    offsets, _ = sense_amp.sample_offsets(netlist.render_amplifier(design), "tt", 40, tmp_path, chunks=4)
    sigma = statistics.stdev(offsets)
    print(f"sigma {sigma:.2f} mV, ratio {sigma / estimate:.3f}")
    assert len(offsets) == 40
    assert sense_amp.agrees(sigma, estimate)


HOLD = """
vdd vdd 0 {{vdd}}
vref ref 0 {{vdd-0.1}}
vrbl rbl 0 pwl(0 {{vdd-0.1+{first}}} 3.5n {{vdd-0.1+{first}}} 3.55n {{vdd-0.1-{first}}})
vse se 0 pulse(0 {{vdd}} 1n 50p 50p 1950p 8n)
x1 rbl ref se dout vdd 0 rf_sense_amp
.control
tran 10p 8n
meas tran decided find v(dout) at=2.9n
meas tran held find v(dout) at=7.9n
.endc
"""


@pytest.mark.parametrize("first", [0.05, -0.05])
def test_dout_holds_while_se_is_low(tmp_path, first):
    print(f"deciding at {first * 1000:+.0f} mV, then reversing the input while SE stays low")
    text = netlist.render_amplifier(sizes.load())
    run = spice.simulate(text + HOLD.format(first=first), tmp_path, spice.resolve("tt"), "hold")
    assert not run.failed, run.problems
    decided, held = run.values["decided"], run.values["held"]
    print(f"DOUT {decided:.3f} V at 2.9 ns with SE high, {held:.3f} V at 7.9 ns with SE low")
    assert (decided > 1.1) == (first > 0) and (decided < 0.1) == (first < 0)
    assert held == pytest.approx(decided, abs=0.01)


class HeldState(amplifier_bench.Offset):
    """The offset bench with each amplifier's output latch started in a given state"""

    def __init__(self, states):
        super().__init__(1)
        self.states = states

    def render(self, cells, title):
        deck = super().render(cells, title)
        lines = []
        for index, state in enumerate(self.states):
            high, low = ("1.2", "0") if state else ("0", "1.2")
            lines.append(f".nodeset v(xc{index}s0.DOUT)={high} v(xc{index}s0.DOUTB)={low}")
        return deck.replace(".control", "\n".join(lines) + "\n.control", 1)


def test_held_dout_barely_moves_the_offset(tmp_path):
    # Each NAND's input device sits next to VSS. With the input device next to DOUT instead, the held value
    # moved the offset by about 4.8 mV either way, because the channel under OR or OF followed DOUT.
    print("offset at tt with DOUT held high and held low before SE rises")
    text = netlist.render_amplifier(sizes.load())
    found = spice.evaluate_one(HeldState([1, 0]), [text, text], "tt", tmp_path, workers=1)
    assert all(result.feasible for result in found), [result.reason for result in found]
    high, low = (result.figures["offset_mean"] for result in found)
    print(f"held high {high:.2f} mV, held low {low:.2f} mV")
    assert abs(high - low) < 1.0
