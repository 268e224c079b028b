# ----------------------------------------------------------------------------
# test_size_relations.py  notes relations and their worked values
# ----------------------------------------------------------------------------
import dataclasses
import math

import pytest

from gonlay.errors import GonlayError
from gonlay.size import relations, worked
from gonlay.size.relations import (dynamic_error, equivalent_resistance, feedback_factor, feedthrough_step,
                                   gbw_min, half_delay_magnitude, injection_step, ron_max, sampled_noise,
                                   settling_time, sinc, static_error, static_gain_min, time_constants)

TIGHT = 1e-6


# ----------------------------------------------------------------------------
# hand values
# ----------------------------------------------------------------------------
def test_feedback_factor():
    # 1 / (1 + 1 + 0.1) = 0.47619
    assert feedback_factor(1e-12, 1e-12, 0.1e-12) == pytest.approx(0.4761905, rel=TIGHT)
    # C1 2 pF, C2 1 pF: 1 / 3; the other way round: 2 / 3
    assert feedback_factor(2e-12, 1e-12) == pytest.approx(1 / 3, rel=TIGHT)
    assert feedback_factor(1e-12, 2e-12) == pytest.approx(2 / 3, rel=TIGHT)


def test_static_gain():
    # 1 / (0.4 * 5e-4) = 5000, 1 / (0.2 * 5e-4) = 10000
    assert static_gain_min(0.4, 5e-4) == pytest.approx(5000, rel=TIGHT)
    assert static_gain_min(0.2, 5e-4) == pytest.approx(10000, rel=TIGHT)
    # 1 / (1 + 0.5 * 1000) = 1 / 501
    assert static_error(1000, 0.5) == pytest.approx(1.996008e-3, rel=TIGHT)
    # exact error just meets the bound's approximation 1 / (alpha A0) to first order
    assert static_error(static_gain_min(0.4, 5e-4), 0.4) == pytest.approx(5e-4 / (1 + 5e-4), rel=TIGHT)


def test_gbw_and_dynamic_error():
    # 50e3 / (pi * 0.5) * ln(1000) = 31831 * 6.9078 = 219.88 kHz
    assert gbw_min(50e3, 0.5, 1e-3) == pytest.approx(219880.68, rel=TIGHT)
    # exp(-0.5 * 2 pi * 100 kHz * 10 us) = exp(-pi) = 0.043214
    assert dynamic_error(100e3, 0.5, 10e-6) == pytest.approx(0.0432139, rel=TIGHT)
    # the least GBW settles to exactly eps_d in half a clock period
    gbw = gbw_min(50e3, 0.3, 5e-4)
    assert dynamic_error(gbw, 0.3, 1 / (2 * 50e3)) == pytest.approx(5e-4, rel=TIGHT)


def test_settling():
    # ln(1000) = 6.9078
    assert time_constants(1e-3) == pytest.approx(6.907755, rel=TIGHT)
    # 10 kohm * 1 pF * 6.9078 = 69.078 ns
    assert settling_time(10e3, 1e-12, 1e-3) == pytest.approx(69.07755e-9, rel=TIGHT)
    # 100 ns / (2 pF * 6.9078) = 7238.2 ohm
    assert ron_max(2e-12, 100e-9, 1e-3) == pytest.approx(7238.241, rel=TIGHT)
    assert ron_max(1e-12, settling_time(10e3, 1e-12, 1e-3), 1e-3) == pytest.approx(10e3, rel=TIGHT)


def test_equivalent_resistance():
    # 1 / (1 pF * 50 kHz) = 20 Mohm
    assert equivalent_resistance(1e-12, 50e3) == pytest.approx(20e6, rel=TIGHT)


def test_switch_errors():
    # 3.3 V * 1 fF / (1 fF + 1 pF) = 3.2967 mV
    assert feedthrough_step(1e-15, 1e-12, 3.3) == pytest.approx(3.296703e-3, rel=TIGHT)
    # half of 6 fC on 1 pF = 3 mV, all of it 6 mV, electrons the other way -3 mV
    assert injection_step(6e-15, 1e-12) == pytest.approx(3e-3, rel=TIGHT)
    assert injection_step(6e-15, 1e-12, share=1.0) == pytest.approx(6e-3, rel=TIGHT)
    assert injection_step(-6e-15, 1e-12) == pytest.approx(-3e-3, rel=TIGHT)


def test_sampled_noise():
    # kT/C at 300.15 K on 1 pF: 1.380649e-23 * 300.15 / 1e-12 = 4.1440e-9 V^2, 64.37 uV rms;
    # GBW = fc / 2 leaves kT/C alone
    kt_c = sampled_noise(1e-12, 25e3, 50e3)
    assert kt_c == pytest.approx(4.144018e-9, rel=TIGHT)
    assert math.sqrt(kt_c) == pytest.approx(64.374e-6, rel=1e-4)
    # GBW 100 kHz, fc 50 kHz: 4.1440e-9 * 100e3 / 25e3 = 1.6576e-8 V^2
    assert sampled_noise(1e-12, 100e3, 50e3) == pytest.approx(1.657607e-8, rel=TIGHT)
    # -40 C: 1.380649e-23 * 233.15 / 1e-12 = 3.2190e-9 V^2
    assert sampled_noise(1e-12, 25e3, 50e3, temp_c=-40) == pytest.approx(3.218983e-9, rel=TIGHT)


def test_sinc_and_half_delay():
    # sin(0.1) / 0.1 = 0.998334
    assert sinc(0.1) == pytest.approx(0.9983342, rel=TIGHT)
    assert sinc(-0.1) == sinc(0.1)
    assert sinc(0.0) == 1.0
    assert abs(sinc(math.pi)) < 1e-15
    # 0.1 / sin(0.1) = 1.0016686; at half the clock frequency (pi/2) / 1
    assert half_delay_magnitude(0.2) == pytest.approx(1.0016686, rel=TIGHT)
    assert half_delay_magnitude(math.pi) == pytest.approx(math.pi / 2, rel=TIGHT)
    assert half_delay_magnitude(0.0) == 1.0


# ----------------------------------------------------------------------------
# domain errors
# ----------------------------------------------------------------------------
NAN = float("nan")
INF = float("inf")


@pytest.mark.parametrize("function, arguments, name", [
    (feedback_factor,       (0.0, 1e-12),             "c1"),
    (feedback_factor,       (1e-12, -1e-12),          "c2"),
    (feedback_factor,       (1e-12, 1e-12, -1e-15),   "cin"),
    (feedback_factor,       (1e-12, NAN),             "c2"),
    (static_gain_min,       (0.0, 1e-3),              "alpha"),
    (static_gain_min,       (1.0001, 1e-3),           "alpha"),
    (static_gain_min,       (0.5, 0.0),               "eps"),
    (static_gain_min,       (0.5, 1.0),               "eps"),
    (static_error,          (0.0, 0.5),               "a0"),
    (static_error,          (1000, 1.5),              "alpha"),
    (gbw_min,               (-50e3, 0.5, 1e-3),       "fc"),
    (gbw_min,               (0.0, 0.5, 1e-3),         "fc"),
    (gbw_min,               (50e3, -0.5, 1e-3),       "alpha"),
    (gbw_min,               (50e3, 0.5, 1.5),         "eps"),
    (gbw_min,               (INF, 0.5, 1e-3),         "fc"),
    (dynamic_error,         (-1e6, 0.5, 1e-5),        "gbw"),
    (dynamic_error,         (1e6, 0.5, 0.0),          "ts"),
    (dynamic_error,         (1e6, 2.0, 1e-5),         "alpha"),
    (time_constants,        (0.0,),                   "eps"),
    (time_constants,        (1.0,),                   "eps"),
    (settling_time,         (-10e3, 1e-12, 1e-3),     "ron"),
    (settling_time,         (10e3, 0.0, 1e-3),        "c"),
    (settling_time,         (10e3, 1e-12, -1e-3),     "eps"),
    (ron_max,               (1e-12, 0.0, 1e-3),       "ts"),
    (ron_max,               (-1e-12, 70e-9, 1e-3),    "c"),
    (ron_max,               (1e-12, 70e-9, 2.0),      "eps"),
    (equivalent_resistance, (0.0, 50e3),              "c"),
    (equivalent_resistance, (1e-12, -50e3),           "fs"),
    (feedthrough_step,      (0.0, 1e-12, 3.3),        "cov"),
    (feedthrough_step,      (1e-15, 0.0, 3.3),        "c"),
    (feedthrough_step,      (1e-15, 1e-12, NAN),      "swing"),
    (injection_step,        (6e-15, 0.0),             "c"),
    (injection_step,        (6e-15, 1e-12, 0.0),      "share"),
    (injection_step,        (6e-15, 1e-12, 1.5),      "share"),
    (injection_step,        (INF, 1e-12),             "charge"),
    (sampled_noise,         (0.0, 100e3, 50e3),       "c"),
    (sampled_noise,         (1e-12, -100e3, 50e3),    "gbw"),
    (sampled_noise,         (1e-12, 100e3, 0.0),      "fc"),
    (sampled_noise,         (1e-12, 100e3, 50e3, -274.0), "temp_c"),
    (sampled_noise,         (1e-12, 100e3, 50e3, NAN), "temp_c"),
    (sinc,                  (INF,),                   "x"),
    (sinc,                  ("0.1",),                 "x"),
    (half_delay_magnitude,  (-0.1,),                  "omega_t"),
    (half_delay_magnitude,  (math.pi + 1e-9,),        "omega_t"),
    (half_delay_magnitude,  (NAN,),                   "omega_t"),
])
def test_domain(function, arguments, name):
    with pytest.raises(GonlayError, match=f"^{name} must"):
        function(*arguments)


@pytest.mark.parametrize("value", [True, "1p", None])
def test_non_numbers(value):
    with pytest.raises(GonlayError, match="^c1 must be a finite number"):
        feedback_factor(value, 1e-12)


def test_limits_themselves_pass():
    assert static_gain_min(1.0, 1e-3) == pytest.approx(1000, rel=TIGHT)
    assert injection_step(6e-15, 1e-12, share=1.0) > 0
    assert feedback_factor(1e-12, 1e-12, 0.0) == 0.5
    assert sampled_noise(1e-12, 25e3, 50e3, temp_c=-273.0) > 0


# ----------------------------------------------------------------------------
# worked values
# ----------------------------------------------------------------------------
def by_quantity(records):
    return {record.quantity: record for record in records}


def test_disagreements():
    wrong = worked.disagreements()
    assert len(wrong) == 2
    # sin(0.1)/0.1 = 0.99833 is no 0.997, and sin(0.05)/0.05 = 0.99958 rounds to 1.000, not 0.999
    assert set(by_quantity(wrong)) == {"sinc(0.1)", "sinc(0.05)"}


def test_every_section_present():
    assert {record.section for record in worked.check()} == {
        "Simple Calculations", "Switched Capacitor OPAMP Requirements", "Switched Capacitor Integrator"}


def test_recomputed_from_relations(monkeypatch):
    monkeypatch.setattr(relations, "sinc", lambda x: 1 - x * x / 3)
    # 1 - 0.01 / 3 = 0.99667 and 1 - 0.0025 / 3 = 0.99917 both round to the notes' figures
    assert worked.disagreements() == ()


@pytest.mark.parametrize("index", range(len(worked.check())))
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_tampered_record_disagrees(index, factor):
    # every tolerance must catch a factor of 2, the disagreeing records included
    record = worked.check()[index]
    exact = dataclasses.replace(record, notes=record.recomputed)
    assert exact.agrees
    assert not dataclasses.replace(exact, notes=exact.notes * factor).agrees


@pytest.mark.parametrize("quantity", ["time constants for 0.1 %", "A0 for 0.05 %, alpha 0.2"])
def test_tampered_table(quantity):
    records = list(worked.check())
    index = [record.quantity for record in records].index(quantity)
    records[index] = dataclasses.replace(records[index], notes=records[index].notes * 2)
    wrong = worked.disagreements(records)
    assert len(wrong) == 3
    assert records[index] in wrong
    assert f"section {records[index].section}, {quantity}: the notes give" in worked.report(records)


def test_tolerance_boundary():
    record = worked.Record("Simple Calculations", "test", "mV", 3e-3, 3e-3, 0.5e-3, "one digit")
    assert dataclasses.replace(record, recomputed=3.49e-3).agrees
    assert not dataclasses.replace(record, recomputed=3.51e-3).agrees
    assert not dataclasses.replace(record, recomputed=2.49e-3).agrees


def test_report():
    text = worked.report()
    lines = text.splitlines()
    assert lines[0].startswith("Worked values of Switched Capacitor Circuits (lecture notes)")

    # aligned columns: every row starts its cells where the heading does
    table = lines[2:2 + 1 + len(worked.check())]
    heading = table[0]
    starts = [heading.index(word) for word in ("quantity", "notes", "recomputed", "tolerance ", "agrees")]
    for row in table[1:]:
        for start in starts:
            assert row[start - 2:start] == "  " and row[start] != " "
    assert sum(row.split("  ")[0].strip() == "Switched Capacitor Integrator" for row in table) == 2

    listed = [line for line in lines if line.startswith("  Switched Capacitor Circuits (lecture notes), section")]
    assert len(listed) == 2
    assert all(line.endswith("Not used.") for line in listed)
    assert "sinc(0.1): the notes give 0.997, recomputed 0.99833" in text


def test_report_without_disagreements():
    records = [record for record in worked.check() if record.agrees]
    text = worked.report(records)
    assert "Every worked value agrees." in text
    assert "Not used." not in text
