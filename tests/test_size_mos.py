# ----------------------------------------------------------------------------
# test_size_mos.py  gm/Id table, its cache and Pelgrom constants
# ----------------------------------------------------------------------------
import dataclasses
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from gonlay import kit
from gonlay.errors import GonlayError
from gonlay.sim.run import header, prepare, run
from gonlay.size import mos

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "size_mos"

# one corner and two lengths keep the runs short
TYPICAL = dataclasses.replace(mos.POINTS, processes=("tt",), temps=(27,), lengths_um=(2, 8))
FAST_HOT = dataclasses.replace(mos.POINTS, processes=("ff",), temps=(85,), lengths_um=(2, 8),
                               vsb=(0,))
TINY = dataclasses.replace(mos.POINTS, devices=("nmos",), processes=("tt",), temps=(27,),
                           lengths_um=(2,), vds=(0.05, 0.1, 0.2, 0.4), vsb=(0,))

# kT/q at 27 C, and the oxide of the kit's NMOS model (toxo)
THERMAL_V  = 1.380649e-23 * 300.15 / 1.602176634e-19
EPSILON_OX = 3.9 * 8.8541878128e-12
TOX_NMOS   = 2.2404e-9

SWEEP_COLUMNS = ["@n.x0.nsg13_lv_nmos[ids]", "@n.x0.nsg13_lv_nmos[gm]"]


@pytest.fixture(scope="module")
def cache(tmp_path_factory):
    return tmp_path_factory.mktemp("size")


@pytest.fixture(scope="module")
def table(cache):
    return mos.characterise(cache_dir=cache, points=TYPICAL)


@pytest.fixture(scope="module")
def fast_hot(cache):
    return mos.characterise(cache_dir=cache, points=FAST_HOT)


def refuse(*args, **kwargs):
    raise AssertionError("ngspice was run although the cache holds the result")


# ----------------------------------------------------------------------------
# first probe
# ----------------------------------------------------------------------------
def test_first_probe_nmos(fast_hot):
    point = fast_hot.at("nmos", "ff", 85, 8, 0.2, 0, 0.25e-6 / 2)
    assert point.vgs == pytest.approx(0.186, abs=2e-3)
    assert point.gm_id == pytest.approx(15.5, rel=0.01)
    assert point.gm_gds == pytest.approx(36.3, rel=0.01)

    # 86.5 fF intrinsic in the probe, and 2.5 fF of overlap that the table adds
    assert point.cgg * 2 == pytest.approx(86.5e-15 + 2.5e-15, rel=0.01)


def test_first_probe_pmos(fast_hot):
    # The probe used W = 8 um, the table uses 2 um. PMOS narrow-width effects
    # move Vsg by about 6 mV and gm ro by about 6 % at equal current per width.
    point = fast_hot.at("pmos", "ff", 85, 2, 0.25, 0, 0.375e-6 / 8)
    assert point.vgs == pytest.approx(0.258, abs=10e-3)
    assert point.gm_id == pytest.approx(20.5, rel=0.03)
    assert point.gm_gds == pytest.approx(261, rel=0.10)


# ----------------------------------------------------------------------------
# table against an independent operating point
# ----------------------------------------------------------------------------
def op_deck(device, length, vgs, vds, vsb):
    model = mos.DEVICES[device]
    probe = f"@n.x1.n{model}"
    if device == "nmos":
        sources = [f"vd d 0 dc {vds:.12g}", f"vg g 0 dc {vgs:.12g}", f"vb 0 b dc {vsb:.12g}"]
    else:
        sources = [f"vd 0 d dc {vds:.12g}", f"vg 0 g dc {vgs:.12g}", f"vb b 0 dc {vsb:.12g}"]
    omega = "(2 * pi * 1e5)"
    lines = ["* gonlay table check", *header(), *sources,
             f"x1 d g 0 b {model} w=2u l={length:g}u ng=1",
             ".control", "set numdgt=12", "op",
             f"let id_op = {probe}[ids]", f"let gm_op = {probe}[gm]", f"let gds_op = {probe}[gds]",
             "print id_op gm_op gds_op",
             "alter @vg[acmag] = 1", "ac lin 1 1e5 1e5",
             f"let cgg_ac = abs(imag(i(vg))) / {omega}", "print cgg_ac",
             "alter @vg[acmag] = 0", "alter @vd[acmag] = 1", "ac lin 1 1e5 1e5",
             f"let cdd_ac = abs(imag(i(vd))) / {omega}",
             f"let cgd_ac = abs(imag(i(vg))) / {omega}",
             "print cdd_ac cgd_ac", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_table_against_op(table, tmp_path, device):
    point = table.at(device, "tt", 27, 2, 0.3, 0.15, 5e-8)
    figures = run(op_deck(device, 2, point.vgs, 0.3, 0.15), prepare(tmp_path / "op"))
    current = point.id_per_um * 2
    assert figures["id_op"] == pytest.approx(current, rel=0.02)
    assert figures["gm_op"] == pytest.approx(point.gm_id * current, rel=0.02)
    assert figures["gds_op"] == pytest.approx(point.gm_id * current / point.gm_gds, rel=0.02)

    # small-signal currents hold the overlap and junction parts the table adds
    assert figures["cgg_ac"] == pytest.approx(point.cgg * 2, rel=0.02)
    assert figures["cgd_ac"] == pytest.approx(point.cgd * 2, rel=0.02)
    assert figures["cdd_ac"] == pytest.approx(point.cdd * 2, rel=0.02)


def test_between_grid_points_at_the_saturation_edge(table, tmp_path):
    # Vds 0.0625 V lies half way between two grid points where gm/gds rises
    # steeply; the log blend reads 2 % low here, where a straight line read
    # 9.5 % high
    point = table.at("nmos", "tt", 27, 8, 0.0625, 0.0, 2e-8)
    figures = run(op_deck("nmos", 8, point.vgs, 0.0625, 0.0), prepare(tmp_path / "edge"))
    measured = figures["gm_op"] / figures["gds_op"]
    assert point.gm_gds == pytest.approx(measured, rel=0.05)


# ----------------------------------------------------------------------------
# hand values
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_weak_inversion_gm_id(table, device):
    # 1 / (n kT/q) for a slope factor n from 1.1 to 1.6
    point = table.at(device, "tt", 27, 8, 0.3, 0, 1e-9)
    assert 1 / (1.6 * THERMAL_V) < point.gm_id < 1 / (1.1 * THERMAL_V)
    assert 24 < point.gm_id < 35


@pytest.mark.parametrize("densities", [(1e-9, 1e-7), (1e-7, 1e-9)])
def test_gm_id_falls_with_density(table, densities):
    points = [table.at("nmos", "tt", 27, 8, 0.3, 0, density) for density in densities]
    best = max(points, key=lambda point: point.gm_id)
    worst = min(points, key=lambda point: point.gm_id)
    assert best.id_per_um == 1e-9
    assert worst.id_per_um == 1e-7
    assert best.gm_id - worst.gm_id > 5


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_weak_inversion_triode(table, device):
    # Id ~ 1 - exp(-Vds/UT), so gm/gds = (exp(Vds/UT) - 1) / n at Vds = 0.05 V
    point = table.at(device, "tt", 27, 8, 0.05, 0, 1e-9)
    rise = math.exp(0.05 / THERMAL_V) - 1
    assert rise / 1.6 < point.gm_gds < rise / 1.1
    assert 0.1 < point.gmb_gm < 0.6
    assert 3 * THERMAL_V < point.vdsat < 5 * THERMAL_V


def test_strong_inversion_capacitance(table):
    # Near Vds = 0 the channel charge splits evenly: Cgs = Cgd = Cox W L / 2
    # and Cdd = Cox W L / 3. Poly depletion and the inversion layer take some off.
    top = float(table.arrays["id"][0, 0, 0, 0, 1, table.points.vds.index(0.05), -1])
    point = table.at("nmos", "tt", 27, 8, 0.05, 0, top)
    oxide = EPSILON_OX / TOX_NMOS * 8e-6 * 1e-6
    assert point.vgs == pytest.approx(1.0)
    assert 0.7 < point.cgg / oxide < 1.0
    assert 0.7 < point.cgs / (oxide / 2) < 1.0
    assert 0.7 < point.cgd / (oxide / 2) < 1.0
    assert 0.7 < point.cdd / (oxide / 3) < 1.0


def test_pmos_sign_convention(table):
    pmos = table.at("pmos", "tt", 27, 2, 0.3, 0, 5e-8)
    nmos = table.at("nmos", "tt", 27, 2, 0.3, 0, 5e-8)
    assert pmos.vgs > 0 and pmos.id_per_um > 0 and pmos.gm_id > 0
    assert pmos.gmb_gm > 0 and pmos.vdsat > 0 and pmos.cgg > 0
    assert pmos.vgs - nmos.vgs > 0.1
    assert pmos.gm_gds > 3 * nmos.gm_gds


def test_by_gm_id_inverts_at(table):
    point = table.by_gm_id("nmos", "tt", 27, 2, 0.325, 0.1, 20)
    assert point.gm_id == pytest.approx(20, rel=1e-6)
    again = table.at("nmos", "tt", 27, 2, 0.325, 0.1, point.id_per_um)
    assert again.vgs == pytest.approx(point.vgs, abs=1e-9)


def test_interpolation_between_vds(table):
    low = table.at("nmos", "tt", 27, 2, 0.3, 0, 5e-8)
    high = table.at("nmos", "tt", 27, 2, 0.35, 0, 5e-8)
    middle = table.at("nmos", "tt", 27, 2, 0.325, 0, 5e-8)
    assert middle.vgs == pytest.approx((low.vgs + high.vgs) / 2, abs=1e-12)
    # gm/gds blends in the log, so half way it is the geometric mean
    assert middle.gm_gds == pytest.approx((low.gm_gds * high.gm_gds) ** 0.5, rel=1e-9)
    assert middle.gm_gds < (low.gm_gds + high.gm_gds) / 2


# ----------------------------------------------------------------------------
# lookup errors
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("change, message", [
    ({"l_um": 3},            r"length 3 is not in the table; it holds 2, 8 um"),
    ({"process": "ss"},      r"process 'ss' is not in the table"),
    ({"temp": 26},           r"temperature 26 is not in the table"),
    ({"device": "nokit"},    r"device 'nokit' is not in the table"),
    ({"vds": 0.0099},        r"Vds 0.0099 V is outside the table's 0.01 to 1 V"),
    ({"vds": 1.001},         r"Vds 1.001 V is outside"),
    ({"vsb": 0.31},          r"Vsb 0.31 V is outside"),
    ({"vsb": -0.01},         r"Vsb -0.01 V is outside"),
    ({"id_per_um": 1e-2},    r"current density 0.01 A/um is outside the sweep"),
    ({"id_per_um": 1e-18},   r"current density 1e-18 A/um is outside the sweep"),
    ({"id_per_um": -1e-9},   r"current density must be a positive number"),
    ({"id_per_um": math.nan}, r"current density must be a positive number"),
])
def test_lookup_errors(table, change, message):
    query = {"device": "nmos", "process": "tt", "temp": 27, "l_um": 2, "vds": 0.3, "vsb": 0,
             "id_per_um": 5e-8}
    query.update(change)
    with pytest.raises(GonlayError, match=message):
        table.at(**query)


@pytest.mark.parametrize("vds", [0.01, 1.0])
def test_grid_edges_are_inside(table, vds):
    assert table.at("nmos", "tt", 27, 2, vds, 0.3, 5e-8).vgs > 0


@pytest.mark.parametrize("factor, inside", [(0.999, True), (1.001, False)])
def test_top_of_sweep(table, factor, inside):
    top = float(table.arrays["id"][0, 0, 0, 0, 0, table.points.vds.index(0.3), -1])
    if inside:
        point = table.at("nmos", "tt", 27, 2, 0.3, 0, top * factor)
        assert point.vgs == pytest.approx(1, abs=3e-3)
    else:
        with pytest.raises(GonlayError, match="outside the sweep"):
            table.at("nmos", "tt", 27, 2, 0.3, 0, top * factor)


@pytest.mark.parametrize("gm_id", [80, 1.0])
def test_unreachable_gm_id(table, gm_id):
    message = r"is not reachable .* the table reaches [\d.]+ to [\d.]+ /V"
    with pytest.raises(GonlayError, match=message):
        table.by_gm_id("nmos", "tt", 27, 2, 0.3, 0, gm_id)


# ----------------------------------------------------------------------------
# cache
# ----------------------------------------------------------------------------
def test_second_call_runs_nothing(table, cache, monkeypatch):
    monkeypatch.setattr(mos, "run", refuse)
    monkeypatch.setattr(mos, "prepare", refuse)
    again = mos.characterise(cache_dir=cache, points=TYPICAL)
    assert again.meta["key"] == table.meta["key"]
    for field in mos.FIELDS:
        assert np.array_equal(again.arrays[field], table.arrays[field])
    assert (cache / f"mos-{table.meta['key']}.json").is_file()
    assert not list(cache.glob("mos-*-runs-*"))


def test_changed_points_run_again(table, cache, tmp_path, monkeypatch):
    shorter = dataclasses.replace(TYPICAL, lengths_um=(2, 4))
    assert mos.table_key(shorter) != mos.table_key(TYPICAL)
    assert mos.table_key(dataclasses.replace(TYPICAL, vgs_steps=401)) != mos.table_key(TYPICAL)
    for path in cache.glob(f"mos-{table.meta['key']}.*"):
        shutil.copy(path, tmp_path / path.name)
    monkeypatch.setattr(mos, "prepare", refuse)
    assert mos.characterise(cache_dir=tmp_path, points=TYPICAL).meta["key"] == table.meta["key"]
    with pytest.raises(AssertionError, match="ngspice was run"):
        mos.characterise(cache_dir=tmp_path, points=shorter)


def test_changed_model_file_makes_new_key(tmp_path, monkeypatch):
    models = tmp_path / "models"
    shutil.copytree(kit.models_dir(), models)
    monkeypatch.setattr(kit, "models_dir", lambda: models)
    before = mos.table_key(TINY)
    assert mos.table_key(TINY) == before

    parameters = models / "sg13g2_moslv_parm.lib"
    parameters.write_text(parameters.read_text() + "* edited\n")
    assert mos.table_key(TINY) != before
    assert parameters in mos.model_files(["mos_tt"])
    assert models / "sg13g2_moslv_mismatch.lib" in mos.model_files(["mos_tt_mismatch"])


def test_changed_ngspice_makes_new_key(monkeypatch):
    before = mos.table_key(TINY)
    monkeypatch.setattr(mos, "ngspice_version", lambda: "ngspice-99 : made up")
    assert mos.table_key(TINY) != before


@pytest.mark.parametrize("suffix", [".json", ".npz"])
def test_garbled_cache_file(table, cache, tmp_path, suffix):
    for path in cache.glob(f"mos-{table.meta['key']}.*"):
        shutil.copy(path, tmp_path / path.name)
    garbled = tmp_path / f"mos-{table.meta['key']}{suffix}"
    garbled.write_bytes(garbled.read_bytes()[:100])
    with pytest.raises(GonlayError, match=re.escape(str(garbled))):
        mos.characterise(cache_dir=tmp_path, points=TYPICAL)


# ----------------------------------------------------------------------------
# run output
# ----------------------------------------------------------------------------
def test_read_sweep():
    values = mos.read_sweep(CASES / "sweep_good.txt", SWEEP_COLUMNS, 3)
    assert values.shape == (3, 3)
    assert values[1, 2] == 2e-6


@pytest.mark.parametrize("case, rows, message", [
    ("sweep_missing.txt", 3, "ngspice wrote no table"),
    ("sweep_short.txt",   3, "holds 6 values, not 9"),
    ("sweep_good.txt",    4, "holds 9 values, not 12"),
    ("sweep_nan.txt",     3, "NaN"),
    ("sweep_columns.txt", 3, "does not hold the columns"),
    ("sweep_garbled.txt", 3, "not a number"),
])
def test_read_sweep_rejects(case, rows, message):
    with pytest.raises(GonlayError, match=message):
        mos.read_sweep(CASES / case, SWEEP_COLUMNS, rows)


def spoiled_run(spoil):
    def spoiled(deck, folder):
        figures = run(deck, folder)
        spoil(Path(folder), figures)
        return figures
    return spoiled


def drop_file(folder, figures):
    (folder / "sweep02.txt").unlink()


def cut_file(folder, figures):
    path = folder / "sweep01.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")


def miscount(folder, figures):
    figures["rows_03"] = 400.0


@pytest.mark.parametrize("spoil, message", [
    (drop_file, r"ngspice wrote no table .*sweep02.txt"),
    (cut_file,  r"sweep01.txt holds 5200 values, not 5213"),
    (miscount,  r"sweep at Vds 0.4 V .* has 400.0 points, not 401"),
])
def test_spoiled_run_fails(tmp_path, monkeypatch, spoil, message):
    monkeypatch.setattr(mos, "run", spoiled_run(spoil))
    with pytest.raises(GonlayError, match=message):
        mos.characterise(cache_dir=tmp_path, points=TINY)
    assert not list(tmp_path.glob("mos-*.json"))
    assert not list(tmp_path.glob("mos-*.npz"))


# ----------------------------------------------------------------------------
# usable part of a sweep
# ----------------------------------------------------------------------------
def synthetic_sweep(gm_scale):
    axis = np.linspace(0, 1, 401)
    ids = 2e-15 * np.exp(axis / 0.04)
    gm = ids / 0.04 * gm_scale
    shape = (1, 1, axis.size)
    return axis, {"ids": ids.reshape(shape), "gm": gm.reshape(shape),
                  "gds": np.full(shape, 1e-9)}


def test_leakage_below_floor_is_cut():
    scale = np.ones(401)
    scale[:20] = 0.5
    axis, raw = synthetic_sweep(scale)
    first = mos.usable_start(raw, axis, 2, "case", (1,), (0.3,))
    assert first[0, 0] == 20
    assert raw["ids"][0, 0, 19] / 2 < mos.FLOOR


def test_departure_above_floor_is_kept():
    scale = np.ones(401)
    scale[-20:] = 0.9
    axis, raw = synthetic_sweep(scale)
    assert mos.usable_start(raw, axis, 2, "case", (1,), (0.3,))[0, 0] == 0


def test_negative_gm_above_floor_fails():
    scale = np.ones(401)
    scale[200] = -1
    axis, raw = synthetic_sweep(scale)
    message = "gm or gds that is not positive at Vds 0.3 V, Vgs 0.5 V"
    with pytest.raises(GonlayError, match=message):
        mos.usable_start(raw, axis, 2, "case", (1,), (0.3,))


# ----------------------------------------------------------------------------
# points
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("change, message", [
    ({"devices": ("nokit",)},       "unknown device 'nokit'"),
    ({"processes": ("sf",)},        "unknown process corner 'sf'"),
    ({"lengths_um": (2, 1)},        "lengths_um must rise strictly"),
    ({"lengths_um": (0.1, 1)},      "lengths_um holds a bad value 0.1"),
    ({"vds": (0.1, math.nan)},      "vds holds a bad value nan"),
    ({"vsb": ()},                   "vsb must be a non-empty tuple"),
    ({"vgs_steps": 1},              "vgs_steps must be an integer of at least 2"),
])
def test_bad_points(change, message):
    with pytest.raises(GonlayError, match=message):
        mos.check_points(dataclasses.replace(TYPICAL, **change))


def test_workers_must_be_positive(tmp_path):
    with pytest.raises(GonlayError, match="workers must be a positive integer, not 0"):
        mos.characterise(cache_dir=tmp_path, points=TINY, workers=0)


# ----------------------------------------------------------------------------
# Pelgrom constants
# ----------------------------------------------------------------------------
def kit_delvto(device):
    text = (kit.models_dir() / "sg13g2_moslv_mismatch.lib").read_text()
    match = re.search(rf"sg13g2_lv_{device}_delvto_mm\s*=\s*([0-9.eE+-]+)", text)
    assert match is not None
    return float(match.group(1))


@pytest.fixture(scope="module")
def mismatch(cache):
    return mos.pelgrom(cache_dir=cache)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_pelgrom_against_kit(mismatch, device):
    # the current factor adds factuo_mm / (gm/Id), under 1 % in quadrature here
    expected = kit_delvto(device) * 1e3
    result = mismatch[device]
    print(f"{device}: A_VT {result.a_vt_mv_um:.3f} mV um, kit {expected:.3f} mV um, "
          f"gm/Id {result.gm_id:.1f} /V, sigma {result.sigma_mv} mV")
    assert result.a_vt_mv_um == pytest.approx(expected, rel=0.15)
    assert result.samples >= 2 * 200
    assert 10 < result.gm_id < 20


def test_pelgrom_scales_with_area(mismatch):
    # sigma falls as 1 / sqrt(W L): 1 um2 against 16 um2 is a factor of 4
    for result in mismatch.values():
        small, large = result.sigma_mv
        assert small / large == pytest.approx(4, rel=0.15)


def test_pelgrom_cache(mismatch, cache, monkeypatch):
    monkeypatch.setattr(mos, "run", refuse)
    monkeypatch.setattr(mos, "prepare", refuse)
    assert mos.pelgrom(cache_dir=cache) == mismatch


def test_garbled_pelgrom_cache(mismatch, cache, tmp_path):
    for path in cache.glob("pelgrom-*.json"):
        (tmp_path / path.name).write_text(path.read_text()[:50])
    garbled = next(tmp_path.glob("pelgrom-*.json"))
    with pytest.raises(GonlayError, match=re.escape(str(garbled))):
        mos.pelgrom(cache_dir=tmp_path)


@pytest.mark.parametrize("differences", [[1e-3, -2e-3, 1e-3], [1e-3, 0.0, -2e-3]])
def test_shared_draws_are_refused(differences):
    with pytest.raises(GonlayError, match="share their mismatch draws"):
        mos.pair_sigma(differences)


# ----------------------------------------------------------------------------
# current density at a given Vgs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("device, vds, vsb", [("nmos", 0.3, 0.0), ("pmos", 0.0625, 0.1)])
def test_density_at_inverts_at(table, device, vds, vsb):
    for density in (3e-10, 2e-8, 1e-6):
        gate = table.at(device, "tt", 27, 2, vds, vsb, density).vgs
        assert table.density_at(device, "tt", 27, 2, vds, vsb, gate) == pytest.approx(density,
                                                                                     rel=1e-3)


def test_density_outside_the_sweep(table):
    assert table.density_at("nmos", "tt", 27, 2, 0.3, 0, -0.5) == 0.0
    assert table.density_at("nmos", "tt", 27, 2, 0.3, 0, 1.5) == math.inf
