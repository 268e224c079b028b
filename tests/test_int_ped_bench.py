# ----------------------------------------------------------------------------
# test_int_ped_bench.py  int_ped on ideal reference integrators
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from gonlay.errors import GonlayError

import deck_cases
from deck_cases import deck_params, printed, rewritten
from ideal_integrator import case_params, rail_reached, rail_target, readings, solved, swung

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "int_ped.sp"
CASES = ROOT / "tests" / "cases" / "int_ped"
IDEAL = CASES / "ideal.spice"

TYPICAL = deck_cases.TYPICAL

DECK = deck_params(BENCH, ["vcm"])
VCM = DECK["vcm"]
CYCLES = 8

CASE = case_params(IDEAL)
GAIN = CASE["gain"]
C1 = CASE["c1"]
C2 = CASE["c2"]

TOLERANCE = 1e-3
PARAM = r"^(\.param\s+{}\s*=\s*)\S+"


# ----------------------------------------------------------------------------
# hand model
# ----------------------------------------------------------------------------
def levels(offset=0.0, dump=0.0, c1=C1, shift=0.0):
    return readings([shift] * CYCLES, GAIN, c1 / C2, offset, dump, C2)


def hand(**case):
    found = levels(**case)
    return {"pedestal_mv": (found[CYCLES] - found[1]) / (CYCLES - 1) * 1e3, "first_mv": found[0] * 1e3}


def near(measured, expected):
    assert set(measured) == set(expected)
    for name, value in expected.items():
        assert measured[name] == pytest.approx(value, rel=TOLERANCE, abs=1e-6), name


def test_hand_model():
    # each cycle adds offset C1/C2 less the drift of vout towards gain x offset
    assert hand(offset=1e-3)["pedestal_mv"] == pytest.approx(1.0, rel=1e-2)
    assert hand(offset=-1e-3)["pedestal_mv"] == pytest.approx(-1.0, rel=1e-2)
    assert hand(offset=1e-3, c1=2e-12)["pedestal_mv"] == pytest.approx(2.0, rel=2e-2)


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------
def with_values(tmp_path, source, **values):
    case = source
    for number, (name, value) in enumerate(values.items()):
        case = rewritten(case, tmp_path / f"case{number}.spice", PARAM.format(name), value)
    return case


def figures(case, folder, corner=TYPICAL):
    return deck_cases.figures(BENCH, case, folder, corner)


def refused(case, folder, message):
    return deck_cases.refused(BENCH, case, folder, message)


# ----------------------------------------------------------------------------
# pedestal
# ----------------------------------------------------------------------------
def test_zero_input(tmp_path):
    measured = figures(IDEAL, tmp_path / "run")
    near(measured, {"pedestal_mv": 0.0, "first_mv": 0.0})


# An offset at the OTA's + input raises vg, and C1 carries offset x C1 out of
# vg in every phase 2, so vout rises by about offset C1/C2 a cycle.
@pytest.mark.parametrize("offset", ["0.5m", "-0.5m", "2m", "-2m"])
def test_offset(tmp_path, offset):
    value = float(offset[:-1]) * 1e-3
    case = with_values(tmp_path, IDEAL, offset=offset)
    measured = figures(case, tmp_path / "run")
    near(measured, hand(offset=value))
    assert measured["pedestal_mv"] == pytest.approx(value * C1 / C2 * 1e3, rel=2e-2)


def test_offset_with_c1_doubled(tmp_path):
    case = with_values(tmp_path, IDEAL, offset="1m", c1="2p")
    measured = figures(case, tmp_path / "run")
    near(measured, hand(offset=1e-3, c1=2e-12))
    assert measured["pedestal_mv"] == pytest.approx(2.0, rel=2e-2)


# A charge into vg after reset falls moves every reading from vout[1] on by
# the same amount, so the pedestal, which starts at vout[1], leaves it out. It
# keeps only the drift of vout back towards vcm, 10 uV a cycle for 10 fC,
# where a pedestal counted from vout[0] would read 1.4 mV.
@pytest.mark.parametrize("dump", ["10f", "-10f"])
def test_charge_after_reset(tmp_path, dump):
    charge = float(dump[:-1]) * 1e-15
    case = with_values(tmp_path, IDEAL, dump=dump)
    measured = figures(case, tmp_path / "run")
    near(measured, hand(dump=charge))
    assert abs(measured["pedestal_mv"]) < 0.02


# ----------------------------------------------------------------------------
# limits and refusals
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("offset", ["49m", "-49m"])
def test_first_inside(tmp_path, offset):
    case = with_values(tmp_path, IDEAL, offset=offset)
    measured = figures(case, tmp_path / "run")
    near(measured, hand(offset=float(offset[:-1]) * 1e-3))


@pytest.mark.parametrize("offset", ["51m", "-51m"])
def test_first_outside(tmp_path, offset):
    case = with_values(tmp_path, IDEAL, offset=offset)
    text = refused(case, tmp_path / "run", "mV from vcm, more than 50 mV, so no pedestal")
    [first] = printed(text, r"vout\[0\] is (\S+) mV")
    assert first == pytest.approx(hand(offset=float(offset[:-1]) * 1e-3)["first_mv"], rel=TOLERANCE)


def judged(case, folder, side, past, target, expected):
    """A run past a rail gives no figures and prints how far vout went; one short of it is read."""
    if past > 0:
        text = refused(case, folder, "V, outside 0 to vdd, so no pedestal")
        assert rail_reached(text, side) == pytest.approx(VCM + target, abs=0.2e-3)
    else:
        near(figures(case, folder), expected)


# vin moved by shift on every sample takes the last reading to the target.
@pytest.mark.parametrize("side", ["high", "low"])
@pytest.mark.parametrize("past", [1e-3, -1e-3], ids=["outside", "inside"])
def test_reading_past_a_rail(tmp_path, side, past):
    target = rail_target(side, past, TYPICAL["vdd"], VCM)
    pick = max if side == "high" else min
    shift = solved(lambda value: pick(levels(shift=value)), target, -1.0, 1.0)
    case = with_values(tmp_path, IDEAL, shift=f"{shift:.12g}")

    judged(case, tmp_path / "run", side, past, target, hand(shift=shift))


# A swing of the offset in the last phase 1 takes vout past a rail and back
# between two readings.
@pytest.mark.parametrize("side", ["high", "low"])
@pytest.mark.parametrize("past", [1e-3, -1e-3], ids=["outside", "inside"])
def test_swing_past_a_rail(tmp_path, side, past):
    target = rail_target(side, past, TYPICAL["vdd"], VCM)
    held = levels()[CYCLES - 1]
    swing = (target - held) * (1 + GAIN) / GAIN
    assert swung(held, swing, GAIN) == pytest.approx(target, abs=1e-9)
    case = with_values(tmp_path, IDEAL, swing=f"{swing:.12g}")

    judged(case, tmp_path / "run", side, past, target, hand())


def test_missing_integrator(tmp_path):
    case = tmp_path / "renamed.spice"
    case.write_text(IDEAL.read_text().replace("integrator", "integrator_old"))
    with pytest.raises(GonlayError, match="exited with"):
        figures(case, tmp_path / "run")
    assert "unknown subckt" in (tmp_path / "run" / "ngspice.log").read_text()


def test_integrator_short_of_a_port(tmp_path):
    case = tmp_path / "short.spice"
    text = IDEAL.read_text()
    case.write_text(text.replace("rst rstb\n", "rst\n", 1))
    assert case.read_text() != text
    with pytest.raises(GonlayError, match="exited with"):
        figures(case, tmp_path / "run")
    assert "Too many parameters" in (tmp_path / "run" / "ngspice.log").read_text()
