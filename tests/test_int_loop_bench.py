# ----------------------------------------------------------------------------
# test_int_loop_bench.py  int_loop on ideal references and the sized OTA
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np
import pytest

from gonlay.errors import GonlayError

from deck_cases import deck_params, figures_with, refused_with, rewritten

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "int_loop.sp"
CASES = ROOT / "tests" / "cases" / "int_loop"
OTA_CASES = ROOT / "tests" / "cases" / "ota_benches"

IDEAL_CORE = CASES / "sc_core_ideal.spice"
SIZED = [ROOT / "cells" / "ota_fc.spice", ROOT / "build" / "size" / "tgate.spice",
         ROOT / "build" / "size" / "tgate_vg.spice", ROOT / "cells" / "cap_cc.spice",
         CASES / "sc_core_sized.spice"]

DECK = deck_params(BENCH, ["cload", "lbias"])

# ideal core, switches s2 and s4 closed in phase 2
CORE = {"c1": 1e-12, "c2": 1e-12, "rswitch": 10e3}

# ideal OTAs (gm, ro, input pole R and C, lead networks)
OTAS = {
    "ota_pm45":  {"gm": 10e-6, "ro": 100e6, "rpole": 1e3, "cpole": 470e-12},
    "ota_pm60":  {"gm": 10e-6, "ro": 100e6, "rpole": 1e3, "cpole": 224e-12},
    "ota_twice": {"gm": 10e-6, "ro": 100e6, "leads": 2, "rlead": 9e3, "clead": 884e-12,
                  "rshunt": 1e3},
    "loop_pm75": {"gm": 10e-6, "ro": 100e6, "rpole": 1e3, "cpole": 83e-12},
}


# ----------------------------------------------------------------------------
# hand model
# ----------------------------------------------------------------------------
def amplifier(s, gm, ro, rpole=0.0, cpole=0.0, leads=0, rlead=0.0, clead=0.0, rshunt=1.0):
    """Transconductance from inp - inn to out, and the output resistance."""
    gain = gm / (1 + s * rpole * cpole)
    for _ in range(leads):
        series = 1 / (1 / rlead + s * clead)
        gain = gain * rshunt / (rshunt + series)
    return gain, ro


def loop_gain(frequency, ota, cload=DECK["cload"], lbias=DECK["lbias"]):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gm, ro = amplifier(s, **OTAS[ota])
    feedback = 1 / (1 / (s * lbias) + s * CORE["c2"])
    sampling = 1 / (s * CORE["c1"]) + 2 * CORE["rswitch"]
    network = feedback + sampling
    output = 1 / (1 / ro + s * cload + 1 / network)
    return gm * sampling / network * output


def falls(ota, **network):
    """Margin and frequency at every fall of |T| through 1 above 1 kHz, lowest first."""
    grid = np.logspace(3, 9, 6001)
    above = np.abs(loop_gain(grid, ota, **network)) >= 1
    found = []
    for index in np.nonzero(above[:-1] & ~above[1:])[0]:
        low, high = grid[index], grid[index + 1]
        for _ in range(60):
            middle = math.sqrt(low * high)
            if abs(loop_gain(middle, ota, **network)) >= 1:
                low = middle
            else:
                high = middle
        found.append((180 + math.degrees(np.angle(loop_gain(low, ota, **network))), low))
    return found


def test_hand_references():
    assert falls("ota_pm45")[-1][0] == pytest.approx(45, abs=0.1)
    assert falls("ota_pm60")[-1][0] == pytest.approx(60, abs=0.1)
    first, last = falls("ota_twice")
    assert last[1] > 10 * first[1]
    assert abs(last[0] - first[0]) > 5


# ----------------------------------------------------------------------------
# ideal references
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("ota", ["ota_pm45", "ota_pm60", "ota_twice"])
def test_margin(tmp_path, ota):
    margin, crossover = falls(ota)[-1]
    measured = figures_with(BENCH, [CASES / f"{ota}.spice", IDEAL_CORE], tmp_path / "run")
    assert measured["phase_margin_deg"] == pytest.approx(margin, abs=1)
    assert measured["crossover_hz"] == pytest.approx(crossover, rel=0.02)
    assert measured["vout_offset_mv"] == pytest.approx(0.0, abs=1e-3)


def test_load_on_core_side(tmp_path):
    bench = rewritten(BENCH, tmp_path / "int_loop.sp", r"^(cl\s+)out(?=\s)", "vo")
    measured = figures_with(bench, [CASES / "ota_pm45.spice", IDEAL_CORE], tmp_path / "run")
    assert measured["phase_margin_deg"] == pytest.approx(falls("ota_pm45")[-1][0], abs=1)


def test_never_reaching_one(tmp_path):
    refused_with(BENCH, [OTA_CASES / "loop_low_gain.spice", IDEAL_CORE], tmp_path / "run",
            "does not fall through 1")


# loop_offset has A0 = 1000, so vout - vcm = Vos A0 / (1 + A0)
def offset_case(tmp_path, offset):
    return rewritten(OTA_CASES / "loop_offset.spice", tmp_path / "offset.spice",
                     r"^(voff\s+\S+\s+\S+\s+dc\s+)\S+", offset)


@pytest.mark.parametrize("offset", ["9m", "-9m"])
def test_offset_inside(tmp_path, offset):
    measured = figures_with(BENCH, [offset_case(tmp_path, offset), IDEAL_CORE], tmp_path / "run")
    assert measured["vout_offset_mv"] == pytest.approx(float(offset[:-1]) * 1000 / 1001, abs=0.01)
    assert measured["phase_margin_deg"] == pytest.approx(falls("loop_pm75")[-1][0], abs=1)


@pytest.mark.parametrize("offset", ["11m", "-11m"])
def test_offset_outside(tmp_path, offset):
    refused_with(BENCH, [offset_case(tmp_path, offset), IDEAL_CORE], tmp_path / "run",
            "more than 10 mV, so no phase margin")


# ----------------------------------------------------------------------------
# bad input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("printed", ["4.49.5e1", "$&phase_margin_deg deg"])
def test_garbled_figure(tmp_path, printed):
    bench = rewritten(BENCH, tmp_path / "int_loop.sp",
                      r'^(\s*echo "phase_margin_deg = )\$&phase_margin_deg"', printed + '"')
    with pytest.raises(GonlayError, match="no finite value|phase_margin_deg"):
        figures_with(bench, [CASES / "ota_pm45.spice", IDEAL_CORE], tmp_path / "run")


def test_garbled_core(tmp_path):
    with pytest.raises(GonlayError, match="not a valid capacitor"):
        figures_with(BENCH, [CASES / "ota_pm45.spice", CASES / "sc_core_garbled.spice"],
                tmp_path / "run")


def test_measurement_shared_with_ota_loop():
    def control(name):
        text = (ROOT / "benches" / name).read_text()
        return re.search(r"^\.control$.*", text, re.MULTILINE | re.DOTALL).group(0)
    assert control("int_loop.sp") == control("ota_loop.sp")


# ----------------------------------------------------------------------------
# sized OTA
# ----------------------------------------------------------------------------
def test_inductance_ten_times(tmp_path):
    base = figures_with(BENCH, SIZED, tmp_path / "base")
    bench = rewritten(BENCH, tmp_path / "int_loop.sp", r"^(\.param\s+lbias\s*=\s*)\S+", "10G")
    tenfold = figures_with(bench, SIZED, tmp_path / "tenfold")
    assert tenfold["phase_margin_deg"] == pytest.approx(base["phase_margin_deg"], abs=0.5)
