# ----------------------------------------------------------------------------
# test_size_compare.py  predictions against measurements
# ----------------------------------------------------------------------------
import math

import pytest

from gonlay.errors import GonlayError
from gonlay.size.compare import Prediction, compare, mismatches, table

POINT = "ff 85C 1.08V vout-0.2"


def one(prediction, measured):
    return compare([prediction], {(prediction.name, prediction.point): measured})[0]


# ----------------------------------------------------------------------------
# tolerance bands
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("prediction, measured, inside", [
    # absolute, 60 dB +- 0.5 dB
    (Prediction("a0_db", POINT, 60.0, "dB", 0.5),                     60.49,  True),
    (Prediction("a0_db", POINT, 60.0, "dB", 0.5),                     60.51,  False),
    (Prediction("a0_db", POINT, 60.0, "dB", 0.5),                     59.51,  True),
    (Prediction("a0_db", POINT, 60.0, "dB", 0.5),                     59.49,  False),
    # relative, 100 kHz +- 2 %
    (Prediction("crossover_hz", POINT, 1e5, "Hz", 0.02, relative=True), 101.9e3, True),
    (Prediction("crossover_hz", POINT, 1e5, "Hz", 0.02, relative=True), 102.1e3, False),
    (Prediction("crossover_hz", POINT, 1e5, "Hz", 0.02, relative=True), 98.1e3,  True),
    (Prediction("crossover_hz", POINT, 1e5, "Hz", 0.02, relative=True), 97.9e3,  False),
    # relative on a negative value, -50 mV +- 10 %
    (Prediction("shift_mv", POINT, -50.0, "mV", 0.1, relative=True),  -54.9,  True),
    (Prediction("shift_mv", POINT, -50.0, "mV", 0.1, relative=True),  -55.1,  False),
    (Prediction("shift_mv", POINT, -50.0, "mV", 0.1, relative=True),  -45.1,  True),
    (Prediction("shift_mv", POINT, -50.0, "mV", 0.1, relative=True),  -44.9,  False),
])
def test_band(prediction, measured, inside):
    row = one(prediction, measured)
    assert row.inside is inside
    assert row.deviation == pytest.approx(measured - prediction.value)
    assert mismatches([row]) == ([] if inside else [row])


def test_band_in_unit():
    assert one(Prediction("shift_mv", POINT, -50.0, "mV", 0.1, relative=True), -50).tolerance == 5.0
    assert one(Prediction("a0_db", POINT, 60.0, "dB", 0.5), 60).tolerance == 0.5


def test_rows_keep_order_and_values():
    predictions = [Prediction("a0_db", POINT, 61.2, "dB", 0.5),
                   Prediction("a0_db", "tt 27C 1.2V", 66.0, "dB", 0.5)]
    rows = compare(predictions, {("a0_db", "tt 27C 1.2V"): 65.0, ("a0_db", POINT): 61.0})
    assert [(row.prediction.point, row.predicted, row.measured) for row in rows] == [
        (POINT, 61.2, 61.0), ("tt 27C 1.2V", 66.0, 65.0)]
    assert [row.prediction.point for row in mismatches(rows)] == ["tt 27C 1.2V"]


# ----------------------------------------------------------------------------
# measurements that cannot be used
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("measured", ["60.2", None, True, math.nan, math.inf, -math.inf, 1j])
def test_garbled_measurement(measured):
    with pytest.raises(GonlayError, match=r"'a0_db' at 'ff 85C 1.08V vout-0.2'"):
        one(Prediction("a0_db", POINT, 60.0, "dB", 0.5), measured)


def test_missing_measurement():
    predictions = [Prediction("a0_db", POINT, 60.0, "dB", 0.5),
                   Prediction("a0_db", "tt 27C 1.2V", 66.0, "dB", 0.5)]
    with pytest.raises(GonlayError, match=r"no measurement of 'a0_db' at 'tt 27C 1.2V'"):
        compare(predictions, {("a0_db", POINT): 60.1})


def test_measurement_without_prediction_is_refused():
    prediction = Prediction("a0_db", POINT, 60.0, "dB", 0.5)
    measurements = {("a0_db", POINT): 60.1, ("a0_db", "ff 85C 1.08V vout+0.2"): 61.0}
    with pytest.raises(GonlayError, match=r"no prediction: \('a0_db', 'ff 85C 1.08V vout\+0.2'\)"):
        compare([prediction], measurements)


def test_measurements_not_a_mapping():
    with pytest.raises(GonlayError, match="must map"):
        compare([Prediction("a0_db", POINT, 60.0, "dB", 0.5)], [60.1])


# ----------------------------------------------------------------------------
# predictions that cannot be used
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("fields, message", [
    (("", POINT, 60.0, "dB", 0.5),                    "name"),
    (("a0_db", "", 60.0, "dB", 0.5),                  "needs a point"),
    (("a0_db", POINT, math.nan, "dB", 0.5),           "value nan"),
    (("a0_db", POINT, "60", "dB", 0.5),               "value '60'"),
    (("a0_db", POINT, 60.0, "dB", 0.0),               "tolerance 0.0"),
    (("a0_db", POINT, 60.0, "dB", -0.5),              "tolerance -0.5"),
    (("a0_db", POINT, 60.0, "dB", 0.5, "yes"),        "relative = 'yes'"),
    (("shift_mv", POINT, 0.0, "mV", 0.1, True),       "no width"),
])
def test_bad_prediction(fields, message):
    with pytest.raises(GonlayError, match=message):
        Prediction(*fields)


def test_prediction_given_twice():
    prediction = Prediction("a0_db", POINT, 60.0, "dB", 0.5)
    with pytest.raises(GonlayError, match="given twice"):
        compare([prediction, prediction], {("a0_db", POINT): 60.1})


# ----------------------------------------------------------------------------
# text table
# ----------------------------------------------------------------------------
def test_table():
    rows = compare([Prediction("a0_db", POINT, 61.2, "dB", 0.5),
                    Prediction("crossover_hz", "tt 27C 1.2V", 1.2e6, "Hz", 0.1, relative=True)],
                   {("a0_db", POINT): 60.9, ("crossover_hz", "tt 27C 1.2V"): 1.5e6})
    lines = table(rows).splitlines()
    assert lines[0].split() == ["figure", "point", "predicted", "measured", "tolerance",
                                "deviation", "verdict"]
    assert lines[1].split() == ["a0_db", "ff", "85C", "1.08V", "vout-0.2", "61.2", "dB",
                                "60.9", "dB", "0.5", "dB", "-0.3", "dB", "inside"]
    assert lines[2].split() == ["crossover_hz", "tt", "27C", "1.2V", "1.2e+06", "Hz", "1.5e+06",
                                "Hz", "1.2e+05", "Hz", "(10", "%)", "+3e+05", "Hz", "OUTSIDE"]
    assert len({line.index("inside" if "inside" in line else "OUTSIDE") for line in lines[1:]}) == 1
