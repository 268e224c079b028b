# ----------------------------------------------------------------------------
# test_tgate_benches.py  tgate_ron, tgate_inj and tgate_leak on ideal switches
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest
import yaml

from gonlay.errors import GonlayError

import deck_cases
from deck_cases import deck_params, figures, log_of, refused, rewritten

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
RON = BENCHES / "tgate_ron.sp"
INJ = BENCHES / "tgate_inj.sp"
LEAK = BENCHES / "tgate_leak.sp"
CASES = ROOT / "tests" / "cases" / "tgate_benches"
TRANSISTOR = CASES / "transistor.spice"
DESIGN = ROOT / "designs" / "integrator.yaml"

TYPICAL = deck_cases.TYPICAL
HOT = {"process": "ff", "vdd": 1.32, "temp": 85}

PORTS = ["clk", "clkb", "vdd", "vss"]


def printed(text, pattern):
    return deck_cases.printed(text, pattern)[0]


def instances(bench):
    return [line.split() for line in bench.read_text().splitlines() if re.match(r"x\S*\s", line)]


def value_of(name):
    """Pattern of the value on one element line of a case."""
    return rf"^({name}\s+.*\s)\S+$"


# ----------------------------------------------------------------------------
# deck structure
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("bench", [RON, INJ, LEAK], ids=["ron", "inj", "leak"])
def test_bench_follows_the_design(bench):
    design = yaml.safe_load(DESIGN.read_text())
    assert deck_params(bench, ["vcm"])["vcm"] == pytest.approx(design["vcm_v"])


@pytest.mark.parametrize("bench", [RON, INJ])
def test_one_switch(bench):
    lines = instances(bench)
    assert len(lines) == 1
    name, a, b, *ports, cell = lines[0]
    assert (name, ports, cell) == ("xdut", PORTS, "tgate")
    assert (a, b) == ("a", "b")


def test_leak_switches():
    lines = instances(LEAK)
    assert [line[0] for line in lines] == ["xlow", "xhigh"]
    for name, a, b, *ports, cell in lines:
        assert (ports, cell) == (PORTS, "tgate")
    assert [line[1:3] for line in lines] == [["low", "hold_low"], ["high", "hold_high"]]


def test_hold_capacitors():
    assert deck_params(INJ, ["chold"])["chold"] == pytest.approx(1e-12)
    assert deck_params(LEAK, ["chold"])["chold"] == pytest.approx(1e-12)
    assert re.search(r"^\.param\s+vin\s*=\s*\{vdd/2\}\s", INJ.read_text(), re.MULTILINE)


def test_sweep_step_at_the_highest_supply():
    assert HOT["vdd"] / deck_params(RON, ["steps"])["steps"] <= 5e-3


# The name is swapped later by rewriting the last word of every switch line.
@pytest.mark.parametrize("bench, case, expected", [
    (RON, "ron_rising", {"ron_peak_kohm": 64.0, "vin_peak_v": 1.2, "ron_vcm_kohm": 51.0}),
    (INJ, "inj_plus", {"pedestal_mv": 1.0}),
    (LEAK, "leak_plus", {"droop_low_mv": 0.1, "droop_high_mv": 0.1, "droop_mv": 0.1}),
], ids=["ron", "inj", "leak"])
def test_switch_renamed(tmp_path, bench, case, expected):
    lines = bench.read_text().splitlines()
    renamed = [re.sub(r"\btgate$", "tgate_vg", line) if re.match(r"x\S*\s", line) else line
               for line in lines]
    assert sum(old != new for old, new in zip(lines, renamed)) == len(instances(bench))
    deck = tmp_path / bench.name
    deck.write_text("\n".join(renamed) + "\n")

    cell = rewritten(CASES / f"{case}.spice", tmp_path / "opened.spice", r"^(\.subckt\s+)tgate",
                     "tgate_vg")
    cell = rewritten(cell, tmp_path / "cell.spice", r"^(\.ends\s+)tgate", "tgate_vg")
    assert figures(deck, cell, tmp_path / "run") == pytest.approx(expected, rel=2e-3)


# ----------------------------------------------------------------------------
# missing and garbled cells
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("bench", [RON, INJ, LEAK], ids=["ron", "inj", "leak"])
def test_cell_not_found(tmp_path, bench):
    with pytest.raises(GonlayError, match="exited with"):
        figures(bench, CASES / "misnamed.spice", tmp_path / "run")
    assert "unknown subckt" in (tmp_path / "run" / "ngspice.log").read_text()


@pytest.mark.parametrize("bench", [RON, INJ, LEAK], ids=["ron", "inj", "leak"])
def test_cell_garbled(tmp_path, bench):
    with pytest.raises(GonlayError, match="not a valid resistor"):
        figures(bench, CASES / "garbled.spice", tmp_path / "run")


def test_cell_file_missing(tmp_path):
    with pytest.raises(GonlayError, match="cell netlist not found"):
        figures(RON, CASES / "absent.spice", tmp_path / "run")
    assert not (tmp_path / "run").exists()


# ----------------------------------------------------------------------------
# tgate_ron
# ----------------------------------------------------------------------------
# ngspice prints six digits, and a 0.1 % shift must show
RON_TOLERANCE = 1e-3


def test_ron_resistor(tmp_path):
    measured = figures(RON, CASES / "ron_50k.spice", tmp_path / "run")
    assert measured["ron_peak_kohm"] == pytest.approx(50.0, rel=RON_TOLERANCE)
    assert measured["ron_vcm_kohm"] == pytest.approx(50.0, rel=RON_TOLERANCE)
    assert 0 <= measured["vin_peak_v"] <= TYPICAL["vdd"]


# Two bumps of 40 and 20 kohm on 50 kohm, the larger one first low, then high
@pytest.mark.parametrize("case, place", [("ron_bump_low", 0.3), ("ron_bump_high", 0.9)])
def test_ron_peak_picked(tmp_path, case, place):
    measured = figures(RON, CASES / f"{case}.spice", tmp_path / "run")
    assert measured == {
        "ron_peak_kohm": pytest.approx(90.0, rel=RON_TOLERANCE),
        "vin_peak_v": pytest.approx(place, abs=1e-6),
        "ron_vcm_kohm": pytest.approx(50.0, rel=RON_TOLERANCE),
    }


# 20 kohm per volt on a, so vcm reads 1 kohm off vdd/2 and the peak lies at an
# end of the sweep
@pytest.mark.parametrize("case, corner, peak, place, at_vcm", [
    ("ron_rising", TYPICAL, 64.0, 1.2, 51.0),
    ("ron_rising", HOT, 66.4, 1.32, 51.0),
    ("ron_falling", TYPICAL, 64.0, 0.0, 53.0),
], ids=["rising", "rising_hot", "falling"])
def test_ron_sweep_ends(tmp_path, case, corner, peak, place, at_vcm):
    measured = figures(RON, CASES / f"{case}.spice", tmp_path / "run", corner)
    assert measured == {
        "ron_peak_kohm": pytest.approx(peak, rel=RON_TOLERANCE),
        "vin_peak_v": pytest.approx(place, abs=1e-6),
        "ron_vcm_kohm": pytest.approx(at_vcm, rel=RON_TOLERANCE),
    }


def test_ron_just_below_limit(tmp_path):
    measured = figures(RON, CASES / "ron_high.spice", tmp_path / "run")
    assert measured["ron_peak_kohm"] == pytest.approx(0.99e6, rel=RON_TOLERANCE)
    assert measured["ron_vcm_kohm"] == pytest.approx(0.99e6, rel=RON_TOLERANCE)


def test_ron_just_above_limit(tmp_path):
    case = rewritten(CASES / "ron_high.spice", tmp_path / "case.spice", value_of("ron"), "1.01g")
    text = refused(RON, case, tmp_path / "run", "above 1 Gohm, so no peak Ron")
    assert "above 1 Gohm, so no Ron at vcm" in text
    assert printed(text, r"Ron reaches (\S+) kohm at \S+ V") == pytest.approx(1.01e6, rel=RON_TOLERANCE)


# An open spot away from vcm, as an NMOS gate has near vdd: only Ron at vcm is given
def test_ron_spike_at_one_input(tmp_path):
    measured = figures(RON, CASES / "ron_spike.spice", tmp_path / "run")
    assert measured == {"ron_vcm_kohm": pytest.approx(50.0, rel=RON_TOLERANCE)}
    text = log_of(tmp_path / "run")
    assert "above 1 Gohm, so no peak Ron" in text
    assert printed(text, r"Ron reaches \S+ kohm at (\S+) V") == pytest.approx(0.9, abs=1e-6)


@pytest.mark.parametrize("case, current", [("open", 0.0), ("ron_reversed", -2e-8)])
def test_ron_no_conduction(tmp_path, case, current):
    text = refused(RON, CASES / f"{case}.spice", tmp_path / "run",
                   "not a positive current, so no peak Ron")
    assert "not a positive current, so no Ron at vcm" in text
    assert printed(text, r"switch carries (\S+) A at \S+ V") == pytest.approx(current, rel=RON_TOLERANCE)


# ----------------------------------------------------------------------------
# tgate_inj
# ----------------------------------------------------------------------------
# 1 fC on 1 pF and the 0.1 fF pump is 0.9999 mV
INJ_TOLERANCE_MV = 0.01


@pytest.mark.parametrize("case, corner, pedestal", [
    ("inj_plus", TYPICAL, 1.0),
    ("inj_minus", TYPICAL, -1.0),
    ("inj_plus", HOT, 1.0),
], ids=["plus", "minus", "plus_hot"])
def test_inj_pedestal(tmp_path, case, corner, pedestal):
    measured = figures(INJ, CASES / f"{case}.spice", tmp_path / "run", corner)
    assert measured == {"pedestal_mv": pytest.approx(pedestal, abs=INJ_TOLERANCE_MV)}


def test_inj_input_at_vcm(tmp_path):
    bench = rewritten(INJ, tmp_path / INJ.name, r"^(\.param\s+vin\s*=\s*)\S+", "{vcm}")
    measured = figures(bench, CASES / "inj_minus.spice", tmp_path / "run")
    assert measured == {"pedestal_mv": pytest.approx(-1.0, abs=INJ_TOLERANCE_MV)}


def test_inj_closing_edge_ignored(tmp_path):
    measured = figures(INJ, CASES / "inj_closing.spice", tmp_path / "run")
    assert measured == {"pedestal_mv": pytest.approx(0.0, abs=INJ_TOLERANCE_MV)}


# b starts at 0 V and has 15 us, so 1 Mohm leaves 0.6 V e^-15 = 0.18 uV and
# 2 Mohm leaves 0.6 V e^-7.5 = 332 uV
def test_inj_slowest_switch_settles(tmp_path):
    measured = figures(INJ, CASES / "inj_slow.spice", tmp_path / "run")
    assert measured == {"pedestal_mv": pytest.approx(0.0, abs=1e-3)}


def test_inj_too_slow(tmp_path):
    case = rewritten(CASES / "inj_slow.spice", tmp_path / "case.spice", r"^(bsw\s+.*\?\s*)1e-6",
                     "5e-7")
    text = refused(INJ, case, tmp_path / "run", "more than 10 uV, so no pedestal")
    assert printed(text, r"b is (\S+) uV off") == pytest.approx(-332, rel=0.02)


@pytest.mark.parametrize("offset", ["9u", "-9u"])
def test_inj_settled_just_inside(tmp_path, offset):
    case = rewritten(CASES / "inj_offset.spice", tmp_path / "case.spice", value_of("voff"), offset)
    measured = figures(INJ, case, tmp_path / "run")
    assert measured == {"pedestal_mv": pytest.approx(float(offset[:-1]) * 1e-3, abs=2e-5)}


@pytest.mark.parametrize("offset", ["11u", "-11u"])
def test_inj_settled_just_outside(tmp_path, offset):
    case = rewritten(CASES / "inj_offset.spice", tmp_path / "case.spice", value_of("voff"), offset)
    text = refused(INJ, case, tmp_path / "run", "more than 10 uV, so no pedestal")
    assert printed(text, r"b is (\S+) uV off") == pytest.approx(float(offset[:-1]), abs=0.02)


# a steps down 100 mV after the read, and C from a to b passes 100 mV C / (C + 1 pF)
def test_inj_coupling_just_inside(tmp_path):
    case = rewritten(CASES / "inj_coupled.spice", tmp_path / "case.spice", value_of("cab"),
                     "9.5f")
    measured = figures(INJ, case, tmp_path / "run")
    assert measured == {"pedestal_mv": pytest.approx(0.0, abs=1e-6)}


def test_inj_coupling_just_outside(tmp_path):
    case = rewritten(CASES / "inj_coupled.spice", tmp_path / "case.spice", value_of("cab"),
                     "10.5f")
    text = refused(INJ, case, tmp_path / "run", "so the switch did not open")
    assert printed(text, r"input step by (\S+) mV") == pytest.approx(-1.03909, rel=1e-3)


def test_inj_never_opens(tmp_path):
    text = refused(INJ, CASES / "ron_50k.spice", tmp_path / "run", "so the switch did not open")
    assert printed(text, r"input step by (\S+) mV") < -90


# ----------------------------------------------------------------------------
# tgate_leak
# ----------------------------------------------------------------------------
# 10 pA for 10 us on 1 pF is 0.1 mV
LEAK_TOLERANCE_MV = 1e-3
BELOW = r"^(bbelow\s+.*\?\s*)\S+"
ABOVE = r"^(babove\s+.*\?\s*)\S+"


@pytest.mark.parametrize("case, droop", [("leak_plus", 0.1), ("leak_minus", -0.1)])
def test_leak_current(tmp_path, case, droop):
    measured = figures(LEAK, CASES / f"{case}.spice", tmp_path / "run")
    assert measured == {
        "droop_low_mv": pytest.approx(droop, abs=LEAK_TOLERANCE_MV),
        "droop_high_mv": pytest.approx(droop, abs=LEAK_TOLERANCE_MV),
        "droop_mv": pytest.approx(droop, abs=LEAK_TOLERANCE_MV),
    }


# bbelow acts in xlow, where a is below b, and babove in xhigh
@pytest.mark.parametrize("below, above, low, high, larger", [
    ("-30p", "10p", -0.3, 0.1, -0.3),
    ("30p", "-10p", 0.3, -0.1, 0.3),
    ("10p", "30p", 0.1, 0.3, 0.3),
    ("-10p", "-30p", -0.1, -0.3, -0.3),
    ("-10.5p", "10p", -0.105, 0.1, -0.105),
    ("10p", "-10.5p", 0.1, -0.105, -0.105),
])
def test_leak_larger_side(tmp_path, below, above, low, high, larger):
    case = rewritten(CASES / "leak_sides.spice", tmp_path / "below.spice", BELOW, below)
    case = rewritten(case, tmp_path / "case.spice", ABOVE, above)
    measured = figures(LEAK, case, tmp_path / "run")
    assert measured == {
        "droop_low_mv": pytest.approx(low, abs=LEAK_TOLERANCE_MV),
        "droop_high_mv": pytest.approx(high, abs=LEAK_TOLERANCE_MV),
        "droop_mv": pytest.approx(larger, abs=LEAK_TOLERANCE_MV),
    }


def test_leak_sides_at_corner(tmp_path):
    measured = figures(LEAK, CASES / "leak_sides.spice", tmp_path / "run", HOT)
    assert measured == {
        "droop_low_mv": pytest.approx(-0.3, abs=LEAK_TOLERANCE_MV),
        "droop_high_mv": pytest.approx(0.1, abs=LEAK_TOLERANCE_MV),
        "droop_mv": pytest.approx(-0.3, abs=LEAK_TOLERANCE_MV),
    }


# A resistive short lets each hold run to its a, which reads as the full 0.2 V.
def test_leak_shorted(tmp_path):
    measured = figures(LEAK, CASES / "leak_shorted.spice", tmp_path / "run")
    assert measured["droop_low_mv"] == pytest.approx(-200.0, abs=0.01)
    assert measured["droop_high_mv"] == pytest.approx(200.0, abs=0.01)
    assert abs(measured["droop_mv"]) == pytest.approx(200.0, abs=0.01)


def test_leak_tied(tmp_path):
    text = refused(LEAK, CASES / "leak_tied.spice", tmp_path / "run",
                   "more than 10 uV, so no droop")
    assert printed(text, r"holds start (\S+) uV") == pytest.approx(-2e5, rel=1e-6)
    assert printed(text, r"and (\S+) uV off vcm") == pytest.approx(2e5, rel=1e-6)


def test_leak_pinned_just_inside(tmp_path):
    measured = figures(LEAK, CASES / "leak_pinned.spice", tmp_path / "run")
    assert measured == {
        "droop_low_mv": pytest.approx(0.0, abs=1e-9),
        "droop_high_mv": pytest.approx(0.0, abs=1e-9),
        "droop_mv": pytest.approx(0.0, abs=1e-9),
    }


@pytest.mark.parametrize("voltage, start_uv", [("0.550011", 11.0), ("0.549989", -11.0)])
def test_leak_pinned_just_outside(tmp_path, voltage, start_uv):
    case = rewritten(CASES / "leak_pinned.spice", tmp_path / "case.spice", value_of("vpin"),
                     voltage)
    text = refused(LEAK, case, tmp_path / "run", "more than 10 uV, so no droop")
    assert printed(text, r"holds start (\S+) uV") == pytest.approx(start_uv, abs=0.01)


# ----------------------------------------------------------------------------
# transistor switch
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("corner", [TYPICAL, HOT], ids=["typical", "hot"])
def test_transistor_ron(tmp_path, corner):
    measured = figures(RON, TRANSISTOR, tmp_path / "run", corner)
    assert 0 < measured["ron_vcm_kohm"] <= measured["ron_peak_kohm"]
    assert 0 <= measured["vin_peak_v"] <= corner["vdd"]
    if corner is TYPICAL:
        assert measured["ron_peak_kohm"] < 200


@pytest.mark.parametrize("corner", [TYPICAL, HOT], ids=["typical", "hot"])
def test_transistor_pedestal(tmp_path, corner):
    measured = figures(INJ, TRANSISTOR, tmp_path / "run", corner)
    assert abs(measured["pedestal_mv"]) < 0.5


# The PMOS drains sit in an n-well at vdd, so their junctions feed both holds
# when hot.
def test_transistor_droop(tmp_path):
    typical = figures(LEAK, TRANSISTOR, tmp_path / "typical")
    hot = figures(LEAK, TRANSISTOR, tmp_path / "hot", HOT)
    assert hot["droop_mv"] > 0
    assert abs(typical["droop_mv"]) < abs(hot["droop_mv"])
    for measured in (typical, hot):
        sides = [measured["droop_low_mv"], measured["droop_high_mv"]]
        assert measured["droop_mv"] == max(sides, key=abs)
