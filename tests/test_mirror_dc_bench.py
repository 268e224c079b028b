# ----------------------------------------------------------------------------
# test_mirror_dc_bench.py  mirror_dc and mirror_p_dc on ideal mirrors
# ----------------------------------------------------------------------------
import json
import re
from pathlib import Path

import pytest
import yaml

from gonlay.errors import GonlayError
from gonlay.units import quantity

import deck_cases
from deck_cases import deck_params, figures, log_of, refused, rewritten

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "mirror_dc.sp"
BENCH_P = ROOT / "benches" / "mirror_p_dc.sp"
CASES = ROOT / "tests" / "cases" / "mirror_dc"
DESIGN = ROOT / "designs" / "integrator.yaml"
SIZING = ROOT / "build" / "size" / "integrator.json"

TYPICAL = deck_cases.TYPICAL
CORNERS = [
    {"process": "ss", "vdd": 1.08, "temp": 85},
    {"process": "ff", "vdd": 1.32, "temp": -40},
]

# ngspice prints six digits, and a 0.1 % shift must show
TOLERANCE_PCT = 1e-3

# case file values rewritten by the limit tests
REFERENCE = r"^(vdiode\s+\S+\s+\S+\s+dc\s+)\S+"
OUTPUT_GAIN = r"^(fout\s+\S+\s+\S+\s+\S+\s+)\S+"
HELD_CG = r"^(vcg\s+\S+\s+\S+\s+dc\s+)\S+"


def fold_gain(output):
    return rf"^(ffold{output}\s+\S+\s+\S+\s+\S+\s+)\S+"


def cascode_drop(output):
    return rf"^(vcasc{output}\s+\S+\s+\S+\s+dc\s+)\S+"


def printed(text, pattern):
    return deck_cases.printed(text, pattern)[0]


def design():
    return yaml.safe_load(DESIGN.read_text())["ota"]


def sizing():
    assert SIZING.is_file(), f"{SIZING} is missing; make build writes it"
    return json.loads(SIZING.read_text())["devices"]


# ----------------------------------------------------------------------------
# bias
# ----------------------------------------------------------------------------
def test_mirror_bench_follows_the_design():
    ota = design()
    bench = deck_params(BENCH, ["ibias", "ratio"])
    units = ota["units"]
    assert bench["ibias"] == pytest.approx(ota["ibias_a"])
    assert bench["ratio"] == pytest.approx(units["tail"] / units["reference"])

    drawn = sizing()["bias"]["units"]
    assert bench["ratio"] == pytest.approx(drawn["tail"] / drawn["reference"])


# The deck writes each current to four digits, 83.33 nA for 83.333 nA.
def test_mirror_p_bench_follows_the_design():
    ota = design()
    units = ota["units"]
    unit = ota["ibias_a"] / units["reference"]
    bench = deck_params(BENCH_P, ["iref", "igen", "ipair", "ratio"])
    assert bench["iref"] == pytest.approx(units["pmos_reference"] * unit, rel=1e-4)
    assert bench["igen"] == pytest.approx(units["generator"] * unit, rel=1e-4)
    assert bench["ipair"] == pytest.approx(units["tail"] / 2 * unit, rel=1e-4)

    fold = sizing()["fold"]["units"]
    assert fold["reference"] == units["pmos_reference"]
    assert fold["a"] == fold["b"] == units["tail"] / 2 + units["branch"]
    assert bench["ratio"] == pytest.approx(fold["a"] / fold["reference"])


def test_generator_follows_the_sizing():
    generator = sizing()["generator"]
    lines = [line for line in BENCH_P.read_text().splitlines() if re.match(r"x\S*\s", line)]
    instances = [line.split() for line in lines if "sg13_lv_pmos" in line]
    assert len(instances) == 1, f"expected one generator device, found {lines}"
    name, drain, gate, source, bulk, model, *settings = instances[0]
    assert (drain, gate, source, bulk) == ("rep", "cg", "vdd", "vdd")
    assert model == generator["model"]

    values = dict(setting.split("=") for setting in settings)
    assert sorted(values) == ["l", "ng", "w"]
    assert quantity(values["w"], "w") == pytest.approx(generator["w_um"] * 1e-6)
    assert quantity(values["l"], "l") == pytest.approx(generator["l_um"] * 1e-6)
    assert int(values["ng"]) == generator["ng"]


# ----------------------------------------------------------------------------
# known ratios
# ----------------------------------------------------------------------------
# Every ideal output has 1 Mohm to vdd/2 inside the cell, so an output held
# anywhere else moves the figure by far more than the tolerance.
@pytest.mark.parametrize("case, error_pct", [("ideal_high", 1.0), ("ideal_low", -1.0)])
def test_mirror_ratio(tmp_path, case, error_pct):
    measured = figures(BENCH, CASES / f"{case}.spice", tmp_path / "run")
    assert measured == {"ratio_err_pct": pytest.approx(error_pct, abs=TOLERANCE_PCT)}


@pytest.mark.parametrize("corner", CORNERS, ids=["slow", "fast"])
def test_mirror_ratio_at_corner(tmp_path, corner):
    measured = figures(BENCH, CASES / "ideal_high.spice", tmp_path / "run", corner)
    assert measured == {"ratio_err_pct": pytest.approx(1.0, abs=TOLERANCE_PCT)}


@pytest.mark.parametrize("case, out1, out2", [
    ("p_ideal_out1_high", 1.0, -1.0),
    ("p_ideal_out2_high", -1.0, 1.0),
])
def test_mirror_p_ratio(tmp_path, case, out1, out2):
    measured = figures(BENCH_P, CASES / f"{case}.spice", tmp_path / "run")
    assert measured == {
        "ratio_err_pct_out1": pytest.approx(out1, abs=TOLERANCE_PCT),
        "ratio_err_pct_out2": pytest.approx(out2, abs=TOLERANCE_PCT),
    }


@pytest.mark.parametrize("corner", CORNERS, ids=["slow", "fast"])
def test_mirror_p_ratio_at_corner(tmp_path, corner):
    measured = figures(BENCH_P, CASES / "p_ideal_out1_high.spice", tmp_path / "run", corner)
    assert measured == {
        "ratio_err_pct_out1": pytest.approx(1.0, abs=TOLERANCE_PCT),
        "ratio_err_pct_out2": pytest.approx(-1.0, abs=TOLERANCE_PCT),
    }


# ----------------------------------------------------------------------------
# mirror_dc refusals
# ----------------------------------------------------------------------------
def test_mirror_reference_open(tmp_path):
    text = refused(BENCH, CASES / "open_reference.spice", tmp_path / "run",
                   "V, outside 0 to vdd, so no ratio")
    assert printed(text, r"ref at (\S+) V") > 10


# ref is held by the ideal diode, at 1.2 V for vdd
@pytest.mark.parametrize("voltage", ["0.001", "1.199"])
def test_mirror_reference_inside(tmp_path, voltage):
    case = rewritten(CASES / "ideal_high.spice", tmp_path / "case.spice", REFERENCE, voltage)
    measured = figures(BENCH, case, tmp_path / "run")
    assert measured == {"ratio_err_pct": pytest.approx(1.0, abs=TOLERANCE_PCT)}


@pytest.mark.parametrize("voltage", ["-0.001", "1.201"])
def test_mirror_reference_outside(tmp_path, voltage):
    case = rewritten(CASES / "ideal_high.spice", tmp_path / "case.spice", REFERENCE, voltage)
    text = refused(BENCH, case, tmp_path / "run", "V, outside 0 to vdd, so no ratio")
    assert printed(text, r"ref at (\S+) V") == pytest.approx(float(voltage), abs=1e-6)


def test_mirror_output_open(tmp_path):
    text = refused(BENCH, CASES / "open_output.spice", tmp_path / "run",
                   "A, not a positive current, so no ratio")
    assert printed(text, r"out1 sinks (\S+) A") == 0


# The 1 Mohm output resistance carries nothing at vdd/2, so out1 sinks exactly
# the gain times 250 nA.
def test_mirror_output_small_and_positive(tmp_path):
    case = rewritten(CASES / "ideal_high.spice", tmp_path / "case.spice", OUTPUT_GAIN, "0.01")
    measured = figures(BENCH, case, tmp_path / "run")
    assert measured == {"ratio_err_pct": pytest.approx(-99.5, abs=TOLERANCE_PCT)}


def test_mirror_output_wrong_sign(tmp_path):
    case = rewritten(CASES / "ideal_high.spice", tmp_path / "case.spice", OUTPUT_GAIN, "-0.01")
    text = refused(BENCH, case, tmp_path / "run", "A, not a positive current, so no ratio")
    assert printed(text, r"out1 sinks (\S+) A") == pytest.approx(-2.5e-9, rel=1e-4)


def test_mirror_not_found(tmp_path):
    with pytest.raises(GonlayError, match="exited with"):
        figures(BENCH, CASES / "misnamed.spice", tmp_path / "run")
    assert "unknown subckt" in (tmp_path / "run" / "ngspice.log").read_text()


# ----------------------------------------------------------------------------
# mirror_p_dc refusals
# ----------------------------------------------------------------------------
BALANCED = CASES / "p_held_cg.spice"


@pytest.mark.parametrize("case, node", [
    ("p_open_reference", "ref"),
    ("p_open_replica", "cg"),
])
def test_mirror_p_node_open(tmp_path, case, node):
    text = refused(BENCH_P, CASES / f"{case}.spice", tmp_path / "run",
                   f"mirror_p_dc: {node} at ")
    assert "outside 0 to vdd, so no ratio" in text
    assert printed(text, rf"{node} at (\S+) V") < -1


# ref and cg are held below vdd by the given drop, so a drop of 1.201 V puts
# the node at -1 mV and one of -1 mV puts it at 1.201 V
@pytest.mark.parametrize("pattern", [REFERENCE, HELD_CG], ids=["ref", "cg"])
@pytest.mark.parametrize("drop", ["1.199", "0.001"])
def test_mirror_p_bias_inside(tmp_path, pattern, drop):
    case = rewritten(BALANCED, tmp_path / "case.spice", pattern, drop)
    measured = figures(BENCH_P, case, tmp_path / "run")
    assert measured == {
        "ratio_err_pct_out1": pytest.approx(0.0, abs=TOLERANCE_PCT),
        "ratio_err_pct_out2": pytest.approx(0.0, abs=TOLERANCE_PCT),
    }


@pytest.mark.parametrize("pattern, node", [(REFERENCE, "ref"), (HELD_CG, "cg")], ids=["ref", "cg"])
@pytest.mark.parametrize("drop, voltage", [("1.201", -0.001), ("-0.001", 1.201)])
def test_mirror_p_bias_outside(tmp_path, pattern, node, drop, voltage):
    case = rewritten(BALANCED, tmp_path / "case.spice", pattern, drop)
    text = refused(BENCH_P, case, tmp_path / "run", f"mirror_p_dc: {node} at ")
    assert "outside 0 to vdd, so no ratio" in text
    assert printed(text, rf"{node} at (\S+) V") == pytest.approx(voltage, abs=1e-6)


# mid sits the cascode's drop above out at 0.6 V
@pytest.mark.parametrize("output", [1, 2])
@pytest.mark.parametrize("drop", ["0.599", "-0.599"])
def test_mirror_p_mid_inside(tmp_path, output, drop):
    case = rewritten(BALANCED, tmp_path / "case.spice", cascode_drop(output), drop)
    measured = figures(BENCH_P, case, tmp_path / "run")
    assert measured == {
        "ratio_err_pct_out1": pytest.approx(0.0, abs=TOLERANCE_PCT),
        "ratio_err_pct_out2": pytest.approx(0.0, abs=TOLERANCE_PCT),
    }


@pytest.mark.parametrize("output, other", [(1, 2), (2, 1)])
@pytest.mark.parametrize("drop, voltage", [("0.601", 1.201), ("-0.601", -0.001)])
def test_mirror_p_mid_outside(tmp_path, output, other, drop, voltage):
    case = rewritten(BALANCED, tmp_path / "case.spice", cascode_drop(output), drop)
    measured = figures(BENCH_P, case, tmp_path / "run")
    assert measured == {f"ratio_err_pct_out{other}": pytest.approx(0.0, abs=TOLERANCE_PCT)}
    text = log_of(tmp_path / "run")
    assert f"outside 0 to vdd, so no ratio for out{output}" in text
    assert printed(text, rf"mid{output} at (\S+) V") == pytest.approx(voltage, abs=1e-6)


# A folding gain of 3 gives exactly the pair's 250 nA, so 3.01 leaves the
# cascode 0.83 nA and 2.99 leaves it -0.83 nA.
@pytest.mark.parametrize("output, other", [(1, 2), (2, 1)])
def test_mirror_p_output_small_and_positive(tmp_path, output, other):
    case = rewritten(BALANCED, tmp_path / "case.spice", fold_gain(output), "3.01")
    measured = figures(BENCH_P, case, tmp_path / "run")
    assert measured == {
        f"ratio_err_pct_out{output}": pytest.approx(-24.75, abs=TOLERANCE_PCT),
        f"ratio_err_pct_out{other}": pytest.approx(0.0, abs=TOLERANCE_PCT),
    }


@pytest.mark.parametrize("output, other", [(1, 2), (2, 1)])
def test_mirror_p_output_wrong_sign(tmp_path, output, other):
    case = rewritten(BALANCED, tmp_path / "case.spice", fold_gain(output), "2.99")
    measured = figures(BENCH_P, case, tmp_path / "run")
    assert measured == {f"ratio_err_pct_out{other}": pytest.approx(0.0, abs=TOLERANCE_PCT)}
    text = log_of(tmp_path / "run")
    assert f"not a positive current, so no ratio for out{output}" in text
    iref = deck_params(BENCH_P, ["iref"])["iref"]
    expected = 2.99 * iref - 250e-9
    assert printed(text, rf"out{output} sources (\S+) A") == pytest.approx(expected, rel=1e-4)


def test_mirror_p_not_found(tmp_path):
    with pytest.raises(GonlayError, match="exited with"):
        figures(BENCH_P, CASES / "p_misnamed.spice", tmp_path / "run")
    assert "unknown subckt" in (tmp_path / "run" / "ngspice.log").read_text()
