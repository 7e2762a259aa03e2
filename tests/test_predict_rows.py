"""Predictions file of the reduced testbenches"""

import csv
import math

import pytest

from toksar.predict import compare, rows


def test_predictions_file_takes_units_and_ports_from_the_specification():
    print("writing one corner of a prediction and reading it back with the comparison's reader")
    prediction = {"tt": {"access_time": 1.25, "reference_balance": [0.48, 0.49, 0.5, 0.51],
                         compare.OFFSET: 0.4, "leakage_per_bit": 16176.0}}
    text = rows.table_text(prediction, "python -m toksar.predict run")
    body = list(csv.reader(line for line in text.splitlines() if not line.startswith("#")))
    assert body[0] == rows.COLUMNS
    assert ["access_time", "tt", "", "1.25", "ns"] in body
    assert ["reference_balance", "tt", "3", "0.51", ""] in body
    assert [compare.OFFSET, "tt", "", "0.4", "mV"] in body
    corners, _ = compare.specification()
    found = compare.read_predictions(text, corners)
    assert found[("reference_balance", "tt", 2)] == (0.5, "")


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_predictions_file_refuses_a_figure_that_is_not_finite(value):
    with pytest.raises(rows.PredictError, match="not a finite figure"):
        rows.table_text({"ss_hot": {"sense_swing": value}}, "python -m toksar.predict run")


def test_offset_corners_are_those_of_the_offset_rows():
    assert rows.offset_corners() == ["tt", "ss_cold", "ff_hot"]
