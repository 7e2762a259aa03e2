"""Port-count SNM study tests"""

import math
import re

import pytest

from toksar import design as sizes, devices, spice
from toksar.benches import cell as cell_bench
from toksar.studies import snm_port_trend as trend

WRITE_PORTS = ["WBL0", "WBL1", "WWL0", "WWL1", "WWLB0", "WWLB1"]


def ports_of(text):
    return re.search(r"(?m)^\.subckt\s+\S+\s+(.*)$", text)[1].split()


def instances(text, prefix):
    return [line.split() for line in text.splitlines() if line.startswith(prefix)]


@pytest.fixture(scope="module")
def study():
    return trend.cells(sizes.load())


@pytest.mark.parametrize("ports", [1, 8])
def test_pass_cell_has_one_device_a_port(study, ports):
    text = trend.render(study[2].design, ports, "pass", "cell")
    print(text)
    reads = [f"RWL{port}" for port in range(ports)] + [f"RBL{port}" for port in range(ports)]
    expected = WRITE_PORTS + reads + ["VDD", "VSS"]
    assert ports_of(text) == expected
    assert cell_bench.connection(text)
    assert not re.search(r"(?i)\bm\s*=", text)

    # check each pass device joins Q to its own bitline
    passes = instances(text, "XP")
    assert [line[:4] for line in passes] == [[f"XP{port}", f"RBL{port}", f"RWL{port}", "Q"] for port in range(ports)]
    assert all(line[-1] == f"l={trend.STUDY_PASS_LENGTH:g}" for line in passes)
    assert text.count("sky130_fd_pr__") == 4 + 4 + ports
    assert f"XFN Q S VSS VSS sky130_fd_pr__nfet_01v8_lvt w={trend.STUDY_FORWARD_N_WIDTH:g}" in text
    assert "XBN S Q VSS VSS" in text


@pytest.mark.parametrize("ports", [1, 8])
def test_stack_cell_has_two_devices_a_port(study, ports):
    text = trend.render(study[0].design, ports, "stack", "cell")
    assert ports_of(text)[len(WRITE_PORTS):] == ([f"RWL{port}" for port in range(ports)]
                                                 + [f"RBL{port}" for port in range(ports)] + ["VDD", "VSS"])
    assert not re.search(r"(?i)\bm\s*=", text)
    assert not instances(text, "XP")

    # check the select device hangs from the bitline and the data device is gated by Q
    for port in range(ports):
        assert instances(text, f"XR{port}S ")[0][:5] == [f"XR{port}S", f"RBL{port}", f"RWL{port}", f"R{port}", "VSS"]
        assert instances(text, f"XR{port}D ")[0][:5] == [f"XR{port}D", f"R{port}", "Q", "VSS", "VSS"]
    assert text.count("sky130_fd_pr__") == 8 + 2 * ports
    print(f"{ports} stacks: {text.count('sky130_fd_pr__')} devices")


@pytest.mark.parametrize("ports", [0, -1, 1.5, True, "2"])
def test_port_count_refused(study, ports):
    with pytest.raises(trend.StudyError, match="read ports") as error:
        trend.render(study[2].design, ports, "pass")
    print(f"{ports!r}: {error.value}")


def test_unknown_style_refused(study):
    with pytest.raises(trend.StudyError, match="style"):
        trend.render(study[2].design, 2, "inverter")


def test_illegal_study_point_refused(monkeypatch):
    # nfet_01v8_lvt at 0.42/1.0 fails the model check at ff_cold, while 0.42/1.5 is legal
    monkeypatch.setattr(trend, "STUDY_PASS_LENGTH", 1.0)
    design = sizes.load()
    design["device"]["read_select"]["w"] = 0.42
    with pytest.raises(sizes.DesignError, match="read_pass") as error:
        trend.cells(design)
    print(error.value)


def test_line_fit_against_hand_example():
    # mean (2.5, 7), Sxy = -11, Sxx = 5, so slope -2.2 and intercept 12.5
    # residuals -0.3, -0.1, 1.1, -0.7 give SSres 1.8 against SStot 26
    line = trend.line_fit([1, 2, 3, 4], [10, 8, 7, 3])
    print(line)
    assert line.slope == pytest.approx(-2.2)
    assert line.intercept == pytest.approx(12.5)
    assert line.r2 == pytest.approx(1 - 1.8 / 26)
    assert line.residual == pytest.approx(1.1)
    assert line.residual_port == 3
    assert line.count == 4


def test_largest_residual_in_both_orders():
    forward = trend.line_fit([1, 2, 3, 4], [10, 8, 7, 3])
    backward = trend.line_fit([1, 2, 3, 4], [3, 7, 8, 10])
    print(f"forward {forward.residual_port}, backward {backward.residual_port}")
    assert forward.residual_port == 3 and backward.residual_port == 2
    assert backward.residual == pytest.approx(forward.residual)
    assert backward.slope == pytest.approx(-forward.slope)


def test_flat_series_has_no_r2():
    line = trend.line_fit([1, 2, 3], [5, 5, 5])
    assert line.slope == pytest.approx(0, abs=1e-12)
    assert math.isnan(line.r2)


def test_fit_stops_at_a_lost_lobe_in_the_middle():
    values = [300, 280, 250, -10, 240, 230, 220, 210]
    line = trend.line_fit(range(1, 9), values)
    print(f"fit over {line.count} points, slope {line.slope:.2f}; lost at {trend.lost_at(range(1, 9), values)}")
    assert line.count == 3
    assert line.slope == pytest.approx(-25)
    assert trend.lost_at(range(1, 9), values) == 4
    assert trend.kept(range(1, 9), values) == [(1, 300), (2, 280), (3, 250)]


@pytest.mark.parametrize("value, count, lost", [(0.0, 3, 4), (1e-3, 8, None), (None, 3, None)])
def test_zero_is_a_lost_lobe(value, count, lost):
    values = [300, 280, 250, value, 240, 230, 220, 210]
    assert len(trend.kept(range(1, 9), values)) == count
    assert trend.lost_at(range(1, 9), values) == lost


def test_fit_needs_three_points():
    assert trend.line_fit([1, 2, 3, 4], [300, 280, -1, 260]) is None
    assert trend.line_fit([1, 2, 3, 4], [300, 280, 270, -1]).count == 3
    assert trend.lost_at([1, 2, 3, 4], [300, 280, 270, 260]) is None


@pytest.mark.parametrize("values", [[300, math.nan, 250], [300, math.inf, 250]])
def test_garbled_series_fails(values):
    with pytest.raises(trend.StudyError, match="finite"):
        trend.line_fit([1, 2, 3], values)


def test_unequal_lengths_fail():
    with pytest.raises(trend.StudyError, match="3 port counts against 2 values"):
        trend.line_fit([1, 2, 3], [300, 280])


def test_worst_corner_in_both_orders():
    assert trend.worst_corner({"tt": 200.0, "ff_hot": 150.0}) == "ff_hot"
    assert trend.worst_corner({"tt": 150.0, "ff_hot": 200.0}) == "tt"
    assert trend.worst_corner({"tt": 150.0, "ff_hot": 150.0}) == "tt"


@pytest.mark.parametrize("values", [{}, {"tt": 200.0, "ff_hot": None}, {"tt": math.nan}])
def test_worst_corner_refuses_missing_values(values):
    with pytest.raises(trend.StudyError) as error:
        trend.worst_corner(values)
    print(error.value)


FIT = {("pfet_01v8_hvt", 0.5, "tt"): (0.89, 3.4e-5), ("pfet_01v8_hvt", 1.5, "tt"): (0.85, 4.6e-5),
       ("pfet_01v8_hvt", 0.5, "ff_hot"): (0.80, 4.7e-5)}


@pytest.mark.parametrize("length, nearest", [(0.5, 0.5), (0.7, 0.5), (1.2, 1.5), (1.0, 0.5)])
def test_nearest_fitted_length(length, nearest):
    for table in (FIT, dict(reversed(FIT.items()))):
        assert devices.fitted(table, "pfet_01v8_hvt", length, "tt")[2] == nearest


def test_missing_fit_is_a_reason():
    with pytest.raises(LookupError, match="ss_cold"):
        devices.fitted(FIT, "pfet_01v8_hvt", 0.7, "ss_cold")


def square_law(vt=0.4):
    table = {}
    for flavour in ("nfet_01v8_lvt", "nfet_01v8", "pfet_01v8_hvt", "pfet_01v8_lvt"):
        for length in (0.35, 0.7, 1.5):
            table[flavour, length, "tt"] = (vt, 2e-4 if flavour.startswith("n") else 5e-5)
    return table


def test_model_ratio(study):
    design = study[2].design
    forward, access = design["device"]["forward_n"], design["device"]["read_pass"]
    result = trend.model(design, square_law(), "tt", 8)
    expected = (forward["w"] / forward["l"]) / (8 * access["w"] / access["l"])
    print(result)
    assert result.r == pytest.approx(expected)
    assert 0 < result.q_low < result.q_high
    assert result.snm == result.q_low


def test_model_outside_its_range_is_a_reason(study):
    # at vt = 0.55 V and vdd = 1.2 V equation (4) has no real root for r below about 30
    result = trend.model(study[2].design, square_law(vt=0.55), "tt", 8)
    print(result.reason)
    assert result.snm is None and "negative number" in result.reason
    assert trend.model(study[2].design, square_law(), "ss_cold", 8).reason.startswith("no square-law fit")


def test_model_turn(study):
    # the turn moves in from beyond 40 ports to under 10 as vt rises from 0.35 to 0.47 V
    low = trend.model_turn(study[2].design, square_law(vt=0.35), "tt")
    high = trend.model_turn(study[2].design, square_law(vt=0.47), "tt")
    print(f"turn at vt 0.35 V {low}, at 0.47 V {high}")
    assert low[1] == pytest.approx(40)
    assert 1 < high[1] < 20
    assert trend.model_turn(study[2].design, square_law(), "ss_cold") is None


def test_one_corner_runs(study, tmp_path):
    # render, simulate and measure one stack and one pass cell at tt
    texts = [trend.render(study[0].design, 8, "stack", "stack8"), trend.render(study[2].design, 8, "pass", "study8")]
    print("running the butterfly of two study cells at tt")
    stack, passes = spice.evaluate(cell_bench.Butterfly(), texts, ["tt"], tmp_path, workers=1, report=print)["tt"]
    print(f"stack {stack.figures}\npass {passes.figures}")
    assert stack.feasible and passes.feasible
    assert abs(stack.figures["snm_loss"]) < 1
    assert 0 < passes.figures["read_snm"] < passes.figures["hold_snm"] - 50


def fake_results(corner, offset, committed_loss=None, missing=None):
    results = {}
    for key in ("stack", "committed", "study"):
        for ports in trend.PORTS:
            read = {"stack": 375.0, "committed": 220.0 - 60 * (ports - 1), "study": 370.0 - 14 * ports}[key] - offset
            if key == "committed" and committed_loss and ports >= committed_loss:
                read = -5.0
            figures = {"hold_snm": 390.0, "read_snm": read, "read_q_low": read, "read_q_high": 500.0,
                       "snm_loss": 390.0 - read}
            results[key, ports] = spice.Result(None, "no rerun left") if (key, ports) == missing else spice.Result(figures)
    return {corner: results}


def test_report_of_a_lost_lobe_and_a_missing_butterfly(study, capsys):
    results = fake_results("tt", 0.0, committed_loss=4) | fake_results("ff_hot", 20.0, missing=("stack", 3))
    trend.report(results, study[2].design, square_law(), ["tt", "ff_hot"])
    printed = capsys.readouterr().out
    print(printed)
    assert "| 4 | 375.0 | 375.0 | lost |" in printed
    assert "| 5 | 375.0 | 375.0 |  |" in printed
    assert "| 3 | - | - | 80.0 |" in printed
    assert "No model at ff_hot: no square-law fit" in printed
    assert "| tt | 0.00 | 0.00 | 15.00 | 4 | 1 to 3 | -60.0 | 1.000 |" in printed
    assert "| ff_hot | - | - | - | 5 | 1 to 4 | -60.0 | 1.000 |" in printed
    assert printed.rstrip().endswith("8 ports: ff_hot")
