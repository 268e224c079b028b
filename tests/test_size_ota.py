# ----------------------------------------------------------------------------
# test_size_ota.py  OTA plan, unit orders and the small-signal model
# ----------------------------------------------------------------------------
import copy
import math

import pytest
import yaml

from conftest import ROOT
from gonlay.errors import GonlayError
from gonlay.roles import centroid_order
from gonlay.size import ota

DESIGN = yaml.safe_load((ROOT / "designs" / "integrator.yaml").read_text())


def centroid(order, letter):
    places = [index for index, found in enumerate(order) if found == letter]
    return sum(places) / len(places)


# ----------------------------------------------------------------------------
# unit orders
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("counts", [
    {"A": 2, "B": 2},
    {"R": 6, "T": 12, "P": 2, "G": 1},
    {"R": 2, "A": 8, "B": 8},
    {"R": 2, "A": 2, "B": 2, "V": 1},
    {"A": 1, "B": 4},
    {"B": 4, "A": 1},
])
def test_order_shares_one_centroid(counts):
    order = centroid_order(counts)
    assert {letter: order.count(letter) for letter in counts} == counts
    middle = (len(order) - 1) / 2
    for letter in counts:
        assert centroid(order, letter) == pytest.approx(middle)
    assert order == order[::-1]


@pytest.mark.parametrize("counts", [{"A": 1, "B": 1}, {"A": 3, "B": 2, "C": 5}])
def test_two_odd_counts_are_refused(counts):
    with pytest.raises(GonlayError, match="odd"):
        centroid_order(counts)


# ----------------------------------------------------------------------------
# the designer's plan
# ----------------------------------------------------------------------------
def test_plan_currents():
    plan = ota.plan(DESIGN)
    unit = 250e-9 / 6
    assert plan.unit_current == pytest.approx(unit)
    assert plan.pair_current == pytest.approx(6 * unit)
    assert plan.fold_units == 8
    # ibias, two folding sources, the PMOS reference and the generator branch
    assert plan.supply_current == pytest.approx(unit * (6 + 16 + 2 + 1))


def broken(path, value):
    design = copy.deepcopy(DESIGN)
    place = design
    for key in path[:-1]:
        place = place[key]
    if value is None:
        del place[path[-1]]
    else:
        place[path[-1]] = value
    return design


@pytest.mark.parametrize("path, value, message", [
    (("ota",), None, "no ota section"),
    (("ota", "units", "tail"), 11, "must be even"),
    (("ota", "units", "branch"), 3, "can't share a centroid"),
    (("ota", "units", "pmos_reference"), 3, "more than one odd"),
    (("ota", "units", "reference"), 0, "at least 1"),
    (("ota", "units", "reference"), 2.5, "whole number"),
    (("ota", "ibias_a"), "250e-9", "not a number"),
    (("ota", "ibias_a"), -1e-7, "must exceed"),
    (("ota", "gm_id", "pair"), 45, "lies outside"),
    (("ota", "lengths_um", "load"), [], "list of lengths"),
    (("ota", "lengths_um", "load"), [4, -1], "not a length"),
    (("ota", "fixed"), {"nosuch": {"l_um": 1}}, "unknown role"),
    (("ota", "fixed"), {"pair": {"m": 2}}, "w_um, l_um or both"),
    (("ota", "fixed"), {"pair": {"l_um": 0}}, "not a length"),
    (("ota", "fixed"), {"pair": {"w_um": 0.59}}, "fingers of 0.295 um"),
    (("ota", "fixed"), {"generator": {"w_um": 0.29}}, "narrower than the PCell's 0.3 um"),
    (("ota", "fixed"), {"fold": {"w_um": 0.299, "l_um": 8}}, "fingers of 0.299 um"),
    (("vcm_v",), None, "has no vcm_v"),
])
def test_plan_refuses(path, value, message):
    with pytest.raises(GonlayError, match=message):
        ota.plan(broken(path, value))


@pytest.mark.parametrize("role, width", [("pair", 0.6), ("generator", 0.3), ("fold", 0.3)])
def test_plan_takes_a_fixed_width_at_the_finger_floor(role, width):
    plan = ota.plan(broken(("ota", "fixed"), {role: {"w_um": width}}))
    assert plan.fixed_size(role) == {"w_um": width}


# ----------------------------------------------------------------------------
# finger widths
# ----------------------------------------------------------------------------
def test_every_role_has_its_drawn_fingers():
    assert set(ota.FINGERS) == set(ota.ROLES)
    assert ota.FINGERS["pair"] == 2
    assert all(count == 1 for role, count in ota.FINGERS.items() if role != "pair")
    assert ota.Role("pair", "nmos", 3.53, 4.0, (("a", 2), ("b", 2))).fingers == 2


@pytest.mark.parametrize("width, fingers, snapped", [
    (0.29, 1, 0.30),       # under the floor, raised
    (0.30, 1, 0.30),
    (0.301, 1, 0.31),      # over it, rounded up to the grid
    (0.15, 1, 0.30),
    (0.58, 2, 0.60),       # 0.29 um fingers
    (0.60, 2, 0.60),
    (0.62, 2, 0.62),
    (0.31, 2, 0.60),       # wide enough for one finger, not for two
    (3.521, 2, 3.53),
])
def test_snap_keeps_every_finger_at_the_pcell_floor(width, fingers, snapped):
    found = ota.snap(width, fingers)
    assert found == pytest.approx(snapped, abs=1e-12)
    assert found / fingers >= ota.PCELL_FINGER_UM - 1e-12


# ----------------------------------------------------------------------------
# loop gain against a hand calculation
# ----------------------------------------------------------------------------
def network(**changes):
    values = dict(point=ota.TYPICAL, bias=None, gm1=10e-6, r_up=2e9, r_down=2e9,
                  c_fold=1e-15, g_fold=1.0, c_mirror_in=1e-15, g_mirror_in=1.0, c_load=1e-15,
                  g_load=1.0, c_out=0.0, c_in=0.0)
    values.update(changes)
    return ota.Network(**values)


def test_single_pole_loop():
    # beta = 1/2, C = 1 pF + 1 pF x 1 pF / 2 pF = 1.5 pF, crossover beta gm / (2 pi C)
    result = ota.loop(network(), 1e-12, 1e-12, 1e-12)
    assert result.beta == pytest.approx(0.5)
    assert result.c_total == pytest.approx(1.5e-12)
    assert result.gbw_hz == pytest.approx(10e-6 / (2 * math.pi * 1.5e-12))
    assert result.crossover_hz == pytest.approx(0.5 * 10e-6 / (2 * math.pi * 1.5e-12), rel=0.01)
    assert result.phase_margin_deg == pytest.approx(90, abs=0.5)


def test_folding_pole_at_the_single_pole_crossover():
    # with the folding pole at fc0 = beta gm / (2 pi C), |T| = (fc0 / f) / sqrt(1 + (f / fc0)^2)
    # is 1 where x^2 (1 + x^2) = 1, x = f / fc0 = sqrt((sqrt(5) - 1) / 2) = 0.786,
    # and the margin is 90 - atan(0.786) = 51.8 deg
    single = 0.5 * 10e-6 / (2 * math.pi * 1.5e-12)
    g_fold = 1e-6
    net = network(c_fold=g_fold / (2 * math.pi * single), g_fold=g_fold)
    result = ota.loop(net, 1e-12, 1e-12, 1e-12)
    ratio = math.sqrt((math.sqrt(5) - 1) / 2)
    assert result.crossover_hz == pytest.approx(ratio * single, rel=0.01)
    assert result.phase_margin_deg == pytest.approx(90 - math.degrees(math.atan(ratio)), abs=0.5)


def test_loop_without_crossover_is_refused():
    with pytest.raises(GonlayError, match="does not cross 1"):
        ota.loop(network(gm1=1e-12), 1e-12, 1e-12, 1e-12)


# ----------------------------------------------------------------------------
# offsets
# ----------------------------------------------------------------------------
def bias(mirror_in):
    return ota.Bias(vout=0.55, tail=0.3, fold=1.0, fold_vsd=0.17, pmos_gate=0.8,
                    pmos_cascode_gate=0.7, mirror_in=mirror_in, load=0.2, bias_gate=0.2,
                    bias_cascode_gate=0.4, pair_unit=125e-9, branch_unit=41.7e-9)


@pytest.mark.parametrize("mirror_in, sign", [(0.45, -1), (0.65, 1)])
def test_systematic_offset_follows_the_mirror_input(mirror_in, sign):
    # follower: out = vcm + (mirror_in - vcm) / (1 + A0), A0 = 10 uS x 1 Gohm = 1e4
    net = network(bias=bias(mirror_in))
    expected = (mirror_in - 0.55) / (1 + 1e4) * 1e3
    assert ota.systematic_offset_mv(net) == pytest.approx(expected)
    assert math.copysign(1, ota.systematic_offset_mv(net)) == sign


# ----------------------------------------------------------------------------
# mirror ratio sigma
# ----------------------------------------------------------------------------
class FixedGmId:
    """A table stub whose every operating point has one gm/Id."""

    def __init__(self, gm_id):
        self.gm_id = gm_id
        self.asked = []

    def at(self, device, process, temp, l_um, vds, vsb, id_per_um):
        self.asked.append((device, process, temp, l_um, id_per_um))
        return type("Op", (), {"gm_id": self.gm_id})()


# 6 and 12 units of 2 x 10 um: 3.7 mV um x sqrt(1/120 + 1/240) / um = 0.4136 mV,
# times gm/Id 25 gives 1.034 %
def test_mirror_sigma_by_hand():
    role = ota.Role("bias", "nmos", 2.0, 10.0, (("reference", 6), ("tail", 12)))
    table = FixedGmId(25.0)
    sigma = ota.mirror_sigma_pct(table, role, "tail", 3.7, 40e-9, ota.Point("tt", -40, 1.2))
    assert sigma == pytest.approx(1.034, abs=0.001)
    assert table.asked == [("nmos", "tt", -40, 10.0, 20e-9)]


def test_mirror_sigma_falls_with_the_output_units():
    role = ota.Role("bias", "nmos", 2.0, 10.0, (("reference", 6), ("tail", 12), ("generator", 1)))
    table = FixedGmId(25.0)
    point = ota.Point("tt", 27, 1.2)
    assert ota.mirror_sigma_pct(table, role, "generator", 3.7, 40e-9, point) > \
        ota.mirror_sigma_pct(table, role, "tail", 3.7, 40e-9, point)
