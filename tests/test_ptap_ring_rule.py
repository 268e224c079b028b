# ----------------------------------------------------------------------------
# test_ptap_ring_rule.py  ptap ring rule on small drawn cells
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ring_drawing import CONTACT, PITCH, STACK, STACK_VIAS, Cell, contact_grid, kinds, load, region

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "rules" / "ptap_ring.py"

rule = load("ptap_ring")

# ============================================================================
# Drawing
# ============================================================================
# lengths in nm, database unit 1 nm
RING_OUTER = db.Box(0, 0, 5440, 5440)
RING_WIDTH = 780
GAP_CUT    = 10


def ring(cell, outer=RING_OUTER, width=RING_WIDTH, openings=None):
    openings = openings or [outer.enlarged(-width, -width)]
    band = region(outer) - region(*openings)
    cell.add("Activ", band)
    cell.add("pSD", region(outer.enlarged(30, 30)) - region(*(box.enlarged(-30, -30) for box in openings)))
    cell.add("Cont", contact_grid(band))
    cell.add("Metal1", region(outer.enlarged(-70, -70)) - region(*(box.enlarged(70, 70) for box in openings)))


def nmos(cell, x, y, width=2000, length=500):
    cell.add("Activ", region((x, y, x + width, y + width)))
    cell.add("GatPoly", region((x + (width - length) // 2, y - 180, x + (width + length) // 2, y + width + 180)))


def strap(cell, x=2625):
    # Via1 on the bottom side of the Metal1 loop, Metal2 down to the vss label
    cell.add("Via1", region((x, 295, x + 190, 485)))
    cell.add("Metal2", region((x - 105, -1500, x + 295, 590)))
    cell.label("vss", x + 95, -1400)


def lone_tap(cell, x, y):
    cell.add("Activ", region((x, y, x + 780, y + 780)))
    cell.add("pSD", region((x - 30, y - 30, x + 810, y + 810)))
    cell.add("Cont", region((x + 310, y + 310, x + 470, y + 470)))
    cell.add("Metal1", region((x + 70, y + 70, x + 710, y + 710)))


def clean():
    cell = Cell()
    ring(cell)
    nmos(cell, 1720, 1720)
    strap(cell)
    return cell


def run(cell, tmp_path):
    return rule.violations(cell.write(tmp_path), cell.name)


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
    lines = result.stdout.splitlines()
    assert len(lines) == 1
    assert "passed the ptap ring rule, 1 NMOS gate in 1 closed ptap ring" in lines[0]


def ptap1(length):
    # the shapes the kit's ptap1 draws for w=0.78u, l=length
    strip = Cell(f"ptap1_{length}")
    strip.add("Activ", region((0, 0, 780, length)))
    strip.add("pSD", region((-30, -30, 810, length + 30)))
    strip.add("Substrate", region((0, 0, 780, length)))
    rows = (length - 2 * 210 - CONTACT) // PITCH + 1
    for column in (140, 480):
        strip.add("Cont", region(*((column, 210 + row * PITCH, column + CONTACT, 370 + row * PITCH)
                                   for row in range(rows))))
    strip.add("Metal1", region((140, 160, 640, length - 160)))
    strip.add((8, 2), region((140, 210, 640, length - 210)))
    return strip


def test_ring_of_placed_strips_passes(tmp_path):
    cell = Cell()
    strip = ptap1(5000)
    cell.place(strip, db.Trans(0, False, 0, 0))
    cell.place(strip, db.Trans(0, False, 4220, 0))
    cell.place(strip, db.Trans(1, False, 5000, 0))
    cell.place(strip, db.Trans(1, False, 5000, 4220))
    device = Cell("nmos")
    nmos(device, 0, 0, width=1500)
    cell.place(device, db.Trans(0, False, 1750, 1750))
    strap(cell)
    assert run(cell, tmp_path) == []


def test_ring_with_two_holes_passes(tmp_path):
    cell = Cell()
    outer = db.Box(0, 0, 9000, 5440)
    ring(cell, outer, openings=[db.Box(780, 780, 4110, 4660), db.Box(4890, 780, 8220, 4660)])
    nmos(cell, 1500, 1720)
    nmos(cell, 5600, 1720)
    strap(cell)
    assert run(cell, tmp_path) == []


@pytest.mark.parametrize("implant", [True, False])
def test_gate_in_nwell_is_ignored(tmp_path, implant):
    cell = clean()
    cell.add("NWell", region((6000, 1000, 9000, 4500)))
    if implant:
        cell.add("pSD", region((6400, 1400, 8600, 4100)))
    nmos(cell, 6500, 1720)
    assert run(cell, tmp_path) == []


def test_cell_without_taps_or_nmos_needs_no_vss(tmp_path):
    cell = Cell()
    cell.add("NWell", region((0, 0, 3000, 3000)))
    cell.add("pSD", region((400, 400, 2600, 2600)))
    nmos(cell, 500, 500)
    cell.label("vdd", 1000, 1000, layer=(8, 25))
    assert run(cell, tmp_path) == []


# ============================================================================
# Closed ring around every NMOS gate
# ============================================================================
def test_removed_ring_fails_with_the_fault_text(tmp_path):
    cell = clean()
    for layer in ("Activ", "pSD", "Cont", "Metal1"):
        cell.shapes[layer] = db.Region()
    nmos(cell, 1720, 1720)
    path = cell.write(tmp_path)
    assert kinds(rule.violations(path, "pair")) == {rule.GATE_OUTSIDE}

    result = command(path, "pair")
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        "ptap ring: NMOS gate outside every closed ptap ring at (2.470, 1.720)-(2.970, 3.720) um"]


@pytest.mark.parametrize("layer", ["Activ", "pSD"])
def test_ring_with_a_gap_fails(tmp_path, layer):
    # The cut falls between two contact rows of the left side.
    cell = clean()
    cell.shapes[layer] -= region((-100, 3100, 900, 3100 + GAP_CUT))
    assert kinds(run(cell, tmp_path)) == {rule.GATE_OUTSIDE}


def test_gate_outside_the_ring_is_placed(tmp_path):
    cell = clean()
    nmos(cell, 6500, 1720)
    found = run(cell, tmp_path)
    assert [str(violation) for violation in found] == [
        "ptap ring: NMOS gate outside every closed ptap ring at (7.250, 1.720)-(7.750, 3.720) um"]


def test_gate_across_the_ring_opens_it(tmp_path):
    cell = clean()
    cell.add("GatPoly", region((-200, 3100, 1000, 3600)))
    assert rule.GATE_OUTSIDE in kinds(run(cell, tmp_path))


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
    cell.shapes["Cont"] = region((-80, 2000, 80, 2160))
    assert kinds(run(cell, tmp_path)) == {rule.NO_CONTACTS}


@pytest.mark.parametrize("first, passes", [(2640, True), (2650, False)])
def test_contacts_sparser_than_the_reach(tmp_path, first, passes):
    # The bottom side keeps two contact columns. The left gap is 2.000 um,
    # the reach on both sides, or 2.010 um.
    cell = clean()
    bottom = region((780, 0, 4660, 780))
    cell.shapes["Cont"] = cell.shapes["Cont"].not_inside(bottom)
    for x in (first, 3000):
        cell.add("Cont", region((x, 140, x + CONTACT, 300), (x, 480, x + CONTACT, 640)))
    found = run(cell, tmp_path)
    if passes:
        assert found == []
    else:
        assert kinds(found) == {rule.SPARSE}
        assert [str(violation) for violation in found] == [
            "ptap ring: ring Activ farther than 1 um from a contact at (1.640, 0.000)-(1.650, 0.780) um"]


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
    cell.shapes["Metal1"] -= region((2765, 4600, 2765 + GAP_CUT, 5500))
    assert kinds(run(cell, tmp_path)) == {rule.NO_LOOP}


@pytest.mark.parametrize("edge, passes", [(140, True), (145, False)])
def test_contact_off_the_metal1_loop(tmp_path, edge, passes):
    # Metal1 on the left side starts at the outer contact column's edge, or 5 nm inside it.
    cell = clean()
    cell.shapes["Metal1"] -= region((-100, -100, edge, 5600))
    outer_column = [box for box in cell.shapes["Cont"].each() if box.bbox().left == 140]
    found = run(cell, tmp_path)
    if passes:
        assert found == []
    else:
        assert kinds(found) == {rule.CONTACT_OFF}
        assert len(found) == len(outer_column) > 10
        assert [round(violation.box.bottom * 1000) for violation in found] == sorted(
            box.bbox().bottom for box in outer_column)


def test_contact_on_a_metal1_island_is_off_the_loop(tmp_path):
    # A 40 nm slot around one outer contact leaves it on its own Metal1.
    cell = clean()
    cell.shapes["Metal1"] -= region((70, 1090, 400, 1390)) - region((110, 1130, 330, 1350))
    found = run(cell, tmp_path)
    assert [str(violation) for violation in found] == [
        "ptap ring: ring contact off its Metal1 loop at (0.140, 1.160)-(0.300, 1.320) um"]


# ============================================================================
# Metal path to vss
# ============================================================================
def test_ring_tied_only_through_the_substrate_fails(tmp_path):
    cell = Cell()
    ring(cell)
    nmos(cell, 1720, 1720)
    lone_tap(cell, 6500, 500)
    cell.label("vss", 6890, 890, layer=(8, 25))
    cell.add("Substrate", region((-1000, -1000, 8000, 6500)))
    found = run(cell, tmp_path)
    assert kinds(found) == {rule.RING_UNSTRAPPED}
    assert str(found[0]) == "ptap ring: ring with no metal path to vss at (0.000, 0.000)-(5.440, 5.440) um"


@pytest.mark.parametrize("joined", [False, True])
def test_lone_tap_without_metal_to_vss(tmp_path, joined):
    cell = clean()
    lone_tap(cell, 6500, 500)
    if joined:
        cell.add("Metal1", region((5300, 600, 6700, 900)))
        assert run(cell, tmp_path) == []
    else:
        found = run(cell, tmp_path)
        assert kinds(found) == {rule.TAP_UNSTRAPPED}
        assert str(found[0]) == ("ptap ring: substrate tap with no metal path to vss "
                                 "at (6.500, 0.500)-(7.280, 1.280) um")


@pytest.mark.parametrize("bridge, passes", [("Activ", False), ("GatPoly", False), ("Metal1", True)])
def test_only_metal_joins_the_ring_to_vss(tmp_path, bridge, passes):
    # Metal1 from the ring ends on a contact, and a second contact on the
    # same bridge carries the vss label.
    cell = Cell()
    ring(cell)
    nmos(cell, 1720, 1720)
    cell.add(bridge, region((6500, 500, 7500, 1000)))
    cell.add("Cont", region((6600, 670, 6760, 830), (7200, 670, 7360, 830)))
    cell.add("Metal1", region((5300, 600, 6830, 900), (7130, 600, 7430, 900)))
    cell.label("vss", 7280, 750, layer=(8, 25))
    found = run(cell, tmp_path)
    assert (found == []) if passes else (kinds(found) == {rule.RING_UNSTRAPPED})


@pytest.mark.parametrize("side", ["Metal1", "Metal2"])
@pytest.mark.parametrize("overlap, passes", [(0, False), (5, True)])
def test_via_must_overlap_both_metals(tmp_path, side, overlap, passes):
    # Via1 meets the inner edge of the loop, or the end of the Metal2 strap,
    # edge to edge or 5 nm over it.
    cell = clean()
    if side == "Metal1":
        cell.shapes["Via1"] = region((2625, 710 - overlap, 2815, 900 - overlap))
        cell.shapes["Metal2"] += region((2520, 0, 2920, 1000))
    else:
        cell.shapes["Metal2"] = region((2520, -1500, 2920, 295 + overlap))
    found = run(cell, tmp_path)
    assert (found == []) if passes else (kinds(found) == {rule.RING_UNSTRAPPED})


@pytest.mark.parametrize("missing", [None, "Via1", *STACK_VIAS])
def test_path_up_the_via_stack(tmp_path, missing):
    cell = Cell()
    ring(cell)
    nmos(cell, 1720, 1720)
    strap(cell)
    cell.labels = []
    cell.add("Metal2", region((2520, -4000, 2920, 0)))
    for metal in STACK:
        cell.add(metal, region((1720, -4000, 3720, -2000)))
    for via in STACK_VIAS:
        cell.add(via, region((2270, -3450, 3170, -2550)))
    cell.label("vss", 2720, -3000, layer=(134, 25))
    if missing:
        cell.shapes[missing] = db.Region()
    found = run(cell, tmp_path)
    assert (kinds(found) == {rule.RING_UNSTRAPPED}) if missing else (found == [])


# ============================================================================
# vss label
# ============================================================================
def relabel(cell, text="vss", layer=(10, 25), x=2720, y=-1400):
    cell.labels = []
    cell.label(text, x, y, layer=layer)
    return cell


def test_vss_text_on_the_drawing_datatype_is_not_a_pin(tmp_path):
    found = run(relabel(clean(), layer=(10, 0)), tmp_path)
    assert kinds(found) == {rule.NO_SUPPLY_TEXT, rule.RING_UNSTRAPPED}


def test_vss_text_off_its_metal_fails(tmp_path):
    found = run(relabel(clean(), x=9000, y=9000), tmp_path)
    assert kinds(found) == {rule.SUPPLY_TEXT_OFF, rule.RING_UNSTRAPPED}
    assert "ptap ring: vss text off its metal (Metal2) at (9.000, 9.000)-(9.000, 9.000) um" in map(str, found)


def test_other_net_text_is_not_vss(tmp_path):
    found = run(relabel(clean(), text="VSS"), tmp_path)
    assert kinds(found) == {rule.NO_SUPPLY_TEXT, rule.RING_UNSTRAPPED}


def test_vss_text_of_a_subcell_is_not_a_pin(tmp_path):
    cell = clean()
    cell.labels = []
    child = Cell("strap")
    child.label("vss", 2720, -1400)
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
    assert "no such GDS file" in result.stderr and result.stdout == ""


def test_missing_cell(tmp_path):
    path = clean().write(tmp_path)
    with pytest.raises(rule.RuleError, match="no cell named mirror"):
        rule.violations(path, "mirror")
    result = command(path, "mirror")
    assert result.returncode == 2
    assert "no cell named mirror" in result.stderr and result.stdout == ""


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


@pytest.mark.parametrize("arguments", [[], ["build/pair.gds"], ["a.gds", "pair", "extra"]])
def test_bad_arguments(arguments):
    result = command(*arguments)
    assert result.returncode == 2
    assert "usage: ptap_ring.py GDS CELL" in result.stderr
