# ----------------------------------------------------------------------------
# test_ota_benches.py  ota_ac, ota_mc and ota_loop on ideal references
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np
import pytest

from gonlay.errors import GonlayError
from gonlay.sim.run import compose, prepare, run

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "ota_benches"
CORNER = {"process": "tt", "vdd": 1.2, "temp": 27}


def figures(bench, case, folder):
    deck = compose(bench, [case], **CORNER)
    return run(deck, prepare(folder))


def rewritten(source, target, parameter, value):
    """Copy of a deck or reference with one value replaced."""
    text, count = re.subn(parameter, lambda match: match.group(1) + value, source.read_text(),
                          flags=re.MULTILINE)
    assert count == 1, f"{parameter} not found exactly once in {source}"
    target.write_text(text)
    return target


def with_param(bench, tmp_path, name, value):
    return rewritten(bench, tmp_path / bench.name, rf"^(\.param\s+{name}\s*=\s*)\S+", value)


# ----------------------------------------------------------------------------
# ota_ac
# ----------------------------------------------------------------------------
AC = BENCHES / "ota_ac.sp"


@pytest.mark.parametrize("case, gain", [("ac_gain_1000", 1000), ("ac_gain_2000", 2000)])
def test_ac_gain(tmp_path, case, gain):
    measured = figures(AC, CASES / f"{case}.spice", tmp_path / "run")
    assert measured == {"dc_gain_db": pytest.approx(20 * math.log10(gain), abs=0.005)}


@pytest.mark.parametrize("shift", ["0.2", "-0.2"])
def test_ac_shift_keeps_gain(tmp_path, shift):
    bench = with_param(AC, tmp_path, "vout_shift", shift)
    measured = figures(bench, CASES / "ac_gain_1000.spice", tmp_path / "run")
    assert measured["dc_gain_db"] == pytest.approx(60.0, abs=0.005)


# The window reference has a gain of 2000 only with out near vcm + 0.2 V and
# 500 only near vcm - 0.2 V, so a swapped or doubled shift reads 60 dB.
@pytest.mark.parametrize("shift, gain", [("0.2", 2000), ("0", 1000), ("-0.2", 500)])
def test_ac_shift_places_output(tmp_path, shift, gain):
    bench = with_param(AC, tmp_path, "vout_shift", shift)
    measured = figures(bench, CASES / "ac_gain_window.spice", tmp_path / "run")
    assert measured["dc_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.005)


# ----------------------------------------------------------------------------
# ota_mc
# ----------------------------------------------------------------------------
MC = BENCHES / "ota_mc.sp"


# follower with A = 1e5 and the offset in series with inp: vout - vcm = Vos A / (1 + A)
@pytest.mark.parametrize("case, offset_mv", [("mc_offset_plus", 1.0), ("mc_offset_minus", -1.0)])
def test_mc_offset(tmp_path, case, offset_mv):
    measured = figures(MC, CASES / f"{case}.spice", tmp_path / "run")
    assert measured == {"offset_mv": pytest.approx(offset_mv * 1e5 / (1 + 1e5), abs=2e-5)}
    assert measured["offset_mv"] == pytest.approx(offset_mv, abs=0.01)


# ----------------------------------------------------------------------------
# ota_loop
# ----------------------------------------------------------------------------
LOOP = BENCHES / "ota_loop.sp"

# phase-2 network of the bench and the references (gm, ro, input pole R and C)
NETWORK = {"c1": 1e-12, "c2": 1e-12, "cload": 1e-12, "lbias": 1e9}
REFERENCES = {
    "loop_pm45": {"gm": 10e-6, "ro": 100e6, "rpole": 1e3, "cpole": 424e-12},
    "loop_pm75": {"gm": 10e-6, "ro": 100e6, "rpole": 1e3, "cpole": 83e-12},
}


def loop_gain(frequency, gm, ro, rpole, cpole, c1, c2, cload, lbias):
    """Return ratio of the reference's gm source, loaded by the whole network."""
    s = 2j * np.pi * frequency
    feedback = 1 / (1 / (s * lbias) + s * c2)
    network = feedback + 1 / (s * c1)
    output = 1 / (1 / ro + s * cload + 1 / network)
    divider = (1 / (s * c1)) / network
    return gm / (1 + s * rpole * cpole) * divider * output


def hand_margin(reference, **network):
    parts = {**REFERENCES[reference], **NETWORK, **network}
    grid = np.logspace(3, 9, 6001)
    above = np.nonzero(np.abs(loop_gain(grid, **parts)) >= 1)[0][-1]
    low, high = grid[above], grid[above + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle, **parts)) >= 1:
            low = middle
        else:
            high = middle
    phase = math.degrees(np.angle(loop_gain(low, **parts)))
    return 180 + phase, low


def test_hand_margins_are_apart():
    assert hand_margin("loop_pm45")[0] == pytest.approx(45, abs=1)
    assert hand_margin("loop_pm75")[0] == pytest.approx(75, abs=1)


@pytest.mark.parametrize("reference", REFERENCES)
def test_loop_margin(tmp_path, reference):
    margin, crossover = hand_margin(reference)
    measured = figures(LOOP, CASES / f"{reference}.spice", tmp_path / "run")
    assert measured["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert measured["crossover_hz"] == pytest.approx(crossover, rel=0.02)
    assert measured["vout_offset_mv"] == pytest.approx(0.0, abs=1e-3)


def test_loop_inductance_ten_times(tmp_path):
    base = figures(LOOP, CASES / "loop_pm45.spice", tmp_path / "base")
    bench = with_param(LOOP, tmp_path, "lbias", "10G")
    tenfold = figures(bench, CASES / "loop_pm45.spice", tmp_path / "tenfold")
    assert tenfold["phase_margin_deg"] == pytest.approx(base["phase_margin_deg"], abs=0.5)
    assert hand_margin("loop_pm45", lbias=10e9)[0] == pytest.approx(hand_margin("loop_pm45")[0],
                                                                     abs=0.01)


# loop_offset carries a source in series with inp, and A0 = 1000 passes
# Vos A0 / (1 + A0) to the output
@pytest.mark.parametrize("offset", ["9.5m", "-9.5m"])
def test_loop_offset_inside(tmp_path, offset):
    case = rewritten(CASES / "loop_offset.spice", tmp_path / "offset.spice",
                     r"^(voff\s+\S+\s+\S+\s+dc\s+)\S+", offset)
    measured = figures(LOOP, case, tmp_path / "run")
    expected = float(offset[:-1]) * 1000 / 1001
    assert measured["vout_offset_mv"] == pytest.approx(expected, abs=0.01)
    assert measured["phase_margin_deg"] == pytest.approx(hand_margin("loop_pm75")[0], abs=0.5)


@pytest.mark.parametrize("offset", ["20m", "10.5m", "-10.5m"])
def test_loop_offset_outside(tmp_path, offset):
    case = rewritten(CASES / "loop_offset.spice", tmp_path / "offset.spice",
                     r"^(voff\s+\S+\s+\S+\s+dc\s+)\S+", offset)
    with pytest.raises(GonlayError, match="no figure"):
        figures(LOOP, case, tmp_path / "run")
    log = (tmp_path / "run" / "ngspice.log").read_text()
    assert "more than 10 mV, so no phase margin" in log


def test_loop_never_crossing(tmp_path):
    with pytest.raises(GonlayError, match="no figure"):
        figures(LOOP, CASES / "loop_low_gain.spice", tmp_path / "run")
    log = (tmp_path / "run" / "ngspice.log").read_text()
    assert "does not fall through 1" in log
