# ----------------------------------------------------------------------------
# test_int_zero_bench.py  int_zero on ideal and transistor switches
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from gonlay.errors import GonlayError

import deck_cases
from deck_cases import deck_params, printed, rewritten

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "int_zero.sp"
CASES = ROOT / "tests" / "cases" / "int_zero"

TYPICAL = deck_cases.TYPICAL
FAST_HOT = {"process": "ff", "vdd": 1.32, "temp": 85}

DECK = deck_params(BENCH, ["vcm", "c1", "c2", "gain", "period", "tphase", "tedge"])
VCM = DECK["vcm"]
C1 = DECK["c1"]
C2 = DECK["c2"]
GAIN = DECK["gain"]

# ideal cells of the cases
RON = 10e3
LEAK = 10e-12

# hand model against ngspice, where a window without its gap moves s3 by 5 %
TOLERANCE = 1e-3

PARAM = r"^(\.param\s+{}\s*=\s*)\S+"


# ----------------------------------------------------------------------------
# clock instants of the bench
# ----------------------------------------------------------------------------
# Every ideal switch changes state halfway through its clock edge.
PERIOD = DECK["period"]
PHASE = DECK["tphase"]
HALF_EDGE = DECK["tedge"] / 2

RELEASE = PERIOD / 2 + PHASE + HALF_EDGE          # rst falls
S3_CLOSES = PERIOD + HALF_EDGE                    # first p1 rises
S3_OPENS = PERIOD + PHASE + HALF_EDGE             # first p1 falls
FIRST_READ = 1.5 * PERIOD + PHASE - 50e-9         # 50 ns before the first p2 falls

# Leak into vg counts for the whole cycle. s3's leak into c1t counts from s3
# opening to s4 opening, the 0.5 us gap after phase 1 and the 9.5 us of phase
# 2. What comes in after s4 opens goes to vcm when s3 closes again.
VG_WINDOW = PERIOD
TOP_WINDOW = (1.5 * PERIOD + PHASE + HALF_EDGE) - S3_OPENS


# ----------------------------------------------------------------------------
# hand model
# ----------------------------------------------------------------------------
def readings(first, per_cycle, c2=C2, start=0.0):
    """vo - vcm at the eight readings, from the charge into vg up to the first and in each cycle.

    The OTA holds vg at vcm - x / gain (x = vo - vcm), so C2 takes the charge
    with 1 + 1 / gain and C1 with 1 / gain in phase 2. Every phase 2 C1 also
    carries C1 x / gain out of vg, which shrinks each step as vo moves away.
    """
    capacitance = c2 * (1 + 1 / GAIN) + C1 / GAIN
    x = start - first / capacitance
    found = [x]
    for _ in range(7):
        x -= (per_cycle + C1 * x / GAIN) / capacitance
        found.append(x)
    return found


def hand(first, per_cycle, c2=C2, start=0.0):
    levels = readings(first, per_cycle, c2, start)
    return {"first_mv": levels[0] * 1e3, "delta_mv": (levels[-1] - levels[0]) / 7 * 1e3}


def all_leak(leak, c2=C2):
    # Before p1 first closes, the c1t island floats on the 1e15 ohm of s3 and
    # s4 and feeds half of s3's leak into vg once reset lets go. While reset
    # is closed, the leak into vg flows to vo through its 10 kohm.
    first = (2 * leak * (FIRST_READ - RELEASE) + leak * (FIRST_READ - S3_OPENS)
             + leak / 2 * (S3_CLOSES - RELEASE))
    per_cycle = 2 * leak * VG_WINDOW + leak * TOP_WINDOW
    return hand(first, per_cycle, c2, start=-2 * leak * RON)


def near(measured, expected):
    assert set(measured) == set(expected)
    for name, value in expected.items():
        assert measured[name] == pytest.approx(value, rel=TOLERANCE), name


def test_hand_windows():
    assert VG_WINDOW == pytest.approx(20e-6)
    assert TOP_WINDOW == pytest.approx(10e-6)
    assert FIRST_READ - RELEASE == pytest.approx(19.9475e-6)
    assert all_leak(LEAK)["delta_mv"] == pytest.approx(-0.5, rel=5e-3)


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------
def figures(case, folder, corner=TYPICAL, bench=BENCH):
    return deck_cases.figures(bench, case, folder, corner)


def refused(case, folder, message):
    return deck_cases.refused(BENCH, case, folder, message)


def with_values(tmp_path, source, **values):
    case = source
    for number, (name, value) in enumerate(values.items()):
        case = rewritten(case, tmp_path / f"case{number}.spice", PARAM.format(name), value)
    return case


# ----------------------------------------------------------------------------
# ideal references
# ----------------------------------------------------------------------------
def test_zero_input(tmp_path):
    measured = figures(CASES / "ideal.spice", tmp_path / "run")
    assert set(measured) == {"delta_mv", "first_mv"}
    assert abs(measured["delta_mv"]) < 1e-3
    assert abs(measured["first_mv"]) < 1e-3


@pytest.mark.parametrize("leak", ["10p", "-10p"])
def test_leak_into_every_b(tmp_path, leak):
    case = with_values(tmp_path, CASES / "leak.spice", leak=leak)
    measured = figures(case, tmp_path / "run")
    near(measured, all_leak(float(leak[:-1]) * 1e-12))


def test_leak_with_c2_doubled(tmp_path):
    bench = rewritten(BENCH, tmp_path / BENCH.name, PARAM.format("c2"), "2p")
    measured = figures(CASES / "leak.spice", tmp_path / "run", bench=bench)
    near(measured, all_leak(LEAK, c2=2 * C2))
    assert measured["delta_mv"] == pytest.approx(all_leak(LEAK)["delta_mv"] / 2, rel=5e-3)


# The reset gate's b is vg for the whole cycle and s3's only for TOP_WINDOW,
# so the two single leaks are 2:1.
def test_leak_windows(tmp_path):
    reset = figures(CASES / "leak_reset.spice", tmp_path / "reset")
    near(reset, hand(LEAK * (FIRST_READ - RELEASE), LEAK * VG_WINDOW, start=-LEAK * RON))

    s3 = figures(CASES / "leak_s3.spice", tmp_path / "s3")
    near(s3, hand(LEAK * (FIRST_READ - S3_OPENS), LEAK * TOP_WINDOW))

    assert reset["delta_mv"] / s3["delta_mv"] == pytest.approx(VG_WINDOW / TOP_WINDOW, rel=2e-3)


@pytest.mark.parametrize("charge", ["0.3f", "-0.3f"])
def test_charge_per_cycle(tmp_path, charge):
    case = with_values(tmp_path, CASES / "dump.spice", charge=charge)
    measured = figures(case, tmp_path / "run")
    charge = float(charge[:-1]) * 1e-15
    near(measured, hand(charge, charge))
    assert measured["delta_mv"] == pytest.approx(-charge / C2 * 1e3, rel=5e-3)


# ----------------------------------------------------------------------------
# limits and refusals
# ----------------------------------------------------------------------------
# A charge of 49 fC before the first reading leaves vout[1] 48.95 mV from vcm,
# one of 51 fC 50.95 mV.
@pytest.mark.parametrize("charge", ["49f", "-49f"])
def test_first_inside(tmp_path, charge):
    case = with_values(tmp_path, CASES / "dump.spice", charge=charge)
    measured = figures(case, tmp_path / "run")
    charge = float(charge[:-1]) * 1e-15
    near(measured, hand(charge, charge))


@pytest.mark.parametrize("charge", ["51f", "-51f"])
def test_first_outside(tmp_path, charge):
    case = with_values(tmp_path, CASES / "dump.spice", charge=charge)
    text = refused(case, tmp_path / "run", "mV from vcm, more than 50 mV, so no delta")
    charge = float(charge[:-1]) * 1e-15
    [first] = printed(text, r"vout\[1\] is (\S+) mV")
    assert first == pytest.approx(hand(charge, charge)["first_mv"], rel=TOLERANCE)


def excursion(charge, target):
    """swing that takes vo to target in the cycle where it goes furthest.

    The swing leaves from the level after that cycle's charge and comes back
    before the reading.
    """
    capacitance = C2 * (1 + 1 / GAIN) + C1 / GAIN
    levels = readings(charge, charge)
    level = min(levels) if target < VCM else max(levels)
    return (VCM + level - target) * capacitance, levels.index(level) + 1


# The charge makes vo drift 40 mV a cycle, so the swing reaches furthest in
# the first cycle for one sign and in the last for the other. ngspice leaves
# about 1e-4 of each swing behind at its default tolerances, which moves the
# extreme by up to 0.3 mV and delta by a few tenths of a percent.
SWING_TOLERANCE_V = 0.5e-3
SWING_TOLERANCE = 1e-2
RANGE_CASES = [("40f", "low", 8), ("-40f", "low", 1), ("-40f", "high", 8), ("40f", "high", 1)]
RANGE_IDS = ["low_last", "low_first", "high_last", "high_first"]


@pytest.mark.parametrize("charge, side, cycle", RANGE_CASES, ids=RANGE_IDS)
@pytest.mark.parametrize("past", [1e-3, -1e-3], ids=["outside", "inside"])
def test_range(tmp_path, charge, side, cycle, past):
    low = side == "low"
    target = -past if low else TYPICAL["vdd"] + past
    swing, found = excursion(float(charge[:-1]) * 1e-15, target)
    assert found == cycle
    case = with_values(tmp_path, CASES / "dump.spice", charge=charge, swing=f"{swing:.9g}")

    if past > 0:
        text = refused(case, tmp_path / "run", "V, outside 0 to vdd, so no delta")
        lowest, highest = printed(text, r"vo spans (\S+) to (\S+) V")
        reached = lowest if low else highest
        assert reached == pytest.approx(target, abs=SWING_TOLERANCE_V)
    else:
        measured = figures(case, tmp_path / "run")
        charge = float(charge[:-1]) * 1e-15
        expected = hand(charge, charge)
        assert set(measured) == set(expected)
        for name, value in expected.items():
            assert measured[name] == pytest.approx(value, rel=SWING_TOLERANCE), name


def test_missing_tgate_vg(tmp_path):
    with pytest.raises(GonlayError, match="exited with"):
        figures(CASES / "no_tgate_vg.spice", tmp_path / "run")
    assert "unknown subckt" in (tmp_path / "run" / "ngspice.log").read_text()


def test_tgate_vg_short_of_a_port(tmp_path):
    with pytest.raises(GonlayError, match="exited with"):
        figures(CASES / "short_port.spice", tmp_path / "run")
    assert "Too many parameters" in (tmp_path / "run" / "ngspice.log").read_text()


# ----------------------------------------------------------------------------
# transistor switches
# ----------------------------------------------------------------------------
# a smoke test, so only bounds that hold for any workable switch are asserted
@pytest.mark.parametrize("corner", [TYPICAL, FAST_HOT], ids=["typical", "fast_hot"])
def test_transistor_switches(tmp_path, corner):
    measured = figures(CASES / "transistor.spice", tmp_path / "run", corner)
    assert set(measured) == {"delta_mv", "first_mv"}
    assert abs(measured["delta_mv"]) < 0.3
    if corner is FAST_HOT:
        assert measured["delta_mv"] < 0
