"""Agreement of predictions with sign-off"""

import csv
import math
from pathlib import Path

import pytest

from toksar.predict import compare

FIXTURES = Path(__file__).resolve().parent / "fixtures"

CORNERS = ("tt", "ss_cold")
LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.2
temp = -40

[[spec]]
name = "hold_snm"
min = 180
unit = "mV"

[[spec]]
name = "read_snm"
min = 180
unit = "mV"

[[spec]]
name = "snm_loss"
max = 15
unit = "mV"

[[spec]]
name = "hold_snm_mismatch"
min = 180
unit = "mV"
samples = 30

[[spec]]
name = "write_time"
max = 600
unit = "ps"

[[spec]]
name = "offset_mean"
min = -5
max = 5
unit = "mV"
samples = 30
statistic = "mean"
corners = ["tt", "ss_cold"]

[[spec]]
name = "access_time"
max = 1.5
unit = "ns"

[[spec]]
name = "sense_swing"
min = 75
unit = "mV"

[[spec]]
name = "pattern_errors"
max = 0

[[spec]]
name = "cell_area"
max = 20
unit = "um2"
stretch = true

[[spec]]
name = "leakage_per_bit"
max = 100
unit = "pA"
stretch = true

[[spec]]
name = "write_energy"
unit = "fJ"
stretch = true

[[spec]]
name = "read_energy"
unit = "fJ"
stretch = true
"""
CONFIG = """
include = "limits.toml"

[[spec]]
name = "reference_balance"
min = 0.45
max = 0.55
"""
UNITS = {"hold_snm": "mV", "read_snm": "mV", "snm_loss": "mV", "write_time": "ps", "write_energy": "fJ",
         "leakage_per_bit": "pA", "access_time": "ns", "sense_swing": "mV", "reference_balance": ""}
SIGNED = {"hold_snm": 300.0, "read_snm": 290.0, "snm_loss": 10.0, "write_time": 400.0, "write_energy": 40.0,
          "leakage_per_bit": 50.0, "access_time": 1.2, "sense_swing": 100.0}
BALANCE = (0.48, 0.49, 0.50, 0.51)
OFFSETS = {"tt": 0.4, "ss_cold": -0.45}


def signed_off():
    """{(row, corner, port): value} of a synthetic sign-off run"""
    figures = {}
    for corner in CORNERS:
        for row, value in SIGNED.items():
            figures[(row, corner, None)] = value
        for port, value in enumerate(BALANCE):
            figures[("reference_balance", corner, port)] = value
    return figures


def values_text(figures):
    lines = ["row,where,value,unit,netlist"]
    for (row, corner, _), value in figures.items():
        lines.append(f"{row},{corner},{value!r},{UNITS.get(row, '')},layout")
    lines += ["hold_snm_mismatch,tt sample 1,301.5,mV,layout", 'offset_mean,"tt, mean of 30 samples",-0.9,mV,layout',
              "pattern_errors,tt,0.0,,layout", "pattern_errors,ss_cold,0.0,,layout",
              "cell_area,the bounding box of rf_cell_2w4r,56.4,um2,layout"]
    return "\n".join(lines) + "\n"


def predictions_text(figures, offsets=OFFSETS):
    lines = ["# predictions of a synthetic run", "row,corner,port,value,unit"]
    for (row, corner, port), value in figures.items():
        lines.append(f"{row},{corner},{'' if port is None else port},{value!r},{UNITS.get(row, '')}")
    lines += [f"offset_mismatch_off,{corner},,{value!r},mV" for corner, value in offsets.items()]
    return "\n".join(lines) + "\n"


def offset_text(corner, value):
    return (f"offset {corner}: ref_level=1053, offset={value}, rise_c0s0=4.102e-10, fall_c0s0=5.814e-10, "
            f"resolve_time=581.4\nNot a sign-off. Extracted netlists; runs in build/signoff/spec\n")


def write_inputs(tmp_path, signed=None, predicted=None, offsets=OFFSETS, predicted_offsets=OFFSETS, pending="",
                 values=None, predictions=None):
    """argv of a comparison of synthetic inputs written in tmp_path"""
    signed = signed_off() if signed is None else signed
    predicted = dict(signed) if predicted is None else predicted
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG)
    (tmp_path / "values.csv").write_text(values_text(signed) if values is None else values)
    (tmp_path / "predictions.csv").write_text(predictions_text(predicted, predicted_offsets) if predictions is None
                                              else predictions)
    (tmp_path / "pending").write_text("# pending rows\ntoksar:prediction_agreement    the 300-sample offset sigma\n"
                                      + pending)
    paths = []
    for corner, value in offsets.items():
        path = tmp_path / f"offset_{corner}.txt"
        path.write_text(offset_text(corner, value))
        paths.append(str(path))
    return ["--values", str(tmp_path / "values.csv"), "--predictions", str(tmp_path / "predictions.csv"),
            "--offset", *paths, "--limits", str(tmp_path / "limits.toml"), "--config", str(tmp_path / "config.toml"),
            "--pending", str(tmp_path / "pending")]


def run(capsys, argv):
    """(exit code, stdout, stderr) of the command, with the test's own earlier output kept apart"""
    earlier = capsys.readouterr().out
    code = compare.main(argv)
    captured = capsys.readouterr()
    print(earlier + captured.out + captured.err)
    return code, captured.out, captured.err


def verdict(out, row, where):
    """The verdict column of one line of the printed table"""
    for line in out.splitlines():
        fields = line.split()
        if fields[:1] == [row] and " ".join(fields[1:1 + len(where.split())]) == where:
            return line.rsplit("  ", 1)[-1].strip()
    raise AssertionError(f"no line of {row} at {where}")


def judged(row, prediction, signed, limit):
    return compare.judge(row, "tt", None, prediction, signed, "", limit)


# Ratio

@pytest.mark.parametrize("ratio, inside", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False),
                                           (1.1, True), (0.9, True)])
def test_ratio_is_applied_at_ten_percent_both_ways(ratio, inside, tmp_path, capsys):
    assert judged("write_time", 400 * ratio, 400.0, 600).inside == inside

    # check the command agrees
    predicted = signed_off()
    predicted[("write_time", "ss_cold", None)] = 400 * ratio
    code, out, _ = run(capsys, write_inputs(tmp_path, predicted=predicted))
    assert code == (0 if inside else 1)
    assert verdict(out, "write_time", "ss_cold") == ("inside" if inside else "outside")
    assert out.splitlines()[-1].endswith(f"{0 if inside else 1} outside, 0 stale")


def test_a_prediction_of_the_other_sign_is_outside():
    print("a write time of -400 ps against 400 ps")
    comparison = judged("write_time", -400.0, 400.0, 600)
    assert not comparison.inside
    assert comparison.ratio == -1.0


def test_a_row_without_a_limit_uses_the_ratio_however_small():
    print("write energy of 0.5 fJ, predicted 0.56 fJ and 0.54 fJ")
    assert not judged("write_energy", 0.56, 0.5, None).inside
    assert judged("write_energy", 0.54, 0.5, None).inside
    assert judged("write_energy", 0.0, 0.0, None).inside
    assert not judged("write_energy", 0.1, 0.0, None).inside


# Balance and figures small against their limit

@pytest.mark.parametrize("first, second, inside", [(0.475, 0.485, True), (0.475, 0.490, False)])
def test_balance_is_compared_within_a_hundredth_both_ways(first, second, inside, tmp_path, capsys):
    for prediction, signed in ((first, second), (second, first)):
        comparison = compare.judge("reference_balance", "tt", 2, prediction, signed, "", 0.55)
        print(f"balance {prediction} against {signed}: {comparison.inside}")
        assert comparison.inside == inside

    # check the command agrees at one port
    signed = signed_off()
    signed[("reference_balance", "tt", 2)] = first
    predicted = dict(signed)
    predicted[("reference_balance", "tt", 2)] = second
    code, out, _ = run(capsys, write_inputs(tmp_path, signed=signed, predicted=predicted))
    assert code == (0 if inside else 1)
    assert verdict(out, "reference_balance", "tt p2") == ("inside" if inside else "outside")


@pytest.mark.parametrize("other, inside", [(1.4, True), (1.6, False)])
def test_snm_loss_under_a_tenth_of_its_limit_is_judged_against_the_limit(other, inside):
    for prediction, signed in ((0.0, other), (other, 0.0)):
        comparison = judged("snm_loss", prediction, signed, 15)
        print(f"snm_loss {prediction} mV against {signed} mV: {comparison.inside}")
        assert comparison.inside == inside


def test_snm_loss_at_a_tenth_of_its_limit_goes_back_to_the_ratio():
    print("snm_loss 1.5 mV against 1.6 and 1.7 mV")
    assert judged("snm_loss", 1.6, 1.5, 15).tolerance is None
    assert judged("snm_loss", 1.6, 1.5, 15).inside
    assert not judged("snm_loss", 1.7, 1.5, 15).inside


@pytest.mark.parametrize("prediction, inside", [(0.85, True), (0.95, False)])
def test_offset_is_judged_against_the_mean_offset_limit(prediction, inside, tmp_path, capsys):
    code, out, _ = run(capsys, write_inputs(tmp_path, predicted_offsets={"tt": prediction, "ss_cold": -0.45}))
    assert code == (0 if inside else 1)
    assert verdict(out, "offset_mismatch_off", "tt") == ("inside" if inside else "outside")
    assert "within 0.5 mV" in out


# Worst ratio

def comparisons_of(pairs):
    return [compare.judge("write_time", corner, None, prediction, signed, "ps", 600)
            for corner, (prediction, signed) in pairs]


@pytest.mark.parametrize("swap", [False, True])
def test_worst_ratio_does_not_depend_on_order(swap):
    # 0.8 is farther from 1 than 1.22 on a log scale, and its swap 1.25 farther than 0.82
    pairs = [("tt", (320.0, 400.0)), ("ss_cold", (488.0, 400.0))]
    if swap:
        pairs = [(corner, (signed, prediction)) for corner, (prediction, signed) in pairs]
    for order in (pairs, pairs[::-1]):
        picked = compare.worst(comparisons_of(order))["write_time"]
        print(f"swap {swap}, corners {[corner for corner, _ in order]}: worst at {picked.corner}, "
              f"ratio {picked.ratio:.4f}")
        assert picked.corner == "tt"


def test_an_exact_tie_goes_to_the_first_corner_of_the_run():
    pairs = [("tt", (440.0, 400.0)), ("ss_cold", (440.0, 400.0))]
    assert compare.worst(comparisons_of(pairs))["write_time"].corner == "tt"
    assert compare.worst(comparisons_of(pairs[::-1]))["write_time"].corner == "ss_cold"


def test_worst_line_names_the_corner(tmp_path, capsys):
    predicted = signed_off()
    predicted[("access_time", "ss_cold", None)] = 1.3
    predicted[("access_time", "tt", None)] = 1.15
    code, out, _ = run(capsys, write_inputs(tmp_path, predicted=predicted))
    assert code == 0
    assert "worst ratio of access_time: 1.0833 at ss_cold" in out


def test_a_ratio_without_a_sign_off_figure_is_the_worst():
    pairs = [("tt", (420.0, 400.0)), ("ss_cold", (1.0, 0.0))]
    for order in (pairs, pairs[::-1]):
        picked = compare.worst(comparisons_of(order))["write_time"]
        assert picked.corner == "ss_cold" and picked.ratio is None


# Rows and corners on either side

def without(figures, row, corner=None):
    return {key: value for key, value in figures.items() if not (key[0] == row and corner in (None, key[1]))}


@pytest.mark.parametrize("side", ["values", "predictions"])
@pytest.mark.parametrize("corner", [None, "ss_cold"])
def test_a_missing_row_or_corner_fails(side, corner, tmp_path, capsys):
    short = without(signed_off(), "access_time", corner)
    if side == "values":
        argv = write_inputs(tmp_path, signed=short, predicted=signed_off())
    else:
        argv = write_inputs(tmp_path, predicted=short)
    code, _, err = run(capsys, argv)
    assert code == 2
    assert "access_time at " + (corner or "tt") in err
    assert len(err.strip().splitlines()) == 1


def test_a_missing_balance_port_fails(tmp_path, capsys):
    predicted = signed_off()
    del predicted[("reference_balance", "tt", 3)]
    code, _, err = run(capsys, write_inputs(tmp_path, predicted=predicted))
    assert code == 2
    assert "reference_balance at tt port 3" in err


def test_a_fifth_balance_row_in_values_fails(tmp_path, capsys):
    text = values_text(signed_off()) + "reference_balance,tt,0.5,,layout\n"
    code, _, err = run(capsys, write_inputs(tmp_path, values=text))
    assert code == 2
    assert "more than 4 rows of reference_balance at tt" in err


def test_a_predicted_row_that_sign_off_lacks_fails(tmp_path, capsys):
    predicted = signed_off()
    predicted.update({("read_energy", corner, None): 120.0 for corner in CORNERS})
    code, _, err = run(capsys, write_inputs(tmp_path, predicted=predicted))
    assert code == 2
    assert "values.csv has no read_energy at tt" in err


def test_an_extra_predicted_row_that_sign_off_has_is_compared(tmp_path, capsys):
    signed = signed_off()
    signed.update({("read_energy", corner, None): 120.0 for corner in CORNERS})
    code, out, _ = run(capsys, write_inputs(tmp_path, signed=signed))
    assert code == 0
    assert verdict(out, "read_energy", "ss_cold") == "inside"


def test_notes_name_the_rows_that_are_not_predicted(tmp_path, capsys):
    code, out, _ = run(capsys, write_inputs(tmp_path))
    assert code == 0
    assert "note: not predicted, so not compared: pattern_errors, cell_area" in out
    assert "note: statistical, so not compared here: hold_snm_mismatch, offset_mean" in out


# Garbled and missing inputs

@pytest.mark.parametrize("bad, message", [
    ("hold_snm,tt,372.6.1,mV,layout", "'372.6.1' is not a number"),
    ("hold_snm,tt,nan,mV,layout", "nan is not a finite number"),
    ("hold_snm,tt,372.6,mV", "4 fields"),
    ("hold_snm,tt,1_0,mV,layout", "'1_0' is not a number"),
])
def test_a_garbled_values_file_fails(bad, message, tmp_path, capsys):
    text = values_text(signed_off()).replace(f"hold_snm,tt,{SIGNED['hold_snm']!r},mV,layout", bad)
    code, _, err = run(capsys, write_inputs(tmp_path, values=text))
    assert code == 2
    assert message in err


def test_a_values_file_without_its_header_fails(tmp_path, capsys):
    text = values_text(signed_off()).split("\n", 1)[1]
    code, _, err = run(capsys, write_inputs(tmp_path, values=text))
    assert code == 2
    assert "the header is not row,where,value,unit,netlist" in err


@pytest.mark.parametrize("bad, message", [
    ("hold_snm,tt,,about 300,mV", "'about 300' is not a number"),
    ("hold_snm,tt,,inf,mV", "inf is not a finite number"),
    ("hold_snm,tt,0,300.0,mV", "hold_snm has no ports"),
    ("reference_balance,tt,4,0.48,", "needs a port from 0 to 3"),
    ("hold_snm,tt_hot,,300.0,mV", "'tt_hot' is not a corner"),
    ("hold_snm,tt,,300.0,V", "in 'V' in the predictions, in 'mV' in values.csv"),
    ("hold_snm,tt,,300.0", "4 fields"),
])
def test_a_garbled_prediction_fails(bad, message, tmp_path, capsys):
    text = predictions_text(signed_off()).replace(f"hold_snm,tt,,{SIGNED['hold_snm']!r},mV", bad)
    code, _, err = run(capsys, write_inputs(tmp_path, predictions=text))
    assert code == 2
    assert message in err


def test_a_prediction_given_twice_fails(tmp_path, capsys):
    text = predictions_text(signed_off()) + "hold_snm,tt,,300.0,mV\n"
    code, _, err = run(capsys, write_inputs(tmp_path, predictions=text))
    assert code == 2
    assert "a second prediction of hold_snm at tt" in err


def test_an_offset_prediction_in_another_unit_fails(tmp_path, capsys):
    text = predictions_text(signed_off()).replace("offset_mismatch_off,tt,,0.4,mV", "offset_mismatch_off,tt,,0.4,V")
    code, _, err = run(capsys, write_inputs(tmp_path, predictions=text))
    assert code == 2
    assert "offset_mismatch_off at tt is in 'V'" in err


@pytest.mark.parametrize("name", ["values.csv", "predictions.csv", "offset_tt.txt", "pending", "limits.toml",
                                  "config.toml"])
def test_a_missing_file_fails(name, tmp_path, capsys):
    argv = write_inputs(tmp_path)
    (tmp_path / name).unlink()
    code, _, err = run(capsys, argv)
    assert code == 2
    assert name in err


def test_a_missing_offset_corner_fails(tmp_path, capsys):
    code, _, err = run(capsys, write_inputs(tmp_path, offsets={"tt": 0.4}))
    assert code == 2
    assert "the offset outputs lack ss_cold" in err


def test_an_offset_corner_given_twice_fails(tmp_path, capsys):
    argv = write_inputs(tmp_path)
    (tmp_path / "again.txt").write_text(offset_text("tt", 0.4))
    argv.insert(argv.index("--limits"), str(tmp_path / "again.txt"))
    code, _, err = run(capsys, argv)
    assert code == 2
    assert "a second offset output for tt" in err


@pytest.mark.parametrize("text, message", [
    ("offset tt: ref_level=1053, offset=, rise_c0s0=4.1e-10\n", "'' is not a number"),
    ("offset tt: ref_level=1053, offset=0.4 mV\n", "'0.4 mV' is not a number"),
    ("offset tt ref_level=1053, offset=0.4\n", "cannot parse"),
    ("offset tt: ref_level=1053, rise_c0s0=4.1e-10\n", "no offset="),
    ("offset tt: ref_level=1053 offset=0.4\n", "no offset="),
    ("SIGNOFF ERROR: no bench offset\n", "0 lines of the form"),
    ("", "0 lines of the form"),
])
def test_an_unparsed_offset_output_fails(text, message, tmp_path, capsys):
    argv = write_inputs(tmp_path)
    (tmp_path / "offset_tt.txt").write_text(text)
    code, _, err = run(capsys, argv)
    assert code == 2
    assert message in err


def test_a_garbled_limits_file_fails(tmp_path, capsys):
    argv = write_inputs(tmp_path)
    (tmp_path / "limits.toml").write_text(LIMITS.replace("max = 600", "max = \"six hundred\""))
    code, _, err = run(capsys, argv)
    assert code == 2
    assert "write_time are garbled" in err


def test_a_pending_row_without_a_reason_fails(tmp_path, capsys):
    code, _, err = run(capsys, write_inputs(tmp_path, pending="toksar:prediction_agreement:write_time.tt\n"))
    assert code == 2
    assert "has no reason" in err


# Pending rows

def missing_write_time_and_balance():
    predicted = signed_off()
    predicted[("write_time", "ss_cold", None)] = 500.0
    predicted[("reference_balance", "tt", 1)] = 0.51
    return predicted


def test_listed_misses_pass_and_print_their_reason(tmp_path, capsys):
    pending = ("toksar:prediction_agreement:write_time.*      the write testbench is not reduced yet\n"
               "toksar:prediction_agreement:reference_balance.tt.p1    port 1 reference is not modelled yet\n")
    code, out, _ = run(capsys, write_inputs(tmp_path, predicted=missing_write_time_and_balance(), pending=pending))
    assert code == 0
    assert verdict(out, "write_time", "ss_cold") == "listed: the write testbench is not reduced yet"
    assert verdict(out, "reference_balance", "tt p1") == "listed: port 1 reference is not modelled yet"
    assert out.splitlines()[-1] == "prediction agreement: 24 inside, 2 listed, 0 outside, 0 stale"


def test_an_unlisted_miss_fails_beside_a_listed_one(tmp_path, capsys):
    pending = "toksar:prediction_agreement:write_time.ss_cold   the write testbench is not reduced yet\n"
    code, out, _ = run(capsys, write_inputs(tmp_path, predicted=missing_write_time_and_balance(), pending=pending))
    assert code == 1
    assert out.splitlines()[-1] == "prediction agreement: 24 inside, 1 listed, 1 outside, 0 stale"


def test_a_stale_pending_row_fails(tmp_path, capsys):
    pending = "toksar:prediction_agreement:access_time.*   the read testbench is not reduced yet\n"
    code, out, _ = run(capsys, write_inputs(tmp_path, pending=pending))
    assert code == 1
    assert "stale: toksar:prediction_agreement:access_time.* excuses no miss" in out
    assert out.splitlines()[-1] == "prediction agreement: 26 inside, 0 listed, 0 outside, 1 stale"


def test_the_bare_row_excuses_nothing_and_is_not_stale(tmp_path, capsys):
    predicted = signed_off()
    predicted[("sense_swing", "tt", None)] = 50.0
    code, out, _ = run(capsys, write_inputs(tmp_path, predicted=predicted, pending="toksar:*   every row\n"))
    assert code == 1
    assert verdict(out, "sense_swing", "tt") == "outside"
    assert out.splitlines()[-1] == "prediction agreement: 25 inside, 0 listed, 1 outside, 0 stale"


def test_the_real_pending_list_parses():
    pending = compare.read_pending(compare.PENDING.read_text())
    print(f"rows of {compare.PENDING_ROW} in the pending list: {pending}")
    assert all(key.startswith(compare.PENDING_ROW + ":") for key, _ in pending)


# Committed sign-off figures

def test_sign_off_against_its_own_figures_is_all_inside(tmp_path, capsys):
    rows = list(csv.DictReader((FIXTURES / "signoff_values.csv").read_text().splitlines()))
    offsets = {path.stem.removeprefix("offset_"): path for path in sorted(FIXTURES.glob("offset_*.txt"))}
    print(f"{len(rows)} rows of sign-off, offset outputs at {', '.join(offsets)}")

    # write sign-off's own figures as predictions
    lines = ["# sign-off's own figures", "row,corner,port,value,unit"]
    ports = {}
    for row in rows:
        if row["row"] in compare.PREDICTED:
            port = ""
            if row["row"] == "reference_balance":
                port = ports.get(row["where"], 0)
                ports[row["where"]] = port + 1
            lines.append(f"{row['row']},{row['where']},{port},{row['value']},{row['unit']}")
    for corner, path in offsets.items():
        found, offset = compare.read_offset(path.read_text(), path)
        assert found == corner
        lines.append(f"offset_mismatch_off,{corner},,{offset!r},mV")
    (tmp_path / "predictions.csv").write_text("\n".join(lines) + "\n")
    (tmp_path / "pending").write_text(compare.PENDING.read_text())

    report = tmp_path / "report" / "agreement.txt"
    code, out, err = run(capsys, ["--values", str(FIXTURES / "signoff_values.csv"),
                                  "--predictions", str(tmp_path / "predictions.csv"),
                                  "--offset", *map(str, offsets.values()), "--pending", str(tmp_path / "pending"),
                                  "--report", str(report)])
    assert (code, err) == (0, "")
    assert out.splitlines()[-1] == "prediction agreement: 111 inside, 0 listed, 0 outside, 0 stale"
    assert "not predicted, so not compared: pattern_errors, cell_area, read_energy" in out
    assert report.read_text().splitlines()[1:] == out.splitlines()[1:]


def test_the_offset_fixtures_hold_their_corner():
    for corner in ("tt", "ss_cold", "ff_hot"):
        found, offset = compare.read_offset((FIXTURES / f"offset_{corner}.txt").read_text())
        print(f"{corner}: offset {offset} mV")
        assert found == corner and math.isfinite(offset)
