"""Parts study of the column model"""

import pytest

from toksar.predict import compare
from toksar.studies import column_parts

VALUES = compare.VALUES_HEADER


def values_text(corners, skip=()):
    lines = [",".join(VALUES)]
    for corner in corners:
        for row, value, unit in (("access_time", 1.4, "ns"), ("sense_swing", 80.0, "mV")):
            if (row, corner) not in skip:
                lines.append(f"{row},{corner},{value},{unit},layout")
        lines += [f"reference_balance,{corner},{0.47 + port / 100},,layout" for port in range(4)]
    return "\n".join(lines) + "\n"


def test_deviations_take_the_port_farthest_from_sign_off_in_both_orders():
    print("comparing a model's balances with sign-off's, the larger miss on port 1 and then on port 2")
    reference = (1.4, 80.0, [0.47, 0.48, 0.49, 0.50])
    first = {"access_time": 1.47, "sense_swing": 84.0, "balance": [0.471, 0.492, 0.485, 0.50]}
    second = {"access_time": 1.33, "sense_swing": 76.0, "balance": [0.471, 0.485, 0.478, 0.50]}
    access, swing, difference, port = column_parts.deviations(first, reference)
    assert access == pytest.approx(1.05) and swing == pytest.approx(1.05)
    assert (port, difference) == (1, pytest.approx(0.012))
    access, swing, difference, port = column_parts.deviations(second, reference)
    assert access == pytest.approx(0.95) and swing == pytest.approx(0.95)
    assert (port, difference) == (2, pytest.approx(-0.012))


def test_signed_off_reads_every_corner_asked(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(values_text(compare.specification()[0]))
    found = column_parts.signed_off(path, ["tt", "ss_hot"])
    assert found["ss_hot"] == (1.4, 80.0, [0.47, 0.48, 0.49, 0.5])


def test_signed_off_refuses_a_missing_figure_and_a_garbled_file(tmp_path):
    corners = compare.specification()[0]
    path = tmp_path / "values.csv"
    path.write_text(values_text(corners, skip={("sense_swing", "ss_hot")}))
    with pytest.raises(compare.CompareError, match="no sense_swing at ss_hot"):
        column_parts.signed_off(path, ["ss_hot"])
    path.write_text(values_text(corners).replace("1.4,ns", "fast,ns", 1))
    with pytest.raises(compare.CompareError):
        column_parts.signed_off(path, ["tt"])
    with pytest.raises(compare.CompareError):
        column_parts.signed_off(tmp_path / "absent.csv", ["tt"])


def test_unknown_part_is_refused():
    with pytest.raises(ValueError, match="no part"):
        column_parts.column.Column(table={}, controls={}, parts={"drivers": False})
