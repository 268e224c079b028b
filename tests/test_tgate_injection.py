# ----------------------------------------------------------------------------
# test_tgate_injection.py  switch charge injection against a hand figure
# ----------------------------------------------------------------------------
import dataclasses
import json
import shutil
from types import SimpleNamespace

import pytest
import yaml

from conftest import ROOT, from_build, run_gonlay
from deck_cases import deck_params, figures
from gonlay.errors import GonlayError
from gonlay.size import switch_kit
from gonlay.size.compare import columns

BENCHES = ROOT / "benches"
BUILT = ROOT / "build" / "size"
SIZING = BUILT / "integrator.json"
DESIGN = ROOT / "designs" / "integrator.yaml"

HOLD_F = 1e-12

FF_COLD = ("ff", -40, 1.32)
FF_HOT = ("ff", 85, 1.32)
TYPICAL = ("tt", 27, 1.2)
CONDITIONS = [FF_COLD, FF_HOT, TYPICAL]

CELLS = {
    "tgate":    {"args": ["--w-ratio", "3.5"],      "bench": BENCHES / "tgate_inj.sp"},
    "tgate_vg": {"args": ["--position", "s3"],      "bench": BENCHES / "tgate_vg_inj.sp"},
    "tgate_reset": {"args": ["--position", "reset"], "bench": BENCHES / "tgate_reset_inj.sp"},
}

# measured over hand sum, and with dummies over without
RATIO_LOW = 0.625
RATIO_HIGH = 1.6
DUMMY_CUT = 5


def label(condition):
    process, temp, vdd = condition
    return f"{process} {temp}C {vdd:g}V"


def corner(condition):
    process, temp, vdd = condition
    return {"process": process, "temp": temp, "vdd": vdd}


# ----------------------------------------------------------------------------
# hand figure
# ----------------------------------------------------------------------------
def hand_shares(kit, condition, devices, length, vin, hold=HOLD_F):
    """Half of each device's channel charge on the hold, and its held-edge overlap (mV), by kind.

    The NMOS gate falls from vdd with its source at vin, so electrons leave
    a negative share. The PMOS gate rises from 0, its share is positive. A
    device below threshold holds no channel and leaves no share.
    """
    vdd = condition[2]
    shares = {}
    for kind, width in devices:
        cox, cgov, vth = kit.charge(condition, kind, length, width, vin)
        if kind == "nmos":
            sign, vgs = -1, vdd - vin
        else:
            sign, vgs = 1, vin
        channel = 0.5 * cox * max(vgs - vth, 0.0)
        shares[kind] = (sign * channel / hold * 1e3, sign * cgov * vdd / hold * 1e3)
    return shares


# ----------------------------------------------------------------------------
# fixtures
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    if not SIZING.is_file():
        pytest.fail("build/size/integrator.json is missing; make build runs gonlay size first")
    cache = tmp_path_factory.mktemp("switch_kit")
    copied = [shutil.copy(path, cache / path.name) for path in BUILT.glob("switch-*.json")]
    if not copied:
        pytest.fail("no switch constants under build/size; make build runs gonlay size first")
    design = yaml.safe_load(DESIGN.read_text())
    ota = design["ota"]
    found = switch_kit.points(design["vcm_v"], ota["swing_v"], ota["fold_vsd_v"])
    # A stale cache makes the kit run again, so keep it to three ngspice at once.
    return switch_kit.characterise(found, cache, workers=3)


@pytest.fixture(scope="module")
def injection(kit, template_cache, tmp_path_factory):
    """Hand shares and measured pedestals (mV) by cell and condition, printed at the end.

    Each figure is found when a test first asks for it, so a cell that fails
    to build fails only the tests that need it.
    """
    if not SIZING.is_file():
        pytest.fail("build/size/integrator.json is missing; make build runs gonlay size first")
    folder = tmp_path_factory.mktemp("tgate_injection")
    vcm = deck_params(CELLS["tgate_vg"]["bench"], ["vcm"])["vcm"]
    drawn, hands, pedestals = {}, {}, {}

    # The cells with dummies are make's, drawn from the same sizing with the same options.
    def build(cell, dummies):
        if dummies:
            netlist, report = from_build(f"{cell}.spice", f"{cell}.json")
        else:
            name = f"{cell}_bare"
            if name not in drawn:
                drawn[name] = run_gonlay(["prim", "tgate", *CELLS[cell]["args"], "--sizing", str(SIZING),
                                          "-o", str(folder / name), "--cache", str(template_cache)])
            assert drawn[name].returncode == 0, f"{name} not built: {drawn[name].stderr}"
            netlist, report = folder / f"{name}.spice", folder / f"{name}.json"
        summary = json.loads(report.read_text())
        assert summary["cell"] == cell and summary["half_dummies"] is dummies
        return netlist, summary

    # hand figure on the switch devices as drawn with dummies
    def hand(cell, condition):
        if (cell, condition) not in hands:
            _, summary = build(cell, True)
            devices = [(kind, summary[f"w{kind[0]}_um"]) for kind in ("nmos", "pmos")
                       if summary[f"w{kind[0]}_um"]]
            vin = condition[2] / 2 if cell == "tgate" else vcm
            shares = hand_shares(kit, condition, devices, summary["l_um"], vin)
            hands[cell, condition] = {
                "vin": vin,
                "shares": {kind: channel for kind, (channel, _) in shares.items()},
                "sum": sum(channel for channel, _ in shares.values()),
                "overlap": sum(overlap for _, overlap in shares.values()),
            }
        return hands[cell, condition]

    # A failed run is kept and raised again, because its folder cannot be reused.
    def pedestal(cell, dummies, condition):
        key = (cell, dummies, condition)
        if key not in pedestals:
            netlist, _ = build(cell, dummies)
            run = folder / f"{netlist.stem}_{switch_kit._tag(condition)}"
            try:
                pedestals[key] = figures(CELLS[cell]["bench"], netlist, run, corner(condition))["pedestal_mv"]
            except GonlayError as error:
                pedestals[key] = error
        if isinstance(pedestals[key], GonlayError):
            raise pedestals[key]
        return pedestals[key]

    yield SimpleNamespace(hand=hand, pedestal=pedestal)

    # table
    def shown(value):
        return f"{value:+.4f}" if isinstance(value, float) else "-"

    lines = [["cell", "condition", "vin V", "NMOS mV", "PMOS mV", "hand sum mV", "overlaps mV",
              "bare mV", "bare/(sum+overlaps)", "dummies mV"]]
    for cell in CELLS:
        for condition in CONDITIONS:
            found = hands.get((cell, condition), {})
            shares = found.get("shares", {})
            bare = pedestals.get((cell, False, condition))
            whole = found["sum"] + found["overlap"] if found else None
            ratio = bare / whole if isinstance(bare, float) and whole else None
            lines.append([cell, label(condition), f"{found['vin']:.3f}" if found else "-",
                          shown(shares.get("nmos")), shown(shares.get("pmos")), shown(found.get("sum")),
                          shown(found.get("overlap")), shown(bare), "-" if ratio is None else f"{ratio:.2f}",
                          shown(pedestals.get((cell, True, condition)))])
    print("\n\ncharge injection on 1 pF: half the channel charge by hand against the pedestal measured "
          "without (bare) and with dummies")
    print("the overlaps, cgov vdd of the held edge, add to the hand sum for the ratio")
    print(columns(lines))


CASES = [(cell, condition) for cell in CELLS for condition in CONDITIONS]
IDS = [f"{cell}-{label(condition).replace(' ', '-')}" for cell, condition in CASES]


# ----------------------------------------------------------------------------
# hand figure on made-up constants
# ----------------------------------------------------------------------------
# Vth rises with vin for the NMOS and falls for the PMOS, so a swapped Vgs or
# a threshold read at the wrong node moves every share.
REFERENCE = {
    "vin": [0.0, 1.2],
    "n_l0p13_w1": {"cox": 2e-15, "cgov": 0.5e-15, "vth": [0.4, 0.64]},
    "n_l0p13_w2": {"cox": 4e-15, "cgov": 1.0e-15, "vth": [0.4, 0.64]},
    "p_l0p13_w1": {"cox": 3e-15, "cgov": 0.8e-15, "vth": [0.6, 0.3]},
    "p_l0p13_w2": {"cox": 6e-15, "cgov": 1.6e-15, "vth": [0.6, 0.3]},
}


@pytest.fixture
def reference():
    found = dataclasses.replace(switch_kit.points(0.55, 0.2, 0.17), conditions=(TYPICAL,),
                                lengths_um=(0.13,), widths_um=(1.0, 2.0))
    return switch_kit.Constants(found, {switch_kit._tag(TYPICAL): {"conductance": REFERENCE}})


# NMOS 1.5 um: 3 fF, Vth 0.5 at 0.5 V, Vgs 0.7, so -0.3 mV and -0.9 mV of overlap.
# PMOS 2 um: 6 fF, Vth 0.475, Vgs 0.5, so +0.075 mV and +1.92 mV of overlap.
def test_hand_shares_on_reference(reference):
    shares = hand_shares(reference, TYPICAL, [("nmos", 1.5), ("pmos", 2.0)], 0.13, 0.5)
    assert shares["nmos"] == pytest.approx((-0.3, -0.9), abs=1e-9)
    assert shares["pmos"] == pytest.approx((0.075, 1.92), abs=1e-9)


# at 0.9 V the NMOS has Vgs 0.3 below its Vth of 0.58, and the PMOS 0.525 V of overdrive
def test_hand_share_below_threshold_is_zero(reference):
    shares = hand_shares(reference, TYPICAL, [("nmos", 1.5), ("pmos", 2.0)], 0.13, 0.9)
    assert shares["nmos"][0] == 0
    assert shares["pmos"][0] == pytest.approx(1.575, abs=1e-9)


@pytest.mark.parametrize("condition, length, message", [
    (("tt", 50, 1.2), 0.13, "no switch constants at tt, 50 C"),
    (TYPICAL, 0.15, "switch length 0.15 um has no kit constants"),
], ids=["condition", "length"])
def test_hand_shares_refuse_missing_constant(kit, condition, length, message):
    with pytest.raises(GonlayError, match=message):
        hand_shares(kit, condition, [("nmos", 1.02), ("pmos", 3.56)], length, 0.6)


# ----------------------------------------------------------------------------
# built cells against the hand figure
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("cell, condition", CASES, ids=IDS)
def test_bare_pedestal_has_the_sign_of_the_channel_share(injection, cell, condition):
    hand = injection.hand(cell, condition)["sum"]
    bare = injection.pedestal(cell, False, condition)
    assert hand != 0
    assert (bare > 0) == (hand > 0), f"{bare:+.4f} mV measured, {hand:+.4f} mV by hand"


# At L = 0.13 um the held edge's overlap couples 4 to 13 times the channel's
# half, so the size is judged against both together.
@pytest.mark.parametrize("cell, condition", CASES, ids=IDS)
def test_bare_pedestal_follows_channel_and_overlap(injection, cell, condition):
    found = injection.hand(cell, condition)
    hand = found["sum"] + found["overlap"]
    bare = injection.pedestal(cell, False, condition)
    assert RATIO_LOW <= bare / hand <= RATIO_HIGH, f"{bare:+.4f} mV measured, {hand:+.4f} mV by hand"


@pytest.mark.parametrize("condition", CONDITIONS, ids=[label(condition) for condition in CONDITIONS])
def test_pmos_share_outweighs_nmos(injection, condition):
    shares = injection.hand("tgate", condition)["shares"]
    assert shares["nmos"] < 0 < shares["pmos"]
    assert shares["pmos"] > -shares["nmos"]


@pytest.mark.parametrize("cell, condition", CASES, ids=IDS)
def test_dummies_cut_pedestal(injection, cell, condition):
    dummies = injection.pedestal(cell, True, condition)
    bare = injection.pedestal(cell, False, condition)
    assert abs(dummies) <= abs(bare) / DUMMY_CUT, f"{dummies:+.4f} mV with dummies, {bare:+.4f} mV without"
