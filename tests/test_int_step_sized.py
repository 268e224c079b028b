# ----------------------------------------------------------------------------
# test_int_step_sized.py  the step bench of the sized integrator (DR-24)
# ----------------------------------------------------------------------------
import json
import math
from pathlib import Path

import pytest

from gonlay.errors import GonlayError
from gonlay.size import simulate, step, switches
from gonlay.size.switches import Switch

import deck_cases
from deck_cases import deck_params, rewritten

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "int_step_sized.sp"
CASES = ROOT / "tests" / "cases" / "int_step_sized"
BUILT = ROOT / "build" / "size"

DECK = deck_params(BENCH, ["ratio", "step1", "step2", "step3", "step4"])
GAIN = 1000
ROW = 0.5
DR24 = ("ss", -40, 1.08)


# ----------------------------------------------------------------------------
# hand model of the ideal reference
# ----------------------------------------------------------------------------
def hand(steps, gain=GAIN, ratio=1.0):
    """Step errors in % of an integrator whose OTA has a finite gain.

    Charge at vg in phase 2 gives x' = (r u + x (1 + 1/A)) / (1 + (1 + r)/A)
    with x = vo - vcm, so a step from x = 0 falls short by (1 + r)/A.
    """
    x, errors = 0.0, []
    for u in steps:
        after = (ratio * u + x * (1 + 1 / gain)) / (1 + (1 + ratio) / gain)
        errors.append(((after - x) / (ratio * u) - 1) * 100)
        x = after
    return errors


def with_steps(tmp_path, steps):
    bench = BENCH
    for number, value in enumerate(steps, start=1):
        bench = rewritten(bench, tmp_path / f"bench{number}.sp",
                          rf"^(\.param\s+step{number}\s*=\s*)\S+", f"{value:g}")
    return bench


def test_hand_model():
    short = hand([0.2])[0]
    assert short == pytest.approx(-(1 + DECK["ratio"]) / GAIN * 100, rel=5e-3)


@pytest.mark.parametrize("steps", [(0.2, -0.2, -0.2, 0.2), (-0.2, 0.2, 0.2, -0.2)])
def test_ideal_reference(tmp_path, steps):
    bench = with_steps(tmp_path, steps)
    measured = deck_cases.figures(bench, CASES / "ideal.spice", tmp_path / "run")
    expected = hand(steps)
    # a tenth of the 0.2 % shortfall, so a factor of 2 or a swapped sign shows
    for number, value in enumerate(expected, start=1):
        assert measured[f"step{number}_error_pct"] == pytest.approx(value, abs=0.02), number
    # the steps from vout at vcm fall short by (1 + C1/C2) / A on either sign
    assert measured["step1_error_pct"] == pytest.approx(-0.2, abs=0.02)
    assert measured["step3_error_pct"] == pytest.approx(-0.2, abs=0.02)
    worst = max(expected, key=abs)
    assert measured["gain_error_pct"] == pytest.approx(worst, abs=0.02)


def test_vo_past_a_rail_gives_no_figure(tmp_path):
    bench = with_steps(tmp_path, (0.2, 1.0, -0.2, 0.2))
    with pytest.raises(GonlayError, match="no figure"):
        deck_cases.figures(bench, CASES / "ideal.spice", tmp_path / "run")
    text = deck_cases.log_of(tmp_path / "run")
    assert "outside 0 to vdd, so no step figures" in text


def test_missing_cell_fails(tmp_path):
    case = tmp_path / "no_ota.spice"
    text = (CASES / "ideal.spice").read_text()
    case.write_text(text[:text.index("* out - inp")])
    with pytest.raises(GonlayError):
        deck_cases.figures(BENCH, case, tmp_path / "run")


# ----------------------------------------------------------------------------
# reading the runs
# ----------------------------------------------------------------------------
def printed(worst=-0.3):
    return {"step1_error_pct": 0.01, "step2_error_pct": worst, "step3_error_pct": -0.1,
            "step4_error_pct": 0.02, "gain_error_pct": worst}


def test_measured_reads_every_run():
    figures = {step.run_name("c0", DR24, sign): printed() for sign in step.RUNS}
    found = step.measured(figures, "c0", points=(DR24,))
    assert found[DR24]["n"]["worst"] == -0.3
    assert found[DR24]["p"]["steps"] == (0.01, -0.3, -0.1, 0.02)


@pytest.mark.parametrize("change", ["missing run", "missing figure", "not a number"])
def test_measured_refuses(change):
    figures = {step.run_name("c0", DR24, sign): printed() for sign in step.RUNS}
    run = step.run_name("c0", DR24, "p")
    if change == "missing run":
        del figures[run]
    elif change == "missing figure":
        del figures[run]["step3_error_pct"]
    else:
        figures[run]["gain_error_pct"] = math.nan
    with pytest.raises(GonlayError):
        step.measured(figures, "c0", points=(DR24,))


@pytest.mark.parametrize("order", [(-0.4, 0.3), (0.3, -0.4)])
def test_worst_of_both_orders(order):
    other = ("ff", 85, 1.32)
    found = {DR24: {"p": {"worst": order[0]}}, other: {"p": {"worst": order[1]}}}
    worst, condition, _ = step.worst_of(found)
    assert worst == -0.4
    assert condition == (DR24 if order[0] == -0.4 else other)


# ----------------------------------------------------------------------------
# prediction
# ----------------------------------------------------------------------------
def test_prediction_matches_hand():
    steps = (0.2, -0.2, -0.2, 0.2)
    found = step.predict(20 * math.log10(GAIN), 0.0, 1e-12, 1e-12, 10e3, 0.0, steps)
    for value, expected in zip(found.errors, hand(steps)):
        assert value == pytest.approx(expected, abs=2e-3)


def test_prediction_pedestal_sign():
    # a pedestal of -0.2 mV per cycle takes 0.1 % from a positive step and adds it to a negative one
    found = step.predict(200.0, 0.0, 1e-12, 1e-12, 10e3, -0.2e-3, (0.2, -0.2))
    assert found.errors[0] == pytest.approx(-0.1, abs=1e-6)
    assert found.errors[1] == pytest.approx(0.1, abs=1e-6)


def test_tolerance_catches_a_factor_of_two():
    for value in (-0.2, 0.2, -0.06, 0.04):
        assert abs(2 * value - value) > step.tolerance(value)


# ----------------------------------------------------------------------------
# today's vg-side gate against the sized ones at DR-24's point
# ----------------------------------------------------------------------------
def sizing():
    path = BUILT / "integrator.json"
    if not path.is_file():
        pytest.fail("build/size/integrator.json is missing; make test runs gonlay size first")
    return json.loads(path.read_text())


def test_today_misses_and_new_sizes_meet(tmp_path):
    data = sizing()
    devices = data["devices"]["switches"]
    names = {name: devices[name]["cell"] for name in step.INSTANCES}
    cells = sorted({BUILT / f"{cell}.spice" for cell in names.values()})
    for cell in cells:
        if not cell.is_file():
            pytest.fail(f"{cell} is missing; make test runs gonlay size first")
    today = {name: "tgate" if name in ("s1", "s2") else "tgate_vg" for name in step.INSTANCES}
    assert devices["s4"]["wn_um"] > 0.74

    jobs = [simulate.Job("today", step.BENCH, simulate.corner(*DR24),
                         params=tuple((f"step{k + 1}", v) for k, v in enumerate(step.RUNS["n"])),
                         cells=step.cells_of(today),
                         includes=(BUILT / "tgate.spice", CASES / "today_tgate_vg.spice")),
            simulate.Job("sized", step.BENCH, simulate.corner(*DR24),
                         params=tuple((f"step{k + 1}", v) for k, v in enumerate(step.RUNS["n"])),
                         cells=step.cells_of(names), includes=tuple(cells))]
    figures = simulate.run_jobs(jobs, [ROOT / "build" / "ota_fc.spice", ROOT / step.CAP_CELL],
                                tmp_path / "runs", params_fixed=(("vcm", 0.55),), workers=2)
    assert abs(figures["today"]["gain_error_pct"]) > ROW
    assert abs(figures["sized"]["gain_error_pct"]) <= ROW
    assert abs(figures["sized"]["gain_error_pct"]) <= data["switches"]["step_error"]["margin"]["max_pct"]


def test_candidates_of_the_step_search():
    plan = switches.plan({"switches": {
        "settle_share": 0.1, "settle_error": 5e-4, "split_error": 0.04,
        "input": {"w_ratio": 3.5, "length_um": 0.13, "ron_share": 0.9},
        "vg": {"ron_vcm_max_kohm": 600, "ron_share": 0.95, "w_ratios": [0], "widths_um": [0.74],
               "lengths_um": [0.13], "simulated": 1, "step_widths_um": [0.7, 0.8],
               "step_error_max_pct": 0.4}}})
    from gonlay.size import switch_budget
    base = Switch(0.74, 0, 0.13)
    found = switch_budget.step_candidates(plan, base, ["s3", "s4", "reset"])
    kinds = [(kind, sizes["s4"].wn, sizes["s3"].wn) for kind, _, sizes in found]
    assert kinds == [("one cell", 0.74, 0.74), ("one cell", 0.8, 0.8), ("s4 alone", 0.8, 0.74)]


@pytest.mark.parametrize("vg, message", [
    ({"step_error_max_pct": 0.6}, "step_error_max_pct"),
    ({"step_error_max_pct": "a fifth"}, "step_error_max_pct"),
    ({"step_widths_um": []}, "step_widths_um"),
    ({"step_widths_um": [0.2]}, "step_widths_um"),
])
def test_plan_refuses_bad_step_keys(vg, message):
    section = {"ron_vcm_max_kohm": 600, "ron_share": 0.95, "w_ratios": [0], "widths_um": [0.74],
               "lengths_um": [0.13], "simulated": 1, "step_widths_um": [0.8],
               "step_error_max_pct": 0.4}
    section.update(vg)
    with pytest.raises(GonlayError, match=message):
        switches.plan({"switches": {"settle_share": 0.1, "settle_error": 5e-4, "split_error": 0.04,
                                    "input": {"w_ratio": 3.5, "length_um": 0.13, "ron_share": 0.9},
                                    "vg": section}})
