# ----------------------------------------------------------------------------
# test_ntap_ring_rule.py  ntap ring rule on small drawn cells
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ring_drawing import CONTACT, PITCH, STACK, STACK_VIAS, Cell, contact_grid, kinds, load, region

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "rules" / "ntap_ring.py"

rule = load("ntap_ring")
ptap = load("ptap_ring")

# ============================================================================
# Drawing
# ============================================================================
# lengths in nm, database unit 1 nm
RING_OUTER  = db.Box(0, 0, 6100, 6100)
RING_WIDTH  = 1000
WELL_MARGIN = 240
GAP_CUT     = 10

# Cont enclosure by Activ and Metal1 margin inside Activ, as the kit's taps draw them
TAP_DRAWING = {
    "ntap": (80, 80),
    "ptap": (140, 70),
}

PMOS_GATE = "(2.800, 2.050)-(3.300, 4.050)"


def ring(cell, outer=RING_OUTER, width=RING_WIDTH, openings=None, kind="ntap"):
    openings = openings or [outer.enlarged(-width, -width)]
    enclosure, margin = TAP_DRAWING[kind]
    band = region(outer) - region(*openings)
    cell.add("Activ", band)
    cell.add("Cont", contact_grid(band, enclosure))
    cell.add("Metal1", region(outer.enlarged(-margin, -margin))
             - region(*(box.enlarged(margin, margin) for box in openings)))
    if kind == "ntap":
        # one well over the ring and its holes
        cell.add("NWell", region(outer.enlarged(WELL_MARGIN, WELL_MARGIN)))
        cell.add("nBuLay", region(outer.enlarged(WELL_MARGIN, WELL_MARGIN)))
    else:
        cell.add("pSD", region(outer.enlarged(30, 30))
                 - region(*(box.enlarged(-30, -30) for box in openings)))


def pmos(cell, x, y, width=2000, length=500, implant=True):
    cell.add("Activ", region((x, y, x + width, y + width)))
    cell.add("GatPoly", region((x + (width - length) // 2, y - 180, x + (width + length) // 2, y + width + 180)))
    if implant:
        cell.add("pSD", region((x - 180, y - 180, x + width + 180, y + width + 180)))


def nmos(cell, x, y, width=2000, length=500):
    cell.add("Activ", region((x, y, x + width, y + width)))
    cell.add("GatPoly", region((x + (width - length) // 2, y - 180, x + (width + length) // 2, y + width + 180)))


def strap(cell, x=2955, supply="vdd", width=RING_WIDTH):
    # Via1 across the middle of the bottom side, Metal2 down to the supply label
    bottom = width // 2 - 95
    cell.add("Via1", region((x, bottom, x + 190, bottom + 190)))
    cell.add("Metal2", region((x - 105, -1500, x + 295, bottom + 295)))
    cell.label(supply, x + 95, -1400)


def lone_tap(cell, x, y):
    cell.add("Activ", region((x, y, x + 1000, y + 1000)))
    cell.add("Cont", region((x + 420, y + 420, x + 580, y + 580)))
    cell.add("Metal1", region((x + 80, y + 80, x + 920, y + 920)))
    cell.add("NWell", region((x - WELL_MARGIN, y - WELL_MARGIN, x + 1000 + WELL_MARGIN,
                              y + 1000 + WELL_MARGIN)))


def clean():
    cell = Cell()
    ring(cell)
    pmos(cell, 2050, 2050)
    strap(cell)
    return cell


def mixed(ntap_ring=True, ptap_ring=True, with_pmos=True):
    # an ntap ring around a PMOS, and a ptap ring around an NMOS to its right
    cell = Cell()
    if ntap_ring:
        ring(cell)
        strap(cell)
    if with_pmos:
        cell.add("NWell", region(RING_OUTER.enlarged(WELL_MARGIN, WELL_MARGIN)))
        pmos(cell, 2050, 2050)
    if ptap_ring:
        ring(cell, db.Box(8000, 0, 13440, 5440), width=780, kind="ptap")
        strap(cell, x=10625, supply="vss", width=780)
    nmos(cell, 9720, 1720)
    return cell


def relabel(cell, text="vdd", layer=(10, 25), x=3050, y=-1400):
    cell.labels = []
    cell.label(text, x, y, layer=layer)
    return cell


def run(cell, tmp_path, module=rule):
    return module.violations(cell.write(tmp_path), cell.name)


def command(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True,
                          text=True, cwd=ROOT, check=False)


# ============================================================================
# Clean cells
# ============================================================================
def test_clean_ring_passes(tmp_path):
    assert run(clean(), tmp_path) == []


def test_clean_ring_passes_on_the_command_line(tmp_path):
    result = command(clean().write(tmp_path), "pair")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == [
        "pair: passed the ntap ring rule, 1 PMOS gate in 1 closed ntap ring, "
        "1 n-well tap strapped to vdd"]


def test_ring_with_two_holes_passes(tmp_path):
    cell = Cell()
    outer = db.Box(0, 0, 10100, 6100)
    ring(cell, outer, openings=[db.Box(1000, 1000, 4550, 5100), db.Box(5550, 1000, 9100, 5100)])
    pmos(cell, 1800, 2050)
    pmos(cell, 6300, 2050)
    strap(cell)
    assert run(cell, tmp_path) == []


# ============================================================================
# Shapes of the kit's ntap1 and pmos PCells
# ============================================================================
def ntap1(length):
    # ntap1 with w=1u and l=length
    strip = Cell(f"ntap1_{length}")
    strip.add("Activ", region((0, 0, 1000, length)))
    strip.add("NWell", region((-240, -240, 1240, length + 240)))
    strip.add("nBuLay", region((-240, -240, 1240, length + 240)))
    strip.add((31, 2), region((0, 0, 1000, length)))
    strip.label("well", 500, 10, layer=(31, 0))
    strip.label("well", 500, 10, layer=(63, 0))
    rows = (length - 2 * 210 - CONTACT) // PITCH + 1
    for column in (80, 420, 760):
        strip.add("Cont", region(*((column, 210 + row * PITCH, column + CONTACT, 370 + row * PITCH)
                                   for row in range(rows))))
    strip.add("Metal1", region((80, 160, 920, length - 160)))
    strip.add((8, 2), region((80, 160, 920, length - 160)))
    return strip


def pmos_pcell():
    # pmos with w=1.7u, l=4u and ng=2
    device = Cell("pmos")
    device.add("Activ", region((0, 0, 9060, 850)))
    device.add("pSD", region((-180, -300, 9240, 1150)))
    device.add("NWell", region((-310, -310, 9370, 1160)))
    device.add("GatPoly", region((340, -180, 4340, 1030), (4720, -180, 8720, 1030)))
    device.add((51, 0), region((340, -180, 4340, 1030), (4720, -180, 8720, 1030)))
    for column in (70, 4450, 8830):
        device.add("Cont", region((column, 70, column + 160, 230), (column, 620, column + 160, 780)))
        device.add("Metal1", region((column, 0, column + 160, 850)))
    device.add("Substrate", region((8760, 0, 9060, 300)))
    device.label("pmos", 2340, 425, layer=(63, 0))
    return device


def strip_ring(cover):
    # ntap1 strips around the pmos, each strip with its own NWell
    cell = Cell()
    side, length = ntap1(4500), ntap1(12500)
    cell.place(side, db.Trans(0, False, 0, 0))
    cell.place(side, db.Trans(0, False, 11500, 0))
    cell.place(length, db.Trans(1, False, 12500, 0))
    cell.place(length, db.Trans(1, False, 12500, 3500))
    cell.place(pmos_pcell(), db.Trans(0, False, 1600, 1800))
    strap(cell, x=6155)
    if cover:
        cell.add("NWell", region((-240, -240, 12740, 4740)))
    return cell


def test_ring_of_strips_under_one_nwell_passes(tmp_path):
    assert run(strip_ring(cover=True), tmp_path) == []


def test_pmos_in_its_own_nwell_inside_a_ring_of_strips_fails(tmp_path):
    # The strips' NWell stops 240 nm inside the hole, short of the pmos NWell.
    found = run(strip_ring(cover=False), tmp_path)
    assert [str(violation) for violation in found] == [
        "ntap ring: PMOS gate in an NWell apart from its ntap ring at (1.940, 1.800)-(5.940, 2.650) um",
        "ntap ring: PMOS gate in an NWell apart from its ntap ring at (6.320, 1.800)-(10.320, 2.650) um"]


def test_pmos_without_a_ring_fails(tmp_path):
    cell = Cell()
    cell.place(pmos_pcell(), db.Trans(0, False, 0, 0))
    found = run(cell, tmp_path)
    assert [str(violation) for violation in found] == [
        "ntap ring: PMOS gate outside every closed ntap ring at (0.340, 0.000)-(4.340, 0.850) um",
        "ntap ring: PMOS gate outside every closed ntap ring at (4.720, 0.000)-(8.720, 0.850) um"]


# ============================================================================
# Cells with both kinds of ring
# ============================================================================
def test_both_rules_pass_a_cell_with_both_rings(tmp_path):
    path = mixed().write(tmp_path)
    for module in (rule, ptap):
        report = module.check(path, "pair")
        assert report.violations == []
        assert (report.gates, report.rings, report.taps) == (1, 1, 1)


@pytest.mark.parametrize("missing", ["ntap", "ptap"])
def test_each_rule_sees_only_its_own_ring(tmp_path, missing):
    cell = mixed(ntap_ring=missing != "ntap", ptap_ring=missing != "ptap")
    path = cell.write(tmp_path)
    failing, passing = (rule, ptap) if missing == "ntap" else (ptap, rule)
    assert kinds(failing.violations(path, "pair")) == {failing.GATE_OUTSIDE}
    assert passing.violations(path, "pair") == []


def test_cell_without_pmos_or_ntap_passes(tmp_path):
    path = mixed(ntap_ring=False, with_pmos=False).write(tmp_path)
    assert ptap.violations(path, "pair") == []
    result = command(path, "pair")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == [
        "pair: passed the ntap ring rule, 0 PMOS gates in 0 closed ntap rings, "
        "0 n-well taps strapped to vdd"]


def test_ptap_rule_passes_a_cell_of_pmos_and_ntap_alone(tmp_path):
    assert run(clean(), tmp_path, module=ptap) == []


# ============================================================================
# Closed ring around every PMOS gate
# ============================================================================
def test_removed_ring_fails_with_the_fault_text(tmp_path):
    cell = clean()
    for layer in ("Activ", "Cont", "Metal1"):
        cell.shapes[layer] = db.Region()
    pmos(cell, 2050, 2050)
    path = cell.write(tmp_path)
    assert kinds(rule.violations(path, "pair")) == {rule.GATE_OUTSIDE}

    result = command(path, "pair")
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        f"ntap ring: PMOS gate outside every closed ntap ring at {PMOS_GATE} um"]
    assert result.stderr.splitlines() == ["pair: 1 ntap ring violation"]


@pytest.mark.parametrize("layer, expected", [
    ("Activ", {"PMOS gate outside every closed ntap ring"}),
    ("pSD",   {"PMOS gate outside every closed ntap ring"}),
    ("NWell", {"PMOS gate outside every closed ntap ring", "ring Activ outside NWell"}),
])
def test_ring_with_a_gap_fails(tmp_path, layer, expected):
    # The cut crosses the left side between two contact rows.
    cell = clean()
    cut = region((-300, 3000, 1100, 3000 + GAP_CUT))
    if layer == "pSD":
        cell.add("pSD", cut)
    else:
        cell.shapes[layer] -= cut
    assert kinds(run(cell, tmp_path)) == expected


def test_gate_outside_the_ring_is_placed(tmp_path):
    cell = clean()
    cell.add("NWell", region((6000, 1500, 9500, 4600)))
    pmos(cell, 7000, 2050)
    found = run(cell, tmp_path)
    assert [str(violation) for violation in found] == [
        "ntap ring: PMOS gate outside every closed ntap ring at (7.750, 2.050)-(8.250, 4.050) um"]


@pytest.mark.parametrize("implant", [True, False])
def test_every_gate_in_nwell_needs_a_ring(tmp_path, implant):
    # Without pSD the Activ beside the gate is itself an unstrapped ntap.
    cell = clean()
    cell.add("NWell", region((6000, 1500, 9500, 4600)))
    pmos(cell, 7000, 2050, implant=implant)
    found = run(cell, tmp_path)
    gate = "ntap ring: PMOS gate outside every closed ntap ring at (7.750, 2.050)-(8.250, 4.050) um"
    assert str(found[0]) == gate
    assert kinds(found) == ({rule.GATE_OUTSIDE} if implant else {rule.GATE_OUTSIDE, rule.TAP_UNSTRAPPED})


def test_gate_across_the_ring_opens_it(tmp_path):
    cell = clean()
    cell.add("GatPoly", region((-200, 3000, 1200, 3500)))
    found = run(cell, tmp_path)
    assert f"ntap ring: PMOS gate outside every closed ntap ring at {PMOS_GATE} um" in map(str, found)


# ============================================================================
# Ring drawn in NWell
# ============================================================================
def test_ring_outside_nwell_is_no_ntap_ring(tmp_path):
    cell = clean()
    cell.shapes["NWell"] = region((1500, 1500, 4600, 4600))
    cell.shapes["nBuLay"] = db.Region()
    assert kinds(run(cell, tmp_path)) == {rule.GATE_OUTSIDE}


@pytest.mark.parametrize("edge, passes", [(6100, True), (6095, False)])
def test_ring_leaving_nwell_on_one_side(tmp_path, edge, passes):
    # The NWell's right edge meets the ring's outer edge, or stops 5 nm short of it.
    cell = clean()
    cell.shapes["NWell"] = region((-240, -240, edge, 6340))
    found = run(cell, tmp_path)
    if passes:
        assert found == []
    else:
        assert [str(violation) for violation in found] == [
            f"ntap ring: PMOS gate outside every closed ntap ring at {PMOS_GATE} um",
            "ntap ring: ring Activ outside NWell at (6.095, 0.000)-(6.100, 6.100) um"]


def test_ring_leaving_nwell_still_has_its_contacts_checked(tmp_path):
    cell = clean()
    cell.shapes["NWell"] = region((-240, -240, 6095, 6340))
    cell.shapes["Cont"] = db.Region()
    assert kinds(run(cell, tmp_path)) == {
        rule.GATE_OUTSIDE, rule.RING_OFF_WELL, rule.NO_CONTACTS, rule.RING_UNSTRAPPED}


@pytest.mark.parametrize("gap, passes", [(0, True), (5, False)])
def test_pmos_nwell_must_join_the_ring_nwell(tmp_path, gap, passes):
    # NWell over the ring's band alone, and an island of NWell over the pmos
    # that meets the band's inner edge or stays 5 nm clear of it.
    cell = clean()
    band = RING_OUTER.enlarged(WELL_MARGIN, WELL_MARGIN)
    inner = db.Box(1240, 1240, 4860, 4860)
    cell.shapes["NWell"] = region(band) - region(inner)
    cell.add("NWell", region(inner.enlarged(-gap, -gap)))
    found = run(cell, tmp_path)
    if passes:
        assert found == []
    else:
        assert [str(violation) for violation in found] == [
            f"ntap ring: PMOS gate in an NWell apart from its ntap ring at {PMOS_GATE} um"]


# ============================================================================
# Contacts
# ============================================================================
def test_ring_without_contacts_fails(tmp_path):
    cell = clean()
    cell.shapes["Cont"] = db.Region()
    assert kinds(run(cell, tmp_path)) == {rule.NO_CONTACTS, rule.RING_UNSTRAPPED}


def test_contact_across_the_ring_edge_is_not_a_ring_contact(tmp_path):
    # It still joins the ring to the Metal1 loop, as it would in LVS.
    cell = clean()
    cell.shapes["Cont"] = region((-60, 2000, 100, 2160))
    assert kinds(run(cell, tmp_path)) == {rule.NO_CONTACTS}


@pytest.mark.parametrize("first, passes", [(2920, True), (2925, False)])
def test_contacts_stopping_short_on_a_side(tmp_path, first, passes):
    # The bottom side keeps two contact columns. The gap from the left
    # corner's contacts is 2.000 um, the reach on both sides, or 2.005 um.
    cell = clean()
    bottom = region((1000, 0, 5100, 1000))
    cell.shapes["Cont"] = cell.shapes["Cont"].not_inside(bottom)
    for x in (first, 3600):
        cell.add("Cont", region(*((x, y, x + CONTACT, y + CONTACT) for y in (80, 420, 760))))
    found = run(cell, tmp_path)
    if passes:
        assert found == []
    else:
        assert [str(violation) for violation in found] == [
            "ntap ring: ring Activ farther than 1 um from a contact at (1.920, 0.000)-(1.925, 1.000) um"]


# ============================================================================
# Metal1 loop
# ============================================================================
def test_ring_without_metal1_fails(tmp_path):
    cell = clean()
    cell.shapes["Metal1"] = db.Region()
    assert kinds(run(cell, tmp_path)) == {rule.NO_LOOP, rule.RING_UNSTRAPPED}


def test_metal1_loop_with_a_cut_fails(tmp_path):
    # the cut falls between two contact columns of the top side
    cell = clean()
    cell.shapes["Metal1"] -= region((3000, 5000, 3000 + GAP_CUT, 6200))
    assert kinds(run(cell, tmp_path)) == {rule.NO_LOOP}


@pytest.mark.parametrize("edge, passes", [(80, True), (85, False)])
def test_contact_off_the_metal1_loop(tmp_path, edge, passes):
    # Metal1 on the left side starts at the outer contact column's edge, or 5 nm inside it.
    cell = clean()
    cell.shapes["Metal1"] -= region((-100, -100, edge, 6200))
    outer_column = [box for box in cell.shapes["Cont"].each() if box.bbox().left == 80]
    found = run(cell, tmp_path)
    if passes:
        assert found == []
    else:
        assert kinds(found) == {rule.CONTACT_OFF}
        assert len(found) == len(outer_column) == 18
        assert [round(violation.box.bottom * 1000) for violation in found] == sorted(
            box.bbox().bottom for box in outer_column)


def test_contact_on_a_metal1_island_is_off_the_loop(tmp_path):
    # A 40 nm slot around one outer contact leaves it on its own Metal1.
    cell = clean()
    cell.shapes["Metal1"] -= region((80, 1040, 300, 1320)) - region((80, 1080, 260, 1280))
    found = run(cell, tmp_path)
    assert [str(violation) for violation in found] == [
        "ntap ring: ring contact off its Metal1 loop at (0.080, 1.100)-(0.240, 1.260) um"]


# ============================================================================
# Metal path to vdd
# ============================================================================
def test_ring_without_a_strap_fails(tmp_path):
    cell = clean()
    for layer in ("Via1", "Metal2"):
        cell.shapes[layer] = db.Region()
    cell.labels = []
    found = run(cell, tmp_path)
    assert [str(violation) for violation in found] == [
        "ntap ring: cell has no vdd text at (-0.240, -0.240)-(6.340, 6.340) um",
        "ntap ring: ring with no metal path to vdd at (0.000, 0.000)-(6.100, 6.100) um"]


def test_ring_tied_only_through_the_nwell_fails(tmp_path):
    # A lone ntap in the same NWell carries the vdd label on its Metal1.
    cell = Cell()
    ring(cell)
    pmos(cell, 2050, 2050)
    lone_tap(cell, 7000, 500)
    cell.add("NWell", region((6000, -240, 7500, 1740)))
    cell.add("nBuLay", region((-240, -240, 8240, 6340)))
    cell.add("Substrate", region((-1000, -1000, 9000, 7000)))
    cell.label("vdd", 7500, 1000, layer=(8, 25))
    found = run(cell, tmp_path)
    assert [str(violation) for violation in found] == [
        "ntap ring: ring with no metal path to vdd at (0.000, 0.000)-(6.100, 6.100) um"]


@pytest.mark.parametrize("joined", [False, True])
def test_lone_ntap_without_metal_to_vdd(tmp_path, joined):
    cell = clean()
    lone_tap(cell, 7000, 500)
    if joined:
        cell.add("Metal1", region((5500, 600, 7200, 900)))
        assert run(cell, tmp_path) == []
    else:
        found = run(cell, tmp_path)
        assert [str(violation) for violation in found] == [
            "ntap ring: n-well tap with no metal path to vdd at (7.000, 0.500)-(8.000, 1.500) um"]


@pytest.mark.parametrize("bridge, passes", [
    ("Activ", False), ("Activ in NWell", False), ("GatPoly", False), ("Metal1", True)])
def test_only_metal_joins_the_ring_to_vdd(tmp_path, bridge, passes):
    # Metal1 from the ring ends on a contact, and a second contact on the
    # same bridge carries the vdd label.
    cell = Cell()
    ring(cell)
    pmos(cell, 2050, 2050)
    cell.add(bridge.split()[0], region((7000, 500, 8000, 1000)))
    if bridge == "Activ in NWell":
        cell.add("NWell", region((6800, 260, 8240, 1240)))
    cell.add("Cont", region((7100, 670, 7260, 830), (7700, 670, 7860, 830)))
    cell.add("Metal1", region((5500, 600, 7330, 900), (7630, 600, 7930, 900)))
    cell.label("vdd", 7780, 750, layer=(8, 25))
    found = run(cell, tmp_path)
    assert (found == []) if passes else (kinds(found) == {rule.RING_UNSTRAPPED})


@pytest.mark.parametrize("side", ["Metal1", "Metal2"])
@pytest.mark.parametrize("overlap, passes", [(0, False), (5, True)])
def test_via_must_overlap_both_metals(tmp_path, side, overlap, passes):
    # Via1 meets the inner edge of the loop, or the end of the Metal2 strap,
    # edge to edge or 5 nm over it.
    cell = clean()
    if side == "Metal1":
        cell.shapes["Via1"] = region((2955, 920 - overlap, 3145, 1110 - overlap))
        cell.shapes["Metal2"] += region((2850, 0, 3250, 1200))
    else:
        cell.shapes["Metal2"] = region((2850, -1500, 3250, 405 + overlap))
    found = run(cell, tmp_path)
    assert (found == []) if passes else (kinds(found) == {rule.RING_UNSTRAPPED})


@pytest.mark.parametrize("missing", [None, "Via1", *STACK_VIAS])
def test_path_up_the_via_stack(tmp_path, missing):
    cell = clean()
    cell.labels = []
    cell.add("Metal2", region((2850, -4000, 3250, 0)))
    for metal in STACK:
        cell.add(metal, region((2050, -4000, 4050, -2000)))
    for via in STACK_VIAS:
        cell.add(via, region((2600, -3450, 3500, -2550)))
    cell.label("vdd", 3050, -3000, layer=(134, 25))
    if missing:
        cell.shapes[missing] = db.Region()
    found = run(cell, tmp_path)
    assert (kinds(found) == {rule.RING_UNSTRAPPED}) if missing else (found == [])


@pytest.mark.parametrize("text", ["vss", "VDD", "vdd1"])
def test_strap_to_a_metal_of_another_net_fails(tmp_path, text):
    # The strap's Metal2 carries another text, and vdd labels a Metal2 of its own.
    cell = relabel(clean(), text=text)
    cell.add("Metal2", region((8000, -1500, 8400, -1000)))
    cell.label("vdd", 8200, -1250)
    found = run(cell, tmp_path)
    assert [str(violation) for violation in found] == [
        "ntap ring: ring with no metal path to vdd at (0.000, 0.000)-(6.100, 6.100) um"]


# ============================================================================
# vdd label
# ============================================================================
@pytest.mark.parametrize("datatype", [0, 2])
def test_vdd_text_off_the_label_datatype_is_not_a_pin(tmp_path, datatype):
    found = run(relabel(clean(), layer=(10, datatype)), tmp_path)
    assert kinds(found) == {rule.NO_SUPPLY_TEXT, rule.RING_UNSTRAPPED}


def test_vdd_text_off_its_metal_fails(tmp_path):
    found = run(relabel(clean(), x=9000, y=9000), tmp_path)
    assert kinds(found) == {rule.SUPPLY_TEXT_OFF, rule.RING_UNSTRAPPED}
    assert "ntap ring: vdd text off its metal (Metal2) at (9.000, 9.000)-(9.000, 9.000) um" in map(str, found)


def test_vdd_text_of_a_subcell_is_not_a_pin(tmp_path):
    cell = clean()
    cell.labels = []
    child = Cell("strap")
    child.label("vdd", 3050, -1400)
    cell.place(child, db.Trans(0, False, 0, 0))
    found = run(cell, tmp_path)
    assert kinds(found) == {rule.NO_SUPPLY_TEXT, rule.RING_UNSTRAPPED}


# ============================================================================
# Inputs the rule cannot read
# ============================================================================
def test_missing_gds(tmp_path):
    path = tmp_path / "absent.gds"
    with pytest.raises(rule.RuleError, match="no such GDS file"):
        rule.violations(path, "pair")
    result = command(path, "pair")
    assert result.returncode == 2
    assert "ntap_ring.py: " in result.stderr and "no such GDS file" in result.stderr
    assert result.stdout == ""


def test_missing_cell(tmp_path):
    path = clean().write(tmp_path)
    with pytest.raises(rule.RuleError, match="no cell named mirror_p"):
        rule.violations(path, "mirror_p")
    result = command(path, "mirror_p")
    assert result.returncode == 2
    assert "no cell named mirror_p" in result.stderr and result.stdout == ""


def test_garbled_gds(tmp_path):
    path = tmp_path / "pair.gds"
    path.write_text("this is not a stream file\n")
    with pytest.raises(rule.RuleError, match="unreadable layout"):
        rule.violations(path, "pair")
    result = command(path, "pair")
    assert result.returncode == 2
    assert "unreadable layout" in result.stderr and result.stdout == ""


def test_truncated_gds(tmp_path):
    path = clean().write(tmp_path)
    path.write_bytes(path.read_bytes()[:300])
    result = command(path, "pair")
    assert result.returncode == 2
    assert "unreadable layout" in result.stderr and result.stdout == ""


def test_empty_cell(tmp_path):
    path = Cell().write(tmp_path)
    with pytest.raises(rule.RuleError, match="holds no shapes"):
        rule.violations(path, "pair")
    assert command(path, "pair").returncode == 2


def test_crash_exits_2_without_violations(monkeypatch, capsys):
    def crash(gds, cell):
        raise ValueError("planted")

    monkeypatch.setattr(rule, "check", crash)
    assert rule.main(["build/pair.gds", "pair"]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert "ntap_ring.py: build/pair.gds pair: the rule crashed" in output.err


@pytest.mark.parametrize("arguments", [[], ["build/mirror_p.gds"], ["a.gds", "mirror_p", "extra"]])
def test_bad_arguments(arguments):
    result = command(*arguments)
    assert result.returncode == 2
    assert "usage: ntap_ring.py GDS CELL" in result.stderr and result.stdout == ""
