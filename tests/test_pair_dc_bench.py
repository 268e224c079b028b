# ----------------------------------------------------------------------------
# test_pair_dc_bench.py  pair_dc on ideal pair references
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np
import pytest
import yaml

from gonlay.errors import GonlayError
from gonlay.sim.run import compose, prepare, run

from deck_cases import deck_params, rewritten

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "pair_dc.sp"
CASES = ROOT / "tests" / "cases" / "pair_dc"
SWEEP = CASES / "sweep_inn.spice"
TYPICAL = {"process": "tt", "vdd": 1.2, "temp": 27}

# loop residual and Newton tolerance stay near 1 uV, while a factor of 2 is 1 mV
TOLERANCE_MV = 0.005


def figures(bench, case, folder, corner=TYPICAL):
    deck = compose(bench, [case], **corner)
    return run(deck, prepare(folder))


def params(deck):
    return deck_params(deck, ("vcm", "itail", "fold_vsd"))


def refused(case, folder, message):
    with pytest.raises(GonlayError, match="no figure"):
        figures(BENCH, case, folder)
    assert message in (folder / "ngspice.log").read_text()


# ----------------------------------------------------------------------------
# bias
# ----------------------------------------------------------------------------
def test_bench_parameters_follow_the_design():
    design = yaml.safe_load((ROOT / "designs" / "integrator.yaml").read_text())
    ota = design["ota"]
    bench = params(BENCH)

    # tail mirror of 12 units from a 6-unit reference carrying ibias
    tail = ota["ibias_a"] * ota["units"]["tail"] / ota["units"]["reference"]
    assert tail == pytest.approx(2 * ota["ibias_a"])

    assert bench["vcm"] == pytest.approx(design["vcm_v"])
    assert bench["itail"] == pytest.approx(tail)
    assert bench["fold_vsd"] == pytest.approx(ota["fold_vsd_v"])


def test_sweep_deck_shares_the_bias():
    assert params(SWEEP) == params(BENCH)


# ----------------------------------------------------------------------------
# known offsets
# ----------------------------------------------------------------------------
# vos_mv = v(inn) - v(inp), so a source in gate a reads with its own sign and
# one in gate b reads with the opposite sign
@pytest.mark.parametrize("case, offset_mv", [
    ("ideal_a_plus", 1.0),
    ("ideal_a_minus", -1.0),
    ("ideal_b_plus", -1.0),
])
def test_offset(tmp_path, case, offset_mv):
    measured = figures(BENCH, CASES / f"{case}.spice", tmp_path / "run")
    assert measured == {"vos_mv": pytest.approx(offset_mv, abs=TOLERANCE_MV)}


@pytest.mark.parametrize("corner", [
    {"process": "ss", "vdd": 1.08, "temp": 85},
    {"process": "ff", "vdd": 1.32, "temp": -40},
], ids=["slow", "fast"])
def test_offset_at_corner(tmp_path, corner):
    measured = figures(BENCH, CASES / "ideal_a_plus.spice", tmp_path / "run", corner)
    assert measured == {"vos_mv": pytest.approx(1.0, abs=TOLERANCE_MV)}


# ----------------------------------------------------------------------------
# unequal widths
# ----------------------------------------------------------------------------
def crossing_mv(folder):
    """Offset where the swept drain currents cross, from sweep_inn."""
    printed = figures(SWEEP, CASES / "wide_b.spice", folder)
    table = folder / "sweep_inn.txt"
    header = table.read_text().splitlines()[0].split()
    assert header == ["v-sweep", "i(vda)", "i(vdb)"], f"unexpected columns {header}"
    inn, drain_a, drain_b = np.loadtxt(table, skiprows=1, ndmin=2).T
    assert len(inn) == printed["points"] == 1001

    difference = drain_a - drain_b
    signs = np.sign(difference)
    crossings = np.nonzero(signs[:-1] != signs[1:])[0]
    assert len(crossings) == 1, f"drain currents cross {len(crossings)} times"
    k = crossings[0]
    share = difference[k] / (difference[k] - difference[k + 1])
    balanced = inn[k] + share * (inn[k + 1] - inn[k])
    return (balanced - params(SWEEP)["vcm"]) * 1000


# Side b has twice the width, so it balances at a lower gate voltage. The
# swept crossing is the expected value. ln(2) / (gm/Id), with the design's
# gm/Id of the pair, only checks its sign and size because side b runs at
# half the current density.
def test_unequal_widths(tmp_path):
    expected = crossing_mv(tmp_path / "sweep")
    design = yaml.safe_load((ROOT / "designs" / "integrator.yaml").read_text())
    hand = -math.log(2) / design["ota"]["gm_id"]["pair"] * 1000
    assert expected == pytest.approx(hand, rel=0.1)

    measured = figures(BENCH, CASES / "wide_b.spice", tmp_path / "run")
    assert measured == {"vos_mv": pytest.approx(expected, abs=TOLERANCE_MV)}


# ----------------------------------------------------------------------------
# refusals
# ----------------------------------------------------------------------------
def test_drains_left_open(tmp_path):
    refused(CASES / "open_drains.spice", tmp_path / "run", "drains carry 0 of itail")


# 1% of the 500 nA tail is 5 nA, fed into tail or drawn from the drains
@pytest.mark.parametrize("case, pattern, leak", [
    ("tail_leak", r"^(ileak\s+\S+\s+\S+\s+dc\s+)\S+", "4.5n"),
    ("drain_leak", r"^(ileaka\s+\S+\s+\S+\s+dc\s+)\S+", "2.25n"),
])
def test_leak_inside(tmp_path, case, pattern, leak):
    reference = rewritten(CASES / f"{case}.spice", tmp_path / f"{case}.spice", pattern, leak)
    measured = figures(BENCH, reference, tmp_path / "run")
    assert measured == {"vos_mv": pytest.approx(0.0, abs=TOLERANCE_MV)}


@pytest.mark.parametrize("case, patterns, leak, carried", [
    ("tail_leak", [r"^(ileak\s+\S+\s+\S+\s+dc\s+)\S+"], "5.5n", 0.989),
    ("drain_leak", [r"^(ileaka\s+\S+\s+\S+\s+dc\s+)\S+", r"^(ileakb\s+\S+\s+\S+\s+dc\s+)\S+"],
     "2.75n", 1.011),
])
def test_leak_outside(tmp_path, case, patterns, leak, carried):
    reference = CASES / f"{case}.spice"
    for pattern in patterns:
        reference = rewritten(reference, tmp_path / f"{case}.spice", pattern, leak)
    refused(reference, tmp_path / "run", "of itail, more than 1% off, so no offset")
    log = (tmp_path / "run" / "ngspice.log").read_text()
    printed = re.search(r"drains carry (\S+) of itail", log).group(1)
    assert float(printed) == pytest.approx(carried, abs=1e-4)


# gate b follows 0.55 V + k (inn - 0.55 V), so inn moves 1/k times a step of inp
@pytest.mark.parametrize("scale", ["1.8", "0.55"])
def test_inn_gain_inside(tmp_path, scale):
    reference = rewritten(CASES / "scaled_inn.spice", tmp_path / "scaled_inn.spice",
                          r"^(escale\s+\S+\s+\S+\s+\S+\s+\S+\s+)\S+", scale)
    measured = figures(BENCH, reference, tmp_path / "run")
    assert measured == {"vos_mv": pytest.approx(0.0, abs=TOLERANCE_MV)}


@pytest.mark.parametrize("scale", ["2.2", "0.45", "0"])
def test_inn_gain_outside(tmp_path, scale):
    reference = rewritten(CASES / "scaled_inn.spice", tmp_path / "scaled_inn.spice",
                          r"^(escale\s+\S+\s+\S+\s+\S+\s+\S+\s+)\S+", scale)
    refused(reference, tmp_path / "run", "outside 0.5 to 2, so no offset")


def test_cell_not_found(tmp_path):
    with pytest.raises(GonlayError, match="exited with"):
        figures(BENCH, CASES / "misnamed.spice", tmp_path / "run")
    assert "unknown subckt" in (tmp_path / "run" / "ngspice.log").read_text()
