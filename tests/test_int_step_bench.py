# ----------------------------------------------------------------------------
# test_int_step_bench.py  int_step on ideal reference integrators
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from gonlay.errors import GonlayError

import deck_cases
from deck_cases import deck_params, printed, rewritten
from ideal_integrator import case_params, rail_reached, rail_target, readings, solved, swung

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "int_step.sp"
CASES = ROOT / "tests" / "cases" / "int_step"
IDEAL = CASES / "ideal.spice"

TYPICAL = deck_cases.TYPICAL
SLOW = {"process": "ss", "vdd": 1.08, "temp": 85, "cap": "wcs"}

DECK = deck_params(BENCH, ["vcm", "ibias", "ratio", "step1", "step2", "step3", "step4",
                           "period", "tphase"])
VCM = DECK["vcm"]
RATIO = DECK["ratio"]
STEPS = tuple(DECK[f"step{number}"] for number in range(1, 5))

CASE = case_params(IDEAL)
GAIN = CASE["gain"]
C1 = CASE["c1"]
C2 = CASE["c2"]

# the switches of the ideal cases
RON = 10e3

# ngspice against the hand model, in % of a step and relative
PCT_TOLERANCE = 1e-4
TOLERANCE = 1e-3

PARAM = r"^(\.param\s+{}\s*=\s*)\S+"
STEP_NAMES = [f"step{number}_error_pct" for number in range(1, 5)]


# ----------------------------------------------------------------------------
# hand model
# ----------------------------------------------------------------------------
def levels(steps=STEPS, offset=0.0, dump=0.0, c1=C1, shift=0.0, dump_cycle=0):
    """vout - vcm at each reading, the four steps and the zero-input cycle after them."""
    inputs = [value + shift for value in (*steps, 0.0)]
    return readings(inputs, GAIN, c1 / C2, offset, dump, C2, dump_cycle)


def hand(steps=STEPS, **case):
    """Figures of the deck on an ideal case, each step against the deck's own ratio."""
    found = levels(steps, **case)
    count = len(steps)
    drift = found[count + 1] - found[count]
    errors, nets = [], []
    for before, after, step in zip(found, found[1:count + 1], steps):
        errors.append(((after - before) / (step * RATIO) - 1) * 100)
        nets.append(((after - before - drift) / (step * RATIO) - 1) * 100)
    figures = dict(zip(STEP_NAMES, errors))
    figures["gain_error_pct"] = max(errors, key=abs)
    figures["net_gain_error_pct"] = max(nets, key=abs)
    figures["zero_cycle_mv"] = drift * 1e3
    figures["first_mv"] = found[0] * 1e3
    return figures


def near(measured, expected):
    for name, value in expected.items():
        assert measured[name] == pytest.approx(value, rel=TOLERANCE, abs=PCT_TOLERANCE), name


def test_hand_model():
    shortfall = hand((0.2,))["step1_error_pct"]
    assert shortfall == pytest.approx(-(1 + C1 / C2) / GAIN * 100, rel=5e-3)
    assert hand((-0.2,))["step1_error_pct"] == pytest.approx(shortfall, rel=1e-9)
    # a step from vout = vcm + 0.2 V falls short by about half as much
    assert hand()["step2_error_pct"] == pytest.approx(shortfall / 2, rel=5e-3)


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------
def with_values(tmp_path, source, **values):
    case = source
    for number, (name, value) in enumerate(values.items()):
        case = rewritten(case, tmp_path / f"case{number}.spice", PARAM.format(name), value)
    return case


def with_steps(tmp_path, steps):
    bench = BENCH
    for number, value in enumerate(steps, start=1):
        bench = rewritten(bench, tmp_path / f"bench{number}.sp", PARAM.format(f"step{number}"), f"{value:g}")
    return bench


def figures(case, folder, corner=TYPICAL, bench=BENCH):
    measured = deck_cases.figures(bench, case, folder, corner)
    assert set(measured) == {*STEP_NAMES, "gain_error_pct", "net_gain_error_pct", "zero_cycle_mv",
                             "isupply_ua", "first_mv"}
    return measured


def refused(case, folder, message, bench=BENCH):
    return deck_cases.refused(bench, case, folder, message)


# ----------------------------------------------------------------------------
# step errors
# ----------------------------------------------------------------------------
# Each step is held to a tenth of its own shortfall, about 0.2 % from vcm and
# 0.1 % back towards it, so a factor of 2, a swapped sign or the -200 % of a
# step divided without its sign shows.
@pytest.mark.parametrize("steps", [STEPS, tuple(-value for value in STEPS)], ids=["plus_first", "minus_first"])
def test_finite_gain(tmp_path, steps):
    bench = with_steps(tmp_path, steps)
    measured = figures(IDEAL, tmp_path / "run", bench=bench)
    expected = hand(steps)
    for name in [*STEP_NAMES, "gain_error_pct"]:
        assert measured[name] == pytest.approx(expected[name], abs=abs(expected[name]) / 10), name
    assert measured["step1_error_pct"] == pytest.approx(-0.2, abs=0.02)
    assert measured["step3_error_pct"] == pytest.approx(-0.2, abs=0.02)
    assert abs(measured["first_mv"]) < 1e-6


# The offset adds offset C1/C2 to every step, for or against its sign, so the
# worst step can be first, last or between, and of either sign.
WORST_CASES = [("1m", (0.1, -0.2, -0.2, 0.2), 1), ("1m", (0.2, -0.2, -0.2, 0.1), 4),
               ("-1m", (0.1, -0.2, -0.2, 0.2), 1), ("-1m", (0.2, -0.2, -0.2, 0.1), 4),
               ("-1m", (0.2, -0.1, -0.2, 0.2), 2), ("1m", STEPS, 3)]
WORST_IDS = ["plus_first", "plus_last", "minus_first", "minus_last", "plus_second", "minus_third"]


@pytest.mark.parametrize("offset, steps, worst", WORST_CASES, ids=WORST_IDS)
def test_worst_step(tmp_path, offset, steps, worst):
    expected = hand(steps, offset=float(offset[:-1]) * 1e-3)
    assert expected["gain_error_pct"] == expected[f"step{worst}_error_pct"]
    others = [abs(expected[name]) for name in STEP_NAMES if name != f"step{worst}_error_pct"]
    assert abs(expected["gain_error_pct"]) > max(others) + 0.05

    case = with_values(tmp_path, IDEAL, offset=offset)
    measured = figures(case, tmp_path / "run", bench=with_steps(tmp_path, steps))
    near(measured, expected)


# The reference ratio is the deck's, so a cell with C1 = 2 C2 reads about +100 %.
def test_ratio_of_the_deck(tmp_path):
    case = with_values(tmp_path, IDEAL, c1="2p")
    measured = figures(case, tmp_path / "run")
    expected = hand(c1=2e-12)
    near(measured, expected)
    assert measured["gain_error_pct"] == pytest.approx(100, abs=1)


# A charge into vg after reset falls moves vout after vout[0] is read, so it
# shows in the first step alone.
@pytest.mark.parametrize("dump", ["10f", "-10f"])
def test_charge_after_reset(tmp_path, dump):
    charge = float(dump[:-1]) * 1e-15
    case = with_values(tmp_path, IDEAL, dump=dump)
    measured = figures(case, tmp_path / "run")
    expected = hand(dump=charge)
    near(measured, expected)
    assert abs(measured["first_mv"]) < 1e-6
    assert measured["step1_error_pct"] == pytest.approx(-charge / C2 / STEPS[0] * 100 - 0.2, abs=0.02)


# ----------------------------------------------------------------------------
# step errors less the zero-input cycle
# ----------------------------------------------------------------------------
# An offset of 2 mV moves every raw step by about 1 % and leaves the net
# figure at the finite gain's -0.2 %.
@pytest.mark.parametrize("offset", ["2m", "-2m"])
def test_offset_taken_out(tmp_path, offset):
    case = with_values(tmp_path, IDEAL, offset=offset)
    measured = figures(case, tmp_path / "run")
    expected = hand(offset=float(offset[:-1]) * 1e-3)
    near(measured, expected)
    assert abs(measured["gain_error_pct"]) > 1.0
    assert measured["net_gain_error_pct"] == pytest.approx(hand()["net_gain_error_pct"], abs=0.01)
    assert measured["zero_cycle_mv"] == pytest.approx(float(offset[:-1]), rel=0.01)


# A charge into vg in the gap before step 1 or step 4 moves that step alone by
# 5 %, so the worst net step is the first or the last, of either sign.
@pytest.mark.parametrize("dump", ["10f", "-10f"])
@pytest.mark.parametrize("cycle", [1, 4])
def test_worst_net_step(tmp_path, dump, cycle):
    at = f"{cycle * DECK['period'] - 0.4e-6:.6g}"
    case = with_values(tmp_path, IDEAL, dump=dump, dump_at=at)
    measured = figures(case, tmp_path / "run")
    charge = float(dump[:-1]) * 1e-15
    expected = hand(dump=charge, dump_cycle=cycle - 1)
    near(measured, expected)
    step = STEPS[cycle - 1]
    assert measured["net_gain_error_pct"] == pytest.approx(-charge / C2 / step * 100, abs=0.3)


# A charge in the gap before the zero-input cycle is all of its change, and is
# taken out of every step against that step's sign.
@pytest.mark.parametrize("dump", ["5f", "-5f"])
def test_zero_cycle_charge(tmp_path, dump):
    at = f"{5 * DECK['period'] - 0.4e-6:.6g}"
    case = with_values(tmp_path, IDEAL, dump=dump, dump_at=at)
    measured = figures(case, tmp_path / "run")
    charge = float(dump[:-1]) * 1e-15
    expected = hand(dump=charge, dump_cycle=4)
    near(measured, expected)
    assert measured["zero_cycle_mv"] == pytest.approx(-charge / C2 * 1e3, rel=0.01)
    assert measured["gain_error_pct"] == pytest.approx(hand()["gain_error_pct"], abs=1e-3)
    # a +0.2 V step gains what a -0.2 V step loses
    assert measured["net_gain_error_pct"] == pytest.approx(-abs(charge) / C2 / 0.2 * 100 - 0.2, abs=0.05)


# ----------------------------------------------------------------------------
# supply current
# ----------------------------------------------------------------------------
def test_reference_current_alone(tmp_path):
    measured = figures(IDEAL, tmp_path / "run")
    assert measured["isupply_ua"] == pytest.approx(DECK["ibias"] * 1e6, rel=TOLERANCE)


@pytest.mark.parametrize("corner", [TYPICAL, SLOW], ids=["typical", "slow"])
def test_resistor_from_vdd(tmp_path, corner):
    case = with_values(tmp_path, IDEAL, load="1meg")
    measured = figures(case, tmp_path / "run", corner)
    expected = (DECK["ibias"] + corner["vdd"] / 1e6) * 1e6
    assert measured["isupply_ua"] == pytest.approx(expected, rel=TOLERANCE)


# The gated load draws through a closed switch for exactly one phase, 9.5 us
# of the 20 us cycle, and the early current ends before the last cycle starts.
def test_last_whole_cycle(tmp_path):
    case = with_values(tmp_path, IDEAL, gated="600k", early="5u")
    measured = figures(case, tmp_path / "run")
    gated = TYPICAL["vdd"] / (600e3 + RON) * DECK["tphase"] / DECK["period"]
    assert measured["isupply_ua"] == pytest.approx((DECK["ibias"] + gated) * 1e6, rel=TOLERANCE)


# ----------------------------------------------------------------------------
# limits and refusals
# ----------------------------------------------------------------------------
# The offset holds vout[0] at offset x gain / (1 + gain), 48.95 mV for 49 mV.
@pytest.mark.parametrize("offset", ["49m", "-49m"])
def test_first_inside(tmp_path, offset):
    case = with_values(tmp_path, IDEAL, offset=offset)
    measured = figures(case, tmp_path / "run")
    near(measured, hand(offset=float(offset[:-1]) * 1e-3))


@pytest.mark.parametrize("offset", ["51m", "-51m"])
def test_first_outside(tmp_path, offset):
    case = with_values(tmp_path, IDEAL, offset=offset)
    text = refused(case, tmp_path / "run", "mV from vcm, more than 50 mV, so no figures")
    [first] = printed(text, r"vout\[0\] is (\S+) mV")
    assert first == pytest.approx(hand(offset=float(offset[:-1]) * 1e-3)["first_mv"], rel=TOLERANCE)


def judged(case, folder, side, past, target, expected):
    """A run past a rail gives no figures and prints how far vout went; one short of it is read."""
    if past > 0:
        text = refused(case, folder, "V, outside 0 to vdd, so no figures")
        assert rail_reached(text, side) == pytest.approx(VCM + target, abs=0.2e-3)
    else:
        near(figures(case, folder), expected)


# vin moved by shift on every sample takes the highest or lowest reading to the target.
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
    held = levels()[3]
    swing = (target - held) * (1 + GAIN) / GAIN
    assert swung(held, swing, GAIN) == pytest.approx(target, abs=1e-9)
    case = with_values(tmp_path, IDEAL, swing=f"{swing:.12g}")

    judged(case, tmp_path / "run", side, past, target, hand())


def test_missing_integrator(tmp_path):
    case = tmp_path / "renamed.spice"
    case.write_text(IDEAL.read_text().replace("integrator", "integrator_old"))
    with pytest.raises(GonlayError, match="exited with"):
        deck_cases.figures(BENCH, case, tmp_path / "run")
    assert "unknown subckt" in (tmp_path / "run" / "ngspice.log").read_text()


def test_integrator_short_of_a_port(tmp_path):
    case = tmp_path / "short.spice"
    text = IDEAL.read_text()
    case.write_text(text.replace("rst rstb\n", "rst\n", 1))
    assert case.read_text() != text
    with pytest.raises(GonlayError, match="exited with"):
        deck_cases.figures(BENCH, case, tmp_path / "run")
    assert "Too many parameters" in (tmp_path / "run" / "ngspice.log").read_text()
