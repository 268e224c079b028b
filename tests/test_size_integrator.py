# ----------------------------------------------------------------------------
# test_size_integrator.py  gonlay size integrator, its outputs and refusals
# ----------------------------------------------------------------------------
import json
import math
import re

import pytest
import yaml

from conftest import CASES, FAULTS, ROOT, copy_kit_constants, run_gonlay
from gonlay import roles
from gonlay.size import budget, ota
from gonlay.units import quantity

BUILT_JSON = ROOT / "build" / "size" / "integrator.json"
BUILT_NETLIST = ROOT / "build" / "ota_fc.spice"
ARGS = ["size", "integrator", "--cs", "1p", "--ci", "1p", "--fc", "50k", "--eps", "1e-3",
        "--itot", "3u"]


@pytest.fixture(scope="module")
def built():
    """The report that make wrote before the tests."""
    if not BUILT_JSON.is_file() or not BUILT_NETLIST.is_file():
        pytest.fail("build/size/integrator.json is missing; make test runs gonlay size first")
    return json.loads(BUILT_JSON.read_text()), BUILT_NETLIST.read_text()


@pytest.fixture(scope="module")
def kit_cache(tmp_path_factory):
    """The kit constants of the build, copied so a test run can't disturb make's."""
    return copy_kit_constants(tmp_path_factory.mktemp("size"))


def size(tmp_path, cache, design=None, extra=(), env=None):
    netlist, report = tmp_path / "ota_fc.spice", tmp_path / "integrator.json"
    args = [*ARGS, "--cache", str(cache), "--netlist", str(netlist), "--json", str(report), *extra]
    if design is not None:
        args += ["--design", str(design)]
    return run_gonlay(args, env=env), netlist, report


# ----------------------------------------------------------------------------
# refusals
# ----------------------------------------------------------------------------
BAD = yaml.safe_load((CASES / "size_bad_input.yaml").read_text())


@pytest.mark.parametrize("case", BAD, ids=[case["name"] for case in BAD])
def test_bad_input_is_refused(tmp_path, case):
    netlist, report = tmp_path / "ota_fc.spice", tmp_path / "integrator.json"
    args = ["size", "integrator", *case["args"], "--cache", str(tmp_path / "cache"),
            "--netlist", str(netlist), "--json", str(report)]
    result = run_gonlay(args, env=case.get("env"))
    assert result.returncode != 0
    assert case["message"] in result.stderr, result.stderr
    assert "Traceback" not in result.stderr
    assert not netlist.exists() and not report.exists()


def test_current_line_just_either_side():
    plan = ota.plan(yaml.safe_load((ROOT / "designs" / "integrator.yaml").read_text()))
    rows = budget.limits(ROOT)
    needed = plan.supply_current / (1 - plan.current_margin)
    inside = budget.targets(1e-12, 1e-12, 50e3, 1e-3, needed * 1.001, rows)
    outside = budget.targets(1e-12, 1e-12, 50e3, 1e-3, needed * 0.999, rows)
    assert budget.current_line(plan, inside).met
    assert not budget.current_line(plan, outside).met


# ----------------------------------------------------------------------------
# DR-6: the gain error row leaves 1/(alpha A0) what the per-cycle offset does not use
# ----------------------------------------------------------------------------
def test_gain_error_budget_holds_delta_back():
    rows = budget.limits(ROOT)
    goal = budget.targets(1e-12, 1e-12, 50e3, 1e-3, 3e-6, rows)
    # alpha = 1/2, 0.5 % - 0.4 mV / 0.2 V = 0.3 %, A0 = 1 / (0.5 * 0.003) = 666.7 = 56.48 dB
    assert goal.alpha == pytest.approx(0.5)
    assert goal.a0_gain_error_db == pytest.approx(20 * math.log10(1 / (0.5 * 0.003)), abs=1e-9)
    assert goal.a0_gain_error_db == pytest.approx(56.478, abs=1e-3)
    # 1 / (alpha eps) = 2000 = 66.02 dB
    assert goal.a0_static_db == pytest.approx(66.021, abs=1e-3)


def test_gain_error_line_in_the_built_budget(built):
    report, _ = built
    lines = [line for line in report["budget"] if line["row"] == "gain_error"]
    assert len(lines) == 1
    line = lines[0]
    alpha = report["relations"]["alpha"]
    assert line["limit"] == pytest.approx(20 * math.log10(1 / (alpha * (0.005 - 0.4e-3 / 0.2))))
    assert report["relations"]["delta_max_v"] == pytest.approx(0.4e-3)
    assert "delta_ota_share_v" in report


# ----------------------------------------------------------------------------
# DR-10: the gain is budgeted at ff, 85 C and 1.08 V with vout at vcm -+ 0.2 V
# ----------------------------------------------------------------------------
def test_gain_budget_point(built):
    report, _ = built
    static = [line for line in report["budget"] if line["row"] == "static error"]
    assert len(static) == 1
    assert static[0]["point"].startswith("ff 85C 1.08V")
    assert static[0]["limit"] == pytest.approx(report["relations"]["a0_static_db"])

    measured = {(row["name"], row["point"]) for row in report["predictions"]}
    for point in ("ff 85C 1.08V vout-0.2", "ff 85C 1.08V", "ff 85C 1.08V vout+0.2"):
        assert ("a0_db", point) in measured


def test_gain_point_is_the_worst_of_the_model():
    # the model's gain falls from tt, 27 C to ff, 85 C, which is why the budget sits there
    assert ota.GAIN_POINT == ota.Point("ff", 85, 1.08)
    assert ota.GAIN_POINT in ota.HARDEST


# ----------------------------------------------------------------------------
# DR-18: the devices section is what the primitives read
# ----------------------------------------------------------------------------
def role_groups(text):
    """Instances under each `* gonlay: role NAME` line, as gonlay block groups them."""
    groups, current = {}, None
    for line in text.splitlines():
        match = re.match(r"\* gonlay: role (\w+) ", line)
        if match:
            current = groups.setdefault(match.group(1), [])
        elif line.startswith("x") and current is not None:
            current.append(line)
    return groups


def test_devices_section_matches_the_netlist(built):
    report, text = built
    devices = {name: role for name, role in report["devices"].items() if name != "switches"}
    groups = role_groups(text)
    assert set(devices) == set(roles.ROLES) == set(groups)
    for name, role in devices.items():
        assert set(role) >= {"w_um", "l_um", "ng", "units", "unit_count", "order"}
        assert sum(role["units"].values()) == role["unit_count"] == len(role["order"])
        assert len(groups[name]) == role["unit_count"], name
        for line in groups[name]:
            assert line.endswith(f" w={role['w_um']:.4g}u l={role['l_um']:.4g}u ng={role['ng']}"), line
    assert " m=" not in text

    gates = report["cascode_gates_v"]
    assert set(gates) == {"bias_cascode", "fold_cascode", "load_cascode"}
    for gate in gates.values():
        assert set(gate["volts"]) == {point.label for point in ota.COMPARED}


# ----------------------------------------------------------------------------
# every finger as the PCells draw it
# ----------------------------------------------------------------------------
# sg13_lv_nmos and sg13_lv_pmos widen a narrower finger
PCELL_FINGER_UM = 0.3
ROLE_LINE = re.compile(r"^\* gonlay: role (\w+) kind \w+ w (\S+) l (\S+) ng (\d+) units ")
INSTANCE = re.compile(r"^x\S+ .* w=(\S+)u l=(\S+)u ng=(\d+)$")


def test_every_drawn_finger_is_wide_enough(built):
    report, text = built
    devices = {name: role for name, role in report["devices"].items() if name != "switches"}
    for name, role in devices.items():
        assert role["ng"] == ota.FINGERS[name], name
        assert role["w_um"] / role["ng"] >= PCELL_FINGER_UM, name

    lines = {match.group(1): match for match in map(ROLE_LINE.match, text.splitlines()) if match}
    assert set(lines) == set(devices)
    for name, match in lines.items():
        fingers = int(match.group(4))
        assert fingers == devices[name]["ng"], name
        assert float(match.group(2)) / fingers >= PCELL_FINGER_UM, name

    instances = [line for line in text.splitlines() if line.startswith("x")]
    assert len(instances) == sum(role["unit_count"] for role in devices.values())
    for line in instances:
        match = INSTANCE.match(line)
        assert match, line
        assert float(match.group(1)) / int(match.group(3)) >= PCELL_FINGER_UM, line


def test_pair_fingers_are_what_the_pair_cell_draws(built):
    from gonlay.prim import pair as pair_cell

    report, text = built
    sized = report["devices"]["pair"]
    assert sized["ng"] == 2

    drawn = [line.split() for line in pair_cell.netlist(pair_cell.plan(BUILT_JSON)).splitlines()
             if re.match(r"x[ab]_\d+ ", line)]
    assert len(drawn) == sized["unit_count"]
    for words in drawn:
        settings = dict(word.split("=") for word in words[6:])
        assert int(settings["ng"]) == sized["ng"]
        assert quantity(settings["w"], "w") == pytest.approx(sized["w_um"] * 1e-6)
        assert quantity(settings["l"], "l") == pytest.approx(sized["l_um"] * 1e-6)

    # the sized units carry the drawn units' model and sizes
    units = {" ".join(words[5:]) for words in drawn}
    assert {" ".join(line.split()[5:]) for line in role_groups(text)["pair"]} == units


# The generator was 0.26 um at 8 um, rounded up from above 0.25 um. The
# triode's current at equal Vsd scales with W/L, so at the design's length
# its width rounds up from 0.25 to 0.26 times L / 8 (0.3125 to 0.325 um at
# 10 um, 0.32 or 0.33 um on the grid).
def test_generator_keeps_its_old_w_over_l(built):
    report, _ = built
    generator = report["devices"]["generator"]
    length = yaml.safe_load((ROOT / "designs" / "integrator.yaml").read_text())["ota"]["generator_length_um"]
    assert generator["l_um"] == pytest.approx(length)
    assert generator["ng"] == 1 and generator["w_um"] >= PCELL_FINGER_UM
    assert ota.snap(0.25 * length / 8) <= generator["w_um"] <= ota.snap(0.26 * length / 8)


# One grid step of width moves the triode's current, and so the Vsd it holds,
# by about GRID_UM / W. A floored 0.3 um width at the old 8 um misses by more.
def test_generator_holds_the_folding_sources_vsd(built, kit_cache):
    from gonlay.size import mos

    report, _ = built
    devices = report["devices"]
    plan = ota.plan(yaml.safe_load((ROOT / "designs" / "integrator.yaml").read_text()))
    table = mos.characterise(kit_cache)
    cascode = devices["fold_cascode"]
    replica = ota.Role("fold_cascode", "pmos", cascode["w_um"], cascode["l_um"],
                       tuple(cascode["units"].items()))

    def vsd(width, length):
        triode = ota.Role("generator", "pmos", width, length, (("triode", 1),))
        return ota.generator(table, replica, triode, plan.unit_current, "tt", 27)[0]

    allowed = plan.fold_vsd * ota.GRID_UM / PCELL_FINGER_UM
    sized = vsd(devices["generator"]["w_um"], devices["generator"]["l_um"])
    assert abs(sized - plan.fold_vsd) <= allowed, sized
    floored = vsd(PCELL_FINGER_UM, 8.0)
    assert abs(floored - plan.fold_vsd) > allowed, floored


def test_pair_offset_share_by_hand(built):
    report, _ = built
    pair = report["devices"]["pair"]
    a_vt = report["kit"]["a_vt_mv_um"]["nmos"]
    side = pair["w_um"] * pair["units"]["a"] * pair["l_um"]
    assert report["offset_share_mv"]["pair"] == pytest.approx(a_vt * math.sqrt(2 / side), rel=1e-6)


# the bias mirror takes the shortest length of the design's list that meets
# its share of mirror_ratio_sigma, and the next shorter one misses it
def test_bias_length_from_the_mirror_share(built, kit_cache):
    from gonlay.size import mos

    report, _ = built
    line = next(line for line in report["budget"] if line["row"] == "mirror_ratio_sigma")
    assert line["met"] and line["limit"] == pytest.approx(budget.MIRROR_SIGMA_SHARE * 2.0)

    design = yaml.safe_load((ROOT / "designs" / "integrator.yaml").read_text())
    plan = ota.plan(design)
    table = mos.characterise(kit_cache)
    mismatch = report["kit"]["a_vt_mv_um"]
    chosen = report["devices"]["bias"]["l_um"]
    lengths = design["ota"]["lengths_um"]["bias"]
    assert chosen in lengths and lengths.index(chosen) > 0
    for length, meets in ((chosen, True), (lengths[lengths.index(chosen) - 1], False)):
        role = ota.size_role(plan, table, "bias", length)
        _, sigma = budget.mirror_sigma(table, role, "tail", plan, mismatch)
        assert (sigma <= line["limit"]) is meets, (length, sigma)


def test_cascode_gate_styles(built):
    report, _ = built
    styles = {name: gate["gate"] for name, gate in report["cascode_gates_v"].items()}
    assert styles == {"bias_cascode": "stacked", "fold_cascode": "port", "load_cascode": "stacked"}


def test_netlist_is_generated_and_says_so(built):
    _, text = built
    first = text.splitlines()[0]
    assert first.startswith("* ota_fc: generated by gonlay")
    assert "gonlay size integrator --cs 1p --ci 1p --fc 50k --eps 1e-3 --itot 3u" in first
    assert re.search(r"^\.subckt ota_fc vdd vss ibias inp inn out$", text, re.MULTILINE)
    models = {line.split()[5] for line in text.splitlines() if line.startswith("x")}
    assert models == {"sg13_lv_nmos", "sg13_lv_pmos"}


# ----------------------------------------------------------------------------
# DR-19: a size fixed by the designer is taken as given and its miss is listed
# ----------------------------------------------------------------------------
def test_fixed_cascode_at_kit_minimum_still_writes(tmp_path, kit_cache):
    design = yaml.safe_load((ROOT / "designs" / "integrator.yaml").read_text())
    design["ota"]["fixed"] = {"fold_cascode": {"l_um": 0.13}, "load_cascode": {"l_um": 0.13}}
    copy = tmp_path / "designs" / "integrator.yaml"
    copy.parent.mkdir()
    copy.write_text(yaml.safe_dump(design))

    result, netlist, report = size(tmp_path, kit_cache, design=copy)
    assert result.returncode == 0, result.stderr
    assert netlist.is_file() and report.is_file()
    found = json.loads(report.read_text())
    assert found["devices"]["fold_cascode"]["l_um"] == pytest.approx(0.13)
    assert found["devices"]["load_cascode"]["fixed"] is True
    assert any(miss.startswith(("static error", "ota_dc_gain", "gain_error"))
               for miss in found["misses"]), found["misses"]
    assert "MISSED" in result.stdout
    assert "l=0.13u" in netlist.read_text()


# ----------------------------------------------------------------------------
# DR-20: the planted cascode fault misses the gain row by at least 3 dB
# ----------------------------------------------------------------------------
def test_cascode_fault_copy_misses_the_gain_row(planted):
    # The copy is the one that signoff's fault entry builds, its first step
    # being gonlay size with make's arguments, and the LVS test shares it.
    copy, record = planted("cascode_l_minimum")
    assert record["patched"] == 0, record["patch_log"]
    fixed = yaml.safe_load((copy / "designs" / "integrator.yaml").read_text())["ota"]["fixed"]
    committed = json.loads((ROOT / "build" / "size" / "integrator.json").read_text())["devices"]
    assert set(fixed) == set(roles.ROLES)
    for role, pinned in fixed.items():
        cascode = role in ("fold_cascode", "load_cascode")
        assert pinned["l_um"] == (0.13 if cascode else committed[role]["l_um"])
        assert pinned["w_um"] == committed[role]["w_um"]

    assert record["built"] == 0, record["build_log"]
    assert " ".join(ARGS) in FAULTS["cascode_l_minimum"]["build"].split("&&")[0]
    found = json.loads((copy / "build" / "size" / "integrator.json").read_text())
    gain = next(line for line in found["budget"] if line["row"] == "ota_dc_gain")
    assert gain["predicted"] <= 60.0 - 3.0, gain
    assert any(miss.startswith("ota_dc_gain") for miss in found["misses"]), found["misses"]
    cascodes = sum(found["devices"][role]["unit_count"] for role in ("fold_cascode", "load_cascode"))
    assert (copy / "build" / "ota_fc.spice").read_text().count("l=0.13u") == cascodes == 11


# ----------------------------------------------------------------------------
# benches carry the design's common mode and reference current
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("bench", ["ota_ac", "ota_mc", "ota_loop"])
def test_bench_parameters_follow_the_design(bench):
    design = yaml.safe_load((ROOT / "designs" / "integrator.yaml").read_text())
    text = (ROOT / "benches" / f"{bench}.sp").read_text()

    def param(name):
        match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.MULTILINE)
        assert match, f"{bench} has no .param {name}"
        return quantity(match.group(1), name)

    assert param("vcm") == pytest.approx(design["vcm_v"])
    assert param("ibias") == pytest.approx(design["ota"]["ibias_a"])
