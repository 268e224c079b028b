# ----------------------------------------------------------------------------
# test_cap_ratio_bench.py  cap_ratio bench on ideal reference pairs
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from gonlay.sim.run import compose, prepare, run

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cap_ratio.sp"
CASES = ROOT / "tests" / "cases" / "cap_ratio"

# ratio_err_pct = (C1 / C2 - 1) * 100 for a drawn ratio of 1
EXPECTED = {
    "ideal_equal":   0.0,
    "ideal_c1_high": 0.3,
    "ideal_c1_low":  (1 / 1.003 - 1) * 100,
    "ideal_strays":  0.3,
    "ideal_coupled": 0.5,
}


def ratio_error(case, folder):
    deck = compose(BENCH, [CASES / f"{case}.spice"])
    return run(deck, prepare(folder))["ratio_err_pct"]


@pytest.mark.parametrize("case", EXPECTED)
def test_ratio_error(tmp_path, case):
    assert ratio_error(case, tmp_path / "run") == pytest.approx(EXPECTED[case], abs=1e-3)


def test_strays_leave_ratio_unchanged(tmp_path):
    bare = ratio_error("ideal_c1_high", tmp_path / "bare")
    stray = ratio_error("ideal_strays", tmp_path / "stray")
    assert stray == pytest.approx(bare, abs=1e-5)
