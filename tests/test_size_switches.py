# ----------------------------------------------------------------------------
# test_size_switches.py  switch sizing, the delta budget and their checks
# ----------------------------------------------------------------------------
import json
import math
import re
import shutil
import tomllib

import numpy as np
import pytest
import yaml

from conftest import CASES, ROOT, copy_kit_constants, run_gonlay
from gonlay.errors import GonlayError
from gonlay.sim.run import compose, prepare, run
from gonlay.size import budget, delta, simulate, step, switch_budget, switch_kit, switches

BUILT = ROOT / "build" / "size"
DESIGN = ROOT / "designs" / "integrator.yaml"
ARGS = ["size", "integrator", "--cs", "1p", "--ci", "1p", "--fc", "50k", "--eps", "1e-3",
        "--itot", "3u"]
HOT = ("ff", 85, 1.32)


@pytest.fixture(scope="module")
def built():
    path = BUILT / "integrator.json"
    if not path.is_file():
        pytest.fail("build/size/integrator.json is missing; make test runs gonlay size first")
    return json.loads(path.read_text())


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    """The switch constants of the build, read from a copy of its cache."""
    cache = tmp_path_factory.mktemp("switch_kit")
    copied = [shutil.copy(path, cache / path.name) for path in BUILT.glob("switch-*.json")]
    if not copied:
        pytest.fail("no switch constants under build/size; make test runs gonlay size first")
    design = yaml.safe_load(DESIGN.read_text())
    ota = design["ota"]
    found = switch_kit.points(design["vcm_v"], ota["swing_v"], ota["fold_vsd_v"])
    return switch_kit.characterise(found, cache)


def sized(report):
    return {name: switches.Switch(entry["wn_um"], entry["wp_um"], entry["l_um"])
            for name, entry in report["devices"]["switches"].items()}


# ----------------------------------------------------------------------------
# budget arithmetic
# ----------------------------------------------------------------------------
ALLOTTED = {"ota": 0.15e-3, "charge": 0.05e-3, "leakage": 0.2e-3}


def point(label="p", ota=0.0, charge=0.0, leakage=0.0, allowance=0.0):
    return delta.Point(label, ota=ota, charge=charge, leakage=leakage, allowance=allowance)


def test_allotment_just_inside_and_just_over():
    inside = delta.allotment({"ota": 0.15, "charge": 0.05, "leakage": 0.2}, 0.4e-3)
    assert sum(inside.values()) == pytest.approx(0.4e-3)
    with pytest.raises(GonlayError, match="adds up to 0.4001 mV"):
        delta.allotment({"ota": 0.15, "charge": 0.05, "leakage": 0.2001}, 0.4e-3)


@pytest.mark.parametrize("values, message", [
    ({"ota": 0.15, "charge": 0.05}, "has no share leakage"),
    ({"ota": 0.15, "charge": 0.05, "leakage": 0.1, "noise": 0.1}, "unknown share 'noise'"),
    ({"ota": 0.15, "charge": 0, "leakage": 0.2}, "charge must be positive"),
    ({"ota": "x", "charge": 0.05, "leakage": 0.2}, "must be a finite number"),
    (None, "must map ota, charge and leakage"),
])
def test_allotment_refused(values, message):
    with pytest.raises(GonlayError, match=message):
        delta.allotment(values, 0.4e-3)


def test_shares_summing_just_under_and_just_over():
    under = delta.check([point(ota=0.15e-3, charge=0.05e-3, leakage=0.1999e-3)], ALLOTTED, 0.4e-3)
    over = delta.check([point(ota=0.15e-3, charge=0.05e-3, leakage=0.2001e-3)], ALLOTTED, 0.4e-3)
    assert under[0].met and under[0].value == pytest.approx(0.3999e-3)
    assert not over[0].met and over[0].value == pytest.approx(0.4001e-3)
    assert not over[3].met and over[3].what == "leakage"


def test_shares_of_each_sign_add_as_signed():
    found = point(ota=0.3e-3, charge=-0.05e-3, leakage=-0.3e-3, allowance=0.02e-3)
    assert found.delta == pytest.approx(-0.05e-3)
    assert found.worst == pytest.approx(0.07e-3)
    negative = point(ota=-0.3e-3, leakage=-0.3e-3)
    assert negative.worst == pytest.approx(0.6e-3)
    assert not delta.check([negative], ALLOTTED, 0.4e-3)[0].met


def test_charge_share_carries_its_allowance():
    found = point(charge=-0.01e-3, allowance=0.03e-3)
    assert found.share("charge") == pytest.approx(0.04e-3)
    assert found.share("leakage") == 0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_point_is_picked_in_either_order(order):
    points = [point("mild", ota=0.05e-3, leakage=-0.1e-3), point("hot", ota=-0.08e-3, leakage=-0.2e-3)]
    lines = delta.check([points[index] for index in order], ALLOTTED, 0.4e-3)
    assert lines[0].label == "hot" and lines[0].value == pytest.approx(0.28e-3)
    assert lines[1].label == "hot" and lines[1].value == pytest.approx(0.08e-3)


def test_point_limit_just_inside_and_just_over():
    under = delta.check([delta.Point("p", ota=0.3999e-3, charge=0, leakage=0, allowance=0, limit=0.4e-3)],
                        ALLOTTED)
    over = delta.check([delta.Point("p", ota=-0.4001e-3, charge=0, leakage=0, allowance=0, limit=0.4e-3)],
                       ALLOTTED)
    assert under[0].met and under[0].limit == pytest.approx(0.4e-3)
    assert not over[0].met


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_delta_line_is_the_least_margin_in_either_order(order):
    # the hot point drifts most but its OTA leaves it more of the row
    points = [delta.Point("hot", ota=0, charge=0, leakage=-0.5e-3, allowance=0, limit=0.87e-3),
              delta.Point("cold", ota=0.07e-3, charge=0, leakage=0, allowance=0, limit=0.08e-3)]
    lines = delta.check([points[index] for index in order], ALLOTTED, 0.4e-3)
    assert lines[0].label == "cold" and lines[0].limit == pytest.approx(0.08e-3)
    assert lines[0].margin == pytest.approx(0.01e-3)
    assert lines[3].label == "hot" and lines[3].what == "leakage"


def test_delta_limit_by_hand():
    # A0 of 60 dB with C1 = C2 and no input capacitance: 2 / 1000 = 0.2 % of
    # static error, so a 0.2 V step leaves delta 0.2 V x (0.5 - 0.2) % = 0.6 mV
    parts = {HOT: switch_budget.OtaPart(offset_mv=0, input_a=0, a0_db=60, c_in=0)}
    assert switch_budget.delta_limits(parts, 1e-12, 1e-12, 0.5)[HOT] == pytest.approx(0.6e-3)
    # 0.5 pF of input capacitance raises the static error to 2.5 / 1000
    parts = {HOT: switch_budget.OtaPart(offset_mv=0, input_a=0, a0_db=60, c_in=0.5e-12)}
    assert switch_budget.delta_limits(parts, 1e-12, 1e-12, 0.5)[HOT] == pytest.approx(0.5e-3)


def test_delta_limit_refused():
    with pytest.raises(GonlayError, match="has no limit at p"):
        delta.check([point()], ALLOTTED)
    with pytest.raises(GonlayError, match="must be a finite number"):
        delta.Point("p", ota=0, charge=0, leakage=0, allowance=0, limit=math.nan)


def test_ota_that_breaks_the_row_alone_fails_the_delta_line():
    # a gain so low that the static error alone passes the row leaves a negative limit
    parts = {HOT: switch_budget.OtaPart(offset_mv=0, input_a=0, a0_db=40, c_in=0)}
    limit = switch_budget.delta_limits(parts, 1e-12, 1e-12, 0.5)[HOT]
    assert limit == pytest.approx(0.2 * (0.005 - 0.02))
    line = delta.check([delta.Point("p", ota=0, charge=0, leakage=0, allowance=0, limit=limit)],
                       ALLOTTED)[0]
    assert not line.met


def test_budget_points_refused():
    with pytest.raises(GonlayError, match="no point"):
        delta.check([], ALLOTTED, 0.4e-3)
    with pytest.raises(GonlayError, match="holds a point twice"):
        delta.check([point("a"), point("a")], ALLOTTED, 0.4e-3)
    with pytest.raises(GonlayError, match="must be a finite number"):
        point(leakage=math.nan)
    with pytest.raises(GonlayError, match="must not be negative"):
        point(allowance=-1e-6)


def test_missing_kit_constant_fails(kit):
    with pytest.raises(GonlayError, match="no switch constants at tt, 50 C"):
        kit.leakage(("tt", 50, 1.2), "nmos", 0.13, 1.0, "offmid")
    with pytest.raises(GonlayError, match="switch length 0.15 um has no kit constants"):
        kit.conductance(HOT, "nmos", 0.15, 1.0)
    with pytest.raises(GonlayError, match="unknown switch state"):
        kit.leakage(HOT, "nmos", 0.13, 1.0, "half")
    with pytest.raises(GonlayError, match="lies outside the kit run"):
        kit.input_gate(HOT, 4, 7.0, 0.5)
    broken = switch_kit.Constants(kit.points, {})
    with pytest.raises(GonlayError, match="no switch constants"):
        switches.delta_point(broken, HOT, {position.name: switches.Switch(1, 0, 0.13)
                                           for position in switches.POSITIONS},
                             1e-12, 0.0, 0.0, 0.04, 0.55)


def test_width_interpolation_is_exact_on_the_grid_and_linear_between(kit):
    on_grid = kit.conductance(HOT, "nmos", 0.13, 1.0)
    table = kit.conditions[switch_kit._tag(HOT)]["conductance"]
    assert np.allclose(on_grid, table["n_l0p13_w1"]["conductance"])
    between = kit.conductance(HOT, "nmos", 0.13, 0.75)
    assert np.allclose(between, 0.5 * (on_grid + kit.conductance(HOT, "nmos", 0.13, 0.5)))


# ----------------------------------------------------------------------------
# DR-4: the input switches settle C1 in a tenth of the phase at the slow cold corner
# ----------------------------------------------------------------------------
def test_dr4_ron_limit_is_the_row():
    rows = budget.limits(ROOT)
    plan = switches.plan(yaml.safe_load(DESIGN.read_text()))
    limit, settling = switches.input_ron_limit(rows, 1e-12, 50e3, plan)
    # 1 us / (1 pF ln 2000) = 131.6 kohm, above the locked 100 kohm
    assert settling == pytest.approx(1e-6 / (1e-12 * math.log(2000)))
    assert settling == pytest.approx(131.57e3, rel=1e-4)
    assert limit == pytest.approx(100e3)


def test_dr4_input_switch_meets_the_row_where_it_is_hardest(built, kit):
    chosen = sized(built)
    switch = chosen["s1"]
    assert chosen["s2"] == switch
    assert switch.wn >= 1.0
    assert switch.wp == pytest.approx(3.5 * switch.wn, abs=0.02)
    peak, _ = switches.ron_peak(kit, ("ss", -40, 1.08), switch)
    assert peak <= 0.9 * 100e3
    worst = max(switch_kit.conditions(), key=lambda c: switches.ron_peak(kit, c, switch)[0])
    assert worst == ("ss", -40, 1.08)
    # one grid step narrower misses the share, so the width is the least that meets it
    narrower = switches.Switch(round(switch.wn - 0.02, 2), switch.wp, switch.length)
    assert max(switches.ron_peak(kit, c, narrower)[0] for c in switch_kit.conditions()) > 0.9e5 \
        or switch.wn == 0.3
    measured = [row for row in built["switches"]["predictions"]
                if row["name"] == "ron_peak_kohm" and row["point"].endswith("ss -40C 1.08V")]
    assert measured and all(row["measured"] <= 100 for row in measured)


# ----------------------------------------------------------------------------
# DR-15: leakage into vg and C1's top plate is part of delta
# ----------------------------------------------------------------------------
def test_dr15_budget_covers_85_c_at_both_supply_ends(built):
    labels = {entry["point"] for entry in built["delta"]["points"]}
    for process in ("tt", "ss", "ff"):
        assert {f"{process} 85C 1.08V", f"{process} 85C 1.32V"} <= labels
    hot = {entry["point"]: entry for entry in built["delta"]["points"]}["ff 85C 1.32V"]
    assert hot["leakage_mv"] < 0
    assert hot["delta_mv"] == pytest.approx(hot["ota_mv"] + hot["charge_mv"] + hot["leakage_mv"])


def test_dr15_vg_side_differs_from_the_input_switches(built):
    chosen = sized(built)
    assert chosen["s3"] != chosen["s1"] and chosen["reset"] != chosen["s1"]
    # a PMOS junction in its n-well would feed vg tens of picoamperes at 85 C
    assert chosen["s3"].wp == chosen["s4"].wp == chosen["reset"].wp == 0


# DR-24 and the mismatch row: s3 and s4 pass C1's charge in weak inversion at
# ss and -40 C and share one wide cell, and the reset gate, which s3r follows,
# is drawn narrow on a cell of its own to give back leakage on vg.
def test_dr24_s3_and_s4_wide_and_reset_narrow(built):
    chosen = sized(built)
    devices = built["devices"]["switches"]
    assert chosen["s3"] == chosen["s4"]
    assert chosen["reset"].wn < chosen["s3"].wn / 2
    assert devices["s3"]["cell"] == devices["s4"]["cell"] == "tgate_vg"
    assert devices["reset"]["cell"] == "tgate_reset"
    found = built["switches"]["step_error"]
    assert found["chosen"]["wn_um"]["s4"] == chosen["s4"].wn
    assert abs(found["chosen"]["worst_pct"]) <= found["margin"]["max_pct"]
    assert sum(entry["chosen"] for entry in found["candidates"]) == 1
    positions = built["switches"]["positions"]
    assert abs(positions["s3"]["leakage_pa"]) < abs(positions["s1"]["leakage_pa"]) / 5
    assert abs(positions["reset"]["leakage_pa"]) < abs(positions["s3"]["leakage_pa"]) / 2


def deck_figures(bench, cells, folder, condition, cell=None):
    text = compose(ROOT / "benches" / f"{bench}.sp", cells,
                   process=condition[0], temp=condition[1], vdd=condition[2])
    if cell:
        text = re.sub(r"^(x(?:low|high)\s.*\s)tgate$", rf"\g<1>{cell}", text, flags=re.MULTILINE)
    return run(text, prepare(folder))


def open_side_current(kit, switch, state):
    """Current into one side of an open switch, summed by hand from the kit's parts."""
    total = 0.0
    for kind, width in switch.devices:
        total += sum(kit.leakage(HOT, kind, switch.length, width, "off" + state))
        total += sum(kit.leakage(HOT, kind, switch.length, width / 2, "on"))
    return total


@pytest.mark.parametrize("cell", ["tgate", "tgate_vg"])
def test_dr15_droop_of_one_open_switch_by_hand(built, kit, tmp_path, cell):
    position = {"tgate": "s1", "tgate_vg": "s3"}[cell]
    switch = sized(built)[position]
    measured = deck_figures("tgate_leak", [BUILT / f"{cell}.spice"], tmp_path / "run", HOT, cell)
    for side, state in (("low", "lo"), ("high", "hi")):
        # current times 10 us over 1 pF
        hand = open_side_current(kit, switch, state) * 10e-6 / 1e-12 * 1e3
        assert measured[f"droop_{side}_mv"] == pytest.approx(hand, rel=0.15)


def test_dr15_integrator_drift_by_hand(built, kit, tmp_path):
    chosen = sized(built)
    cells = {position: found["cell"] for position, found in built["devices"]["switches"].items()}
    netlists = [BUILT / f"{cell}.spice" for cell in sorted(set(cells.values()))]
    job = simulate.Job("zero", "int_zero", {"process": HOT[0], "temp": HOT[1], "vdd": HOT[2]},
                       cells=step.cells_of(cells))
    text = simulate._renamed(compose(ROOT / "benches" / "int_zero.sp", netlists, **job.corner), job)
    measured = run(text, prepare(tmp_path / "run"))["delta_mv"]

    # vg's side of the reset gate and of s4, and the top plate's side of s3 and s4
    vg = open_side_current(kit, chosen["reset"], "mid") + open_side_current(kit, chosen["s4"], "mid")
    plate = open_side_current(kit, chosen["s3"], "mid") + open_side_current(kit, chosen["s4"], "mid")
    whole_cycle = -(vg + plate) * 20e-6 / 1e-12 * 1e3
    assert measured < 0
    assert measured == pytest.approx(whole_cycle, rel=0.35)

    # The top plate only counts from the end of phase 1 to the end of phase 2,
    # and s4 joins the two while it is closed, which the budget's model follows.
    model = switches.integrator_leakage(kit, HOT, chosen, 1e-12, 0.0) * 1e3
    assert measured == pytest.approx(model, rel=0.15)


# ----------------------------------------------------------------------------
# DR-16: pair_offset is tightened to the OTA's share of delta
# ----------------------------------------------------------------------------
def test_dr16_allotment_adds_up_to_delta(built):
    allotted = built["delta"]["allotment_mv"]
    assert set(allotted) == set(delta.SHARES)
    least = built["delta"]["least_limit"]
    assert least["mv"] == pytest.approx(min(built["delta"]["limits_mv"].values()))
    assert sum(allotted.values()) <= least["mv"] + 1e-9


def test_dr16_pair_offset_row_follows_the_share(built):
    config = tomllib.loads((ROOT / "signoff" / "prims.toml").read_text())
    rows = {row["name"]: row for row in config.get("spec", [])}
    row = rows["pair_offset_share"]
    assert row["figure"] == "pair_dc.vos_mv" and row["cell"] == "pair"
    assert row.get("stretch") is not True
    share = built["delta"]["pair_offset_max_mv"]
    assert 0 < row["max"] <= share
    assert row["min"] == -row["max"]
    locked = tomllib.loads((ROOT / "signoff" / "prims.limits.toml").read_text())
    locked_row = {spec["name"]: spec for spec in locked["spec"]}["pair_offset"]
    assert row["max"] < locked_row["max"]


def test_droop_limit_by_hand():
    # reset 20 us, s4 open 11 us and closed 9.5 us, s3 10 us
    assert switches.vg_terminal_seconds() == pytest.approx(50.5e-6)
    # 0.2 mV less 0.05 mV of OTA input, over 5.05 bench holds of 10 us on C2 = 1 pF
    assert switches.droop_limit(0.2e-3, 0.05e-3, 1e-12) == pytest.approx(0.15e-3 / 5.05)
    assert switches.droop_limit(0.2e-3, -0.05e-3, 1e-12) == pytest.approx(0.15e-3 / 5.05)
    assert switches.droop_limit(0.2e-3, 0.05e-3, 2e-12) == pytest.approx(0.3e-3 / 5.05)
    assert switches.droop_limit(0.2e-3, 0.2001e-3, 1e-12) < 0


@pytest.mark.parametrize("row_name, cell, stretch", [("tgate_vg_droop", "tgate_vg", False),
                                                     ("tgate_reset_droop", "tgate_reset", False),
                                                     ("tgate_droop", "tgate", True)])
def test_dr16_droop_rows_follow_the_leakage_share(built, row_name, cell, stretch):
    config = tomllib.loads((ROOT / "signoff" / "prims.toml").read_text())
    rows = {row["name"]: row for row in config.get("spec", [])}
    row = rows[row_name]
    bench = "tgate_leak" if cell == "tgate" else f"{cell}_leak"
    assert row["figure"] == f"{bench}.droop_mv" and row["cell"] == cell
    assert bool(row.get("stretch")) is stretch
    share = built["delta"]["droop_max_mv"]
    assert 0 < row["max"] <= share
    assert row["min"] == -row["max"]


@pytest.mark.parametrize("row_name, cell", [("tgate_pedestal_share", "tgate"),
                                            ("tgate_vg_pedestal_share", "tgate_vg"),
                                            ("tgate_reset_pedestal_share", "tgate_reset")])
def test_dr16_pedestal_rows_follow_the_charge_share(built, row_name, cell):
    config = tomllib.loads((ROOT / "signoff" / "prims.toml").read_text())
    row = {row["name"]: row for row in config.get("spec", [])}[row_name]
    bench = "tgate_inj" if cell == "tgate" else f"{cell}_inj"
    assert row["figure"] == f"{bench}.pedestal_mv" and row["cell"] == cell
    assert row.get("stretch") is not True
    assert 0 < row["max"] <= built["delta"]["allotment_mv"]["charge"]
    assert row["min"] == -row["max"]
    locked = tomllib.loads((ROOT / "signoff" / "prims.limits.toml").read_text())
    assert row["max"] < {spec["name"]: spec for spec in locked["spec"]}["tgate_pedestal"]["max"]


def test_dr22_vg_ron_row_is_the_design_limit(built):
    config = tomllib.loads((ROOT / "signoff" / "prims.toml").read_text())
    row = {row["name"]: row for row in config.get("spec", [])}["tgate_vg_ron_vcm"]
    assert row["figure"] == "tgate_vg_ron.ron_vcm_kohm" and row["cell"] == "tgate_vg"
    assert row["max"] == built["switches"]["vg_ron_vcm_max_kohm"]


def test_reset_ron_row_settles_within_the_reset():
    # the benches hold reset for one cycle less its gap; 1 pF to 0.05 % takes ln 2000 time constants
    config = tomllib.loads((ROOT / "signoff" / "prims.toml").read_text())
    row = {row["name"]: row for row in config.get("spec", [])}["tgate_reset_ron_vcm"]
    assert row["figure"] == "tgate_reset_ron.ron_vcm_kohm" and row["cell"] == "tgate_reset"
    reset = 2 * (switches.PHASE_S + switches.GAP_S) - switches.GAP_S
    assert row["max"] * 1e3 <= reset / (1e-12 * math.log(2000))


# ----------------------------------------------------------------------------
# sized switch cells
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("cell", ["tgate", "tgate_vg"])
def test_switch_cell_repeats_every_device_with_its_dummies(built, cell):
    text = (BUILT / f"{cell}.spice").read_text()
    assert re.search(rf"^\.subckt {cell} a b clk clkb vdd vss$", text, re.MULTILINE)
    devices = re.findall(r"^x(\w+) (\w+) (\w+) (\w+) (\w+) (sg13_lv_\w+) w=(\S+)u l=(\S+)u ng=1$",
                         text, re.MULTILINE)
    switch = sized(built)[{"tgate": "s1", "tgate_vg": "s3"}[cell]]
    assert len(devices) == 3 * len(switch.devices)
    for name, drain, gate, source, bulk, model, width, length in devices:
        kind = model.removeprefix("sg13_lv_")
        full = switch.wn if kind == "nmos" else switch.wp
        assert float(length) == pytest.approx(switch.length)
        if "dummy" in name:
            assert drain == source and float(width) == pytest.approx(full / 2)
            assert gate == {"nmos": "clkb", "pmos": "clk"}[kind]
        else:
            assert (drain, source) == ("a", "b") and float(width) == pytest.approx(full)
            assert gate == {"nmos": "clk", "pmos": "clkb"}[kind]
        assert bulk == {"nmos": "vss", "pmos": "vdd"}[kind]


# ----------------------------------------------------------------------------
# refusals
# ----------------------------------------------------------------------------
BAD = yaml.safe_load((CASES / "switch_bad_input.yaml").read_text())


def edited(design, path, value=None, remove=False):
    keys = path.split(".")
    place = design
    for key in keys[:-1]:
        place = place[key]
    if remove:
        del place[keys[-1]]
    else:
        place[keys[-1]] = value
    return design


@pytest.mark.parametrize("case", BAD, ids=[case["name"] for case in BAD])
def test_bad_switch_input_is_refused(tmp_path, case):
    design = edited(yaml.safe_load(DESIGN.read_text()), case["path"], case.get("value"),
                    case.get("remove", False))
    path = tmp_path / "design.yaml"
    path.write_text(yaml.safe_dump(design))
    out = tmp_path / "out"
    result = run_gonlay([*ARGS, "--design", str(path), "--cache", str(tmp_path / "cache"),
                         "--netlist", str(out / "ota_fc.spice"), "--json", str(out / "integrator.json")])
    assert result.returncode != 0
    assert case["message"] in result.stderr, result.stderr
    assert "Traceback" not in result.stderr
    assert not out.exists()


# The design fixes every vg-side gate, so the step search runs on a copy of it
# whose vg-side positions are free.
@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    folder = tmp_path_factory.mktemp("step_search")
    design = yaml.safe_load(DESIGN.read_text())
    for name in ("s3", "s4", "reset"):
        design["switches"]["fixed"].pop(name, None)
    path = folder / "design.yaml"
    path.write_text(yaml.safe_dump(design))
    cache = copy_kit_constants(folder)
    out = folder / "out"
    result = run_gonlay([*ARGS, "--design", str(path), "--cache", str(cache),
                         "--netlist", str(out / "ota_fc.spice"), "--json", str(out / "integrator.json")])
    if result.returncode != 0:
        pytest.fail(f"gonlay size on the free copy failed: {result.stderr[-2000:]}")
    return json.loads((out / "integrator.json").read_text())


def test_fixed_vg_gates_are_taken_as_given(built):
    found = built["switches"]["step_error"]
    assert len(found["candidates"]) == 1 and found["candidates"][0]["chosen"]
    assert all(built["devices"]["switches"][name]["fixed"] for name in ("s3", "s4", "reset"))


# The search runs without mismatch, so it stops at gates that 40 mismatch
# samples at ss and -40 C leave short (README section 6.5).
def test_search_without_mismatch_stops_narrower(searched, built):
    free = searched["devices"]["switches"]
    fixed = built["devices"]["switches"]
    assert free["s4"]["wn_um"] < fixed["s4"]["wn_um"]
    assert free["s3"]["wn_um"] < fixed["s3"]["wn_um"]


# A candidate is run at its other points only when the first hard point and its
# predicted shares leave it in the running, and the zero-input choice always is.
def test_step_search_runs_only_what_can_be_chosen(searched):
    found = searched["switches"]["step_error"]
    first = switches.label(step.HARD_POINTS[0])
    every = {switches.label(condition) for condition in step.HARD_POINTS}
    limit = found["margin"]["max_pct"]
    assert set(found["candidates"][0]["runs"]) == every
    for entry in found["candidates"][1:]:
        runs = entry["runs"]
        at_first = max((run["measured_worst_pct"] for run in runs[first].values()), key=abs)
        shares_met = not any("share" in reason for reason in entry["reasons"])
        if abs(at_first) <= limit and shares_met:
            assert set(runs) == every and len(entry["delta_measured_mv"]) == 2, entry["switch"]
        else:
            assert set(runs) == {first} and not entry["delta_measured_mv"], entry["switch"]
            assert not entry["met"] and not entry["chosen"]
    chosen = next(entry for entry in found["candidates"] if entry["chosen"])
    assert set(chosen["runs"]) == every
    assert sum(set(entry["runs"]) == {first} for entry in found["candidates"]) >= 1
