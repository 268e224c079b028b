# ----------------------------------------------------------------------------
# test_size_simulate.py  bench copies and the reading of their figures
# ----------------------------------------------------------------------------
import pytest

from conftest import ROOT, CASES
from gonlay.errors import GonlayError
from gonlay.size import ota, simulate

REFERENCE = CASES / "ota_benches" / "ac_gain_1000.spice"
POINTS = (ota.TYPICAL,)


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_parameters_are_written_over_the_deck():
    job = simulate.Job("ac", "ota_ac", {}, (("vout_shift", -0.2),))
    deck = simulate._deck(job, REFERENCE, (("vcm", 0.55),))
    lines = deck.splitlines()
    assert any(line.split("$")[0].split() == [".param", "vout_shift", "=", "-0.2"] for line in lines)
    assert any(line.split("$")[0].split() == [".param", "vcm", "=", "0.55"] for line in lines)


def test_missing_parameter_is_refused():
    job = simulate.Job("ac", "ota_ac", {}, (("nosuch", 1.0),))
    with pytest.raises(GonlayError, match="has no .param nosuch"):
        simulate._deck(job, REFERENCE, ())


def test_supply_reading_needs_an_operating_point():
    job = simulate.Job("ac", "ota_ac", {}, supply=True)
    with pytest.raises(GonlayError, match="no operating point"):
        simulate._deck(job, REFERENCE, ())


def test_supply_is_read_from_vdd():
    job = simulate.Job("mc", "ota_mc", {}, supply=True)
    deck = simulate._deck(job, CASES / "ota_benches" / "mc_offset_plus.spice", ())
    assert "save i(vdd)" in deck
    assert 'echo "isupply_ua = $&isupply_ua"' in deck


SWITCH = CASES / "tgate_benches" / "ron_50k.spice"


def test_cell_of_an_instance_is_rewritten():
    job = simulate.Job("leak", "tgate_leak", {}, cells=(("xlow", "tgate_vg"), ("xhigh", "tgate_vg")))
    deck = simulate._deck(job, SWITCH, ())
    lines = [line.split() for line in deck.splitlines() if line.startswith(("xlow", "xhigh"))]
    assert len(lines) == 2 and all(words[-1] == "tgate_vg" for words in lines)
    assert all(words[1:-1] == original[1:-1] for words, original in
               zip(lines, [line.split() for line in (ROOT / "benches" / "tgate_leak.sp").read_text().splitlines()
                           if line.startswith(("xlow", "xhigh"))]))


def test_missing_instance_is_refused():
    job = simulate.Job("ron", "tgate_ron", {}, cells=(("xnosuch", "tgate_vg"),))
    with pytest.raises(GonlayError, match="no single instance xnosuch"):
        simulate._deck(job, SWITCH, ())


def test_input_current_is_read_from_vinp():
    job = simulate.Job("mc", "ota_mc", {}, gate=True)
    deck = simulate._deck(job, CASES / "ota_benches" / "mc_offset_plus.spice", ())
    assert "save i(vinp)" in deck
    assert "let input_pa = i(vinp) * 1e12" in deck
    job = simulate.Job("ac", "ota_ac", {}, gate=True)
    with pytest.raises(GonlayError, match="no operating point and vinp"):
        simulate._deck(job, REFERENCE, ())


def test_several_cell_netlists_are_included():
    job = simulate.Job("zero", "int_zero", {})
    deck = simulate._deck(job, [SWITCH, CASES / "int_zero" / "ideal.spice"], ())
    assert deck.count(".include") == 2


def figures(swing=0.2, samples=None):
    tag = "tt_27_1.2"
    found = {f"ac_{tag}_{suffix}": {"dc_gain_db": 70.0} for suffix in "mzp"}
    found[f"mc_{tag}"] = {"offset_mv": 0.01, "isupply_ua": 1.05}
    found[f"loop_{tag}"] = {"phase_margin_deg": 66.0, "crossover_hz": 2.7e5}
    values = samples if samples is not None else [0.1 * index - 2 for index in range(simulate.SAMPLES)]
    for index, value in enumerate(values):
        found[f"sample_{index:02d}"] = {"offset_mv": value}
    return found


def test_measurements_are_keyed_like_the_predictions():
    found = simulate.measurements(figures(), POINTS, 0.2)
    assert found[("a0_db", "tt 27C 1.2V vout-0.2")] == 70.0
    assert found[("supply_ua", "tt 27C 1.2V")] == 1.05
    # samples -2.0 to 1.9 in steps of 0.1: sigma of a uniform ramp of 40, 1.1690 mV
    assert found[("offset_sigma_mv", "tt 27C 1.2V")] == pytest.approx(1.16905, abs=1e-4)
    assert found[("offset_mean_mv", "tt 27C 1.2V")] == pytest.approx(-0.05)


def test_missing_figure_fails():
    found = figures()
    del found["loop_tt_27_1.2"]["phase_margin_deg"]
    with pytest.raises(GonlayError, match="printed no phase_margin_deg"):
        simulate.measurements(found, POINTS, 0.2)


def test_missing_run_fails():
    found = figures()
    del found["sample_07"]
    with pytest.raises(GonlayError, match="sample_07"):
        simulate.measurements(found, POINTS, 0.2)


def test_repeated_samples_fail():
    with pytest.raises(GonlayError, match="repeat"):
        simulate.measurements(figures(samples=[0.5] * simulate.SAMPLES), POINTS, 0.2)


def test_jobs_cover_every_point_and_sample():
    jobs = simulate.comparison_jobs(ota.COMPARED, 0.2)
    names = [job.name for job in jobs]
    assert len(names) == len(set(names)) == 5 * len(ota.COMPARED) + simulate.SAMPLES
    seeds = [job.corner["seed"] for job in jobs if job.corner.get("mismatch")]
    assert seeds == list(range(simulate.FIRST_SEED, simulate.FIRST_SEED + simulate.SAMPLES))
    slow = [job for job in jobs if job.name.startswith("ac_ss_m40")]
    assert {job.corner["cap"] for job in slow} == {"wcs"}
