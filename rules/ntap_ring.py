# ----------------------------------------------------------------------------
# ntap_ring.py  closed ntap rings in NWell strapped to vdd
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

# The tests load this script by its path, so its own folder is put on the
# path for the shared module beside it.
FOLDER = str(Path(__file__).resolve().parent)
if FOLDER not in sys.path:
    sys.path.insert(0, FOLDER)

import klayout.db as db  # noqa: E402

import rings  # noqa: E402
from rings import (  # noqa: E402, F401
    ACTIV, CONT, CONTACT_OFF, CONTACT_REACH_UM, DRAWING, GATPOLY, METALS, NO_CONTACTS,
    NO_LOOP, NWELL, PSD, SPARSE, RuleError,
)

# ============================================================================
# Violations
# ============================================================================
RULE   = "ntap ring"
SUPPLY = "vdd"
TAP    = "n-well tap"

NTAP = rings.Rule(RULE, "ntap_ring.py", "PMOS gate", "closed ntap ring", TAP, SUPPLY)

GATE_OUTSIDE    = "PMOS gate outside every closed ntap ring"
GATE_APART      = "PMOS gate in an NWell apart from its ntap ring"
RING_OFF_WELL   = "ring Activ outside NWell"
RING_UNSTRAPPED = rings.ring_unstrapped(SUPPLY)
TAP_UNSTRAPPED  = rings.tap_unstrapped(TAP, SUPPLY)
NO_SUPPLY_TEXT  = rings.no_supply_text(SUPPLY)
SUPPLY_TEXT_OFF = rings.supply_text_off(SUPPLY)


# ============================================================================
# Shapes
# ============================================================================
def n_activ(geometry):
    # GatPoly is cut out as in the kit's LVS, so a gate across a ring opens it.
    activ = geometry.region(ACTIV) - geometry.region(PSD) - geometry.region(GATPOLY)
    return activ.merged()


def pmos_gates(geometry, nwell):
    # Every gate in NWell is taken, with pSD or without, because the ptap
    # rule leaves all of them out.
    return (geometry.region(GATPOLY) & geometry.region(ACTIV) & nwell).merged()


def well_rings(activ, nwell):
    """Rings of n-type Activ that share area with NWell."""
    return [ring for ring in rings.closed_rings(activ)
            if not (db.Region(ring) & nwell).is_empty()]


def guarded(closed, nwell):
    """Holes of the closed rings, each cut to the NWell that holds its ring."""
    region = db.Region()
    for ring in closed:
        region += rings.holes(ring) & nwell.overlapping(db.Region(ring))
    return region.merged()


# ============================================================================
# Checks
# ============================================================================
def check(gds, cell):
    geometry = rings.read_cell(gds, cell)
    nwell = geometry.region(NWELL)
    activ = n_activ(geometry)
    taps = (activ & nwell).merged()
    gates = pmos_gates(geometry, nwell)
    cont = geometry.region(CONT)
    metal1 = geometry.region((METALS["Metal1"], DRAWING))
    candidates = well_rings(activ, nwell)
    closed = [ring for ring in candidates if (db.Region(ring) - nwell).is_empty()]
    reach = round(CONTACT_REACH_UM / geometry.dbu)
    faults = []

    # gates in ring holes, in the ring's own NWell
    openings = rings.ring_holes(closed)
    stray = gates.not_inside(guarded(closed, nwell))
    for gate in stray.not_inside(openings).each():
        faults.append((GATE_OUTSIDE, gate.bbox()))
    for gate in stray.inside(openings).each():
        faults.append((GATE_APART, gate.bbox()))

    # rings drawn in NWell
    for ring in candidates:
        for piece in (db.Region(ring) - nwell).each():
            faults.append((RING_OFF_WELL, piece.bbox()))

    # ring contacts and Metal1
    for ring in candidates:
        faults += rings.ring_faults(ring, cont, metal1, reach)

    # metal path to vdd
    faults += rings.supply_faults(geometry, taps, cont, TAP, SUPPLY)

    return rings.report(geometry, NTAP, faults, gates.count(), len(closed), taps.count())


def violations(gds, cell):
    return check(gds, cell).violations


def main(arguments):
    return rings.main(arguments, NTAP, check)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
